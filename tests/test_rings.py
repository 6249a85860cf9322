import tomllib

import pytest

from conftest import ROOT
from hiblip import mirror, nwell_ring, ptap_ring
from hiblip_flow.build import main as build_main
from hiblip.rings import fitted

from test_parameters import raises

NMOS = dict(device="nfet_01v8", ratio=[1, 1], w=1, l=0.5, fingers=4)
PMOS = dict(NMOS, device="pfet_01v8")


@pytest.mark.parametrize("ring", [ptap_ring, nwell_ring])
def test_least_opening(ring):
    assert ring(0.63, 0.63).name
    assert ring(0.63, 0.63, ring=1).name
    for width, height in ((0.625, 0.63), (0.63, 0.625), (0.625, 5), (0.51, 0.51)):
        name = "width" if width < 0.63 else "height"
        message = raises(name, ring, width, height)
        assert "at least 0.63 um" in message and "nsd.2" in message
    raises("width", ring, None, 2)


def test_opening_is_measured_on_the_tap():
    cell = ptap_ring(0.63, 0.8, ring=0.5)
    x0, y0, x1, y1 = cell.rows["rings"][0]["inner"]
    assert (x1 - x0, y1 - y0) == (630, 800)


def test_rings_for_drc_are_listed_in_their_configuration(tmp_path):
    build_main([str(ROOT / "tests/cases/rings/sweep.toml"), str(tmp_path)])
    with open(ROOT / "signoff/rings.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert config["library"]["cells"] == (tmp_path / "cells.txt").read_text().split()


def fitted_opening(cell):
    box = cell.drawing.bbox()
    return fitted(box.width()), fitted(box.height())


@pytest.mark.parametrize("ring,inside,kind", [(ptap_ring, PMOS, "ptap"), (nwell_ring, NMOS, "nwell")])
def test_default_ring_keeps_the_plain_name(ring, inside, kind):
    cell = mirror(**inside)
    width, height = fitted_opening(cell)
    assert ring(around={"mirror": inside}).name == f"{cell.name}_{kind}"
    assert ring(width, height, around={"mirror": inside}).name == f"{cell.name}_{kind}"
    assert ring(width, height, ring=0.29, around={"mirror": inside}).name == f"{cell.name}_{kind}"


@pytest.mark.parametrize("ring,inside", [(ptap_ring, PMOS), (nwell_ring, NMOS)])
def test_ring_name_carries_what_differs(ring, inside):
    width, height = fitted_opening(mirror(**inside))
    variants = [{}, dict(ring=0.3), dict(ring=0.5), dict(width=width + 0.01), dict(height=height + 0.01),
                dict(width=width + 0.01, ring=0.3), dict(width=width + 0.01, height=height + 0.01)]
    cells = [ring(around={"mirror": inside}, **variant) for variant in variants]
    names = [cell.name for cell in cells]
    assert len(set(names)) == len(names), names
    assert names[1].endswith("_w0p3") and names[3].endswith(f"x{str(height).replace('.', 'p')}")


def test_standalone_names_differ_to_the_nanometre():
    cells = [ptap_ring(1000, 1), ptap_ring(1000.005, 1), ptap_ring(1000.01, 1), ptap_ring(1, 1000.005)]
    assert len({cell.name for cell in cells}) == 4
    assert ptap_ring(1000.005, 1).name == "ptap_ring_1000p005x1_w0p29"


def test_two_ring_widths_around_one_cell_build_together(tmp_path):
    sweep = tmp_path / "sweep.toml"
    entry = '[[nwell_ring]]\nring = {}\naround = {{ mirror = {{ device = "nfet_01v8", ratio = [1, 1], w = 1, l = 0.5, fingers = 4 }} }}\n'
    sweep.write_text(entry.format(0.29) + entry.format(0.5))
    build_main([str(sweep), str(tmp_path / "out")])
    names = (tmp_path / "out/cells.txt").read_text().split()
    assert len(names) == 2 and all((tmp_path / "out/gds" / f"{name}.gds").is_file() for name in names)


def test_ring_beyond_layout_coordinates():
    # the opening fits a coordinate alone, but not with the ring and well around it
    raises("width", ptap_ring, 2147483.2, 1)
    raises("height", nwell_ring, 1, 2147483, ring=1)
