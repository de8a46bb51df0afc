# lna_core drawn with the SG13G2 PCells, written to build/layout/lna_core.gds
import math

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import CUT, M1, M2, M3, M4, M5, METAL, TM1, TM2, Sheet, grid, kit_layout  # noqa: E402,F401

# Device sizes, as in ip/lna_*.spice
Q1_COUNT, Q1_EMITTERS = 12, 3           # XQ1A..XQ1L
QREF_COUNT, QREF_EMITTERS = 8, 1        # XQREF1..XQREF8
Q2_EMITTERS = 10                        # XQ2A, XQ2B
CEX_W, CEX_L = 10.8, 10.8
CREF_W, CREF_L = 36.0, 36.0
CCAS_W, CCAS_L = 44.0, 44.0
CBIN_W, CBIN_L = 36.0, 36.0
CBOUT_W, CBOUT_L = 36.0, 36.0
CM_W, CM_L = 15.4, 15.4
CDD_W, CDD_L = 40.0, 40.0
CDAMP_W, CDAMP_L = 60.0, 60.0
RB_W, RB_L = 0.5, 17.0
RE_W, RE_L = 20.0, 0.7                  # XRE1..XRE8
RFEED_W, RFEED_L = 1.0, 7.4
RTOP_W, RTOP_L = 1.0, 8.4
RBOT_W, RBOT_L = 1.0, 37.7
RCM_W, RCM_L = 40.0, 0.8
RDAMP_W, RDAMP_L = 20.0, 0.6
CGND_W, CGND_L = 25.0, 25.0
RGND_W, RGND_L = 10.0, 0.7
MN1_W, MN1_L, MN1_FINGERS = 40.0, 2.0, 4         # XMN1, and XMN2 alike
MP1_W, MP1_L, MP1_FINGERS = 40.0, 1.0, 4
MP2_W, MP2_L, MP2_FINGERS = 310.0, 1.0, 31
S2_W, S2_L = 2.0, 0.45
S3_W, S3_L, S3_FINGERS = 40.0, 0.45, 8
S4_W, S4_L = 2.0, 0.45
S5_W, S5_L = 2.0, 0.45
INVERTER_P_W, INVERTER_P_L = 2.0, 0.45
INVERTER_N_W, INVERTER_N_L = 1.0, 0.45
SDET_W, SDET_L = 150.0, 0.45                    # XSDET
SDET_FINGER_W = 5.0
SDET_COLUMN_FINGERS = 15
RGDET_W, RGDET_L = 0.5, 39.0                    # XRGDET

# Layers
GATPOLY, CONT, NWELL, PSD, THICK_OXIDE, MIM = (5, 0), (6, 0), (31, 0), (14, 0), (44, 0), (36, 0)

layout = kit_layout()
sheet = Sheet(layout, "lna_core")
top = sheet.top
rect, metal, cuts, stack, pin = sheet.rect, sheet.metal, sheet.cuts, sheet.stack, sheet.pin
Device = sheet.device


def region(layer, shapes):
    top.shapes(layout.layer(*layer)).insert(shapes)


def dbox(box):
    return box.to_itype(layout.dbu)


def label(net, level, x, y):
    top.shapes(layout.layer(METAL[level][0], 25)).insert(db.DText(net, grid(x), grid(y)))


def npn(emitters, x, y):
    """An npn13G2 with its first emitter at (x, y): base and collector on Metal1, emitter on Metal2."""
    device = Device("npn13G2", {"Nx": emitters}, x, y)
    base, collector = device.boxes((8, 2))
    device.base, device.collector, device.emitter = base, collector, device.boxes((10, 2))[0]
    return device


def mim(width, length, **place):
    """A cap_cmim: the MIM (top plate) and the Metal5 bottom plate."""
    device = Device("cmim", {"w": width, "l": length}, **place)
    device.plate = device.boxes(MIM)[0]
    device.bottom = device.boxes(METAL[M5])[0]
    return device


def rppd(width, length, bends=0, **place):
    """An rppd with its two Metal1 heads in ends. With bends, length is that of one segment."""
    device = Device("rppd", {"w": width, "l": length, "b": bends}, **place)
    device.ends = device.boxes(METAL[M1])
    return device


def gate_contact(gate, y=None):
    """A poly head above a gate, at y or on its end, with one contact and a Metal1 pad; the pad's box."""
    y = gate.top if y is None else y
    rect(GATPOLY, gate.left, gate.top - 0.1, gate.right, y + 0.42)
    middle = (gate.left + gate.right) / 2
    rect(CONT, middle - 0.08, y + 0.13, middle + 0.08, y + 0.29)
    return metal(M1, middle - 0.13, y + 0.03, middle + 0.13, y + 0.39)


def mos(kind, width, length, fingers, x, y):
    """An sg13_hv device with its origin at (x, y): Metal1 strips and gate fingers from left to right."""
    device = Device(kind, {"w": width, "l": length, "ng": fingers}, x, y)
    device.strips = sorted(device.boxes(METAL[M1]), key=lambda box: box.left)
    device.fingers = sorted(device.boxes(GATPOLY), key=lambda box: box.left)
    return device


def gate_bar(fingers, below=False):
    """Poly across the ends of the fingers with a contact on each; the Metal1 bar over them."""
    first, last = fingers[0], fingers[-1]
    y = first.bottom - 0.42 if below else first.top
    rect(GATPOLY, first.left, y, last.right, y + 0.42)
    for finger in fingers:
        middle = (finger.left + finger.right) / 2
        rect(CONT, middle - 0.08, y + 0.13, middle + 0.08, y + 0.29)
    return metal(M1, first.left, y + 0.04, last.right, y + 0.38)


def gate_head(gate, side):
    """Poly from the top of one gate out to a contacted pad beside the device (side -1 or 1); the Metal1 pad."""
    x = gate.left - 0.9 if side < 0 else gate.right + 0.9
    y = gate.top + 0.21
    rect(GATPOLY, min(gate.left, x - 0.31), gate.top - 0.1, max(gate.right, x + 0.31), y + 0.31)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return metal(M1, x - 0.31, y - 0.31, x + 0.31, y + 0.31)


# Partial self inductance of a straight bar of rectangular section, after Grover:
# L = 2e-7 l (ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l)) H, with l, w and t in metres
# (H. M. Greenhouse, "Design of planar rectangular microelectronic inductors",
# IEEE Trans. PHP-10, no. 2, 1974, eq. 1; F. W. Grover, Inductance Calculations, 1946).
def strip_ph(length, width, thickness=0.49):
    l, wt = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * l * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l)) * 1e12




# Floor plan (um). Q1 and Qref share one centroid: four rows of three Q1 and,
# second from each end, two rows of four Qref, mirrored about YC and the array's
# axis. We put three Q1 to a row rather than two because four Qref then fit in a
# row's width, so six rows hold all twenty and the BASE and EMIT straps and the
# MID bus stay about as short as in the single column of four. Cex, the straps and
# the bias resistors are on the left, Q2 and its buses on the right, the mirror
# under Cref above, and the output capacitors along the bottom.
YC = 77.0                       # centroid of Q1 and Qref
PITCH = 7.11                    # rows abut
OUTER = 12.15                   # from a Qref row to the outer Q1 row, past the emitter resistors
COLUMN = 10.4                   # Q1 columns abut
REF_PITCH = 8.1                 # Qref columns
ZONE = (24.6, 29.8)             # base and emitter straps between Cex and the array
XQ1 = ZONE[1] + 3.35            # first emitter of the Q1 rows
CENTRE = XQ1 + COLUMN + 1.85    # the array's axis
MID_BUS = (XQ1 + 2 * COLUMN + 7.55, XQ1 + 2 * COLUMN + 10.05)
XQ2 = MID_BUS[1] + 3.85
COLL_BUS = (XQ2 + 23.05, XQ2 + 26.05)
VCAS_BUS = (COLL_BUS[1] + 2.5, COLL_BUS[1] + 6.1)
NREF_LINK = (4.6, 5.2)          # Metal2, from Rfeed to the mirror, clear of Cex
QB_LINK = (23.6, 24.2)          # Metal3, between Qref's rows
MIRROR_NREF = (18.6, 19.2)      # Metal3, across the mirror
PINS = (1.0, 7.0)               # left column of pins
RAIL = (1.0, 4.0)               # VSS on Metal3 and Metal4 under the left pins

REF_ROWS = (YC - 1.5 * PITCH, YC + 1.5 * PITCH)
Q1_ROWS = (REF_ROWS[0] - OUTER, YC - PITCH / 2, YC + PITCH / 2, REF_ROWS[1] + OUTER)

# Q1 rows: base straps rise to TopMetal1 through holes in the emitter's Metal5 sheet
holes = db.Region()
for y in Q1_ROWS:
    row = [npn(Q1_EMITTERS, XQ1 + column * COLUMN, y) for column in range(Q1_COUNT // len(Q1_ROWS))]
    first, last = row[0], row[-1]
    metal(M1, ZONE[0] + 0.4, y - 3.6, first.base.left + 0.3, first.base.top)
    metal(M1, first.base.left, y - 1.8, last.base.right, first.base.top)
    stack(ZONE[0] + 0.8, y - 3.6, ZONE[0] + 3.0, y - 1.9, M1, TM1)
    holes.insert(dbox(db.DBox(ZONE[0] + 0.2, y - 4.2, ZONE[0] + 3.6, y - 1.3)))
    metal(M2, ZONE[0] + 0.4, first.emitter.bottom, last.emitter.right, first.emitter.top)
    stack(ZONE[0] + 0.4, first.emitter.bottom, ZONE[1] - 0.6, first.emitter.top, M2, M5)
    metal(M1, first.collector.left, first.collector.bottom, MID_BUS[1], first.collector.top)
    stack(last.bbox().right - 2.0, y + 0.9, MID_BUS[1], first.collector.top, M1, M2)
stack(MID_BUS[0], Q1_ROWS[0] + 0.9, MID_BUS[1], Q1_ROWS[-1] + 1.46, M2, M3)

# Qref rows: bases (QB) and collectors (NREF) joined along each row and led
# left to their links, and each emitter strapped to its own resistor beside the
# row. A block of two by two resistors lies outside each Qref row, and its left
# column reaches under the straps' zone.
RE_LEFT = MID_BUS[0] - 0.5 - 2 * (RE_W + 0.4) - 0.6
vss_bands = []
for index, y in enumerate(REF_ROWS):
    row = [npn(QREF_EMITTERS, CENTRE + (k - 1.5) * REF_PITCH, y) for k in range(QREF_COUNT // len(REF_ROWS))]
    metal(M1, QB_LINK[0], row[0].base.bottom, row[-1].base.right, row[0].base.top)
    stack(QB_LINK[0], y - 1.44, QB_LINK[1], y - 0.84, M1, M3)
    metal(M1, NREF_LINK[0], row[0].collector.bottom, row[-1].collector.right, row[0].collector.top)
    stack(NREF_LINK[0], y + 0.83, NREF_LINK[1], y + 1.43, M1, M2)

    # Near and far resistors, with their VSS heads facing and joined
    side = -1 if index == 0 else 1
    near_y = y - 5.24 if side < 0 else y + 4.99
    far_y = near_y + side * 1.9
    block = []
    for column in range(2):
        x = RE_LEFT + 0.2 + column * (RE_W + 1.0)
        near = rppd(RE_W, RE_L, x=x, y=near_y)
        far = rppd(RE_W, RE_L, x=x, y=far_y)
        near_low, near_high = near.ends
        far_low, far_high = far.ends
        if side < 0:
            block.append((near_high, far_low, db.DBox(far_high.left, far_high.bottom, near_low.right, near_low.top)))
        else:
            block.append((near_low, far_high, db.DBox(near_high.left, near_high.bottom, far_low.right, far_low.top)))
    vss_band = db.DBox(block[0][2].left, block[0][2].bottom, block[1][2].right, block[0][2].top)
    metal(M1, vss_band.left, vss_band.bottom, vss_band.right, vss_band.top)

    # The inner two Qref take the near resistors and the outer two the far ones,
    # whose straps pass over the near resistors on Metal2
    for k, device in enumerate(row):
        column = 0 if k < 2 else 1
        head = block[column][0] if k in (1, 2) else block[column][1]
        left = device.emitter.left - 0.2 if k != 1 else block[0][0].right - 1.5
        left = max(left, head.left + 0.1)
        right = min(left + 1.5, head.right - 0.1)
        metal(M2, min(left, device.emitter.left), device.emitter.bottom, max(right, device.emitter.right), device.emitter.top)
        metal(M2, left, y, right, head.center().y)
        metal(M2, left, head.bottom, right, head.top)
        cuts(M1, left, head.bottom, right, head.top)

    # VSS from the joined heads to a band on Metal3 and Metal4 and out to the
    # rail. The eight resistors' 0.8 mA returns this way, so the band is wide,
    # and only Metal3 runs under the emitter sheet.
    band = (vss_band.bottom - 1.3, vss_band.top + 1.3)
    vss_bands.append(band)
    for x in (RE_LEFT + 1.0, RE_LEFT + 7.0, CENTRE - 10.0, CENTRE - 1.6, CENTRE + 7.4, MID_BUS[0] - 2.7):
        stack(x, vss_band.bottom, x + 1.6, vss_band.top, M1, M3)
    metal(M3, RAIL[0], band[0], vss_band.right, band[1])
    metal(M4, RAIL[0], band[0], ZONE[0] - 0.3, band[1])
    stack(RAIL[1] + 0.3, band[0], ZONE[0] - 0.3, band[1], M3, M4)
    stack(ZONE[1] + 0.3, band[0], vss_band.right, band[1], M3, M4)

# The links: QB on Metal3 between the Qref rows beside the zone, NREF on Metal2
# from Rfeed up to the mirror beside the pins. Rb lies under Cex between them.
metal(M3, QB_LINK[0], REF_ROWS[0] - 1.44, QB_LINK[1], REF_ROWS[1] - 0.84)
rbase = rppd(RB_W, RB_L, rotation=90, left=NREF_LINK[1] + 0.2, bottom=YC - 0.45)
rb_nref, rb_base = sorted(rbase.ends, key=lambda box: box.left)
metal(M1, rb_base.left, rb_base.bottom, QB_LINK[1], rb_base.top)
stack(QB_LINK[0], rb_base.center().y - 0.3, QB_LINK[1], rb_base.center().y + 0.3, M1, M3)
stack(rb_nref.left - 0.15, rb_nref.center().y - 0.3, rb_nref.right + 0.15, rb_nref.center().y + 0.3, M1, M2)
metal(M2, NREF_LINK[0], rb_nref.center().y - 0.3, rb_nref.right + 0.15, rb_nref.center().y + 0.3)

# Cex against the straps: its top plate joins the base's TopMetal1, its bottom
# the emitter sheet. It is anchored at the zone with room on its other sides, so
# it can be retuned by 10 % either way.
cex = mim(CEX_W, CEX_L, right=ZONE[0], bottom=YC - (CEX_L + 1.2) / 2)
cex_top = cex.boxes(METAL[TM1])[0]
base_strap = (cex_top.right - 1.0, ZONE[0] + 3.0)
metal(TM1, base_strap[0], 49.0, base_strap[1], Q1_ROWS[-1] - 1.9)

# Substrate ties above and below the transistors, on VSS
tap_rows = []
for bottom in (Q1_ROWS[0] - 3.33 - 2.5, Q1_ROWS[-1] + 3.78 + 1.5):
    row = Device("ptap1", {"w": VCAS_BUS[1] - ZONE[1], "l": 1.0}, left=ZONE[1], bottom=bottom)
    tap = row.boxes(METAL[M1])[0]
    tap_rows.append(tap)
    stack(tap.left, tap.bottom, tap.right, tap.top, M1, M3)
    metal(M3, RAIL[0], tap.bottom, tap.right, tap.top)

# Base and emitter pins on the left, beside the input coil's other terminals
emit_y = (tap_rows[1].top + 0.7, tap_rows[1].top + 6.1)
emitter_sheet = db.Region(dbox(db.DBox(ZONE[0], Q1_ROWS[0] - 4.2, ZONE[1], emit_y[1]))) - holes
region(METAL[M5], emitter_sheet)
metal(TM1, PINS[0], 49.0, base_strap[1], 54.0)
stack(PINS[0], 49.0, PINS[1], 54.0, TM1, TM2)
pin("BASE", TM2, PINS[0], 49.0, PINS[1], 54.0)
stack(ZONE[0], emit_y[0], ZONE[1], emit_y[1], M5, TM2)
metal(TM2, PINS[0], emit_y[0], ZONE[1], emit_y[1])
pin("EMIT", TM2, PINS[0], emit_y[0], PINS[1], emit_y[1])

# Cbin from RFIN to LBIN, with Rfeed from NREF to LBIN under its bottom plate
cbin = mim(CBIN_W, CBIN_L, left=8.0, bottom=8.4)
metal(TM1, PINS[0], 14.0, cbin.plate.left + 4.0, 20.0)
stack(PINS[0], 14.0, PINS[1], 20.0, TM1, TM2)
pin("RFIN", TM2, PINS[0], 14.0, PINS[1], 20.0)
metal(M5, PINS[0], 34.0, cbin.bottom.left + 1.0, 40.0)
stack(PINS[0], 34.0, PINS[1], 40.0, M5, TM2)
pin("LBIN", TM2, PINS[0], 34.0, PINS[1], 40.0)

rfeed = rppd(RFEED_W, RFEED_L, rotation=90, left=NREF_LINK[0] + 0.27, top_side=cbin.bottom.top - 1.6)
feed_nref, feed_lbin = sorted(rfeed.ends, key=lambda box: box.left)
stack(feed_lbin.left - 0.15, feed_lbin.bottom, feed_lbin.right + 0.15, feed_lbin.top, M1, M5)
stack(NREF_LINK[0], feed_nref.bottom, NREF_LINK[1], feed_nref.top, M1, M2)

# VSS: the rail under the left pins, and the pin beside Cex, halfway between
# the two blocks of emitter resistors that return through it
vss_top = YC + 41.0
metal(M3, RAIL[0], tap_rows[0].bottom, RAIL[1], vss_top)
stack(RAIL[0], tap_rows[0].bottom, RAIL[1], vss_top, M3, M4)
stack(PINS[0], YC - 3.0, PINS[0] + 4.5, YC + 3.0, M4, TM2)
pin("VSS", TM2, PINS[0], YC - 3.0, PINS[0] + 4.5, YC + 3.0)

# Detune switch: two blocks of columns in the left column, under and over Cex,
# between the BASE strip on TopMetal1 and the EMIT sheet on Metal5, which both
# reach over each block. Each column is one device with its fingers across it,
# drain strips to BASE buses and source strips to EMIT buses on Metal2, and its
# gate bar on the BASE side. The buses rise wherever the VSS bands and tap rows
# leave Metal3 and Metal4 free. XRGDET runs up beside the pins from the gates.
SOURCE_GAP = 0.8                # Activ to Activ across an EMIT bus
DRAIN_GAP = 1.45                # Activ to Activ across a BASE bus and two gate bars
BASE_BUS = DRAIN_GAP + 0.16
EMIT_BUS = SOURCE_GAP + 0.16


def free_spans(low, high, blocked, margin=0.3, least=1.3):
    """Pieces of (low, high) clear of the blocked ranges by margin."""
    spans = [(low, high)]
    for start, stop in blocked:
        spans = [piece for a, b in spans for piece in ((a, min(b, start - margin)), (max(a, stop + margin), b))
                 if piece[1] - piece[0] >= least]
    return spans


def detune_columns(count, left, bottom, blocked):
    """count columns from an outer BASE bus at left, the fingers' ends at bottom; the gate spine's box and the extent."""
    width = SDET_FINGER_W
    fingers = SDET_COLUMN_FINGERS
    x = left + BASE_BUS - 0.08
    base_buses, emit_buses, gate_bars = [], [], []
    for k in range(count):
        device = Device("nmosHV", {"w": width * fingers, "l": SDET_L, "ng": fingers}, x + width, bottom, rotation=90)
        strips = sorted(device.boxes(METAL[M1]), key=lambda box: box.center().y)
        gates = sorted(device.boxes(GATPOLY), key=lambda box: box.center().y)
        low, high = strips[0].bottom - 0.07, strips[-1].top + 0.07
        drain_left = k % 2 == 0

        # strips: even ones to EMIT, odd ones to BASE, each on its own side
        for index, strip in enumerate(strips):
            middle = strip.center().y
            stack(x + 0.3, middle - 0.145, x + width - 0.3, middle + 0.145, M1, M2)
            to_left = drain_left == (index % 2 == 1)
            if to_left:
                metal(M2, x, middle - 0.145, x + width - 0.3, middle + 0.145)
            else:
                metal(M2, x + 0.3, middle - 0.145, x + width, middle + 0.145)

        # gate bar on the BASE side, down to the spine
        bar = (x - 0.6, x - 0.18) if drain_left else (x + width + 0.18, x + width + 0.6)
        rect(GATPOLY, bar[0], gates[0].bottom, bar[1], gates[-1].top)
        for gate in gates:
            middle = (sum(bar) / 2, gate.center().y)
            rect(CONT, middle[0] - 0.08, middle[1] - 0.08, middle[0] + 0.08, middle[1] + 0.08)
        gate_bars.append(metal(M1, bar[0] + 0.04, bottom - 0.7, bar[1] - 0.04, gates[-1].top))

        if k == 0:
            base_buses.append((left, x + 0.08))
        step = SOURCE_GAP if drain_left else DRAIN_GAP
        following = x + width + step
        buses = emit_buses if drain_left else base_buses
        if k < count - 1:
            buses.append((x + width - 0.08, following + 0.08))
        else:
            buses.append((x + width - 0.08, x + width - 0.08 + (EMIT_BUS if drain_left else BASE_BUS)))
        x = following

    right = max(base_buses[-1][1], emit_buses[-1][1])
    for x1, x2 in base_buses:
        metal(M2, x1, low, x2, high)
        for start, stop in free_spans(low, high, blocked):
            stack(x1, start, x2, stop, M2, TM1)
    for x1, x2 in emit_buses:
        metal(M2, x1, low, x2, high)
        for start, stop in free_spans(low, high, blocked):
            stack(x1, start, x2, stop, M2, M5)
    rect(THICK_OXIDE, left, bottom - 0.3, right, high + 0.3)
    spine = metal(M1, gate_bars[0].left, bottom - 0.7, gate_bars[-1].right, bottom - 0.3)

    # holes in the EMIT sheet around the BASE buses' stacks
    holes = db.Region()
    for x1, x2 in base_buses:
        for start, stop in free_spans(low, high, blocked):
            holes.insert(dbox(db.DBox(x1 - 0.3, start - 0.3, x2 + 0.3, stop + 0.3)))
    return spine, db.DBox(left, low, right, high), holes


blocked = list(vss_bands) + [(tap.bottom, tap.top) for tap in tap_rows]
columns = round(SDET_W / SDET_FINGER_W / SDET_COLUMN_FINGERS)
detune_left = NREF_LINK[1] + 1.5
lower_spine, lower, lower_holes = detune_columns((columns + 1) // 2, detune_left, tap_rows[0].top + 0.65, blocked)
upper_spine, upper, upper_holes = detune_columns(columns // 2, detune_left, REF_ROWS[1] + 1.43 + 0.9, blocked)

# EMIT sheets from Cex's bottom plate over each block, and BASE sheets from its
# top plate, each joining the BASE strap
lower_sheet = db.Region(dbox(db.DBox(lower.left - 0.3, lower.bottom, lower.right + 1.0, cex.bottom.bottom + 1.0)))
region(METAL[M5], lower_sheet - lower_holes)
upper_sheet = db.Region(dbox(db.DBox(upper.left - 0.3, cex.bottom.top - 1.0, upper.right + 1.0, upper.top)))
region(METAL[M5], upper_sheet - upper_holes)
# The BASE sheets step right of the VSS pin's TopMetal1 (TM1.b) on their way to Cex
vss_clear = PINS[0] + 4.5 + 2.0
metal(TM1, lower.left - 0.3, 49.0, base_strap[0] + 1.0, lower.top + 0.3)
metal(TM1, vss_clear, 49.0, base_strap[0] + 1.0, cex_top.bottom + 1.0)
metal(TM1, upper.left - 0.3, upper.bottom - 0.3, base_strap[0] + 1.0, upper.top + 0.3)
metal(TM1, vss_clear, cex_top.top - 1.0, base_strap[0] + 1.0, upper.top + 0.3)

# Substrate ties under the VSS bands, beside each block
for band, block in zip(vss_bands, (lower, upper)):
    tie = Device("ptap1", {"w": 0.8, "l": band[1] - band[0] + 1.0}, right=block.left - 0.3, bottom=band[0] - 0.5)
    tie_metal = tie.boxes(METAL[M1])[0]
    stack(tie_metal.left, band[0], tie_metal.right, band[1], M1, M3)

# XRGDET beside the pins: GDET at its lower head, THRU at its upper head, which
# is the pin at the core's edge
gdet_line = (RAIL[1] - 0.7, RAIL[1] - 0.3)
rgdet = rppd(RGDET_W, RGDET_L, left=RAIL[0] + 0.4, bottom=lower_spine.bottom - 0.6)
gdet_head, thru_head = sorted(rgdet.ends, key=lambda box: box.bottom)
metal(M1, gdet_head.left, gdet_head.bottom, gdet_line[1], gdet_head.top)
metal(M1, gdet_line[0], min(gdet_head.bottom, lower_spine.bottom), gdet_line[1], upper_spine.top)
metal(M1, gdet_line[0], lower_spine.bottom, lower_spine.right, lower_spine.top)
metal(M1, gdet_line[0], upper_spine.bottom, upper_spine.right, upper_spine.top)
stack(thru_head.left - 0.15, thru_head.bottom, thru_head.right + 0.15, thru_head.top, M1, M2)
pin("THRU", M2, PINS[0], thru_head.center().y - 1.0, thru_head.right + 0.15, thru_head.center().y + 1.0)

# Mirror under Cref, whose VSS plate shields it from the TopMetal above: the
# nmos pair (XMN1 split either side of XMN2) over a VSS tap row, then the pmos
# pair in one well (XMP2 split either side of XMP1) with S4 at its end. Wiring
# stays on Metal1 to Metal4 under the plate.
cref = mim(CREF_W, CREF_L, left=8.0, bottom=emit_y[1] + 1.0)
base_y = cref.bottom.bottom
metal(M5, RAIL[0], base_y, cref.bottom.left + 1.0, base_y + 2.5)
stack(RAIL[0], base_y, RAIL[1], base_y + 2.5, M4, M5)

mirror_tap = Device("ptap1", {"w": 32.0, "l": 1.0}, left=10.0, bottom=base_y + 1.0)
tap = mirror_tap.boxes(METAL[M1])[0]
stack(tap.left, tap.bottom, tap.left + 1.6, tap.top, M1, M3)
metal(M3, RAIL[0], tap.bottom, tap.left + 1.6, tap.top)

NY = base_y + 3.0
nmos_x, nmos = 12.0, []
for kind, fingers in (("mn1", MN1_FINGERS // 2), ("mn2", MN1_FINGERS), ("mn1", MN1_FINGERS // 2)):
    device = mos("nmosHV", MN1_W / MN1_FINGERS * fingers, MN1_L, fingers, nmos_x, NY)
    device.role = kind
    nmos.append(device)
    nmos_x = device.strips[-1].right + 0.07 + 0.6
iref_bar = gate_bar([finger for device in nmos for finger in device.fingers])
for device in nmos:
    for strip in device.strips[0::2]:
        metal(M1, strip.left, tap.top, strip.right, strip.bottom)
    for strip in device.strips[1::2]:
        if device.role == "mn1":
            metal(M1, strip.left, strip.top, strip.right, iref_bar.bottom)

# S2 and S5 beside the pair, gates to ENB on Metal4
switches = []
for x, width, length in ((nmos_x + 1.3, S2_W, S2_L), (nmos_x + 5.3, S5_W, S5_L)):
    device = mos("nmosHV", width, length, 1, x, NY + 1.4)
    source, drain = device.strips
    metal(M1, source.left, tap.top, source.right, source.bottom)
    device.pad = gate_head(device.fingers[0], -1)
    stack(device.pad.left, device.pad.bottom, device.pad.right, device.pad.top, M1, M4)
    device.drain = drain
    switches.append(device)
s2, s5 = switches
metal(M1, iref_bar.left, iref_bar.bottom, s2.drain.right, iref_bar.top)
metal(M1, s2.drain.left, s2.drain.top, s2.drain.right, iref_bar.bottom)
nref_stub = NY + 7.0
metal(M1, s5.drain.left, s5.drain.top, s5.drain.right, nref_stub + 0.6)
stack(s5.drain.left - 0.22, nref_stub, s5.drain.right + 0.22, nref_stub + 0.6, M1, M3)
metal(M3, MIRROR_NREF[0], nref_stub, s5.drain.right + 0.22, nref_stub + 0.6)

# IREF pin on the left, on the joined gates
iref_pin = (PINS[0], iref_bar.center().y - 3.0, PINS[1], iref_bar.center().y + 3.0)
stack(*iref_pin, M2, TM2)
pin("IREF", TM2, *iref_pin)
metal(M2, PINS[1], iref_bar.bottom - 0.12, iref_bar.left + 0.6, iref_bar.top + 0.12)
cuts(M1, iref_bar.left, iref_bar.bottom, iref_bar.left + 0.6, iref_bar.top)

# pmos pair: sources to VCC above, XMP2's drains to the NREF bus on Metal2,
# XMP1's drains down onto the PG gate bar with XMN2's drains
PY = NY + 12.4
halves = ((MP2_FINGERS + 1) // 2, MP2_FINGERS // 2)
pmos_x, pmos = 10.0, []
for kind, width, length, fingers in (("mp2", MP2_W / MP2_FINGERS * halves[0], MP2_L, halves[0]),
                                     ("mp1", MP1_W, MP1_L, MP1_FINGERS),
                                     ("mp2", MP2_W / MP2_FINGERS * halves[1], MP2_L, halves[1])):
    device = mos("pmosHV", width, length, fingers, pmos_x, PY)
    device.role = kind
    pmos.append(device)
    pmos_x = device.strips[-1].right + 0.07 + 0.6
pg_bar = gate_bar([finger for device in pmos for finger in device.fingers], below=True)
vcc_bus = (PY + 10.45, PY + 12.57)
nref_bus = (PY + 10.9, PY + 11.4)
for device in pmos:
    for strip in device.strips[0::2]:
        metal(M1, strip.left, strip.top, strip.right, vcc_bus[0])
    for strip in device.strips[1::2]:
        if device.role == "mp1":
            metal(M1, strip.left, pg_bar.top, strip.right, strip.bottom)
        else:
            stack(strip.left - 0.065, strip.bottom + 0.3, strip.right + 0.065, strip.top - 0.3, M1, M2)
            metal(M2, strip.left - 0.065, strip.bottom + 0.3, strip.right + 0.065, nref_bus[1])
drains = [strip for device in pmos if device.role == "mp2" for strip in device.strips[1::2]]
metal(M2, drains[0].left - 0.065, nref_bus[0], drains[-1].right + 0.065, nref_bus[1])
for device in nmos:
    if device.role == "mn2":
        for strip in device.strips[1::2]:
            stack(strip.left - 0.065, strip.bottom + 0.3, strip.right + 0.065, strip.top - 0.3, M1, M2)
            metal(M2, strip.left - 0.065, strip.bottom + 0.3, strip.right + 0.065, pg_bar.top)
            cuts(M1, strip.left - 0.065, pg_bar.bottom, strip.right + 0.065, pg_bar.top)

# S4 in the same well lifts PG to VCC. Its source reaches VCC through the riser
# on its right, and its gate pad takes EN on Metal2.
s4 = mos("pmosHV", S4_W, S4_L, 1, pmos_x + 1.5, PY + 0.2)
s4_drain, s4_source = s4.strips
s4.pad = gate_head(s4.fingers[0], 1)
metal(M1, pg_bar.left, pg_bar.bottom, s4_drain.right, pg_bar.top)
metal(M1, s4_drain.left, pg_bar.top, s4_drain.right, s4_drain.bottom)
vcc_riser_x = (s4.pad.right + 1.5, s4.pad.right + 3.5)
stack(s4_source.left - 0.22, s4_source.bottom + 0.3, s4_source.right + 0.22, s4_source.bottom + 0.9, M1, M2)
metal(M2, s4_source.left - 0.22, s4_source.bottom + 0.3, vcc_riser_x[1], s4_source.bottom + 0.9)
stack(vcc_riser_x[0], s4_source.bottom + 0.3, vcc_riser_x[1], s4_source.bottom + 0.9, M2, M4)
stack(s4.pad.left, s4.pad.bottom, s4.pad.right, s4.pad.top, M1, M2)

Device("ntap1", {"w": pmos_x - 0.6 - 10.0, "l": 1.0}, left=10.0, bottom=PY + 11.6)
metal(M1, pmos[0].strips[0].left, vcc_bus[0], vcc_riser_x[1], vcc_bus[1])
stack(vcc_riser_x[0], vcc_bus[0], vcc_riser_x[1], vcc_bus[1], M1, M4)
rect(NWELL, pmos[0].bbox().left - 0.2, pg_bar.bottom - 0.5, s4.pad.right + 0.5, PY + 12.84 + 0.4)
rect(THICK_OXIDE, nmos[0].bbox().left, nmos[0].bbox().bottom, s5.bbox().right + 0.3, pg_bar.bottom)
rect(THICK_OXIDE, pmos[0].bbox().left, pg_bar.bottom - 0.2, s4.pad.right + 0.4, pmos[0].bbox().top)
rect(PSD, pmos[0].bbox().left + 0.44, PY - 0.4, pmos[-1].bbox().right - 0.44, PY + 10.4)

# NREF: the link from Rfeed and the Qref rows rises on Metal2 beside the pins,
# turns in under the nmos pair, rises on Metal3 across the mirror to the bus,
# and goes on to Cref's top plate beside it
metal(M2, NREF_LINK[0], feed_nref.bottom, NREF_LINK[1], NY + 1.2)
metal(M2, NREF_LINK[0], NY + 0.6, MIRROR_NREF[1], NY + 1.2)
cuts(M2, MIRROR_NREF[0], NY + 0.6, MIRROR_NREF[1], NY + 1.2)
metal(M3, MIRROR_NREF[0], NY + 0.6, MIRROR_NREF[1], nref_bus[1])
cuts(M2, MIRROR_NREF[0], nref_bus[0], MIRROR_NREF[1], nref_bus[1])
riser = (cref.bottom.right + 1.4, PY + 13.8, cref.bottom.right + 4.4, PY + 16.8)
metal(M2, riser[0], nref_bus[0], riser[2], riser[3])
stack(*riser, M2, TM1)
metal(TM1, cref.plate.right - 4.0, riser[1], riser[2], riser[3])

# Q2 column: emitters to the MID bus, bases to VCAS, collectors to COLL on TopMetal2
q2 = [npn(Q2_EMITTERS, XQ2, YC + k * PITCH / 2) for k in (-1, 1)]
for device in q2:
    y = device.trans.disp.y
    metal(M2, MID_BUS[0], device.emitter.bottom, device.emitter.left + 0.3, device.emitter.top)
    metal(M1, device.base.right - 0.3, y - 3.6, VCAS_BUS[1], device.base.top)
    stack(VCAS_BUS[0], y - 3.6, VCAS_BUS[1], y - 1.9, M1, TM1)
    metal(M1, device.collector.left, device.collector.bottom, COLL_BUS[1], y + 2.9)
    stack(device.collector.left, y + 1.1, COLL_BUS[1], y + 2.9, M1, M2)
    stack(COLL_BUS[0], y + 1.1, COLL_BUS[1], y + 3.6, M2, TM2)
label("MID", M3, sum(MID_BUS) / 2, YC)

# Ccas over Q2: its top plate on the VCAS strap, its bottom on the upper tap row
ccas = mim(CCAS_W, CCAS_L, left=MID_BUS[1] + 1.8, bottom=tap_rows[1].top + 2.0)
metal(TM1, VCAS_BUS[0], YC - PITCH / 2 - 3.6, VCAS_BUS[1], ccas.plate.bottom + 2.0)
label("vcas", TM1, sum(VCAS_BUS) / 2, YC + 12.0)
stack(ccas.bottom.left + 0.6, tap_rows[1].bottom, COLL_BUS[1], tap_rows[1].top, M3, M5)
metal(M5, ccas.bottom.left + 0.6, tap_rows[1].bottom, COLL_BUS[1], ccas.bottom.bottom + 1.0)

# Output: Cbout and the coil's pins along the bottom, Cm under the collector bus
cbout = mim(CBOUT_W, CBOUT_L, left=cbin.bottom.right + 0.8, bottom=8.4)
tap_pin = (cbout.plate.right - 12.0, 1.0, cbout.plate.right - 6.0, 7.0)
metal(TM1, tap_pin[0], tap_pin[1], tap_pin[2], cbout.plate.bottom + 3.0)
stack(*tap_pin, TM1, TM2)
pin("TAP", TM2, *tap_pin)
rfout_pin = (cbout.bottom.left + 2.0, 1.0, cbout.bottom.left + 8.0, 7.0)
metal(M5, rfout_pin[0], rfout_pin[1], rfout_pin[2], cbout.bottom.bottom + 1.0)
stack(*rfout_pin, M5, TM2)
pin("RFOUT", TM2, *rfout_pin)

# Rcm is fixed and Cm hangs from it, so Cm can be retuned by 10 % either way
# with its bottom plate still on Rcm's head and the collector bus on its top plate.
# Cm's bottom plate, the resistor and the VSSO plate are one short strip as wide as Rcm.
rcm = rppd(RCM_W, RCM_L, rotation=90, left=107.4, bottom=8.4)
rcm_cm, rcm_vsso = sorted(rcm.ends, key=lambda box: box.left)
cm = mim(CM_W, CM_L, right=rcm.bbox().left - 0.2, bottom=8.4)
cm_top = cm.boxes(METAL[TM1])[0]
stack(cm.bottom.right - 0.6, rcm_cm.bottom, rcm_cm.right, rcm_cm.top, M1, M5)
stack(rcm_vsso.left, rcm_vsso.bottom, rcm_vsso.right + 1.0, rcm_vsso.top, M1, M5)
metal(TM2, COLL_BUS[0], cm_top.bottom + 1.0, COLL_BUS[1], YC + PITCH / 2 + 3.6)
metal(TM2, cm_top.left + 1.0, cm_top.bottom + 1.0, cm_top.right - 1.0, cm_top.top - 1.0)
cuts(TM1, cm_top.left + 1.0, cm_top.bottom + 1.0, cm_top.right - 1.0, cm_top.top - 1.0)
coll_pin = (COLL_BUS[0] - 1.5, 1.0, COLL_BUS[1] + 1.5, 7.0)
metal(TM2, coll_pin[0], coll_pin[1], coll_pin[2], cm_top.bottom + 2.0)
pin("COLL", TM2, *coll_pin)

cdd_left = rcm_vsso.right + 1.0
cdd = [mim(CDD_W, CDD_L, left=cdd_left + i * (CDD_W + 1.2), bottom=8.4 + j * (CDD_L + 1.2)) for j in (0, 1) for i in (0, 1)]
cdd_right = cdd[-1].bottom.right
vsso_top = cdd[-1].bottom.top
metal(M5, rcm_vsso.left, 8.4, cdd_right, vsso_top)
metal(TM1, cdd[0].plate.left + 0.4, cdd[0].plate.bottom + 0.4, cdd[-1].plate.right - 0.4, cdd[-1].plate.top - 0.4)
vcc_pin = (cdd_left + 8.0, 1.0, cdd_left + 14.0, 7.0)
metal(TM1, vcc_pin[0], vcc_pin[1], vcc_pin[2], cdd[0].plate.bottom + 2.0)
stack(*vcc_pin, TM1, TM2)
pin("VCC", TM2, *vcc_pin)
vsso_pin = (cdd_left + 24.0, 1.0, cdd_left + 30.0, 7.0)
metal(M5, vsso_pin[0], vsso_pin[1], vsso_pin[2], 9.0)
stack(*vsso_pin, M5, TM2)
pin("VSSO", TM2, *vsso_pin)

# Cdamp beside Cdd, on its own DAMP plate, returned to VSSO through Rdamp
rdamp = rppd(RDAMP_W, RDAMP_L, rotation=90, left=cdd_right + 0.2, bottom=9.0)
rdamp_vsso, rdamp_damp = sorted(rdamp.ends, key=lambda box: box.left)
stack(cdd_right - 0.6, rdamp_vsso.bottom, rdamp_vsso.right, rdamp_vsso.top, M1, M5)
stack(rdamp_damp.left, rdamp_damp.bottom, rdamp_damp.right + 1.0, rdamp_damp.top, M1, M5)
cdamp_left = rdamp_damp.right + 1.0
cdamp = [mim(CDAMP_W, CDAMP_L, left=cdamp_left + i * (CDAMP_W + 1.2), bottom=8.4 + j * (CDAMP_L + 1.2)) for j in (0, 1) for i in (0, 1)]
metal(M5, rdamp_damp.left, 8.4, cdamp[-1].bottom.right, cdamp[-1].bottom.top)
metal(TM1, cdamp[0].plate.left + 0.4, cdamp[0].plate.bottom + 0.4, cdamp[-1].plate.right - 0.4, cdamp[-1].plate.top - 0.4)
metal(TM1, cdd[-1].plate.right - 2.0, cdd[0].plate.bottom + 0.4, cdamp[0].plate.left + 2.0, cdd[-1].plate.top - 0.4)

# Cascode base divider: Rbot and Rtop in a row above Cdd, fed from VCAS on Metal4
vcas_y = (vsso_top + 5.2, vsso_top + 7.2)
stack(VCAS_BUS[0], vcas_y[0], VCAS_BUS[1], vcas_y[1], M4, TM1)
rbot = rppd(RBOT_W, RBOT_L, rotation=90, left=VCAS_BUS[1] + 2.5, top_side=vcas_y[0] - 1.6)
rbot_vss, rbot_vcas = sorted(rbot.ends, key=lambda box: box.left)
metal(M1, rbot_vss.left, rbot_vss.bottom, rbot_vss.right, tap_rows[1].top)
stack(rbot_vss.left - 0.3, tap_rows[1].bottom, rbot_vss.right + 0.3, tap_rows[1].top, M1, M3)
rtop = rppd(RTOP_W, RTOP_L, rotation=90, left=rbot.bbox().right + 0.6, top_side=vcas_y[0] - 1.6)
rtop_vcas, rtop_ntop = sorted(rtop.ends, key=lambda box: box.left)
metal(M1, rbot_vcas.left, rbot_vcas.bottom, rtop_vcas.right, rbot_vcas.top)
metal(M1, rbot_vcas.left, rbot_vcas.bottom, rbot_vcas.right + 0.5, vcas_y[1])
stack(rbot_vcas.left - 0.3, vcas_y[0], rbot_vcas.right + 0.5, vcas_y[1], M1, M4)
metal(M4, VCAS_BUS[0], vcas_y[0], rbot_vcas.right + 0.5, vcas_y[1])

# S3 and the EN inverter share one n-well, tied to VCC
XS, YS = rtop.bbox().right + 6.0, vcas_y[1] + 3.5
s3 = Device("pmosHV", {"w": S3_W, "l": S3_L, "ng": S3_FINGERS}, XS, YS)
strips = sorted(s3.boxes(METAL[M1]), key=lambda box: box.left)
fingers = sorted(s3.boxes(GATPOLY), key=lambda box: box.left)
for strip in strips[0::2]:
    metal(M1, strip.left, YS - 0.85, strip.right, strip.bottom)
metal(M1, strips[0].left, YS - 0.85, strips[-1].right, YS - 0.45)
for strip in strips[1::2]:
    stack(strip.left - 0.065, strip.bottom + 0.3, strip.right + 0.065, strip.top - 0.3, M1, M2)
    metal(M2, strip.left - 0.065, YS - 1.7, strip.right + 0.065, strip.top - 0.3)
metal(M2, rtop_ntop.left - 0.1, YS - 1.7, strips[-2].right + 0.065, YS - 1.2)
metal(M2, rtop_ntop.left - 0.1, rtop_ntop.bottom, rtop_ntop.right + 0.1, YS - 1.2)
stack(rtop_ntop.left - 0.1, rtop_ntop.bottom, rtop_ntop.right + 0.1, rtop_ntop.top, M1, M2)
s3_gate = gate_bar(fingers)

mp = Device("pmosHV", {"w": INVERTER_P_W, "l": INVERTER_P_L, "ng": 1}, XS + 9.0, YS)
mp_source, mp_drain = sorted(mp.boxes(METAL[M1]), key=lambda box: box.left)
mn = Device("nmosHV", {"w": INVERTER_N_W, "l": INVERTER_N_L, "ng": 1}, XS + 13.0, YS)
mn_drain, mn_source = sorted(mn.boxes(METAL[M1]), key=lambda box: box.left)
metal(M1, strips[-1].right, YS - 0.85, mp_source.right, YS - 0.45)
metal(M1, mp_source.left, YS - 0.85, mp_source.right, mp_source.bottom)
ntap = Device("ntap1", {"w": 0.8, "l": S3_W / S3_FINGERS}, right=XS - 1.2, bottom=YS)
ntap_metal = ntap.boxes(METAL[M1])[0]
metal(M1, ntap_metal.left, YS - 0.85, strips[0].right, YS - 0.45)
metal(M1, ntap_metal.left, YS - 0.85, ntap_metal.right, ntap_metal.top)
rect(NWELL, ntap_metal.left - 0.9, YS - 1.0, mp.bbox().right + 0.2, YS + S3_W / S3_FINGERS + 0.62)
rect(THICK_OXIDE, s3.bbox().left, s3.bbox().bottom, mp.bbox().right, s3.bbox().top)

# VCC down from the Cdd plates. The riser leaves over the middle of a MIM, so
# that no TopMetal1 edge comes within 0.6 um of a MIM edge (MIM.e).
middle = cdd[-1].plate.center().x
vcc_riser = (middle - 2.0, cdd[-1].bottom.top + 1.2, middle + 2.0, vcas_y[0])
metal(TM1, vcc_riser[0], cdd[-1].plate.top - 2.0, vcc_riser[2], vcc_riser[3])
stack(*vcc_riser, M1, TM1)
metal(M1, ntap_metal.left, vcc_riser[3] - 1.0, vcc_riser[2], vcc_riser[3])
metal(M1, ntap_metal.left, vcc_riser[3] - 1.0, ntap_metal.right, YS - 0.45)

# VCC on to the mirror: up beside S3 on Metal3, across the top on Metal4 and
# down the riser beside S4
top_line = (cref.bottom.top - 4.0, cref.bottom.top - 2.0)
vcc_up = (ntap_metal.left - 0.5, ntap_metal.right + 0.5)
metal(M1, vcc_up[0], ntap_metal.top - 1.0, vcc_up[1], tap_rows[1].top + 1.9)
stack(vcc_up[0], tap_rows[1].top + 0.5, vcc_up[1], tap_rows[1].top + 1.9, M1, M3)
metal(M3, vcc_up[0], tap_rows[1].top + 0.5, vcc_up[1], top_line[1])
stack(vcc_up[0], top_line[0], vcc_up[1], top_line[1], M3, M4)
metal(M4, vcc_riser_x[0], top_line[0], vcc_up[1], top_line[1])
metal(M4, vcc_riser_x[0], s4_source.bottom + 0.3, vcc_riser_x[1], top_line[1])

# Inverter: EN on the joined gates, ENB on the joined drains to S3's gate and,
# on Metal4, to S2's and S5's
mp_pad = gate_contact(mp.boxes(GATPOLY)[0])
mn_pad = gate_contact(mn.boxes(GATPOLY)[0], mp.boxes(GATPOLY)[0].top)
rect(THICK_OXIDE, mn.bbox().left, mn.bbox().bottom, mn.bbox().right, mn_pad.top + 0.3)
en_riser = (mn.bbox().right + 3.0, mn_pad.bottom - 0.4, mn.bbox().right + 6.0, mn_pad.top + 0.4)
metal(M1, mp_pad.left, mp_pad.bottom, en_riser[0] + 0.5, mp_pad.top)
metal(M1, mp_drain.left, YS - 1.3, mp_drain.right, mp_drain.bottom)
metal(M1, mn_drain.left, YS - 1.3, mn_drain.right, mn_drain.bottom)
metal(M1, mp_drain.left, YS - 1.3, mn_drain.right, YS - 0.9)
enb_x = (mp_drain.right + 0.7, mp_drain.right + 1.2)
enb_y = (s2.pad.bottom, s2.pad.bottom + 1.5)
stack(enb_x[0] - 0.1, YS - 1.3, enb_x[1] + 0.1, YS - 0.9, M1, M2)
metal(M2, enb_x[0], YS - 1.3, enb_x[1], enb_y[1])
metal(M2, s3_gate.left, s3_gate.bottom, enb_x[1], s3_gate.top)
stack(s3_gate.left, s3_gate.bottom, s3_gate.left + 1.0, s3_gate.top, M1, M2)
stack(enb_x[0] - 0.3, enb_y[0], enb_x[1] + 0.3, enb_y[1], M2, M4)
metal(M4, s2.pad.left, enb_y[0], enb_x[1] + 0.3, enb_y[1])

# The inverter's source and tap reach VSS through the upper tap row on Metal3
mn_tap = Device("ptap1", {"w": 0.8, "l": INVERTER_N_W}, left=mn.bbox().right + 0.5, bottom=YS)
tap = mn_tap.boxes(METAL[M1])[0]
metal(M1, mn_source.left, YS, tap.right, YS + 0.3)
metal(M1, tap.left - 0.3, YS - 2.6, tap.right + 0.3, tap.top)
stack(tap.left - 0.3, YS - 2.6, tap.right + 0.3, YS - 1.2, M1, M3)
metal(M3, tap.left - 0.3, YS - 2.6, tap.right + 0.3, tap_rows[1].top)
metal(M3, tap_rows[1].right, tap_rows[1].bottom, tap.right + 0.3, tap_rows[1].top)

top_edge = max(cref.bottom.top, ccas.bottom.top) + 1.0
stack(*en_riser, M1, M3)
metal(M3, en_riser[0], en_riser[1], en_riser[2], top_edge - 6.0)
stack(en_riser[0] - 1.5, top_edge - 6.0, en_riser[2] + 1.5, top_edge, M3, TM2)
pin("EN", TM2, en_riser[0] - 1.5, top_edge - 6.0, en_riser[2] + 1.5, top_edge)
stack(en_riser[0], s4.pad.bottom, en_riser[2], s4.pad.top, M2, M3)
metal(M2, s4.pad.left, s4.pad.bottom, en_riser[2], s4.pad.top)

# Ground snubber beside Ccas: Cgnd's top plate on VSSO, fed on TopMetal2 from
# the VSSO pin, and its bottom plate to Ccas's VSS plate through Rgnd
cgnd = mim(CGND_W, CGND_L, left=ccas.bottom.right + 8.0, top_side=ccas.bottom.top)
cgnd_top = cgnd.boxes(METAL[TM1])[0]
metal(TM2, cgnd_top.left + 1.0, cgnd_top.bottom + 1.0, cgnd_top.right - 1.0, cgnd_top.top - 1.0)
cuts(TM1, cgnd_top.left + 1.0, cgnd_top.bottom + 1.0, cgnd_top.right - 1.0, cgnd_top.top - 1.0)
metal(TM2, vsso_pin[0], vsso_pin[1], vsso_pin[2], cgnd_top.bottom + 2.0)

rgnd = rppd(RGND_W, RGND_L, rotation=90, right=cgnd.bottom.left - 0.2, bottom=cgnd.bottom.bottom + 6.0)
rgnd_vss, rgnd_cap = sorted(rgnd.ends, key=lambda box: box.left)
stack(rgnd_cap.left, rgnd_cap.bottom, cgnd.bottom.left + 0.6, rgnd_cap.top, M1, M5)
stack(ccas.bottom.right - 0.6, rgnd_vss.bottom, rgnd_vss.right, rgnd_vss.top, M1, M5)

# Tank return on VSSO: the plate from Rcm's VSSO head to the centre of the
# nearest Cdd column, taken as a strip as wide as Rcm
return_length = (cdd[0].plate.left + cdd[0].plate.right) / 2 - rcm_vsso.center().x
print(f"vsso_loop_ph = {strip_ph(return_length, rcm_vsso.height()):.1f}")

layout.write("build/layout/lna_core.gds")
