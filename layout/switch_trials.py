# Trial sg13_hv_nmos switches for extraction, one GDS each in build/layout/trials
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from switch import M1, M2, M3, M5, Sheet, Switch, kit_layout  # noqa: E402

# name: width, finger, rows (um)
TRIALS = {
    "trial_200u_1u": (200.0, 1.0, 8),
    "trial_200u_2u": (200.0, 2.0, 4),
    "trial_200u_5u": (200.0, 5.0, 2),
    "trial_600u_1u": (600.0, 1.0, 20),
    "trial_600u_2u": (600.0, 2.0, 10),
    "trial_600u_5u": (600.0, 5.0, 4),
}

os.makedirs("build/layout/trials", exist_ok=True)
for name, (width, finger, rows) in TRIALS.items():
    layout = kit_layout()
    sheet = Sheet(layout, name)
    switch = Switch(sheet, width, finger, rows, x=8.0, y=5.0, bus_top=M3)

    ring = switch.ring
    sheet.pin("VSS", M1, ring.left + 0.2, ring.bottom + 0.1, ring.left + 0.8, ring.bottom + 0.9)
    sheet.pin("S", M5, switch.source_x[0], switch.bottom, switch.source_x[1], switch.bottom + 1.0)
    sheet.pin("D", M5, switch.drain_x[0], switch.bottom, switch.drain_x[1], switch.bottom + 1.0)
    pad = switch.gate_pad
    sheet.pin("G", M2, pad.left, pad.bottom, pad.right, pad.top)

    middle = (switch.bottom + switch.top) / 2
    print(f"{name}: {switch.right - switch.left:.1f} x {switch.top - switch.bottom:.1f} um, "
          f"{rows} rows of {switch.per_row}, straps {switch.strap_ohm(middle, middle):.3f} ohm from the middle")
    layout.write(f"build/layout/trials/{name}.gds")
