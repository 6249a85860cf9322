import re
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import ROOT
from hiblip import ParameterError, tech
from hiblip.check import check
from hiblip.moscap import MIN_L, moscap_array
from hiblip_flow.benches import moscap_block, moscap_deck
from hiblip_flow.sim import MODELS, SimulationError, header, run, with_header

ABBA = dict(w=2, l=2, rows=2, columns=4, assignment=["ABBA", "ABBA"])


def raises(parameter, **kwargs):
    with pytest.raises(ParameterError) as error:
        moscap_array(**dict(ABBA, **kwargs))
    assert error.value.parameter == parameter
    return str(error.value)


def region(cell, layer):
    index = cell.layout.find_layer(*tech.LAYERS[layer])
    return kdb.Region() if index is None else kdb.Region(cell.cell.shapes(index))


# bad inputs, each with one error that names its parameter

def test_least_w_and_l():
    assert MIN_L == 410
    assert moscap_array(**dict(ABBA, w=0.42, l=0.41)).name == "moscap_w0p42_l0p41_r2_c4_abba"
    assert "0.42 um" in raises("w", w=0.415)
    assert "0.41 um" in raises("l", l=0.405)
    assert "m2.2" in raises("l", l=0.15)
    raises("w", w=2.0025)
    raises("l", l="2")
    raises("l", l=float("nan"))
    raises("w", w=2147484)


def test_grid_must_be_filled():
    raises("assignment", assignment=["ABBA"])
    raises("assignment", assignment=["ABBA", "ABB"])
    raises("assignment", assignment="ABBA")
    raises("rows", rows=0, assignment=[])
    raises("columns", columns=0, assignment=["", ""])
    raises("rows", rows=1.5)


def test_two_or_more_capacitors_without_a_gap():
    raises("assignment", assignment=["AAAA", "AAAA"])
    raises("assignment", assignment=["ACCA", "ACCA"])
    raises("assignment", assignment=["abba", "abba"])


def test_columns_must_be_centroid_symmetric_and_of_one_capacitor():
    assert "centroid" in raises("assignment", assignment=["AABB", "AABB"])
    assert "centroid" in raises("assignment", assignment=["BBAA", "BBAA"])
    assert "column 0" in raises("assignment", assignment=["ABBA", "BAAB"])
    assert moscap_array(**dict(ABBA, columns=6, assignment=["BABBAB"] * 2)).rows["units"] == {"A": 4, "B": 8}


def test_kit_and_ring():
    raises("kit", kit="nokit")
    raises("ring", ring=0.28)
    assert moscap_array(**dict(ABBA, ring=0.5)).name == "moscap_w2_l2_r2_c4_abba_w0p5"


def test_grid_beyond_layout_coordinates():
    assert "2147.48 mm" in raises("rows", rows=400000, assignment=["ABBA"] * 400000)
    wide = "A" + "B" * 1000000 + "A"
    assert "2147.48 mm" in raises("columns", rows=1, columns=len(wide), assignment=[wide])


# netlist and layout

def test_one_instance_a_unit_with_source_drain_and_body_on_b():
    cell = moscap_array(**dict(ABBA, columns=6, assignment=["BABBAB"] * 2))
    assert cell.ports == ["C0", "C1", "B"]
    lines = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    assert Counter(line[2] for line in lines) == {"C0": 4, "C1": 8}
    assert all(line[1] == line[3] == line[4] == "B" for line in lines)
    assert all(line[5:] == ["sky130_fd_pr__nfet_01v8", "W=2", "L=2"] for line in lines)
    assert "m=" not in cell.spice.lower()


@pytest.mark.parametrize("rows, pattern", [(1, "BAB"), (2, "ABBA"), (3, "ACBCA"), (2, "BABBAB")])
def test_grid_with_its_dummy_ring_and_tracks(rows, pattern):
    cell = moscap_array(w=1, l=0.5, rows=rows, columns=len(pattern), assignment=[pattern] * rows)
    described = cell.rows["rows"]
    assert [entry["order"] for entry in described] == (["d" * (len(pattern) + 2)]
                                                        + [f"d{pattern}d"] * rows + ["d" * (len(pattern) + 2)])
    gates = (region(cell, "poly") & region(cell, "diff")).merged()
    assert gates.count() == (rows + 2) * (len(pattern) + 2)

    # one via2 on a track for each column, at its capacitor's bus
    buses = {text.text_string: text.text_pos for text in
             cell.cell.shapes(cell.layout.find_layer(*tech.LAYERS["met3_label"])).each()}
    met3 = [polygon.bbox() for polygon in region(cell, "met3").each()]
    via2 = region(cell, "via2")
    for port, point in buses.items():
        bus = next(box for box in met3 if box.contains(point))
        letter = chr(ord("A") + int(port[1:]))
        owned = pattern.count(letter)
        on_bus = (via2 & kdb.Region(bus)).count()
        assert on_bus == owned, (port, on_bus)


def test_generated_cells_pass_the_layout_check(tmp_path):
    for parameters in (ABBA, dict(w=0.42, l=0.415, rows=3, columns=5, assignment=["ACBCA"] * 3)):
        cell = moscap_array(**parameters)
        assert check(cell.write(tmp_path)) == []


# bench

def unit_ff(w, l):
    """Cox W (L - 2 DLC) and both overlaps, with the kit's oxide, DLC and CGSO = CGDO of nfet_01v8."""
    cox = 3.9 * 8.854e-12 / 4.148e-9 * 1e3          # fF/um2
    return cox * w * (l - 2 * 9.87908e-3) + 2 * 2.449068e-10 * 1e9 * w


def test_kit_values_of_the_hand_calculation():
    text = (MODELS.parent / "continuous/models_fet.spice").read_text()
    body = re.search(r"\.subckt\s+sky130_fd_pr__nfet_01v8\s+d g s b(.*?)\.subckt", text, re.S).group(1)
    bins = re.findall(r"\.model nshort_model\.\d+ nmos", body)
    assert len(bins) == 48
    for key, value in (("toxe", "4.148E-9"), ("epsrox", "3.9"), ("dlc", "9.87908E-9"), ("dwc", "0"),
                       ("cgso", "{2.449068E-10/sw_func_tox_lv_ratio}"), ("cgdo", "{2.449068E-10/sw_func_tox_lv_ratio}")):
        assert re.findall(rf"\b{key} = (\S+)", body) == [value] * 48, key


def test_unit_capacitance_against_hand_calculation(tmp_path):
    # In inversion the charge sits a little below the oxide, so the model gives about 0.89 of
    # Cox W L at every size; a factor of two either way falls outside the band.
    cells = [moscap_array(2, 2, 1, 4, ["ABBA"]), moscap_array(4, 4, 2, 6, ["BABBAB"] * 2)]
    for cell in cells:
        cell.write(tmp_path)
    deck = with_header(moscap_deck(cells), header(netlists=[tmp_path / "spice" / f"{cell.name}.spice" for cell in cells]))
    figures = run(deck, tmp_path / "run", ["cap_ff_n0_a", "cap_ff_n0_b", "cap_ff_n1_a", "cap_ff_n1_b", "ratio_err_pct"])
    assert figures["cap_ff_n0_a"][0] / 2 == pytest.approx(30.32, rel=2e-3)
    assert 0.8 < figures["cap_ff_n0_a"][0] / 2 / unit_ff(2, 2) < 1.0
    assert 0.8 < figures["cap_ff_n1_a"][0] / 4 / unit_ff(4, 4) < 1.0
    assert figures["cap_ff_n1_b"][0] == pytest.approx(2 * figures["cap_ff_n1_a"][0], rel=1e-5)
    assert figures["ratio_err_pct"] == pytest.approx([0, 0], abs=1e-6)


class Ideal:
    """A stand-in cell of ideal capacitors with the ports and description of an array."""

    def __init__(self, name, farads, units):
        self.name = name
        self.ports = [f"C{index}" for index in range(len(farads))] + ["B"]
        letters = [chr(ord("A") + index) for index in range(len(farads))]
        self.rows = {"capacitors": {letter: f"C{index}" for index, letter in enumerate(letters)},
                     "units": dict(zip(letters, units))}
        body = [f"C{index} C{index} B {value:g}" for index, value in enumerate(farads)]
        self.spice = f".subckt {name} {' '.join(self.ports)}\n" + "\n".join(body) + f"\n.ends {name}\n"


def test_worst_pair_in_either_order_and_just_past_a_half_per_cent(tmp_path):
    cells = [Ideal("low_first", [30e-15, 60.306e-15], [1, 2]),
             Ideal("high_first", [60.306e-15, 30e-15], [2, 1]),
             Ideal("three", [90e-15, 30e-15, 60.12e-15], [3, 1, 2]),
             Ideal("three_swapped", [60.12e-15, 30e-15, 90e-15], [2, 1, 3])]
    netlist = tmp_path / "ideal.spice"
    netlist.write_text("".join(cell.spice for cell in cells))
    lines = ["ideal capacitors through the NMOS capacitor measurement", ""]
    control = [".control", "ac lin 1 100k 100k"]
    for index, cell in enumerate(cells):
        block, measures = moscap_block(index, cell)
        lines += block
        control += measures
    deck = with_header("\n".join(lines + control + [".endc", ".end"]) + "\n", header(netlists=[netlist]))
    errors = run(deck, tmp_path / "run", ["ratio_err_pct"])["ratio_err_pct"]
    assert errors == pytest.approx([0.51, 0.51, 0.2, 0.2], abs=1e-3)


def test_missing_array_netlist_fails(tmp_path):
    deck = with_header(moscap_deck([moscap_array(**ABBA)]), header())
    with pytest.raises(SimulationError):
        run(deck, tmp_path / "run", ["ratio_err_pct"])


def test_committed_deck_measures_every_array(built):
    _, cells = built
    arrays = [cell for cell in cells if cell.rows.get("generator") == "moscap_array"]
    assert len(arrays) >= 3
    text = (ROOT / "benches/moscap.sp").read_text()
    assert text.count('echo "ratio_err_pct =') == len(arrays)
    # every gate and the bias of the others at half the supply
    assert text.count("{vdd / 2}") == sum(len(cell.rows["capacitors"]) + 1 for cell in arrays)
