import sys

import klayout.lay as lay

# GDS layer, datatype and colour of each routing layer shown
LAYERS = [
    ("M1", 19, "#9e9e9e"),
    ("M2", 20, "#1f77b4"),
    ("M3", 30, "#2ca02c"),
    ("M4", 40, "#d62728"),
    ("M5", 50, "#ff7f0e"),
    ("M6", 60, "#9467bd"),
    ("M7", 70, "#17becf"),
]
DIE_AREA = (235, 5)


def layer(source, color, dither, name):
    properties = lay.LayerPropertiesNode()
    properties.source = source
    properties.name = name
    properties.fill_color = int(color[1:], 16)
    properties.frame_color = int(color[1:], 16)
    properties.dither_pattern = dither
    return properties


def main(gds, png, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    view.insert_layer(view.end_layers(), layer(f"{DIE_AREA[0]}/{DIE_AREA[1]}@1", "#000000", 1, "die"))
    for name, number, color in LAYERS:
        view.insert_layer(view.end_layers(), layer(f"{number}/0@1", color, 5, name))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
