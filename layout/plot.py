"""Quadrature core layout plot"""

import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.lay as lay

LONG_SIDE = 900

# Render at twice the size and average each 2 x 2 block, so that the 2 px
# stipples below blend into tints and lower layers show through upper ones
SCALE = 2

# Layers drawn, bottom to top, with their fill
LAYERS = [
    ("64/18", "quarter"),  # dnwell
    ("64/20", "quarter"),  # nwell
    ("65/20", "solid"),  # diff
    ("65/44", "half"),  # tap
    ("66/20", "solid"),  # poly
    ("69/20", "half"),  # met2
    ("70/20", "quarter"),  # met3
    ("89/44", "half"),  # capm
    ("71/20", "half"),  # met4
    ("72/20", "half"),  # met5
]


def kit_colours():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(path):
        sys.exit(f"plot: no layer properties at {path}")
    colours = {}
    for node in ElementTree.parse(path).getroot().iter("properties"):
        source = node.findtext("source", "").split("@")[0].strip()
        colour = node.findtext("fill-color", "")
        if colour.startswith("#"):
            colours[source] = int(colour[1:], 16)
    print(f"plot: layer colours from {path}")
    return colours


def blend(image, width, height):
    out = lay.PixelBuffer(width, height)
    count = SCALE * SCALE
    for y in range(height):
        for x in range(width):
            red = green = blue = 0
            for dy in range(SCALE):
                for dx in range(SCALE):
                    pixel = image.pixel(SCALE * x + dx, SCALE * y + dy)
                    red += (pixel >> 16) & 255
                    green += (pixel >> 8) & 255
                    blue += pixel & 255
            out.set_pixel(x, y, 0xFF000000 | (red // count) << 16 | (green // count) << 8 | blue // count)
    return out


def main():
    gds, png = sys.argv[1], sys.argv[2]
    colours = kit_colours()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    fills = {
        "solid": 0,
        "half": view.add_stipple("half", [0b01, 0b10], 2),
        "quarter": view.add_stipple("quarter", [0b01, 0b00], 2),
    }

    # The view draws its first layer on top
    for source, fill in reversed(LAYERS):
        props = lay.LayerProperties()
        props.source = source + "@1"
        props.fill_color = colours[source]
        props.frame_color = colours[source]
        props.dither_pattern = fills[fill]
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    print(f"plot: rendering {box.width():.1f} x {box.height():.1f} um at {width} x {height} px")
    image = view.get_pixels_with_options(SCALE * width, SCALE * height, 1, 1, 0, box)
    blend(image, width, height).write_png(png)
    print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
