# Writes the kit's PCells that esd_clamp.py asks for, one GDS a variant.
# Run as: klayout -zz -r layout/devices.py -rd variants=build/gds/devices.json
import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")

folder = os.path.join(os.path.dirname(variants), "devices")
os.makedirs(folder, exist_ok=True)

with open(variants) as file:
    wanted = json.load(file)

# one PCell a layout, one at a time
for name, (pcell, parameters) in sorted(wanted.items()):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"{pcell} {parameters}: the PCell drew nothing")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(folder, f"{name}.gds"))
    print(f"{name}: {pcell} {parameters} {top.dbbox()}")
