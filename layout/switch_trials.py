# Trial sg13_hv_nmos switches for extraction, one GDS each in build/layout/trials
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from switch import M1, M2, M3, M5, Sheet, Switch, tie_ring  # noqa: E402

# name: width, finger, rows (um)
TRIALS = {
    "trial_200u_1u": (200.0, 1.0, 8),
    "trial_200u_2u": (200.0, 2.0, 4),
    "trial_600u_1u": (600.0, 1.0, 20),
    "trial_600u_2u": (600.0, 2.0, 10),
}

os.makedirs("build/layout/trials", exist_ok=True)
for name, (width, finger, rows) in TRIALS.items():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    sheet = Sheet(layout, name)
    switch = Switch(sheet, width, finger, rows, x=8.0, y=5.0, bus_top=M3)

    ring = (switch.left - 2.0, switch.bottom - 4.0, switch.right + 2.0, switch.top + 2.0)
    tie_ring(sheet, *ring)
    sheet.pin("VSS", M1, ring[0] + 0.2, ring[1] + 0.1, ring[0] + 0.8, ring[1] + 0.9)
    sheet.pin("S", M5, switch.source_x[0], switch.bottom, switch.source_x[1], switch.bottom + 1.0)
    sheet.pin("D", M5, switch.drain_x[0], switch.bottom, switch.drain_x[1], switch.bottom + 1.0)
    sheet.pin("G", M2, *switch.gate_pad)

    middle = (switch.bottom + switch.top) / 2
    print(f"{name}: {switch.right - switch.left:.1f} x {switch.top - switch.bottom:.1f} um, "
          f"{rows} rows of {switch.per_row}, straps {switch.strap_ohm(middle, middle):.3f} ohm from the middle")
    layout.write(f"build/layout/trials/{name}.gds")
