# Draws the kit's inductor2 PCell at the geometry given with -rd and prints the
# inductance estimate that the cell reports. Run as
# klayout -b -r kit_estimate.py -rd w=20u -rd s=5u -rd d=160u -rd turns=4
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

layout = pya.Layout()
parameters = {"w": w, "s": s, "d": d, "nr_r": int(turns)}  # noqa: F821
cell = layout.create_cell("inductor2", "SG13_dev", parameters)
if cell is None:
    sys.exit("kit_estimate: the kit's inductor2 PCell was not found")
reported = cell.pcell_parameters_by_name()
for name in ("w", "s", "d", "nr_r", "lEstim", "rEstim"):
    print(f"{name} = {reported[name]}")
