"""Render the drawn cdac_half from its GDS to doc/plots/cdac_half.png."""

import argparse

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((8, 0), "#d0d0d0", "Metal1"),
    ((10, 0), "#5b8fd9", "Metal2"),
    ((30, 0), "#53b36b", "Metal3"),
    ((50, 0), "#f2ecd0", "Metal4"),
    ((67, 0), "#b06ad0", "Metal5"),
    ((36, 0), "#e05050", "MIM"),
    ((126, 0), "#f0a030", "TopMetal1"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/cdac_half.gds")
    parser.add_argument("--cell", default="cdac_half")
    parser.add_argument("--out", default="doc/plots/cdac_half.png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.clear_layers()
    for (layer, datatype), color, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
