# lna_bypass drawn with the SG13G2 PCells, written to build/layout/lna_bypass.gds
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from switch import FINGER_PITCH, M1, M2, M3, M4, M5, ROW_EXTRA, TM1, TM2, Sheet, Switch, kit_layout, mim, rppd  # noqa: E402

# Device sizes, as in ip/lna_bypass.spice but with 5 um fingers. The detune switch
# is not drawn here, since it moves into lna_amp.
FINGER = 5.0
SIN_W, SIN_ROWS = 200.0, 2             # XSIN
SOUT_W, SOUT_ROWS = 400.0, 4           # XSOUT
SSH_W, SSH_ROWS = 80.0, 2              # XSSH
SAMP_W, SAMP_ROWS = 600.0, 4           # XSAMP
BLOCK_W = 44.0                         # XCIN, XCOUT, XCSH
CAMP_W = 60.0                          # XCAMP
GATE_L = 39.0                          # XRGIN, XRGOUT, XRGSH, XRGAMP
FEED_L = 19.5                          # XRIN, XRAMP, XRNAMP
SHORT_L = 7.8                          # XRMID, XROUT, XRSH
RES_W = 0.5

# The four switches use 5 um fingers. Extracted finger by finger, 5 um gave lower
# on-resistance, off capacitance and junction load than 1 or 2 um at tt and slow_hot,
# and a fifth of the devices that 1 um fingers put into every transient.

# Strap resistance at the high-resistance corner, by hand. Sheets in parallel:
# Metal1-4 0.0274, Metal2-4 0.0343, Metal2-5 0.0257 ohm/sq. Buses are 1.2 um wide
# and fed evenly along a row of length L, so each counts a third of Rs L/1.2, plus
# its run to the strap (3.5 um for sources, 2.2 um for drains), weighted by the
# square of its share of the current. Straps are 6 um wide on Metal2-5, exit in
# the middle: 2 Rs H/(12 x 6).
#   SIN  (L 16.9, H 15.9, 2 rows): sources 0.229 x 0.500 + drains 0.224 x 1.000 + straps 0.011 = 0.35 ohm
#   SOUT (L 16.9, H 30.6, 4 rows): sources 0.229 x 0.375 + drains 0.224 x 0.500 + straps 0.022 = 0.22 ohm
#   SSH  (L 6.9,  H 15.9, 2 rows): sources 0.153 x 0.500 + drains 0.129 x 1.000 + straps 0.011 = 0.22 ohm
#   SAMP (L 25.2, H 30.6, 4 rows): sources 0.292 x 0.375 + drains 0.303 x 0.500 + straps 0.022 = 0.28 ohm
# Each series arm stays under 1 ohm and the parting switch under 0.5 ohm. On the
# parting switch's path the leads add about 0.08 ohm: AMPOUT's TopMetal2 lead (14 um
# by 6 um, 0.034 ohm at 0.0145 ohm/sq) and the Metal5 bar from CAMP's bottom plate to
# COUT's (16 um long, about 34 um wide, 0.048 ohm at 0.103 ohm/sq).

layout = kit_layout()
sheet = Sheet(layout, "lna_bypass")

ARM_Y = 84.0       # bottom of the through path's row
PIN = 5.0          # pin width at the cell's edge
STRAP = 6.0        # switch source and drain straps


def top_plate(device):
    """TopMetal2 over the left of a MIM's TopMetal1 plate, joined by TopVia2.

    It stops at 28 um wide, below the 30 um at which TopMetal2 needs slits (Slt.c)."""
    plate = device.plate
    inner = (plate.left + 1.0, plate.bottom + 1.0, min(plate.right - 1.0, plate.left + 29.0), plate.top - 1.0)
    sheet.metal(TM2, *inner)
    sheet.cuts(TM1, *inner)
    return db.DBox(*inner)


def riser(x1, y1, x2, y2, low=M5, high=TM2):
    return sheet.stack(x1, y1, x2, y2, low, high)


# Input block and arm
cin = mim(sheet, BLOCK_W, BLOCK_W, left=PIN + 4.0, bottom=ARM_Y)
cin_top = top_plate(cin)
rfin_y = (cin_top.center().y - 4.0, cin_top.center().y + 4.0)
sheet.metal(TM2, 0.0, rfin_y[0], cin_top.left + 2.0, rfin_y[1])
sheet.pin("RFIN", TM2, 0.0, rfin_y[0], PIN, rfin_y[1])

sin_x = cin.bottom.right + 3.0 + 3.5 + STRAP
sin = Switch(sheet, SIN_W, FINGER, SIN_ROWS, x=sin_x, y=ARM_Y + 6.0, strap=STRAP, bus_top=M4)
sheet.metal(M5, cin.bottom.right - 2.0, sin.bottom, sin.source_x[1], sin.top)

# Shunt arm below the middle node: CSH over SSH, VSSO on the right
csh_x = sin.right + 8.0
csh = mim(sheet, BLOCK_W, BLOCK_W, left=csh_x, top_side=ARM_Y - 6.0)
ssh_x = csh.bottom.left + 3.5 + STRAP
ssh = Switch(sheet, SSH_W, FINGER, SSH_ROWS, x=ssh_x, y=12.0, strap=STRAP, bus_top=M4)
sheet.metal(M5, ssh.source_x[0], ssh.top, ssh.source_x[1], csh.bottom.bottom + 2.0)

# VSSO strap between the arms, TopMetal2 from the pin at the bottom edge to above
# the through row, so that no field line runs from the input side to the output side
vsso_x = (csh.bottom.right + 4.0, csh.bottom.right + 14.0)
riser(ssh.drain_x[0], ssh.bottom, ssh.drain_x[1], ssh.top)
sheet.metal(TM2, ssh.drain_x[0], ssh.bottom, vsso_x[1], ssh.top)
sheet.metal(TM2, vsso_x[0], 0.0, vsso_x[1], ARM_Y + BLOCK_W + 20.0)
sheet.pin("VSSO", TM2, vsso_x[0], 0.0, vsso_x[1], PIN)

# Output arm and block
sout_x = vsso_x[1] + 6.0 + 3.5 + STRAP
sout = Switch(sheet, SOUT_W, FINGER, SOUT_ROWS, x=sout_x, y=ARM_Y, strap=STRAP, bus_top=M4)
cout = mim(sheet, BLOCK_W, BLOCK_W, left=sout.right + 3.0, bottom=ARM_Y)
cout_top = top_plate(cout)
sheet.metal(TM2, sout.drain_x[0], sout.bottom, cout_top.left + 2.0, sout.top)
riser(sout.drain_x[0], sout.bottom, sout.drain_x[1], sout.top, M5, TM2)

# Middle node: SIN's drain strap to SOUT's source strap on Metal5 under the VSSO
# strap, and down to CSH's top plate on TopMetal1
mid_y = (sin.top - 4.0, sin.top)
sheet.metal(M5, sin.drain_x[0], mid_y[0], sout.source_x[1], mid_y[1])
csh_top = csh.plate
sheet.metal(TM1, csh_top.left + 2.0, csh_top.top - 2.0, csh_top.left + 8.0, mid_y[1])
sheet.cuts(M5, csh_top.left + 2.0, mid_y[0], csh_top.left + 8.0, mid_y[1])

# Parting switch and its block above the output side. AMPOUT enters at the top
# edge, NAMP is CAMP's top plate, and CAMP's bottom plate joins COUT's on Metal5.
# SAMP's top is level with CAMP's, so that AMPOUT's lead to the top edge stays short.
samp_x = sout.source_x[0] + 3.5 + STRAP
samp_length = SAMP_W / FINGER / SAMP_ROWS * FINGER_PITCH + ROW_EXTRA
samp_height = SAMP_ROWS // 2 * (2 * 1.2 + 2 * FINGER + 2.32) + 1.2
camp = mim(sheet, CAMP_W, CAMP_W, left=samp_x + samp_length + 2.2 + STRAP + 3.0, bottom=cout.bottom.top + 12.0)
samp = Switch(sheet, SAMP_W, FINGER, SAMP_ROWS, x=samp_x, y=camp.bottom.top - samp_height, strap=STRAP, bus_top=M4)
camp_top = top_plate(camp)
riser(samp.drain_x[0], samp.bottom, samp.drain_x[1], samp.top)
sheet.metal(TM2, samp.drain_x[0], samp.bottom, camp_top.left + 2.0, samp.top)
bar_x = (max(camp.bottom.left, cout.bottom.left) + 1.0, min(camp.bottom.right, cout.bottom.right) - 1.0)
sheet.metal(M5, bar_x[0], cout.bottom.top - 2.0, bar_x[1], camp.bottom.bottom + 2.0)
top_edge = max(camp.bottom.top, samp.top) + 6.0
riser(samp.source_x[0], samp.bottom, samp.source_x[1], samp.top)
sheet.metal(TM2, samp.source_x[0], samp.top - 8.0, samp.source_x[1], top_edge)
sheet.pin("AMPOUT", TM2, samp.source_x[0], top_edge - PIN, samp.source_x[1], top_edge)

# RFOUT: COUT's bottom plate to the right edge
right_edge = max(cout.bottom.right, camp.bottom.right) + 4.0 + PIN
rfout_y = (cout.bottom.bottom + 2.0, cout.bottom.bottom + 12.0)
sheet.metal(M5, cout.bottom.right - 2.0, rfout_y[0], right_edge, rfout_y[1])
riser(right_edge - PIN, rfout_y[0], right_edge, rfout_y[1])
sheet.pin("RFOUT", TM2, right_edge - PIN, rfout_y[0], right_edge, rfout_y[1])

# THRU on Metal3 and THRUB on Metal4: rails along the bottom edge, and a trunk up
# beside the VSSO strap to the parting switch
THRU_Y, THRUB_Y = (1.0, 2.0), (3.5, 4.5)
trunk_x = {"THRU": (vsso_x[1] + 1.2, vsso_x[1] + 2.2), "THRUB": (vsso_x[1] + 3.2, vsso_x[1] + 4.2)}
rail_end = sout.drain_x[1] + 2.0
sheet.metal(M3, 0.0, THRU_Y[0], rail_end, THRU_Y[1])
sheet.metal(M4, 0.0, THRUB_Y[0], rail_end, THRUB_Y[1])
sheet.pin("THRU", M3, 0.0, THRU_Y[0], PIN, THRU_Y[1])
sheet.pin("THRUB", M4, 0.0, THRUB_Y[0], PIN, THRUB_Y[1])
LEVEL = {"THRU": M3, "THRUB": M4}


def head_pad(head, below):
    """A 0.8 um Metal1 landing just off a resistor head, for its via stack."""
    middle = (head.left + head.right) / 2
    if below:
        pad = db.DBox(middle - 0.4, head.bottom - 1.0, middle + 0.4, head.bottom - 0.2)
        sheet.metal(M1, head.left, pad.top, head.right, head.bottom + 0.1)
    else:
        pad = db.DBox(middle - 0.4, head.top + 0.2, middle + 0.4, head.top + 1.0)
        sheet.metal(M1, head.left, head.top - 0.1, head.right, pad.bottom)
    sheet.metal(M1, pad.left, pad.bottom, pad.right, pad.top)
    return pad


def down_to_rail(pad, net):
    """The pad's stack to the rail's metal, and straight down to the rail."""
    level = LEVEL[net]
    sheet.stack(pad.left, pad.bottom, pad.right, pad.top, M1, level)
    rail = THRU_Y if net == "THRU" else THRUB_Y
    sheet.metal(level, pad.left, rail[0], pad.right, pad.top)


def across_to_trunk(pad, net):
    level = LEVEL[net]
    sheet.stack(pad.left, pad.bottom, pad.right, pad.top, M1, level)
    sheet.metal(level, trunk_x[net][0], pad.bottom, pad.right, pad.top)
    return pad.top


def up_to(pad, top):
    """The pad on Metal2, straight up to a gate pad or a strap's lower end."""
    sheet.stack(pad.left, pad.bottom, pad.right, pad.top, M1, M2)
    sheet.metal(M2, pad.left, pad.bottom, pad.right, top)


def resistor(length, **place):
    device = rppd(sheet, RES_W, length, **place)
    low, high = sorted(device.ends, key=lambda box: box.bottom)
    return device, low, high


# Each resistor sits under the node it feeds, its far head on a rail or the trunk.
# Gates are entered from below, since the gate line leaves its ring on Metal2 there.

# Shunt arm: RSH feeds NSH from THRU, RGSH feeds GSH from THRUB
_, low, high = resistor(SHORT_L, left=ssh.source_x[0] - 10.0, bottom=8.0)
down_to_rail(head_pad(low, below=True), "THRU")
pad = head_pad(high, below=False)
sheet.stack(pad.left, pad.bottom, pad.right, pad.top, M1, M2)
sheet.metal(M2, pad.left, pad.bottom, ssh.source_x[0] + 1.0, pad.top)

_, low, high = resistor(GATE_L, left=ssh.source_x[0] - 6.0, bottom=8.0)
down_to_rail(head_pad(high, below=False), "THRUB")
pad = head_pad(low, below=True)
gate = ssh.gate_pad
sheet.stack(pad.left, pad.bottom, pad.right, pad.top, M1, M2)
sheet.metal(M2, pad.left, 5.6, pad.right, pad.top)
sheet.metal(M2, pad.left, 5.6, gate.right, 6.2)
sheet.metal(M2, gate.left, 5.6, gate.right, gate.bottom + 0.1)

# RFIN arm: RGIN feeds GIN from THRU, RIN feeds NIN and RMID feeds NMID from THRUB
_, low, high = resistor(GATE_L, left=sin.gate_pad.left - 0.2, top_side=sin.ring.bottom - 2.0)
down_to_rail(head_pad(low, below=True), "THRU")
up_to(head_pad(high, below=False), sin.gate_pad.bottom + 0.1)

for length, strap in ((FEED_L, sin.source_x), (SHORT_L, sin.drain_x)):
    _, low, high = resistor(length, left=strap[0] + 1.8, top_side=sin.bottom - 4.0)
    down_to_rail(head_pad(low, below=True), "THRUB")
    up_to(head_pad(high, below=False), sin.bottom + 0.4)

# RFOUT arm: RGOUT feeds GOUT from THRU, ROUT feeds NOUT from THRUB
_, low, high = resistor(GATE_L, left=sout.gate_pad.left - 0.2, top_side=sout.ring.bottom - 1.6)
down_to_rail(head_pad(low, below=True), "THRU")
up_to(head_pad(high, below=False), sout.gate_pad.bottom + 0.1)

_, low, high = resistor(SHORT_L, left=sout.drain_x[0] + 2.0, top_side=sout.bottom - 1.0)
down_to_rail(head_pad(low, below=True), "THRUB")
up_to(head_pad(high, below=False), sout.bottom + 0.4)

# Parting switch: RGAMP feeds GAMP from THRUB, RAMP feeds AMPOUT and RNAMP feeds
# NAMP from THRU, all three from the trunk
_, low, high = resistor(GATE_L, left=samp.gate_pad.left - 0.2, top_side=samp.ring.bottom - 1.6)
thrub_top = across_to_trunk(head_pad(low, below=True), "THRUB")
up_to(head_pad(high, below=False), samp.gate_pad.bottom + 0.1)

for strap in (samp.source_x, samp.drain_x):
    _, low, high = resistor(FEED_L, left=strap[0] + 2.0, top_side=samp.bottom - 1.0)
    thru_top = across_to_trunk(head_pad(low, below=True), "THRU")
    up_to(head_pad(high, below=False), samp.bottom + 0.4)

sheet.metal(M3, trunk_x["THRU"][0], THRU_Y[0], trunk_x["THRU"][1], thru_top)
sheet.metal(M4, trunk_x["THRUB"][0], THRUB_Y[0], trunk_x["THRUB"][1], thrub_top)

# VSS is the switches' tie rings, which the substrate joins
ring = ssh.ring
sheet.pin("VSS", M1, ring.left + 3.0, ring.bottom + 0.1, ring.left + 5.0, ring.bottom + 0.9)

for name, switch in (("SIN", sin), ("SOUT", sout), ("SSH", ssh), ("SAMP", samp)):
    middle = (switch.bottom + switch.top) / 2
    print(f"{name}: {switch.width:g} um, {switch.rows} rows of {switch.per_row}, {switch.length:.1f} x "
          f"{switch.top - switch.bottom:.1f} um, straps {switch.strap_ohm(middle, middle):.3f} ohm from the middle")
print(f"size {right_edge:.1f} x {top_edge:.1f} um")

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/lna_bypass.gds")
