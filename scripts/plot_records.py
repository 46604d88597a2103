# Run as: klayout -zz -r scripts/plot_records.py -rd run=OUT
# writes doc/records/dac_transfer.png from the dac_transfer and dac_codes runs under OUT/spec
import csv
import os

import pya

CORNERS = (("tt", "#000000"), ("ss_cold", "#1f5fbf"), ("ss_hot", "#c03020"), ("sf_cold", "#2a9a3a"),
           ("fs_cold", "#b07a10"))
CODES = 32
WIDTH, HEIGHT = 640, 420

# plot area in layout units, one code and one uA each a fixed length
X_UNIT, Y_UNIT = 20.0, 20.0
Y_LOW, Y_HIGH = -8.0, 8.0

root = os.getcwd()
folder = os.path.join(root, run)  # noqa: F821 (set with -rd)
png = os.path.join(root, "doc", "records", "dac_transfer.png")


def model_currents(corner):
    path = os.path.join(folder, "spec", "dac_transfer", corner, "model_dac.csv")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if [int(row["code"]) for row in rows] != list(range(CODES)):
        raise SystemExit(f"{path} does not hold codes 0 to {CODES - 1}")
    return [float(row["sense_ua"]) for row in rows]


def transistor_currents(corner):
    """SN less SNB of every code in uA, from the dac_codes deck's sweep."""
    path = os.path.join(folder, "spec", "dac_codes", corner, "dac_codes.txt")
    with open(path) as handle:
        lines = handle.read().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if names[:3] != ["v-sweep", "i(vsn)", "i(vsnb)"] or [round(row[0]) for row in rows] != list(range(CODES)):
        raise SystemExit(f"{path} is not a sweep of i(vsn) and i(vsnb) over codes 0 to {CODES - 1}")
    return [(row[1] - row[2]) * 1e6 for row in rows]


def point(code, current):
    return pya.DPoint(code * X_UNIT, current * Y_UNIT)


layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("records")
frame = layout.layer(1, 0)
grid = layout.layer(2, 0)
labels = layout.layer(3, 0)
shapes = {}
for number, (corner, _) in enumerate(CORNERS):
    shapes[corner] = (layout.layer(10 + number, 0), layout.layer(20 + number, 0))

# axes, grid and labels
left, right = 0.0, (CODES - 1) * X_UNIT
bottom, top_edge = Y_LOW * Y_UNIT, Y_HIGH * Y_UNIT
top.shapes(frame).insert(pya.DBox(left, bottom, right, top_edge))
for code in range(0, CODES, 4):
    x = code * X_UNIT
    top.shapes(grid).insert(pya.DPath([pya.DPoint(x, bottom), pya.DPoint(x, top_edge)], 0.5))
    top.shapes(labels).insert(pya.DText(str(code), pya.DTrans(pya.DVector(x - 4, bottom - 22))))
for current in range(int(Y_LOW), int(Y_HIGH) + 1, 2):
    y = current * Y_UNIT
    top.shapes(grid).insert(pya.DPath([pya.DPoint(left, y), pya.DPoint(right, y)], 0.5))
    top.shapes(labels).insert(pya.DText(f"{current:+d}" if current else "0", pya.DTrans(pya.DVector(left - 40, y - 6))))
top.shapes(labels).insert(pya.DText("trim code", pya.DTrans(pya.DVector(right / 2 - 30, bottom - 48))))
top.shapes(labels).insert(pya.DText("SN less SNB (uA)", pya.DTrans(pya.DVector(left - 40, top_edge + 14))))

# the model's line and the drawn DAC's codes at each corner
for number, (corner, _) in enumerate(CORNERS):
    line, marks = shapes[corner]
    top.shapes(line).insert(pya.DPath([point(code, value) for code, value in enumerate(model_currents(corner))], 1.5))
    for code, value in enumerate(transistor_currents(corner)):
        centre = point(code, value)
        top.shapes(marks).insert(pya.DBox(centre.x - 3, centre.y - 3, centre.x + 3, centre.y + 3))
    y = top_edge - 24 - 22 * number
    top.shapes(line).insert(pya.DPath([pya.DPoint(30, y), pya.DPoint(60, y)], 1.5))
    top.shapes(marks).insert(pya.DBox(42, y - 3, 48, y + 3))
    top.shapes(labels).insert(pya.DText(corner, pya.DTrans(pya.DVector(70, y - 6))))
top.shapes(labels).insert(pya.DText("lines: model, squares: drawn DAC at 0.2 V",
                                    pya.DTrans(pya.DVector(right / 2 - 60, top_edge + 14))))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0")
view.set_config("text-color", "#000000")
view.show_layout(layout, False)
view.clear_layers()


def add(layer, colour, fill=False, width=1):
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layout.get_info(layer).layer}/0"
    properties.frame_color = int(colour[1:], 16)
    properties.fill_color = int(colour[1:], 16)
    properties.dither_pattern = 0 if fill else 1
    properties.width = width
    view.insert_layer(view.end_layers(), properties)


add(grid, "#d0d0d0", fill=True)
add(frame, "#000000")
add(labels, "#000000")
for corner, colour in CORNERS:
    line, marks = shapes[corner]
    add(line, colour, fill=True)
    add(marks, colour, fill=False, width=1)

view.max_hier()
view.zoom_box(pya.DBox(left - 60, bottom - 60, right + 40, top_edge + 40))
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png} ({WIDTH} x {HEIGHT})")
