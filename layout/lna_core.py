# lna_core drawn with the SG13G2 PCells, written to build/layout/lna_core.gds
import math

import klayout.db as db

# Device sizes, as in ip/lna_*.spice
Q1_EMITTERS = 9           # XQ1A..XQ1D
Q2_EMITTERS = 10          # XQ2A, XQ2B
QREF_EMITTERS = 1         # XQREF
CEX_W, CEX_L = 15.4, 15.4
CREF_W, CREF_L = 36.0, 36.0
CCAS_W, CCAS_L = 44.0, 44.0
CBIN_W, CBIN_L = 36.0, 36.0
CBOUT_W, CBOUT_L = 36.0, 36.0
CM_W, CM_L = 17.0, 17.0
CDD_W, CDD_L = 40.0, 40.0
CDAMP_W, CDAMP_L = 60.0, 60.0
RB_W, RB_L, RB_BENDS = 0.5, 27.32, 4    # l of one segment, as in the schematic
RE_W, RE_L = 20.0, 0.7
RFEED_W, RFEED_L = 1.0, 7.4
RTOP_W, RTOP_L = 1.0, 8.4
RBOT_W, RBOT_L = 1.0, 37.7
RCM_W, RCM_L = 40.0, 0.5
RDAMP_W, RDAMP_L = 20.0, 0.6
CGND_W, CGND_L = 25.0, 25.0
RGND_W, RGND_L = 10.0, 0.7
S2_W, S2_L = 2.0, 0.45
S3_W, S3_L, S3_FINGERS = 40.0, 0.45, 8
MP_W, MP_L = 2.0, 0.45
MN_W, MN_L = 1.0, 0.45

# Layers
GATPOLY, CONT, NWELL, THICK_OXIDE, MIM = (5, 0), (6, 0), (31, 0), (44, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
# cut above each metal: layer, size, space, enclosure by both metals
CUT = {1: ((19, 0), 0.19, 0.29, 0.05), 2: ((29, 0), 0.19, 0.29, 0.05), 3: ((49, 0), 0.19, 0.29, 0.05),
       4: ((66, 0), 0.19, 0.29, 0.05), 5: ((125, 0), 0.42, 0.42, 0.42), 6: ((133, 0), 0.9, 1.06, 0.5)}
M1, M2, M3, M4, M5, TM1, TM2 = range(1, 8)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)
    return box


def metal(level, x1, y1, x2, y2):
    return rect(METAL[level], x1, y1, x2, y2)


def cuts(level, x1, y1, x2, y2):
    layer, size, space, margin = CUT[level]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = int((x2 - x1 - 2 * margin + space + 1e-6) // (size + space))
    rows = int((y2 - y1 - 2 * margin + space + 1e-6) // (size + space))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a cut above metal {level} in ({x1}, {y1}; {x2}, {y2})")
    left = grid((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = grid((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal low to metal high over one box, with full cut arrays between."""
    for level in range(low, high + 1):
        metal(level, x1, y1, x2, y2)
    for level in range(low, high):
        cuts(level, x1, y1, x2, y2)


def region(layer, shapes):
    top.shapes(layout.layer(*layer)).insert(shapes)


def dbox(box):
    return box.to_itype(layout.dbu)


def pin(net, level, x1, y1, x2, y2):
    number = METAL[level][0]
    metal(level, x1, y1, x2, y2)
    rect((number, 2), x1, y1, x2, y2)
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, grid((x1 + x2) / 2), grid((y1 + y2) / 2)))


def label(net, level, x, y):
    top.shapes(layout.layer(METAL[level][0], 25)).insert(db.DText(net, grid(x), grid(y)))


class Device:
    """One PCell of SG13_dev in the top cell, placed by its origin (x, y) or by the sides of its extent."""

    def __init__(self, name, params, x=0.0, y=0.0, rotation=0, left=None, right=None, bottom=None, top_side=None):
        values = {key: (f"{value:g}u" if isinstance(value, float) else value) for key, value in params.items()}
        self.cell = layout.create_cell(name, "SG13_dev", values)
        turned = db.DCplxTrans(1, rotation, False, 0, 0) * self.cell.dbbox()
        x = x if left is None else left - turned.left
        x = x if right is None else right - turned.right
        y = y if bottom is None else bottom - turned.bottom
        y = y if top_side is None else top_side - turned.top
        self.trans = db.DCplxTrans(1, rotation, False, grid(x), grid(y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def boxes(self, layer):
        found = []
        shapes = self.cell.begin_shapes_rec(layout.layer(*layer))
        while not shapes.at_end():
            found.append(self.trans * shapes.dtrans() * shapes.shape().dbbox())
            shapes.next()
        return sorted(found, key=lambda box: (box.center().y, box.center().x))

    def bbox(self):
        return self.trans * self.cell.dbbox()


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


# Partial self inductance of a straight bar of rectangular section, after Grover:
# L = 2e-7 l (ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l)) H, with l, w and t in metres
# (H. M. Greenhouse, "Design of planar rectangular microelectronic inductors",
# IEEE Trans. PHP-10, no. 2, 1974, eq. 1; F. W. Grover, Inductance Calculations, 1946).
def strip_ph(length, width, thickness=0.49):
    l, wt = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * l * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l)) * 1e12


# Floor plan (um): input pins and Cex on the left, the Q1 column with Qref at
# its centre, the Q2 column, Ccas over Q2, the output capacitors along the bottom
YC = 78.0                       # Qref's row, the Q1 column's centroid
XQ1 = 34.95                     # first emitter of the Q1 column
PITCH = 8.2
ZONE = (24.6, 31.6)             # base and emitter straps between Cex and Q1
MID_BUS = (53.6, 57.6)
XQ2 = 61.45
COLL_BUS = (84.5, 87.5)
VCAS_BUS = (90.0, 93.6)
PINS = (1.0, 7.0)               # left column of pins
RAIL = (1.0, 4.0)               # VSS on Metal3 under the left pins

# Q1 column: base straps rise to TopMetal1 through holes in the emitter's Metal5 sheet
q1 = [npn(Q1_EMITTERS, XQ1, YC + k * PITCH) for k in (-2, -1, 1, 2)]
holes = db.Region()
for device in q1:
    y = device.trans.disp.y
    metal(M1, ZONE[0] + 0.4, y - 3.6, device.base.left + 0.3, device.base.top)
    stack(ZONE[0] + 1.0, y - 3.6, ZONE[0] + 4.4, y - 1.9, M1, TM1)
    holes.insert(dbox(db.DBox(ZONE[0] + 0.4, y - 4.2, ZONE[0] + 5.0, y - 1.3)))
    metal(M2, ZONE[0] + 0.4, device.emitter.bottom, device.emitter.left + 0.3, device.emitter.top)
    stack(ZONE[0] + 0.4, device.emitter.bottom, ZONE[1] - 0.6, device.emitter.top, M2, M5)
    metal(M1, device.collector.left, device.collector.bottom, MID_BUS[1], y + 2.9)
    stack(device.bbox().right - 2.0, y + 1.1, MID_BUS[1], y + 2.9, M1, M2)

# Cex against the straps: its top plate joins the base's TopMetal1, its bottom the emitter sheet
cex = mim(CEX_W, CEX_L, right=ZONE[0], bottom=YC - (CEX_L + 1.2) / 2)
emitter_sheet = db.Region(dbox(db.DBox(ZONE[0], YC - 21.2, ZONE[1], YC + 27.5))) - holes
region(METAL[M5], emitter_sheet)
cex_top = cex.boxes(METAL[TM1])[0]
base_strap = (cex_top.right - 1.0, ZONE[0] + 4.4)
metal(TM1, base_strap[0], YC - 21.0, base_strap[1], q1[-1].trans.disp.y - 1.4)

# Qref at the column's centre, with its base resistor and emitter resistor beside it
centre = (q1[0].emitter.left + q1[0].emitter.right) / 2
qref = npn(QREF_EMITTERS, centre, YC)
rbase = rppd(RB_W, RB_L, RB_BENDS, rotation=90, right=qref.bbox().left - 1.5, bottom=YC - 3.9)
rb_iref, rb_base = sorted(rbase.ends, key=lambda box: box.left)
metal(M1, rb_base.left, rb_base.bottom, rb_base.right, qref.base.top)
metal(M1, rb_base.left, qref.base.bottom, qref.base.left + 0.3, qref.base.top)

remit = rppd(RE_W, RE_L, right=qref.bbox().left - 1.5, bottom=YC + 0.3)
re_emitter, re_ground = remit.ends
stack(re_emitter.right - 2.0, re_emitter.bottom - 0.05, re_emitter.right, re_emitter.top + 0.05, M1, M2)
metal(M2, re_emitter.right - 2.0, qref.emitter.bottom, qref.emitter.left + 0.3, re_emitter.top + 0.05)
band_tap = Device("ptap1", {"w": RE_W, "l": 1.2}, left=remit.bbox().left, bottom=remit.bbox().top + 0.4)
tap = band_tap.boxes(METAL[M1])[0]
metal(M1, re_ground.left, re_ground.bottom, re_ground.right, tap.top)
stack(tap.left, tap.bottom, tap.right, tap.top, M1, M3)
metal(M3, RAIL[0], tap.bottom, tap.right, tap.top)

# IREF: Qref's collector, the far end of its base resistor, Rfeed, Cref and S2
collector = qref.collector
metal(M1, collector.left, collector.bottom, collector.right, YC + 2.0)
stack(collector.left, YC + 1.1, collector.right, YC + 2.0, M1, M4)
metal(M3, rb_iref.left - 0.35, YC + 1.1, collector.right, YC + 2.0)
metal(M1, rb_iref.left, rb_iref.bottom, rb_iref.right, YC + 2.0)
stack(rb_iref.left - 0.35, YC + 1.1, rb_iref.right + 0.35, YC + 2.0, M1, M4)
iref_x = (rb_iref.left - 0.35, rb_iref.right + 0.35)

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
stack(MID_BUS[0], q1[0].trans.disp.y + 1.1, MID_BUS[1], q1[-1].trans.disp.y + 2.9, M2, M3)
label("MID", M3, sum(MID_BUS) / 2, YC)

# Substrate ties above and below the transistors, on VSS
tap_rows = []
for bottom in (YC - 22.2, YC + 21.0):
    row = Device("ptap1", {"w": VCAS_BUS[1] - ZONE[1], "l": 1.0}, left=ZONE[1], bottom=bottom)
    tap = row.boxes(METAL[M1])[0]
    tap_rows.append(tap)
    stack(tap.left, tap.bottom, tap.right, tap.top, M1, M3)
    metal(M3, RAIL[0], tap.bottom, tap.right, tap.top)

# Base and emitter pins on the left, beside the input coil's other terminals
metal(TM1, PINS[0], 49.0, base_strap[1], 54.0)
metal(TM1, base_strap[0], 49.0, base_strap[1], YC - 21.0)
stack(PINS[0], 49.0, PINS[1], 54.0, TM1, TM2)
pin("BASE", TM2, PINS[0], 49.0, PINS[1], 54.0)
stack(ZONE[0], YC + 22.0, ZONE[1], YC + 27.5, M5, TM2)
metal(TM2, PINS[0], YC + 22.0, ZONE[1], YC + 27.5)
pin("EMIT", TM2, PINS[0], YC + 22.0, PINS[1], YC + 27.5)

# Cbin from RFIN to LBIN, and Rfeed from IREF to LBIN
cbin = mim(CBIN_W, CBIN_L, left=8.0, bottom=8.4)
metal(TM1, PINS[0], 14.0, cbin.plate.left + 4.0, 20.0)
stack(PINS[0], 14.0, PINS[1], 20.0, TM1, TM2)
pin("RFIN", TM2, PINS[0], 14.0, PINS[1], 20.0)
metal(M5, PINS[0], 34.0, cbin.bottom.left + 1.0, 40.0)
stack(PINS[0], 34.0, PINS[1], 40.0, M5, TM2)
pin("LBIN", TM2, PINS[0], 34.0, PINS[1], 40.0)

rfeed = rppd(RFEED_W, RFEED_L, rotation=90, left=iref_x[0], bottom=cbin.bottom.top + 0.8)
feed_iref, feed_lbin = sorted(rfeed.ends, key=lambda box: box.left)
stack(iref_x[0], feed_iref.bottom, iref_x[1], feed_iref.top, M1, M4)
metal(M1, feed_iref.left, feed_iref.bottom, iref_x[1], feed_iref.top)
metal(M4, iref_x[0], feed_iref.bottom, iref_x[1], YC + 2.0)
stack(feed_lbin.left, cbin.bottom.top - 0.2, feed_lbin.right + 0.8, feed_lbin.top, M1, M5)

# VSS: a Metal3 rail under the left pins, the pin above the emitter's
metal(M3, RAIL[0], 1.0, RAIL[1], YC + 36.0)
stack(PINS[0], YC + 30.0, PINS[1], YC + 36.0, M3, TM2)
pin("VSS", TM2, PINS[0], YC + 30.0, PINS[1], YC + 36.0)

# Cref from IREF to VSS, with the IREF pin and S2 at its side
cref = mim(CREF_W, CREF_L, left=8.0, bottom=YC + 29.5)
metal(M5, PINS[1] - 0.5, YC + 30.0, cref.bottom.left + 1.0, YC + 36.0)
riser = (cref.bottom.right + 1.3, YC + 30.5, cref.bottom.right + 4.3, YC + 33.5)
metal(M4, collector.left, YC + 1.1, collector.right, riser[3])
metal(M4, collector.left, riser[1], riser[2], riser[3])
stack(*riser, M1, TM2)
metal(TM1, cref.plate.right - 4.0, riser[1], riser[2], riser[3])
pin("IREF", TM2, *riser)

s2 = Device("nmosHV", {"w": S2_W, "l": S2_L, "ng": 1}, left=riser[0] + 0.5, bottom=riser[3] + 1.5)
s2_drain, s2_source = sorted(s2.boxes(METAL[M1]), key=lambda box: box.left)
metal(M1, s2_drain.left, riser[3] - 0.5, s2_drain.right, s2_drain.top)
s2_gate = s2.boxes(GATPOLY)[0]

s2_pad = gate_contact(s2_gate)
rect(THICK_OXIDE, s2.bbox().left, s2.bbox().bottom, s2.bbox().right, s2_pad.top + 0.3)
s2_tap = Device("ptap1", {"w": 0.8, "l": S2_W}, left=s2.bbox().right + 0.5, bottom=s2_source.bottom)
tap = s2_tap.boxes(METAL[M1])[0]
metal(M1, s2_source.left, s2_source.bottom, tap.right, s2_source.bottom + 0.4)
stack(tap.left, tap.bottom, tap.right, tap.top, M1, M5)
metal(M5, cref.bottom.right - 1.0, tap.bottom, tap.right, tap.top)
enb_y = (YC + 41.0, YC + 42.5)
stack(s2_pad.left - 0.2, s2_pad.bottom, s2_pad.right + 0.2, s2_pad.top + 0.3, M1, M2)
metal(M2, s2_pad.left - 0.2, s2_pad.bottom, s2_pad.right + 0.2, enb_y[1])
stack(s2_pad.left - 0.2, enb_y[0], s2_pad.right + 0.2, enb_y[1], M2, M4)

# Ccas over Q2: its top plate on the VCAS strap, its bottom on the upper tap row
ccas = mim(CCAS_W, CCAS_L, left=MID_BUS[1] + 1.8, bottom=YC + 24.0)
metal(TM1, VCAS_BUS[0], YC - PITCH / 2 - 3.6, VCAS_BUS[1], ccas.plate.bottom + 2.0)
label("vcas", TM1, sum(VCAS_BUS) / 2, YC + 12.0)
stack(ccas.bottom.left + 0.6, tap_rows[1].bottom, COLL_BUS[1], tap_rows[1].top, M3, M5)
metal(M5, ccas.bottom.left + 0.6, tap_rows[1].bottom, COLL_BUS[1], ccas.bottom.bottom + 1.0)

# Output: Cbout and the coil's pins along the bottom, Cm at the collector bus
cbout = mim(CBOUT_W, CBOUT_L, left=cbin.bottom.right + 0.8, bottom=8.4)
tap_pin = (cbout.plate.right - 12.0, 1.0, cbout.plate.right - 6.0, 7.0)
metal(TM1, tap_pin[0], tap_pin[1], tap_pin[2], cbout.plate.bottom + 3.0)
stack(*tap_pin, TM1, TM2)
pin("TAP", TM2, *tap_pin)
rfout_pin = (cbout.bottom.left + 2.0, 1.0, cbout.bottom.left + 8.0, 7.0)
metal(M5, rfout_pin[0], rfout_pin[1], rfout_pin[2], cbout.bottom.bottom + 1.0)
stack(*rfout_pin, M5, TM2)
pin("RFOUT", TM2, *rfout_pin)

cm = mim(CM_W, CM_L, left=COLL_BUS[1] + 1.5, bottom=8.4)
cm_top = cm.boxes(METAL[TM1])[0]
metal(TM2, COLL_BUS[0], cm_top.bottom + 1.0, COLL_BUS[1], YC + PITCH / 2 + 3.6)
metal(TM2, COLL_BUS[0], cm_top.bottom + 1.0, cm_top.right - 1.0, cm_top.top - 1.0)
cuts(TM1, cm_top.left + 1.0, cm_top.bottom + 1.0, cm_top.right - 1.0, cm_top.top - 1.0)
coll_pin = (cm_top.left + 1.0, 1.0, cm_top.left + 7.0, 7.0)
metal(TM2, coll_pin[0], coll_pin[1], coll_pin[2], cm_top.bottom + 2.0)
pin("COLL", TM2, *coll_pin)

# Rcm between Cm and the Cdd array: Cm's bottom plate, the resistor and the
# VSSO plate are one short strip as wide as Rcm
rcm = rppd(RCM_W, RCM_L, rotation=90, left=cm.bottom.right + 0.2, bottom=8.4)
rcm_cm, rcm_vsso = sorted(rcm.ends, key=lambda box: box.left)
stack(cm.bottom.right - 0.6, rcm_cm.bottom, rcm_cm.right, rcm_cm.top, M1, M5)
stack(rcm_vsso.left, rcm_vsso.bottom, rcm_vsso.right + 1.0, rcm_vsso.top, M1, M5)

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
metal(M3, tap_rows[1].right, tap_rows[1].bottom, cdd_right - 20.0, tap_rows[1].top)
vcas_y = (YC + 18.0, YC + 20.0)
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
rect(GATPOLY, fingers[0].left, fingers[0].top, fingers[-1].right, fingers[0].top + 0.42)
for finger in fingers:
    middle = (finger.left + finger.right) / 2
    rect(CONT, middle - 0.08, finger.top + 0.13, middle + 0.08, finger.top + 0.29)
s3_gate = metal(M1, fingers[0].left, fingers[0].top + 0.04, fingers[-1].right, fingers[0].top + 0.38)

mp = Device("pmosHV", {"w": MP_W, "l": MP_L, "ng": 1}, XS + 9.0, YS)
mp_source, mp_drain = sorted(mp.boxes(METAL[M1]), key=lambda box: box.left)
mn = Device("nmosHV", {"w": MN_W, "l": MN_L, "ng": 1}, XS + 13.0, YS)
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

# Inverter: EN on the joined gates, ENB on the joined drains to S3's and S2's gates
mp_pad = gate_contact(mp.boxes(GATPOLY)[0])
mn_pad = gate_contact(mn.boxes(GATPOLY)[0], mp.boxes(GATPOLY)[0].top)
rect(THICK_OXIDE, mn.bbox().left, mn.bbox().bottom, mn.bbox().right, mn_pad.top + 0.3)
en_riser = (mn.bbox().right + 3.0, mn_pad.bottom - 0.4, mn.bbox().right + 6.0, mn_pad.top + 0.4)
metal(M1, mp_pad.left, mp_pad.bottom, en_riser[0] + 0.5, mp_pad.top)
metal(M1, mp_drain.left, YS - 1.3, mp_drain.right, mp_drain.bottom)
metal(M1, mn_drain.left, YS - 1.3, mn_drain.right, mn_drain.bottom)
metal(M1, mp_drain.left, YS - 1.3, mn_drain.right, YS - 0.9)
enb_x = (mp_drain.right + 0.7, mp_drain.right + 1.2)
stack(enb_x[0] - 0.1, YS - 1.3, enb_x[1] + 0.1, YS - 0.9, M1, M2)
metal(M2, enb_x[0], YS - 1.3, enb_x[1], enb_y[1])
metal(M2, s3_gate.left, s3_gate.bottom, enb_x[1], s3_gate.top)
stack(s3_gate.left, s3_gate.bottom, s3_gate.left + 1.0, s3_gate.top, M1, M2)
stack(enb_x[0] - 0.3, enb_y[0], enb_x[1] + 0.3, enb_y[1], M2, M4)
metal(M4, s2_pad.left - 0.2, enb_y[0], enb_x[1] + 0.3, enb_y[1])

mn_tap = Device("ptap1", {"w": 0.8, "l": MN_W}, left=mn.bbox().right + 0.5, bottom=YS)
tap = mn_tap.boxes(METAL[M1])[0]
metal(M1, mn_source.left, YS, tap.right, YS + 0.3)
metal(M1, tap.left, tap_rows[1].bottom, tap.right, tap.top)
stack(tap.left - 0.3, tap_rows[1].bottom, tap.right + 0.3, tap_rows[1].top, M1, M3)

top_edge = max(cref.bottom.top, ccas.bottom.top) + 1.0
stack(*en_riser, M1, M3)
metal(M3, en_riser[0], en_riser[1], en_riser[2], top_edge - 6.0)
stack(en_riser[0] - 1.5, top_edge - 6.0, en_riser[2] + 1.5, top_edge, M3, TM2)
pin("EN", TM2, en_riser[0] - 1.5, top_edge - 6.0, en_riser[2] + 1.5, top_edge)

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
