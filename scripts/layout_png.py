"""Picture of a drawn block's GDS for the documents, run with the klayout module."""

import sys

import klayout.lay as lay

# sky130 drawing layers, bottom to top: layer, datatype, name, colour, dither pattern
LAYERS = [
    (64, 20, "nwell", 0x9a9a70, 8),
    (65, 20, "diff", 0x2ca02c, 5),
    (65, 44, "tap", 0x7ec87e, 5),
    (66, 20, "poly", 0xd62728, 9),
    (66, 13, "poly resistor", 0x8c2d04, 2),
    (66, 44, "licon", 0x303030, 0),
    (67, 20, "li", 0x9467bd, 11),
    (68, 20, "met1", 0x1f77b4, 7),
    (68, 44, "via", 0x17375e, 0),
    (69, 20, "met2", 0xe377c2, 6),
    (69, 44, "via2", 0x7a1f5c, 0),
    (70, 20, "met3", 0x17becf, 10),
    (70, 44, "via3", 0x0b5f68, 0),
    (71, 20, "met4", 0xbcbd22, 12),
    (89, 44, "mim", 0xff7f0e, 3),
]

# pin labels, drawn as text only
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def layer_view(gds):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "0.6")
    view.load_layout(gds)
    view.clear_layers()
    view.max_hier()

    for layer, datatype, name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    return view


def main(gds, picture, size=900):
    view = layer_view(gds)
    for layer, datatype in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.03 * box.width(), 0.03 * box.height())
    scale = int(size) / max(box.width(), box.height())
    view.save_image_with_options(picture, round(box.width() * scale), round(box.height() * scale),
                                 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:4])
