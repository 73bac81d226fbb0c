"""Plot of the drawn vm."""

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot: the klayout module is missing; run this with the Python that has it (PYTHON_EXE)")

# Marker layers that only clutter a plot of this size, and the Metal3 text layer,
# which holds only the drivers' internal output labels
HIDDEN = {(63, 0), (189, 4), (235, 4), (30, 25)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS of the vm")
    parser.add_argument("png", help="PNG to write")
    parser.add_argument("--top", default="vm", help="top cell")
    parser.add_argument("--width", type=int, default=1200, help="width in pixels")
    args = parser.parse_args()

    # Find the kit's layer colours
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = Path(kit) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"plot: no layer properties at {properties}; set PDK_ROOT")
    if not Path(args.gds).is_file():
        sys.exit(f"plot: no GDS at {args.gds}; run make layout first")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    try:
        view.load_layout(args.gds, True)
    except RuntimeError as error:
        sys.exit(f"plot: cannot read {args.gds}: {error}")
    view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    if not layout.has_cell(args.top):
        sys.exit(f"plot: {args.gds} has no cell {args.top}")
    view.select_cell(layout.cell(args.top).cell_index(), 0)
    view.max_hier()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.9")
    view.set_config("text-color", "#202020")

    # Leave a margin for the port labels at the edges, and keep the outline's aspect ratio
    box = layout.cell(args.top).dbbox()
    print(f"plot: {args.top} is {box.width():.1f} by {box.height():.1f} um, writing {args.png}")
    box = box.enlarged(3.0, 3.0)
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
