# Run as: klayout -zz -r scripts/layout_ports.py -rd cell=NAME
# writes build/gds/NAME.ports.json: the cell's bounding box and the place of
# each port label in its top cell, in um, for the wire estimates between blocks
import json
import os

import pya

root = os.getcwd()
name = cell  # noqa: F821 (set with -rd)
gds = os.path.join(root, "build", "gds", f"{name}.gds")
layout = pya.Layout()
layout.read(gds)
top = layout.cell(name)
if top is None:
    raise SystemExit(f"{gds} has no cell {name}")

ports = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text():
            text = shape.dtext
            ports.setdefault(text.string, []).append([text.x, text.y, info.layer])

box = top.dbbox()
result = {"cell": name, "box": [box.left, box.bottom, box.right, box.top], "ports": ports}
with open(os.path.join(root, "build", "gds", f"{name}.ports.json"), "w") as handle:
    json.dump(result, handle, indent=1)
print(f"{name}: {box.width():.2f} x {box.height():.2f} um, ports {', '.join(sorted(ports))}")
