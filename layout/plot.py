"""Quadrature core layout plot"""

import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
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

# Inset of the I core's row: width in pixels, margin around the row and label sizes in
# um. The inset leaves out met3 and above, which cross the row and hide its fingers.
INSET_WIDTH = 640
INSET_LAYERS = {"64/18", "64/20", "65/20", "65/44", "66/20", "69/20"}
CAPTION = "I core row: A xmsw1, B xmsw2, Ip xminj1, In xminj2, D dummy"
INSET_MARGIN = 1.0
LABEL_SIZE = 0.5
CAPTION_SIZE = 0.45
GAP = 20
FRAME = 0xFF404040
WHITE = 0xFFFFFFFF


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


def render(view, box, width, height):
    image = view.get_pixels_with_options(SCALE * width, SCALE * height, 1, 1, 0, box)
    return blend(image, width, height)


def new_view():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def read_row(path):
    groups = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                groups.append((words[0], *map(float, words[1:5])))
    if not groups:
        sys.exit(f"plot: no row groups in {path}")
    print(f"plot: core row {' '.join(group[0] for group in groups)} from {path}")
    return groups


# Draw the caption and labels as glyph polygons in a layout of their own, so that
# they render at the scale of the row beneath them
def label_view(groups, caption_y, label_y):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("labels")
    layer = layout.layer(1, 0)
    font = db.TextGenerator.default_generator()
    texts = [(CAPTION, groups[0][1], caption_y, CAPTION_SIZE, False)]
    texts += [(name, (x1 + x2) / 2.0, label_y, LABEL_SIZE, True) for name, x1, _, x2, _ in groups]
    for text, x, y, size, centred in texts:
        glyphs = font.text(text, layout.dbu, size / font.dheight())
        shift = x / layout.dbu - (glyphs.bbox().center().x if centred else 0)
        top.shapes(layer).insert(glyphs.moved(round(shift), round(y / layout.dbu)))
    view = new_view()
    view.show_layout(layout, False)
    view.clear_layers()
    props = lay.LayerProperties()
    props.source = "1/0@1"
    props.fill_color = 0x000000
    props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.max_hier()
    return view


def show_layers(view, sources):
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.source.split("@")[0] in sources
        layer.next()


def paste(target, image, left, top):
    for y in range(image.height()):
        for x in range(image.width()):
            target.set_pixel(left + x, top + y, image.pixel(x, y))


def frame(target, left, top, right, bottom):
    for x in range(left, right + 1):
        target.set_pixel(x, top, FRAME)
        target.set_pixel(x, bottom, FRAME)
    for y in range(top, bottom + 1):
        target.set_pixel(left, y, FRAME)
        target.set_pixel(right, y, FRAME)


def main():
    gds, row, png = sys.argv[1], sys.argv[2], sys.argv[3]
    colours = kit_colours()
    view = new_view()
    view.load_layout(gds, False)
    view.clear_layers()
    fills = {
        "solid": 0,
        "half": view.add_stipple("half", [0b01, 0b10], 2),
        "quarter": view.add_stipple("quarter", [0b01, 0b00], 2),
    }

    # The view draws its last layer on top
    for source, fill in LAYERS:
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
    whole = render(view, box, width, height)

    # Zoom on the I core's row, from its first group to its last, with the gate tracks
    groups = read_row(row)
    x1 = groups[0][1] - INSET_MARGIN
    x2 = groups[-1][3] + INSET_MARGIN
    y1 = min(group[2] for group in groups) - 4.0
    y2 = max(group[4] for group in groups) + 4.0
    zoom = INSET_WIDTH / (x2 - x1)
    inset_height = round((y2 - y1) * zoom)
    print(f"plot: rendering the I core's row, {x2 - x1:.1f} x {y2 - y1:.1f} um at {INSET_WIDTH} x {inset_height} px")
    show_layers(view, INSET_LAYERS)
    inset = render(view, db.DBox(x1, y1, x2, y2), INSET_WIDTH, inset_height)

    # Put the caption and the group labels in a white band above the inset
    band = 2.2 * LABEL_SIZE + 2.0 * CAPTION_SIZE
    band_height = round(band * zoom)
    labels = label_view(groups, y2 + band - 1.5 * CAPTION_SIZE, y2 + 0.4 * LABEL_SIZE)
    label_band = render(labels, db.DBox(x1, y2, x2, y2 + band), INSET_WIDTH, band_height)

    # Place the inset beside the whole core, level with the row it shows
    row_top = round((box.top - y2) * scale)
    row_bottom = round((box.top - y1) * scale)
    inset_top = max(0, min(row_top - band_height, height - band_height - inset_height))
    out = lay.PixelBuffer(width + GAP + INSET_WIDTH, height)
    out.fill(WHITE)
    paste(out, whole, 0, 0)
    paste(out, label_band, width + GAP, inset_top)
    paste(out, inset, width + GAP, inset_top + band_height)
    frame(out, round((x1 - box.left) * scale), row_top, round((x2 - box.left) * scale), row_bottom)
    frame(out, width + GAP, inset_top + band_height, width + GAP + INSET_WIDTH - 1,
          inset_top + band_height + inset_height - 1)
    out.write_png(png)
    print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
