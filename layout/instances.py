"""Prints the device instances of a GDS's top cell as JSON: each instance's name (GDS property 61,
which Magic writes) and the centre of its bounding box in um.

    $PYTHON_EXE layout/instances.py build/layout/dropout_detector.gds

Run it with the Python that holds the klayout module ($PYTHON_EXE).
"""
import json
import sys

import klayout.db as db


def main() -> None:
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    ly = db.Layout()
    ly.read(sys.argv[1])
    top = ly.top_cell()
    found = {}
    for inst in top.each_inst():
        name = inst.property(61)
        if name is None:
            sys.exit(f"{sys.argv[1]}: an instance of {ly.cell(inst.cell_index).name} has no name")
        if name in found:
            sys.exit(f"{sys.argv[1]}: two instances named {name}")
        box = inst.bbox()
        found[name] = [box.center().x * ly.dbu, box.center().y * ly.dbu]
    print(json.dumps({"cell": top.name, "instances": found}))


if __name__ == "__main__":
    main()
