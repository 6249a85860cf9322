import json
import re

import klayout.db as kdb
import pytest

from hiblip import mirror, nwell_ring, tech
from hiblip.mirror import interleave, symmetric

METAL_LABELS = {tech.LAYERS[f"met{level}_label"] for level in range(1, 6)}


def labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, info.datatype)
    return layout, found


def test_every_port_is_labelled_on_metal(built):
    outdir, cells = built
    for cell in cells:
        _, found = labels(outdir / "gds" / f"{cell.name}.gds")
        assert set(found) == set(cell.ports), cell.name
        assert all(layer in METAL_LABELS for layer in found.values()), cell.name
        header = cell.spice.splitlines()[0].split()
        assert header[1] == cell.name and header[2:] == cell.ports


def test_row_description_is_written_beside_the_gds(built):
    outdir, cells = built
    for cell in cells:
        rows = json.loads((outdir / "gds" / f"{cell.name}.rows.json").read_text())
        assert rows == json.loads(json.dumps(cell.rows))
        for row in rows["rows"]:
            assert row["order"][0] == "d" and row["order"][-1] == "d"
            # a row of dummies alone closes the dummy ring of a capacitor array
            if set(row["order"]) == {"d"}:
                assert rows["generator"] == "moscap_array", cell.name
            else:
                assert "d" not in row["order"][1:-1]


def device_widths(spice):
    widths = {}
    for line in spice.splitlines():
        if line.startswith("X"):
            fields = line.split()
            w = float(re.search(r"W=(\S+)", line).group(1))
            widths[fields[1]] = widths.get(fields[1], 0) + w
    return widths


@pytest.mark.parametrize("ratio,fingers,w", [([1, 1], 2, 1), ([1, 4], 1, 2), ([1, 2, 4], 3, 1), ([2, 3], 2, 0.5)])
def test_total_width_follows_ratio(ratio, fingers, w):
    cell = mirror("nfet_01v8", ratio, w, 0.5, fingers)
    widths = device_widths(cell.spice)
    for index, value in enumerate(ratio):
        assert widths[f"D{index}"] == pytest.approx(value * fingers * w)
    order = cell.rows["rows"][0]["order"]
    drawn = cell.rows["drawn_w_um"]
    for index, value in enumerate(ratio):
        assert order.count(chr(ord("A") + index)) * drawn == pytest.approx(value * fingers * w)


def centroid(order, letter):
    places = [index for index, item in enumerate(order) if item == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("ratio,fingers", [([1, 1], 4), ([1, 4], 1), ([1, 4], 2), ([2, 2], 2), ([1, 3], 4)])
def test_abba_shares_one_centroid(ratio, fingers):
    cell = mirror("pfet_01v8", ratio, 1, 1, fingers, pattern="ABBA")
    order = cell.rows["rows"][0]["order"]
    assert order == order[::-1]
    centre = (len(order) - 1) / 2
    for index in range(len(ratio)):
        assert centroid(order, chr(ord("A") + index)) == pytest.approx(centre)


def test_abab_interleaves():
    assert interleave([2, 2]) == [0, 1, 0, 1]
    assert interleave([1, 4]) == [1, 1, 0, 1, 1]
    assert interleave([4, 1]) == [0, 0, 1, 0, 0]
    assert symmetric([1, 4]) == [1, 1, 0, 1, 1]
    assert symmetric([4, 1]) == [0, 0, 1, 0, 0]
    assert mirror("nfet_01v8", [1, 1], 1, 0.5, 4).rows["rows"][0]["order"] == "dAABBAABBd"


def test_ring_encloses_the_row(built):
    _, cells = built
    for cell in cells:
        core = None
        for ring in cell.rows["rings"]:
            inner = kdb.Box(*ring["inner"])
            outer = kdb.Box(*ring["outer"])
            assert outer.contains(inner.p1) and outer.contains(inner.p2)
            if core is not None:
                assert inner.contains(core.p1) and inner.contains(core.p2)
            core = outer


def test_nmos_ring_is_the_source_rail_and_pmos_ring_the_bulk():
    assert mirror("nfet_01v8", [1, 1], 1, 0.5, 2).rows["rings"][0]["net"] == "S"
    cell = mirror("pfet_01v8", [1, 1], 1, 0.5, 2)
    assert cell.rows["rings"][0] == dict(cell.rows["rings"][0], kind="nwell", net="B")
    assert " S B sky130_fd_pr__pfet_01v8" in cell.spice


def test_generator_writes_nothing_until_asked(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    nwell_ring(2, 3)
    mirror("nfet_01v8", [1, 1], 1, 0.5, 2)
    assert list(tmp_path.iterdir()) == []


def test_row_refuses_terminals_that_its_dummies_cannot_tie():
    from hiblip.draw import Drawing
    from hiblip.mos import draw_row

    with pytest.raises(ValueError, match="end terminal"):
        draw_row(Drawing("x"), "n", 1000, 500, ["S", ("D", 0), "S", "S"], ["d", "A", "d"])
    with pytest.raises(ValueError, match="dummy at each end"):
        draw_row(Drawing("y"), "n", 1000, 500, ["S", "S", ("D", 0), ("D", 0)], ["A", "A", "d"])
