import random
import struct
import subprocess
import sys

import klayout.db as kdb
import klayout.lay as klay
import pytest

from conftest import ROOT
from hiblip import pictures, tech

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
    return subprocess.run([sys.executable, "-m", "hiblip.pictures", str(build), str(outdir)], cwd=ROOT,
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
    assert texts["Software"].startswith("hiblip.pictures")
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
