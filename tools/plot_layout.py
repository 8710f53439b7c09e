"""Layout plot of a drawn cell."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layers shown, bottom to top: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0x9a9a40, 1, "nwell"),
    (65, 20, 0x30a030, 1, "diff"),
    (65, 44, 0x30a030, 0, "tap"),
    (66, 20, 0xd04040, 0, "poly"),
    (66, 13, 0xe0a030, 0, "high-resistance poly"),
    (67, 20, 0x8080ff, 1, "li"),
    (68, 20, 0x3050d0, 2, "metal1"),
    (69, 20, 0xd050d0, 3, "metal2"),
    (70, 20, 0x20b0b0, 4, "metal3"),
    (71, 20, 0xb07020, 5, "metal4"),
    (89, 44, 0x606060, 2, "MIM"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    print(f"plot_layout: rendering {args.gds}")
    view.save_image(args.png, args.width, args.height)
    cell = view.cellview(index).cell
    box = cell.dbbox()
    print(f"plot_layout: wrote {args.png} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
