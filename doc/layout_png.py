import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]

# each drawn block's layout and the datasheet's picture of it
BLOCKS = {
    "comparator": ("albite_comparator", "comparator_layout.png"),
    "cdac_array": ("albite_cdac_array", "cdac_array_layout.png"),
    "bootstrap_switch": ("albite_bootstrap_switch", "bootstrap_switch_layout.png"),
    "subarray_switch": ("albite_subarray_switch", "subarray_switch_layout.png"),
    "driver": ("albite_driver", "driver_layout.png"),
}

# layers shown, so that the picture reads as devices and wiring rather than implants
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
}


def render(gds, output, width):
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise SystemExit(f"{properties}: no layer properties")
    if not gds.is_file():
        raise SystemExit(f"{gds}: no layout, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    view.zoom_box(box.enlarged(0.05 * box.width(), 0.05 * box.height()))
    height = round(width * box.height() / box.width())
    view.save_image(str(output), width, height)
    print(f"{top.name}: {box.width():.2f} um x {box.height():.2f} um, {output}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", choices=BLOCKS, default="comparator")
    parser.add_argument("--gds", type=pathlib.Path, help="in place of the block's own layout")
    parser.add_argument("--output", type=pathlib.Path, help="in place of the block's picture in doc/")
    parser.add_argument("--width", type=int, default=480)
    arguments = parser.parse_args()
    cell, picture = BLOCKS[arguments.block]
    gds = arguments.gds or ROOT / "build/layout" / f"{cell}.gds"
    output = arguments.output or ROOT / "doc" / picture
    render(gds, output, arguments.width)


if __name__ == "__main__":
    main()
