# lna_mode drawn with the SG13G2 PCells, written to build/layout/lna_mode.gds
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import CUT, M1, M2, M3, M4, M5, METAL, TM1, TM2, Sheet, grid, kit_layout  # noqa: E402,F401

# Layers
GATPOLY, CONT, NWELL, PSD, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)

# Device sizes and nets, as in ip/lna_mode.spice. Each row gives the kind, the width
# and fingers (l = 0.45 um throughout), the gate, and the nets of the diffusion strips
# from left to right. A series stack is listed so that its inner nodes meet on one track.
LENGTH = 0.45
DEVICES = {
    # EN Schmitt trigger
    "XMENP1": ("p", 3.0, 1, "EN", ("VCC", "EN_P")),
    "XMENN1": ("n", 1.0, 1, "EN", ("VSS", "EN_N")),
    "XMENP2": ("p", 3.0, 1, "EN", ("EN_P", "EN_B")),
    "XMENN2": ("n", 1.0, 1, "EN", ("EN_N", "EN_B")),
    "XMENPF": ("p", 3.0, 1, "EN_B", ("VSS", "EN_P")),
    "XMENNF": ("n", 1.0, 1, "EN_B", ("VCC", "EN_N")),
    "XMENP": ("p", 3.0, 1, "EN_B", ("VCC", "EN_S")),
    "XMENN": ("n", 1.0, 1, "EN_B", ("VSS", "EN_S")),
    # BYP Schmitt trigger
    "XMBYPP1": ("p", 3.0, 1, "BYP", ("VCC", "BYP_P")),
    "XMBYPN1": ("n", 1.0, 1, "BYP", ("VSS", "BYP_N")),
    "XMBYPP2": ("p", 3.0, 1, "BYP", ("BYP_P", "BYP_B")),
    "XMBYPN2": ("n", 1.0, 1, "BYP", ("BYP_N", "BYP_B")),
    "XMBYPPF": ("p", 3.0, 1, "BYP_B", ("VSS", "BYP_P")),
    "XMBYPNF": ("n", 1.0, 1, "BYP_B", ("VCC", "BYP_N")),
    "XMBYPP": ("p", 3.0, 1, "BYP_B", ("VCC", "BYP_S")),
    "XMBYPN": ("n", 1.0, 1, "BYP_B", ("VSS", "BYP_S")),
    # AMPEN gate and its output stage
    "XMAMPPA": ("p", 2.0, 1, "EN_S", ("VCC", "AMPEN_N")),
    "XMAMPPB": ("p", 2.0, 1, "BYP_B", ("VCC", "AMPEN_N")),
    "XMAMPPC": ("p", 2.0, 1, "THRU_LOW", ("VCC", "AMPEN_N")),
    "XMAMPPD": ("p", 2.0, 1, "THRU_CLEAR", ("VCC", "AMPEN_N")),
    "XMAMPND": ("n", 3.0, 1, "THRU_CLEAR", ("VSS", "AMPEN_S3")),
    "XMAMPNC": ("n", 3.0, 1, "THRU_LOW", ("AMPEN_S3", "AMPEN_S2")),
    "XMAMPNB": ("n", 3.0, 1, "BYP_B", ("AMPEN_S2", "AMPEN_S1")),
    "XMAMPNA": ("n", 3.0, 1, "EN_S", ("AMPEN_S1", "AMPEN_N")),
    "XMAMPP": ("p", 6.0, 1, "AMPEN_N", ("VCC", "AMPEN")),
    "XMAMPN": ("n", 2.0, 1, "AMPEN_N", ("VSS", "AMPEN")),
    # THRU gate
    "XMTHRPA": ("p", 2.0, 1, "EN_S", ("VCC", "THRU_N")),
    "XMTHRPB": ("p", 2.0, 1, "BYP_S", ("VCC", "THRU_N")),
    "XMTHRPC": ("p", 2.0, 1, "AMPEN_LOW", ("VCC", "THRU_N")),
    "XMTHRPD": ("p", 2.0, 1, "AMPEN_CLEAR", ("VCC", "THRU_N")),
    "XMTHRND": ("n", 3.0, 1, "AMPEN_CLEAR", ("VSS", "THRU_S3")),
    "XMTHRNC": ("n", 3.0, 1, "AMPEN_LOW", ("THRU_S3", "THRU_S2")),
    "XMTHRNB": ("n", 3.0, 1, "BYP_S", ("THRU_S2", "THRU_S1")),
    "XMTHRNA": ("n", 3.0, 1, "EN_S", ("THRU_S1", "THRU_N")),
    # AMPEN hold
    "XMAMPHP": ("p", 2.0, 1, "AMPEN_LOW", ("VCC", "AMPEN_HOLD")),
    "XMAMPHN": ("n", 4.0, 1, "AMPEN_LOW", ("VSS", "AMPEN_TAIL")),
    "XMAMPCP": ("p", 3.0, 1, "AMPEN_HOLD", ("VCC", "AMPEN_CLEAR")),
    "XMAMPCN": ("n", 1.0, 1, "AMPEN_HOLD", ("VSS", "AMPEN_CLEAR")),
    # THRU hold
    "XMTHRHP": ("p", 2.0, 1, "THRU_LOW", ("VCC", "THRU_HOLD")),
    "XMTHRHN": ("n", 4.0, 1, "THRU_LOW", ("VSS", "THRU_TAIL")),
    "XMTHRCP": ("p", 3.0, 1, "THRU_HOLD", ("VCC", "THRU_CLEAR")),
    "XMTHRCN": ("n", 1.0, 1, "THRU_HOLD", ("VSS", "THRU_CLEAR")),
    # outputs read back
    "XMAMPRP": ("p", 3.0, 1, "AMPEN", ("VCC", "AMPEN_LOW")),
    "XMAMPRN": ("n", 1.0, 1, "AMPEN", ("VSS", "AMPEN_LOW")),
    "XMTHRRP": ("p", 3.0, 1, "THRU", ("VCC", "THRU_LOW")),
    "XMTHRRN": ("n", 1.0, 1, "THRU", ("VSS", "THRU_LOW")),
    # through-path drivers
    "XMTHRP1": ("p", 8.0, 1, "THRU_N", ("VCC", "THRU_P")),
    "XMTHRN1": ("n", 3.0, 1, "THRU_N", ("VSS", "THRU_P")),
    "XMTHRP2": ("p", 12.0, 2, "THRU_P", ("VCC", "THRU_Q", "VCC")),
    "XMTHRN2": ("n", 4.0, 1, "THRU_P", ("VSS", "THRU_Q")),
    "XMTHRBP": ("p", 120.0, 12, "THRU_P", ("VCC", "THRUB") * 6 + ("VCC",)),
    "XMTHRBN": ("n", 20.0, 2, "THRU_P", ("VSS", "THRUB", "VSS")),
    "XMTHRTP": ("p", 40.0, 4, "THRU_Q", ("VCC", "THRU") * 2 + ("VCC",)),
    "XMTHRTN": ("n", 14.0, 2, "THRU_Q", ("VSS", "THRU", "VSS")),
}
# The holds: 52 kohm of rppd drawn with seven bends, so that its l is one of eight
# segments (ip/lna_mode.spice gives the same b and l), into 1 pF
HOLD_R_W, HOLD_R_L, HOLD_R_BENDS = 1.0, 24.015, 7
HOLD_C_W, HOLD_C_L = 25.8, 25.8

# Floor plan (um), left to right: the pins EN and BYP, both Schmitt triggers, the two
# gates, the two holds alike, the read-back inverters and the drivers, with the pins
# AMPEN, THRU and THRUB on the right edge. The pmos hang from the VCC rail on top, the
# nmos stand on the VSS rail below, and each net runs on one Metal3 track between
# them: pmos reach their tracks on Metal2, nmos and resistors on Metal4. The two
# caps lie over the row with their Metal5 plates on VSS.
COLUMNS = [
    ("XMENP1", "XMENN1"), ("XMENP2", "XMENN2"), ("XMENPF", "XMENNF"), ("XMENP", "XMENN"),
    ("XMBYPP1", "XMBYPN1"), ("XMBYPP2", "XMBYPN2"), ("XMBYPPF", "XMBYPNF"), ("XMBYPP", "XMBYPN"),
    ("XMAMPPA", "XMAMPND"), ("XMAMPPB", "XMAMPNC"), ("XMAMPPC", "XMAMPNB"), ("XMAMPPD", "XMAMPNA"),
    ("XMAMPP", "XMAMPN"),
    ("XMTHRPA", "XMTHRND"), ("XMTHRPB", "XMTHRNC"), ("XMTHRPC", "XMTHRNB"), ("XMTHRPD", "XMTHRNA"),
    ("XMAMPHP", "XMAMPHN"), ("XMAMPCP", "XMAMPCN"), ("XRAMPH",),
    ("XMTHRHP", "XMTHRHN"), ("XMTHRCP", "XMTHRCN"), ("XRTHRH",),
    ("XMAMPRP", "XMAMPRN"), ("XMTHRRP", "XMTHRRN"),
    ("XMTHRP1", "XMTHRN1"), ("XMTHRP2", "XMTHRN2"), ("XMTHRBP", "XMTHRBN"), ("XMTHRTP", "XMTHRTN"),
]
HOLDS = {"XRAMPH": ("AMPEN_HOLD", "AMPEN_TAIL"), "XRTHRH": ("THRU_HOLD", "THRU_TAIL")}
CAPS = {"XCAMPH": "XRAMPH", "XCTHRH": "XRTHRH"}

FIRST_X = 3.6                   # left of it the pins and the VCC and VSS drops
GAP = 0.7                       # between devices' diffusions
R_GAP = 1.6                     # from a resistor to the wells beside it
VSS_RAIL = (0.0, 1.2)
N_BOTTOM = 2.2
P_TOP = 28.0
VCC_RAIL = (P_TOP + 1.0, P_TOP + 2.2)
R_BOTTOM = 2.75                 # the resistor's origin, its heads below it
TRACK_0, PITCH = 13.8, 0.6

# Track of each net, counted up from TRACK_0. Nets on one track never overlap.
TRACKS = {
    "AMPEN": 0, "THRUB": 2, "THRU": 4, "THRU_N": 6, "THRU_P": 7, "THRU_Q": 8,
    "EN": 0, "BYP": 2, "VSS": 4, "VCC": 5,
    "EN_P": 6, "EN_N": 7, "EN_B": 9, "EN_S": 10, "BYP_P": 11, "BYP_N": 12, "BYP_B": 13, "BYP_S": 14,
    "AMPEN_S1": 15, "AMPEN_S2": 16, "AMPEN_S3": 17, "AMPEN_N": 18,
    "THRU_S1": 15, "THRU_S2": 16, "THRU_S3": 17,
    "AMPEN_LOW": 19, "THRU_LOW": 20, "AMPEN_CLEAR": 21, "THRU_CLEAR": 22,
    "AMPEN_HOLD": 23, "AMPEN_TAIL": 24, "THRU_HOLD": 23, "THRU_TAIL": 24,
}
RAILS = ("VCC", "VSS")

layout = kit_layout()
sheet = Sheet(layout, "lna_mode")
top = sheet.top
rect, metal, cuts, stack, pin = sheet.rect, sheet.metal, sheet.cuts, sheet.stack, sheet.pin


def via(x, y, low, high):
    """Cuts from metal low to metal high centred at (x, y), with each metal above
    the lowest 0.2 wide and 0.75 long. The lowest metal is the caller's."""
    for level in range(low + 1, high + 1):
        metal(level, x - 0.1, y - 0.375, x + 0.1, y + 0.375)
    for level in range(low, high):
        rect(CUT[level][0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Device:
    """One PCell of SG13_dev in the top cell with its origin at (x, y)."""

    def __init__(self, name, params, x, y):
        values = {key: (f"{value:g}u" if isinstance(value, float) else value) for key, value in params.items()}
        self.cell = layout.create_cell(name, "SG13_dev", values)
        self.trans = db.DCplxTrans(1, 0, False, grid(x), grid(y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def boxes(self, layer):
        found = []
        shapes = self.cell.begin_shapes_rec(layout.layer(*layer))
        while not shapes.at_end():
            found.append(self.trans * shapes.dtrans() * shapes.shape().dbbox())
            shapes.next()
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.trans * self.cell.dbbox()


def diffusion_width(fingers):
    return 0.3 + fingers * (LENGTH + 0.38)


# Place the columns
x = FIRST_X
placed, holds, segments, segment = {}, {}, [], [x, None]
for column in COLUMNS:
    if column[0] in HOLDS:
        segment[1] = x - GAP
        segments.append(segment)
        x += R_GAP - GAP
        holds[column[0]] = Device("rppd", {"w": HOLD_R_W, "l": HOLD_R_L, "b": HOLD_R_BENDS}, x + 0.2, R_BOTTOM)
        x = holds[column[0]].bbox().right + R_GAP
        segment = [x, None]
        continue
    width = 0.0
    for name in column:
        kind, w, fingers, gate, strips = DEVICES[name]
        y = N_BOTTOM if kind == "n" else P_TOP - w / fingers
        device = Device("nmosHV" if kind == "n" else "pmosHV", {"w": w, "l": LENGTH, "ng": fingers}, x, y)
        device.kind, device.gate, device.nets = kind, gate, strips
        device.strips = device.boxes(METAL[M1])
        device.fingers = device.boxes(GATPOLY)
        placed[name] = device
        width = max(width, diffusion_width(fingers))
    x += width + GAP
segment[1] = x - GAP
segments.append(segment)
RIGHT = x + 2.4

def gate_strap(fingers, y, level):
    """Contacts on the gate bar at y, a Metal1 strap over them and a via up to level;
    returns where the gate meets its track."""
    first, last = fingers[0], fingers[-1]
    for finger in fingers:
        middle = finger.center().x
        rect(CONT, middle - 0.08, y + 0.13, middle + 0.08, y + 0.29)
    metal(M1, first.left - 0.03 if len(fingers) > 1 else first.center().x - 0.13, y + 0.03,
          last.right + 0.03 if len(fingers) > 1 else first.center().x + 0.13, y + 0.39)
    via(first.center().x, y + 0.21, M1, level)
    return first.center().x, y + 0.21, level


# Terminals: (net, x, y, metal) where each net meets its track
terminals = []

for name, device in placed.items():
    strips, fingers = device.strips, device.fingers
    if device.kind == "p":
        # pmos: sources on VCC rise to the rail, the rest reach down on Metal2
        for strip, net in zip(strips, device.nets):
            if net == "VCC":
                metal(M1, strip.left, strip.top, strip.right, VCC_RAIL[0] + 0.1)
            else:
                middle = strip.center().x
                metal(M1, middle - 0.105, strip.bottom, middle + 0.105, strip.bottom + 0.75)
                via(middle, strip.bottom + 0.375, M1, M2)
                terminals.append((net, middle, strip.bottom + 0.375, M2))
        first, last = fingers[0], fingers[-1]
        y = first.bottom - 0.42
        rect(GATPOLY, first.left, y, last.right, first.bottom + 0.1)
        terminals.append((device.gate, *gate_strap(fingers, y, M2)))
    else:
        # nmos: sources on VSS drop to the rail, the rest climb on a stack to Metal4
        for strip, net in zip(strips, device.nets):
            if net == "VSS":
                metal(M1, strip.left, VSS_RAIL[1] - 0.1, strip.right, strip.bottom)
            else:
                middle = strip.center().x
                metal(M1, middle - 0.105, strip.top - 0.75, middle + 0.105, strip.top)
                via(middle, strip.top - 0.375, M1, M4)
                terminals.append((net, middle, strip.top - 0.375, M4))
        first, last = fingers[0], fingers[-1]
        y = first.top
        rect(GATPOLY, first.left, first.top - 0.1, last.right, y + 0.42)
        terminals.append((device.gate, *gate_strap(fingers, y, M4)))

# Resistor heads climb to Metal4
for name, resistor in holds.items():
    heads = resistor.boxes(METAL[M1])
    for head, net in zip(heads, HOLDS[name]):
        middle = head.center().x
        stack(middle - 0.2, head.bottom - 0.45, middle + 0.2, head.top, M1, M4)
        terminals.append((net, middle, head.top - 0.375, M4))

# Caps side by side over the holds, their Metal5 plates on VSS. Each top plate is
# reached from its hold node through a riser above the plate, over its resistor.
cap_left = (holds["XRAMPH"].bbox().right + holds["XRTHRH"].bbox().left) / 2 - HOLD_C_W - 1.5
for index, (name, resistor_name) in enumerate(CAPS.items()):
    cap = Device("cmim", {"w": HOLD_C_W, "l": HOLD_C_L}, cap_left + index * (HOLD_C_W + 3.0), 0.6)
    plate = cap.boxes(METAL[M5])[0]
    for x_tie in (plate.left + 2.0, plate.center().x, plate.right - 3.0):
        stack(x_tie, VSS_RAIL[0] + 0.1, x_tie + 1.0, VSS_RAIL[1] - 0.1, M1, M5)
    head = holds[resistor_name].boxes(METAL[M1])[0]
    riser = (head.center().x + 1.5, plate.top + 0.6, head.center().x + 3.5, plate.top + 2.6)
    stack(*riser, M4, TM1)
    metal(TM1, riser[0], cap.boxes(METAL[TM1])[0].top - 2.0, riser[2], riser[3])
    terminals.append((HOLDS[resistor_name][0], riser[0] + 0.1, riser[1] + 1.0, M4))

# The VCC and VSS tracks reach their rails at the left
terminals.append(("VCC", 2.0, VCC_RAIL[0] + 0.6, M2))
stack(1.7, VCC_RAIL[0] + 0.2, 2.3, VCC_RAIL[1] - 0.2, M1, M2)
terminals.append(("VSS", 2.8, VSS_RAIL[0] + 0.6, M4))
stack(2.5, VSS_RAIL[0] + 0.2, 3.1, VSS_RAIL[1] - 0.2, M1, M4)

# Pins on the edges
EDGE_PINS = {"EN": 0.0, "BYP": 0.0, "AMPEN": RIGHT, "THRU": RIGHT, "THRUB": RIGHT}
for net, edge in EDGE_PINS.items():
    terminals.append((net, edge, None, None))

# Tracks: one Metal3 line per net from its leftmost to its rightmost terminal, and
# a stub from each terminal on its own metal
spans = {}
for net, x_terminal, _, _ in terminals:
    if net in RAILS and net not in TRACKS:
        continue
    low, high = spans.get(net, (x_terminal, x_terminal))
    spans[net] = (min(low, x_terminal), max(high, x_terminal))
for net, (low, high) in spans.items():
    for other, (other_low, other_high) in spans.items():
        if other < net and TRACKS[other] == TRACKS[net] and low < other_high + 1.0 and other_low < high + 1.0:
            raise ValueError(f"{net} and {other} overlap on track {TRACKS[net]}")


def track_y(net):
    return TRACK_0 + TRACKS[net] * PITCH


for net, (low, high) in spans.items():
    y = track_y(net)
    metal(M3, low - 0.15, y - 0.1, high + 0.15, y + 0.1)

for net, x_terminal, y_terminal, level in terminals:
    if y_terminal is None:
        continue
    y = track_y(net)
    metal(level, x_terminal - 0.1, min(y, y_terminal) - 0.15, x_terminal + 0.1, max(y, y_terminal) + 0.15)
    if level == M2:
        rect(CUT[M2][0], x_terminal - 0.095, y - 0.095, x_terminal + 0.095, y + 0.095)
    else:
        rect(CUT[M3][0], x_terminal - 0.095, y - 0.095, x_terminal + 0.095, y + 0.095)

for net, edge in EDGE_PINS.items():
    y = track_y(net)
    left = edge if edge == 0.0 else edge - 1.0
    pin(net, M3, left, y - 0.4, left + 1.0, y + 0.4)

# Wells, implants and thick oxide over each row segment, with the ties under the rails
for left, right in segments:
    pmos = [device for device in placed.values() if device.kind == "p" and left - 0.01 <= device.trans.disp.x <= right]
    lowest = min(device.strips[0].bottom for device in pmos)
    rect(NWELL, left - 0.62, lowest - 1.3, right + 0.62, VCC_RAIL[1] + 0.4)
    rect(PSD, left - 0.18, lowest - 0.18, right + 0.18, P_TOP + 0.18)
    rect(THICK_OXIDE, left - 0.62, N_BOTTOM - 0.52, right + 0.62, P_TOP + 0.62)
    Device("ntap1", {"w": right - left, "l": 1.0}, left, VCC_RAIL[0] + 0.1)
Device("ptap1", {"w": RIGHT - 1.0, "l": 1.0}, 0.5, VSS_RAIL[0] + 0.1)

# Rails
pin("VSS", M1, 0.0, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
pin("VCC", M1, 0.0, VCC_RAIL[0], RIGHT, VCC_RAIL[1])

layout.write("build/layout/lna_mode.gds")
print(f"lna_mode: {RIGHT:.2f} x {VCC_RAIL[1]:.2f} um")
for net in sorted(spans, key=lambda name: (TRACKS[name], spans[name][0])):
    print(f"  track {TRACKS[net]:2d} {net:12s} {spans[net][0]:7.2f} to {spans[net][1]:7.2f}")
