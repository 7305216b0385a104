# ==============================================================================
# wakel_picture.py
# PNG picture of a built cell's layout
# ==============================================================================

import math
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

USAGE = "usage: $PYTHON_EXE layout/wakel_picture.py CELL.gds PICTURE.png"

WIDTH       = 800
OVERSAMPLE  = 1
MARGIN      = 0.05
TEXT_PIXELS = 15
BAR_SHARE   = 0.25
BAR_STEPS   = (1, 2, 5)
BACKGROUND  = "#ffffff"
INK         = "#202020"

# Layer, purpose, name, colour and dither pattern, drawn bottom to top. The
# hues follow the kit's layer properties, darkened to read on white.
LAYERS = (
    (64, 20, "nwell",  "#d4ecdc",  0),
    (65, 20, "diff",   "#2aa02a",  9),
    (65, 44, "tap",    "#a89200",  9),
    (66, 20, "poly",   "#e02020",  5),
    (67, 20, "li1",    "#c87828",  13),
    (68, 20, "met1",   "#2040e0",  6),
    (69, 20, "met2",   "#c020c0",  10),
    (70, 20, "met3",   "#10a0a0",  7),
    (66, 44, "licon1", "#303030",  0),
    (67, 44, "mcon",   "#3c3c90",  0),
    (68, 44, "via",    "#700098",  0),
    (69, 44, "via2",   "#b06000",  0),
)
BOUNDARY = (235, 4)

# Label layers and the drawing layers that they name
LABELS = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}

# Scale bar, legend names and port labels are drawn as polygons on a layer of
# their own in the copy of the layout that the view holds, because the view's
# own text and ruler fonts do not scale with the picture.
INK_LAYER = (1000, 0)


def fail(message):
    sys.stderr.write(f"error: {message}\n")
    sys.exit(1)


def colour(text):
    return int(text[1:], 16)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def check_layout(path, layout):
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} holds {len(tops)} top cells, where one was expected")
    top = tops[0]

    drawn = []
    for layer, purpose, name, _, _ in LAYERS:
        index = layout.find_layer(layer, purpose)
        if index is not None and not top.bbox_per_layer(index).empty():
            drawn.append((layer, purpose, name))
    names = [name for _, _, name in drawn]
    if "diff" not in names and "met1" not in names:
        fail(f"{path} draws no diff and no met1 in {top.name}")

    index = layout.find_layer(*BOUNDARY)
    boundary = top.dbbox_per_layer(index) if index is not None else db.DBox()
    if boundary.empty():
        fail(f"{path} has no cell boundary ({BOUNDARY[0]}/{BOUNDARY[1]}) in {top.name}")
    return top, boundary, drawn


# ------------------------------------------------------------------------------
# Annotation
# ------------------------------------------------------------------------------

def bar_length(width):
    """Longest 1-2-5 length in um that fits the bar's share of the width."""
    target = width * BAR_SHARE
    decade = 10 ** math.floor(math.log10(target))
    return max(step * decade for step in BAR_STEPS if step * decade <= target)


def text_region(layout, text, height, x, y):
    generator = db.TextGenerator.default_generator()
    region = generator.text(text, layout.dbu, height / generator.dheight())
    return region.moved(round(x / layout.dbu), round(y / layout.dbu))


def add_labels(layout, top, ink, height):
    """Port labels of the top cell, centred on their points and turned along
    a vertical wire. A label that would cover one placed before it is left
    out, so that a dense tile stays legible; both counts are returned."""
    dbu = layout.dbu
    placed = []
    skipped = 0
    for (layer, purpose), drawing in LABELS.items():
        index = layout.find_layer(layer, purpose)
        if index is None:
            continue
        wires = db.Region()
        wire_index = layout.find_layer(*drawing)
        if wire_index is not None:
            wires = db.Region(top.begin_shapes_rec(wire_index)).merged()

        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            point = db.Box(round(text.x / dbu) - 1, round(text.y / dbu) - 1,
                           round(text.x / dbu) + 1, round(text.y / dbu) + 1)
            under = wires.interacting(db.Region(point)).bbox()
            region = text_region(layout, text.string, height, 0, 0)
            if not under.empty() and under.height() > 2 * under.width():
                region.transform(db.Trans(db.Trans.R90))
            box = region.bbox()
            region.move(round(text.x / dbu) - box.center().x, round(text.y / dbu) - box.center().y)
            room = region.bbox().enlarged(round(height * 0.3 / dbu))
            if any(room.overlaps(other) for other in placed):
                skipped += 1
                continue
            placed.append(room)
            ink.insert(region)
    return len(placed), skipped


def add_key(layout, top, boundary, drawn, ink, height):
    """Scale bar and layer legend under the cell; returns the lowest y."""
    dbu = layout.dbu
    gap = height * 0.6
    length = bar_length(boundary.width())

    # Scale bar
    y = boundary.bottom - 2.5 * height
    ink.insert(db.Box(round(boundary.left / dbu), round(y / dbu),
                      round((boundary.left + length) / dbu), round((y + height * 0.35) / dbu)))
    for x in (boundary.left, boundary.left + length):
        ink.insert(db.Box(round((x - height * 0.06) / dbu), round((y - height * 0.3) / dbu),
                          round((x + height * 0.06) / dbu), round((y + height * 0.65) / dbu)))
    ink.insert(text_region(layout, f"{length:g} um", height,
                           boundary.left + length + gap, y - height * 0.3))

    # Legend, wrapped at the cell's width
    x = boundary.left
    y -= 2 * height
    for layer, purpose, name in drawn:
        label = text_region(layout, name, height, 0, 0)
        width = height + gap * 0.5 + label.bbox().width() * dbu
        if x > boundary.left and x + width > boundary.right:
            x = boundary.left
            y -= 1.6 * height
        swatch = layout.layer(layer, purpose)
        top.shapes(swatch).insert(db.DBox(x, y, x + height, y + height))
        ink.insert(label.moved(round((x + height + gap * 0.5) / dbu), round(y / dbu)))
        x += width + 1.5 * gap
    return y - height, length


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def mark_generated(picture_path, layout_path, cell):
    """Adds PNG text chunks that name the cell and this generator."""
    with open(picture_path, "rb") as handle:
        data = handle.read()
    header = 8 + 8 + 13 + 4
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        fail(f"KLayout wrote {picture_path}, which is not a PNG")
    chunks = b""
    for key, value in (("Title", cell),
                       ("Comment", f"Generated by layout/wakel_picture.py from {layout_path}")):
        body = b"tEXt" + key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    with open(picture_path, "wb") as handle:
        handle.write(data[:header] + chunks + data[header:])


def add_layer(view, source, name, fill, frame, pattern, width=1):
    node = lay.LayerProperties()
    node.source = source
    node.name = name
    node.fill_color = colour(fill)
    node.frame_color = colour(frame)
    node.dither_pattern = pattern
    node.width = width
    view.insert_layer(view.end_layers(), node)


def save_picture(layout_path, picture_path):
    if not os.path.isfile(layout_path):
        fail(f"{layout_path} is missing")
    directory = os.path.dirname(picture_path)
    if directory and not os.path.isdir(directory):
        fail(f"{directory} is missing")

    view = lay.LayoutView()
    for key, value in (("background-color", BACKGROUND), ("grid-visible", "false"),
                       ("text-visible", "false")):
        view.set_config(key, value)
    try:
        view.load_layout(layout_path, False)
    except Exception as problem:
        fail(f"{layout_path} cannot be read as GDS: {problem}")
    layout = view.cellview(0).layout()
    top, boundary, drawn = check_layout(layout_path, layout)

    # Annotation in the view's copy of the layout, with text of a fixed
    # height in pixels
    ink = db.Region()
    size = max(boundary.width(), boundary.height())
    margin = MARGIN * size
    text_height = TEXT_PIXELS * (boundary.width() + 2 * margin) / WIDTH
    labels, skipped = add_labels(layout, top, ink, text_height)
    bottom, length = add_key(layout, top, boundary, drawn, ink, text_height)
    top.shapes(layout.layer(*INK_LAYER)).insert(ink)

    view.clear_layers()
    for layer, purpose, name, hue, pattern in LAYERS:
        add_layer(view, f"{layer}/{purpose}@1", name, hue, hue, pattern)
    add_layer(view, f"{BOUNDARY[0]}/{BOUNDARY[1]}@1", "boundary", INK, INK, 1, 2)
    add_layer(view, f"{INK_LAYER[0]}/{INK_LAYER[1]}@1", "ink", INK, INK, 0)
    view.max_hier()

    target = db.DBox(boundary.left - margin, bottom - margin,
                     boundary.right + margin, boundary.top + margin)
    height = round(WIDTH * target.height() / target.width())
    view.save_image_with_options(picture_path, WIDTH, height, 0, OVERSAMPLE, 1.0 / OVERSAMPLE,
                                 target, False)
    if not os.path.isfile(picture_path) or os.path.getsize(picture_path) == 0:
        fail(f"KLayout wrote no picture to {picture_path}")
    mark_generated(picture_path, layout_path, top.name)

    print(f"{picture_path}: {top.name}, {boundary.width():g} um x {boundary.height():g} um, "
          f"{WIDTH} x {height} px, {os.path.getsize(picture_path)} bytes, "
          f"scale bar {length:g} um, {labels} labels shown, {skipped} left out, "
          f"layers {' '.join(name for _, _, name in drawn)}")


def main(arguments):
    if len(arguments) != 2 or not arguments[0].endswith(".gds") or not arguments[1].endswith(".png"):
        fail(USAGE)
    save_picture(*arguments)


if __name__ == "__main__":
    main(sys.argv[1:])
