import random
import struct
import subprocess
import sys

import klayout.db as kdb
import klayout.lay as klay
import pytest

from conftest import ROOT
from hiblip import tech
from hiblip_flow import pictures

MIM_LAYERS = {"met3": (70, 20), "capm": (89, 44), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
              "met5": (72, 20)}


def write_cell(build, name, layers, label=True):
    """A 10 um by 5 um cell with a shrinking box on each layer."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    for step, layer in enumerate(layers):
        inset = 500 * step
        cell.shapes(layout.layer(*layer)).insert(kdb.Box(inset, inset, 10000 - inset, 5000 - inset))
    if label:
        cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).insert(kdb.Text("S", 5000, 2500))
    gds = build / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return gds


def list_cells(build, *names):
    (build / "cells.txt").write_text("".join(f"{name}\n" for name in names))


def run_pictures(build, outdir):
    return subprocess.run([sys.executable, "-m", "hiblip_flow.pictures", str(build), str(outdir)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def png_size(png):
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", png[16:24])


def test_cell_renders(tmp_path):
    layers = [tech.LAYERS[name] for name in ("diff", "poly", "met1")]
    write_cell(tmp_path, "probe", layers)
    list_cells(tmp_path, "probe")
    result = run_pictures(tmp_path, tmp_path / "pictures")
    assert result.returncode == 0, result.stderr

    png = (tmp_path / "pictures/probe.png").read_bytes()
    # 3 % margin on every side of the 10 um by 5 um box
    assert png_size(png) == (480, round(480 * 5.6 / 10.6))
    texts = pictures.read_text(png)
    assert texts["Software"].startswith("hiblip_flow.pictures")
    assert "gds/probe.gds" in texts["Comment"] and "do not edit" in texts["Comment"]
    assert not pictures.blank(klay.PixelBuffer.from_png_data(png))


@pytest.mark.parametrize("layer", MIM_LAYERS)
def test_mim_layer_shows(tmp_path, layer):
    gds = write_cell(tmp_path, "mim_probe", [MIM_LAYERS[layer]], label=False)
    png = pictures.render(gds, "mim_probe")
    assert not pictures.blank(klay.PixelBuffer.from_png_data(png))


def test_missing_gds_fails(tmp_path):
    write_cell(tmp_path, "probe", [tech.LAYERS["met1"]])
    list_cells(tmp_path, "probe", "absent")
    result = run_pictures(tmp_path, tmp_path / "pictures")
    assert result.returncode != 0
    assert "absent: no GDS" in result.stderr
    assert not (tmp_path / "pictures/probe.png").exists()


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds/garbled.gds").write_bytes(random.Random(1).randbytes(4096))
    list_cells(tmp_path, "garbled")
    result = run_pictures(tmp_path, tmp_path / "pictures")
    assert result.returncode != 0
    assert "garbled:" in result.stderr and "does not load" in result.stderr


def test_empty_cell_fails(tmp_path):
    write_cell(tmp_path, "empty", [], label=False)
    list_cells(tmp_path, "empty")
    result = run_pictures(tmp_path, tmp_path / "pictures")
    assert result.returncode != 0
    assert "empty:" in result.stderr and "draws nothing" in result.stderr


def test_missing_cell_list_fails(tmp_path):
    write_cell(tmp_path, "probe", [tech.LAYERS["met1"]])
    result = run_pictures(tmp_path, tmp_path / "pictures")
    assert result.returncode != 0
    assert "cells.txt" in result.stderr


def test_pictures_of_dropped_cells_are_removed(tmp_path):
    write_cell(tmp_path, "probe", [tech.LAYERS["met1"]])
    write_cell(tmp_path, "dropped", [tech.LAYERS["met2"]])
    outdir = tmp_path / "pictures"
    outdir.mkdir()
    (outdir / "dropped.png").write_bytes(pictures.render(tmp_path / "gds/dropped.gds", "dropped"))
    (outdir / "drawing.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    list_cells(tmp_path, "probe")
    result = run_pictures(tmp_path, outdir)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in outdir.iterdir()) == ["drawing.png", "probe.png"]


# picture size

@pytest.mark.parametrize("long, short, size", [
    (400, 100, (480, 120)),
    (401, 100, (482, 120)),
    (800, 100, (960, 120)),
    (801, 100, (960, 120)),
    (3000, 100, (960, 120)),
    (100, 100, (480, 480)),
    (480, 119, (485, 120)),
])
def test_picture_follows_aspect_within_limits(long, short, size):
    assert pictures.picture_size(long, short) == size
    assert pictures.picture_size(short, long) == size[::-1]


@pytest.mark.parametrize("width, height", [(0, 10), (10, 0), (-5, 10), (float("nan"), 10)])
def test_frame_without_area_has_no_picture(width, height):
    with pytest.raises(ValueError, match="has no picture"):
        pictures.picture_size(width, height)


# label placement

PITCH = pictures.TEXT_HEIGHT + pictures.LABEL_GAP


@pytest.mark.parametrize("first, second", [("D0", "D1"), ("D1", "D0")])
def test_labels_one_pitch_apart_stay(first, second):
    labels = [(first, 100, 60), (second, 100, 60 - PITCH)]
    assert pictures.place_labels(labels, (480, 120)) == [(100, 60), (100, 60 - PITCH)]
    assert pictures.place_labels(labels[::-1], (480, 120)) == [(100, 60 - PITCH), (100, 60)]


@pytest.mark.parametrize("lower, upper", [("D0", "D1"), ("D1", "D0")])
def test_labels_just_inside_a_pitch_are_stacked_in_pin_order(lower, upper):
    labels = [(lower, 100, 60), (upper, 100, 61 - PITCH)]
    for given in (labels, labels[::-1]):
        spots = dict(zip((name for name, *_ in given), pictures.place_labels(given, (480, 120))))
        assert spots[lower][1] - spots[upper][1] == PITCH
        assert spots[lower][0] == spots[upper][0] == 100 + pictures.LABEL_INDENT
        assert not pictures.overlap(pictures.label_box(lower, *spots[lower]),
                                    pictures.label_box(upper, *spots[upper]))


@pytest.mark.parametrize("apart, moved", [(2 * pictures.CHARACTER_WIDTH + pictures.LABEL_GAP, False),
                                          (2 * pictures.CHARACTER_WIDTH + pictures.LABEL_GAP - 1, True)])
def test_labels_side_by_side(apart, moved):
    for labels in ([("GA", 100, 60), ("GB", 100 + apart, 60)], [("GB", 100 + apart, 60), ("GA", 100, 60)]):
        spots = pictures.place_labels(labels, (480, 120))
        assert (spots != [(x, y) for _, x, y in labels]) == moved


def test_stack_is_pushed_inside_the_picture():
    labels = [("D0", 470, 5), ("D1", 470, 4), ("G", 470, 6)]
    spots = pictures.place_labels(labels, (480, 120))
    for (name, *_), spot in zip(labels, spots):
        left, top, right, bottom = pictures.label_box(name, *spot)
        assert left >= 0 and top >= 0 and right < 480 and bottom < 120
    assert [y for _, y in spots] == [14 + PITCH, 14, 14 + 2 * PITCH]


@pytest.mark.parametrize("height, fits", [((6 - 1) * PITCH + pictures.TEXT_HEIGHT + 1, True),
                                          ((6 - 1) * PITCH + pictures.TEXT_HEIGHT, False)])
def test_too_many_labels_for_the_height_fail(height, fits):
    labels = [(f"L{index}", 100, height // 2 + index) for index in range(6)]
    if fits:
        assert len(set(pictures.place_labels(labels, (480, height)))) == 6
    else:
        with pytest.raises(ValueError, match="need"):
            pictures.place_labels(labels, (480, height))


def grey(pixel):
    """A pixel of the white text or leaders, blended with the black background."""
    red, green, blue = (pixel >> 16) & 0xff, (pixel >> 8) & 0xff, pixel & 0xff
    return red == green == blue > 0x30


def test_text_box_covers_the_drawn_text(tmp_path):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("text_probe")
    cell.shapes(layout.layer(*tech.LAYERS["met1"])).insert(kdb.Box(0, 0, 40000, 500))
    cell.shapes(layout.layer(*tech.LAYERS["met2_label"])).insert(kdb.Text("G_LOWER", 20000, 10000))
    cell.shapes(layout.layer(*tech.LAYERS["met1"])).insert(kdb.Box(0, 19500, 40000, 20000))
    gds = tmp_path / "text_probe.gds"
    layout.write(str(gds))
    pixels = klay.PixelBuffer.from_png_data(pictures.render(gds, "text_probe"))

    frame, size = pictures.frame_of(cell.dbbox())
    x, y = pictures.pixel_of(kdb.DPoint(20, 10), frame, size)
    left, top, right, bottom = pictures.label_box("G_LOWER", x, y)
    text = [(column, row) for row in range(pixels.height()) for column in range(pixels.width())
            if grey(pixels.pixel(column, row))]
    columns = [column for column, _ in text]
    rows = [row for _, row in text]
    assert text
    assert left - 1 <= min(columns) and max(columns) <= right + 1
    assert top - 1 <= min(rows) and max(rows) <= bottom + 1
    # the box is at most a glyph wider and 5 px higher than the text
    assert max(columns) - min(columns) > right - left - pictures.CHARACTER_WIDTH
    assert max(rows) - min(rows) >= bottom - top - 5


@pytest.mark.parametrize("wide", [True, False])
def test_long_strip_gets_its_labels_apart(tmp_path, wide):
    """A 125 um by 7 um strip with D0, D1 and G 0.46 um apart, as on the precision mirror."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("strip")

    def placed(x, y):
        return (x, y) if wide else (-y, x)
    cell.shapes(layout.layer(*tech.LAYERS["met1"])).insert(kdb.Box(*placed(0, 0), *placed(125000, 7000)))
    for step, name in enumerate(["G", "D0", "D1"]):
        cell.shapes(layout.layer(*tech.LAYERS["met2_label"])).insert(kdb.Text(name, *placed(62000, 3500 + 460 * step)))
    gds = tmp_path / "strip.gds"
    layout.write(str(gds))
    png = pictures.render(gds, "strip")
    assert png_size(png) == ((960, 120) if wide else (120, 960))

    if wide:
        # three bands of text rows, clear of the leaders left of the text
        pixels = klay.PixelBuffer.from_png_data(png)
        frame, size = pictures.frame_of(cell.dbbox())
        x, _ = pictures.pixel_of(kdb.DPoint(62, 0), frame, size)
        columns = range(round(x) + pictures.LABEL_INDENT, round(x) + pictures.LABEL_INDENT + 16)
        rows = [row for row in range(120) if any(grey(pixels.pixel(column, row)) for column in columns)]
        bands = 1 + sum(1 for above, below in zip(rows, rows[1:]) if below > above + 1)
        assert bands == 3
