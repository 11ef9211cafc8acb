"""The kit's PCells named in a JSON list, each to a GDS file of its own (PYTHON_EXE or klayout -zz)."""

import json
import os
import sys
from pathlib import Path

import pya

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"


def main(listing, folder):
    devices = json.loads(Path(listing).read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    if not pya.Technology.has_technology("sg13g2"):
        pya.Technology.create_technology("sg13g2").load(str(KLAYOUT / "tech" / "sg13g2.lyt"))
    sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    # one layout for each PCell: several variants in one layout have shared sub-cells
    for device in devices:
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        variant = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
        if variant is None or variant.bbox().empty():
            sys.exit(f"pcells: {device['pcell']} {device['params']} gave no layout")
        top = layout.create_cell(device["name"])
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        top.flatten(True)
        options = pya.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(str(folder / f"{device['name']}.gds"), options)


# klayout -zz -r passes the files as -rd listing=... -rd folder=...
if "listing" in globals():
    main(listing, folder)  # noqa: F821
elif __name__ == "__main__":
    main(*sys.argv[1:3])
