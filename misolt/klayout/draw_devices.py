# Draws SG13_dev PCell variants into one flat GDS each; run by misolt.devices
# under `klayout -zz -rd jobs=FILE -r draw_devices.py`.
import json

import pya

jobs = json.load(open(jobs))  # noqa: F821 (set by -rd)

for job in jobs:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(job["name"])
    device = layout.create_cell(job["pcell"], "SG13_dev", job["params"])
    if device is None:
        raise RuntimeError(f"PCell {job['pcell']} of SG13_dev could not be created")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise RuntimeError(f"PCell {job['pcell']} {job['params']} drew nothing")
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(job["path"], options)
