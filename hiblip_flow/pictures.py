"""Pictures of the sweep cells for the guide: python -m hiblip_flow.pictures BUILD OUTDIR"""

import math
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout
import klayout.db as kdb
import klayout.lay as klay

from hiblip import tech

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), tech.KIT, "libs.tech/klayout/tech",
                        f"{tech.KIT}.lyp")
LONG_SIDE = 480
LEAST_SIDE = 120
GREATEST_SIDE = 960
MARGIN = 0.03

# Room a label takes in pixels with KLayout's default text font (text-font 0) at
# the oversampling below. The text sits up and to the right of its origin.
CHARACTER_WIDTH = 8
TEXT_HEIGHT = 14
LABEL_GAP = 3
LABEL_INDENT = 8
OVERSAMPLING = 3
SOFTWARE = f"hiblip_flow.pictures with KLayout {klayout.__version__}"

# the kit's colours are chosen for a dark background
VIEW = {
    "background-color": "#000000",
    "grid-visible": "false",
    "text-visible": "true",
    "text-color": "#ffffff",
    "text-font": "0",
    "ruler-color": "#ffffff",
}


class PictureError(Exception):
    def __init__(self, name, message):
        super().__init__(f"{name}: {message}")


def picture_size(width, height):
    """Pixel size of a picture of a frame of width by height um."""
    if not (width > 0 and height > 0):
        raise ValueError(f"a frame of {width} by {height} um has no picture")
    aspect = max(width, height) / min(width, height)

    # Long strips grow in length until the short side has room for labels,
    # and past the greatest length they are padded across instead.
    long_side = min(GREATEST_SIDE, max(LONG_SIDE, math.ceil(LEAST_SIDE * aspect)))
    short_side = max(LEAST_SIDE, round(long_side / aspect))
    return (long_side, short_side) if width >= height else (short_side, long_side)


def frame_of(box):
    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    return frame, picture_size(frame.width(), frame.height())


def pixel_of(point, frame, size):
    """Pixel position of a point in um, with y downwards, as KLayout fits the frame into the picture."""
    width, height = size
    scale = min(width / frame.width(), height / frame.height())
    centre = frame.center()
    return width / 2 + (point.x - centre.x) * scale, height / 2 - (point.y - centre.y) * scale


def micron_of(x, y, frame, size):
    width, height = size
    scale = min(width / frame.width(), height / frame.height())
    centre = frame.center()
    return kdb.DPoint(centre.x + (x - width / 2) / scale, centre.y - (y - height / 2) / scale)


def label_box(name, x, y):
    return x, y - TEXT_HEIGHT, x + CHARACTER_WIDTH * len(name), y


def overlap(first, second):
    left, top, right, bottom = first
    other_left, other_top, other_right, other_bottom = second
    return (left < other_right + LABEL_GAP and other_left < right + LABEL_GAP
            and top < other_bottom + LABEL_GAP and other_top < bottom + LABEL_GAP)


def place_labels(labels, size):
    """Pixel spots (x, y) of labels given as (name, x, y) with y downwards, none overlapping."""
    spots = [(x, y) for _, x, y in labels]
    groups = [[index] for index in range(len(labels))]

    def clash(first, second):
        return any(overlap(label_box(labels[i][0], *spots[i]), label_box(labels[j][0], *spots[j]))
                   for i in first for j in second)

    # Overlapping labels are merged into a group and stacked as a column beside
    # their pins. Groups only ever merge, so there is at most one pass a label.
    for _ in range(len(labels)):
        merged = False
        for first in range(len(groups)):
            for second in range(len(groups) - 1, first, -1):
                if clash(groups[first], groups[second]):
                    groups[first] += groups.pop(second)
                    merged = True
        if not merged:
            return spots
        for group in groups:
            if len(group) > 1:
                for index, spot in stack(labels, group, size).items():
                    spots[index] = spot
    return spots


def stack(labels, group, size):
    """Spots of a group of labels, one above the other in the order of their pins."""
    width, height = size
    pitch = TEXT_HEIGHT + LABEL_GAP
    order = sorted(group, key=lambda index: (-labels[index][2], labels[index][1], labels[index][0]))
    span = (len(order) - 1) * pitch + TEXT_HEIGHT
    if span >= height:
        names = ", ".join(labels[index][0] for index in order)
        raise ValueError(f"labels {names} need {span} px and the picture is {height} px high")

    # centred on the pins, then pushed inside the picture
    bottom = round(sum(labels[index][2] for index in group) / len(group) + (len(order) - 1) * pitch / 2)
    bottom = min(height - 1, max(bottom, span))
    spots = {}
    for rank, index in enumerate(order):
        name, x, _ = labels[index]
        x = max(0, min(x + LABEL_INDENT, width - 1 - CHARACTER_WIDTH * len(name)))
        spots[index] = (x, bottom - rank * pitch)
    return spots


def blank(pixels):
    first = pixels.pixel(0, 0)
    return all(pixels.pixel(x, y) == first for y in range(pixels.height()) for x in range(pixels.width()))


def text_chunk(key, text):
    body = b"tEXt" + key.encode("latin-1") + b"\0" + text.encode("latin-1")
    return struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))


def with_text(png, texts):
    # tEXt goes straight after IHDR, which is always the first chunk
    if png[12:16] != b"IHDR":
        raise ValueError("PNG data does not start with IHDR")
    end = 8 + 12 + struct.unpack(">I", png[8:12])[0]
    return png[:end] + b"".join(text_chunk(key, text) for key, text in texts.items()) + png[end:]


def read_text(png):
    """The tEXt chunks of a PNG as a dict."""
    texts = {}
    position = 8
    while position + 8 <= len(png):
        length, kind = struct.unpack(">I4s", png[position:position + 8])
        if kind == b"tEXt":
            key, _, text = png[position + 8:position + 8 + length].partition(b"\0")
            texts[key.decode("latin-1")] = text.decode("latin-1")
        position += 12 + length
    return texts


def spread_labels(view, top, frame, size):
    """Move the labels of the loaded top cell apart and draw a leader from each moved label to its pin."""
    # The view holds its own copy of the layout, so flattening and moving texts
    # there leaves the GDS alone.
    layout = top.layout()
    top.flatten(-1, True)
    texts = [shape for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()]
    labels = [(shape.text_string, *pixel_of(shape.dtext.position(), frame, size)) for shape in texts]
    spots = place_labels(labels, size)

    for shape, (_, *pin), spot in zip(texts, labels, spots):
        if tuple(pin) == spot:
            continue
        position = micron_of(*spot, frame, size)
        text = shape.dtext
        text.x, text.y = position.x, position.y
        shape.dtext = text
        leader = klay.Annotation()
        leader.style = klay.Annotation.StyleLine
        leader.outline = klay.Annotation.OutlineDiag
        leader.fmt = ""
        leader.p1 = micron_of(*pin, frame, size)
        leader.p2 = micron_of(spot[0] - 2, spot[1] - TEXT_HEIGHT / 2, frame, size)
        view.insert_annotation(leader)


def render(gds, name):
    """PNG data of the top cell of one GDS, with its tEXt chunks."""
    gds = Path(gds)
    if not LAYER_PROPERTIES.is_file():
        raise PictureError(name, f"no layer properties file at {LAYER_PROPERTIES} (set PDK_ROOT)")
    if not gds.is_file():
        raise PictureError(name, f"no GDS at {gds}")

    view = klay.LayoutView(True)
    for key, value in VIEW.items():
        view.set_config(key, value)
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(name, f"{gds} does not load ({error})") from None
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(name, f"{gds} holds {len(tops)} top cells, not one")
    top = tops[0]
    view.select_cell(top.cell_index(), 0)
    view.load_layer_props(str(LAYER_PROPERTIES), True)
    view.max_hier()

    # every drawn layer on
    drawn = {index for index in layout.layer_indexes() if not top.bbox_per_layer(index).empty()}
    if not drawn:
        raise PictureError(name, f"{gds} draws nothing in {top.name}")
    shown = set()
    nodes = view.begin_layers()
    while not nodes.at_end():
        node = nodes.current()
        if node.layer_index() in drawn:
            node.visible = True
            shown.add(node.layer_index())
        nodes.next()
    hidden = drawn - shown
    if hidden:
        names = ", ".join(sorted(layout.get_info(index).to_s() for index in hidden))
        raise PictureError(name, f"layers {names} have no entry in {LAYER_PROPERTIES}")

    # labels apart
    frame, (width, height) = frame_of(top.dbbox())
    try:
        spread_labels(view, top, frame, (width, height))
    except ValueError as error:
        raise PictureError(name, str(error)) from None

    # render
    pixels = view.get_pixels_with_options(width, height, 1, OVERSAMPLING, 0, frame)
    if blank(pixels):
        raise PictureError(name, f"the picture of {gds} is blank")
    comment = f"generated by make docs (python -m hiblip_flow.pictures) from {gds.as_posix()}, do not edit"
    return with_text(pixels.to_png_data(), {"Software": SOFTWARE, "Comment": comment})


def cell_names(build):
    listing = Path(build, "cells.txt")
    if not listing.is_file():
        raise PictureError("cells.txt", f"no cell list at {listing} (run make cells)")
    names = listing.read_text().split()
    if not names:
        raise PictureError("cells.txt", f"{listing} lists no cells")
    return names


def main(argv):
    if len(argv) != 2:
        print("usage: python -m hiblip_flow.pictures BUILD OUTDIR", file=sys.stderr)
        return 2
    build, outdir = argv
    if not LAYER_PROPERTIES.is_file():
        print(f"error: no layer properties file at {LAYER_PROPERTIES} (set PDK_ROOT)", file=sys.stderr)
        return 1
    try:
        names = cell_names(build)
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    pictures = {}
    failed = 0
    for name in names:
        try:
            pictures[name] = render(Path(build, "gds", f"{name}.gds"), name)
        except PictureError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"{failed} of {len(names)} cells have no picture, nothing written", file=sys.stderr)
        return 1

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for name, png in pictures.items():
        (outdir / f"{name}.png").write_bytes(png)

    # drop pictures of cells that left the sweep
    for path in sorted(outdir.glob("*.png")):
        if path.stem in pictures:
            continue
        if read_text(path.read_bytes()).get("Software", "").startswith("hiblip_flow.pictures"):
            path.unlink()
            print(f"removed {path}, {path.stem} is not in the sweep")
    print(f"{len(pictures)} pictures written to {outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
