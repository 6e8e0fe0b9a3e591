"""Picture of a drawn layout for the documents, from its GDS."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layers, drawn bottom to top
# (name, layer, datatype, colour, KLayout dither pattern: 0 solid, 1 hollow, 2 dotted)
LAYERS = [
    ("nwell", 64, 20, 0x8c8c8c, 1),
    ("diff", 65, 20, 0x2e8b57, 0),
    ("poly", 66, 20, 0xc0392b, 0),
    ("metal1", 68, 20, 0x4a6fd1, 2),
    ("metal2", 69, 20, 0xd17fd1, 2),
    ("metal3", 70, 20, 0x00a0a0, 2),
    ("capm", 89, 44, 0xe0b000, 0),
    ("metal4", 71, 20, 0x7050d0, 1),
    ("metal5", 72, 20, 0xe06020, 1),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise ValueError(f"{gds} holds no cell")
    view.clear_layers()
    for name, layer, datatype, color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1100)
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.width, args.height)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
