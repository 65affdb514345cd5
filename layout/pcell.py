# SG13_dev device cells to GDS, one after another (klayout -zz -rd jobs=FILE -r layout/pcell.py)
import json
import sys

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("the SG13_dev library did not load: KLAYOUT_PATH must hold the kit's klayout folder")

with open(jobs) as handle:
    requests = json.load(handle)

for request in requests:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    parameters = {key: str(value) for key, value in request["params"].items()}
    variant = layout.create_cell(request["device"], "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"SG13_dev has no device {request['device']}")

    # flatten the library proxy into a plain cell of the wanted name
    top = layout.create_cell(request["name"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    for index in range(layout.cells()):
        if index != top.cell_index() and layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    if top.bbox().empty():
        sys.exit(f"{request['name']} came out empty")
    layout.write(request["out"])
