# Run as: klayout -zz -r scripts/plot_layout.py -rd cell=NAME
# writes doc/layout/NAME.png from build/gds/NAME.gds with the kit's layer colours
import os

import pya

root = os.getcwd()
name = cell  # noqa: F821 (set with -rd)
gds = os.path.join(root, "build", "gds", f"{name}.gds")
png = os.path.join(root, "doc", "layout", f"{name}.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(gds):
    raise SystemExit(f"no layout at {gds}")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# fill and frame only, so that the small plot stays readable
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

width = 700
box = view.box()
height = max(200, min(1400, round(width * box.height() / max(box.width(), 1e-9))))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
