"""PNG of a GDS, drawn with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", type=Path)
parser.add_argument("--out", type=Path, required=True)
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--height", type=int, default=1200)
parser.add_argument("--hide", default="", help="layer numbers to leave out, comma separated")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(str(args.gds), True)
view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
hidden = {int(number) for number in args.hide.split(",") if number}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.source_layer not in hidden
    view.set_layer_properties(layers, node)
    layers.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(str(args.out), args.width, args.height)
