"""Draws drawn leaves' GDS as PNGs for the documents: python3 layout_plots.py LEAF.gds OUT.png [LEAF.gds OUT.png ...]"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, lowest first, and their colours
LAYERS = [
    ((64, 20), 0xd8d8f0, "nwell"),
    ((65, 20), 0x30a030, "diff"),
    ((66, 20), 0xc03030, "poly"),
    ((68, 20), 0x3050e0, "met1"),
    ((69, 20), 0xe060a0, "met2"),
    ((70, 20), 0x20b0b0, "met3"),
    ((71, 20), 0xe0a030, "met4"),
    ((89, 44), 0x806020, "capm"),
]


def main(source, target, size=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            raise SystemExit(f"layout_plots: {source} has no {name} layer ({layer}/{datatype})")
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("nwell", "met4", "capm") else 0
        props.transparent = name not in ("diff", "poly")
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
    # the longer side is drawn at size pixels, so a tall leaf stays as small as a wide one
    scale = size / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.zoom_box(box)
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3 or len(sys.argv) % 2 != 1:
        raise SystemExit("usage: layout_plots.py LEAF.gds OUT.png [LEAF.gds OUT.png ...]")
    for source, target in zip(sys.argv[1::2], sys.argv[2::2]):
        main(source, target)
