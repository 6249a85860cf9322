import re
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import ROOT
from hiblip import ParameterError, tech
from hiblip.benches import mim_block, mim_deck
from hiblip.mim import mim_array
from hiblip.sim import SimulationError, header, run, with_header

ABBA = dict(unit=5, rows=2, columns=4, assignment=["ABBA", "ABBA"])


def raises(parameter, **kwargs):
    with pytest.raises(ParameterError) as error:
        mim_array(**dict(ABBA, **kwargs))
    assert error.value.parameter == parameter
    return str(error.value)


def boxes(cell, layer):
    index = cell.layout.find_layer(*tech.LAYERS[layer])
    return [] if index is None else sorted(kdb.Region(cell.cell.shapes(index)).each(), key=lambda p: p.bbox().left)


def test_unit_limits():
    assert mim_array(**dict(ABBA, unit=2)).name == "mim_u2_r2_c4_abba"
    assert "2 um" in raises("unit", unit=1.995)
    assert mim_array(**dict(ABBA, unit=30)).name
    assert "30 um" in raises("unit", unit=30.005)
    raises("unit", unit=5.0025)
    raises("unit", unit="5")


def test_assignment_must_fill_the_grid():
    raises("assignment", assignment=["ABBA"])
    raises("assignment", assignment=["ABBA", "ABBA", "ABBA"])
    raises("assignment", assignment=["ABBA", "ABB"])
    raises("assignment", assignment=["ABBAA", "ABBAA"])
    raises("assignment", assignment="ABBA")
    raises("rows", rows=0, assignment=[])
    raises("columns", columns=0, assignment=["", ""])


def test_assignment_names_two_or_more_capacitors():
    raises("assignment", assignment=["AAAA", "AAAA"])
    raises("assignment", assignment=["ACCA", "ACCA"])
    raises("assignment", assignment=["abba", "abba"])


def test_assignment_must_be_centroid_symmetric():
    assert "centroid" in raises("assignment", assignment=["AABB", "AABB"])
    assert "centroid" in raises("assignment", assignment=["BBAA", "BBAA"])
    assert mim_array(**dict(ABBA, columns=6, assignment=["BABBAB"] * 2)).rows["units"] == {"A": 4, "B": 8}
    raises("assignment", columns=6, assignment=["BABBBA"] * 2)


def test_every_column_belongs_to_one_capacitor():
    assert "column 0" in raises("assignment", assignment=["ABBA", "BAAB"])
    raises("kit", kit="nokit")


def test_netlist_puts_the_top_plate_first():
    cell = mim_array(**dict(ABBA, columns=6, assignment=["BABBAB"] * 2))
    lines = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    assert Counter(line[1] for line in lines) == {"TOP_0": 4, "TOP_1": 8}
    assert all(line[2] == "BOT" and line[3] == "sky130_fd_pr__cap_mim_m3_1" for line in lines)
    assert all(line[4:] == ["W=5", "L=5"] for line in lines)
    assert cell.ports == ["TOP_0", "TOP_1", "BOT"]


@pytest.mark.parametrize("pattern", ["ABBA", "BABBAB", "ACBCA"])
def test_units_dummies_and_wiring(pattern):
    rows = 3
    cell = mim_array(unit=5, rows=rows, columns=len(pattern), assignment=[pattern] * rows)
    units = boxes(cell, "capm")
    assert len(units) == (rows + 2) * (len(pattern) + 2)
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == {(5000, 5000)}

    # every unit, dummies too, holds the same number of via3
    via3 = kdb.Region(cell.cell.shapes(cell.layout.find_layer(*tech.LAYERS["via3"])))
    counts = {(via3 & kdb.Region(unit)).count() for unit in units}
    assert len(counts) == 1 and counts.pop() > 0

    # one track a column with one via4; the tracks of one bus level share one length
    tracks = [track.bbox() for track in boxes(cell, "met4") if track.bbox().height() > 5000 * rows]
    assert len(tracks) == len(pattern)
    assert len(boxes(cell, "via4")) == len(pattern)
    lengths = {}
    for track, letter in zip(sorted(tracks, key=lambda box: box.left), pattern):
        lengths.setdefault((ord(letter) - ord("A")) // 2, set()).add(track.height())
    assert all(len(value) == 1 for value in lengths.values())

    # each bus is as long as its capacitor's columns ask, the same length a column
    buses = sorted((bus.bbox() for bus in boxes(cell, "met5")), key=lambda box: box.center().y)
    assert len(buses) == len(set(pattern))
    shares = {bus.width() // pattern.count(letter) for bus, letter in zip(buses, bus_order(pattern))}
    assert len(shares) == 1


def bus_order(pattern):
    """Capacitor letters from the lowest bus to the highest: even indices below, odd above."""
    letters = sorted(set(pattern))
    below = [letter for index, letter in enumerate(letters) if index % 2 == 0]
    above = [letter for index, letter in enumerate(letters) if index % 2 == 1]
    return below[::-1] + above


def test_dummy_ring_is_tied_to_the_bottom_plate(tmp_path):
    cell = mim_array(**ABBA)
    gds = cell.write(tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    # via3 off the capacitors land on met3: only the dummies' ties
    capm = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.LAYERS["capm"])))
    via3 = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.LAYERS["via3"])))
    assert (via3 - capm).count() == (2 + 2) * (4 + 2) - 2 * 4


def unit_ff(side_um):
    """Hand calculation with the kit's typical 2.00 fF/um^2 and 0.19 fF/um."""
    return 2.00 * side_um ** 2 + 0.19 * 4 * side_um


def test_kit_values_of_the_hand_calculation():
    text = (tech_root() / "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice").read_text()
    assert re.search(r"camimc\s*=\s*2\.00e-15", text) and re.search(r"cpmimc\s*=\s*0\.19e-15", text)


def tech_root():
    from hiblip.sim import MODELS
    return MODELS.parents[2]


def test_unit_capacitance_against_hand_calculation(tmp_path):
    cells = [mim_array(unit=10, rows=1, columns=4, assignment=["ABBA"]),
             mim_array(unit=5, rows=2, columns=6, assignment=["BABBAB"] * 2)]
    for cell in cells:
        cell.write(tmp_path)
    deck = with_header(mim_deck(cells), header(netlists=[tmp_path / "spice" / f"{cell.name}.spice" for cell in cells]))
    figures = run(deck, tmp_path / "run", ["cap_ff_a0_a", "cap_ff_a0_b", "cap_ff_a1_a", "cap_ff_a1_b",
                                           "ratio_err_pct"])
    # the model narrows each side by 0.025 um, about 0.5 % of a 10 um unit
    assert figures["cap_ff_a0_a"][0] / 2 == pytest.approx(unit_ff(10), rel=0.01)
    assert figures["cap_ff_a0_b"][0] / 2 == pytest.approx(unit_ff(10), rel=0.01)
    assert figures["cap_ff_a1_a"][0] / 4 == pytest.approx(unit_ff(5), rel=0.02)
    assert figures["cap_ff_a1_b"][0] / 8 == pytest.approx(unit_ff(5), rel=0.02)
    assert figures["ratio_err_pct"] == [0, 0]


class Ideal:
    """A stand-in cell of ideal capacitors with the ports and description of an array."""

    def __init__(self, name, farads, units):
        self.name = name
        self.ports = [f"TOP_{index}" for index in range(len(farads))] + ["BOT"]
        letters = [chr(ord("A") + index) for index in range(len(farads))]
        self.rows = {"capacitors": {letter: f"TOP_{index}" for index, letter in enumerate(letters)},
                     "units": dict(zip(letters, units))}
        body = [f"C{index} TOP_{index} BOT {value:g}" for index, value in enumerate(farads)]
        self.spice = f".subckt {name} {' '.join(self.ports)}\n" + "\n".join(body) + f"\n.ends {name}\n"


def ideal_run(tmp_path, cells):
    netlist = tmp_path / "ideal.spice"
    netlist.write_text("".join(cell.spice for cell in cells))
    deck = with_header(mim_deck_of(cells), header(netlists=[netlist]))
    return run(deck, tmp_path / "run", ["ratio_err_pct"])["ratio_err_pct"]


def mim_deck_of(cells):
    lines = ["ideal capacitors through the MIM measurement", ""]
    control = [".control", "ac lin 1 100k 100k"]
    for index, cell in enumerate(cells):
        netlist, measures = mim_block(index, cell)
        lines += netlist
        control += measures
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def test_worst_pair_in_either_order_and_just_past_the_limit(tmp_path):
    cells = [Ideal("low_first", [400e-15, 804.08e-15], [1, 2]),
             Ideal("high_first", [804.08e-15, 400e-15], [2, 1]),
             Ideal("three", [300e-15, 100e-15, 200.4e-15], [3, 1, 2]),
             Ideal("three_swapped", [200.4e-15, 100e-15, 300e-15], [2, 1, 3])]
    errors = ideal_run(tmp_path, cells)
    assert errors[0] == pytest.approx(0.51, abs=1e-3)
    assert errors[1] == pytest.approx(0.51, abs=1e-3)
    assert errors[2] == pytest.approx(0.2, abs=1e-3)
    assert errors[3] == pytest.approx(0.2, abs=1e-3)


def test_missing_array_netlist_fails(tmp_path):
    cell = mim_array(**ABBA)
    deck = with_header(mim_deck([cell]), header())
    with pytest.raises(SimulationError):
        run(deck, tmp_path / "run", ["ratio_err_pct"])


def test_committed_deck_measures_every_array(built):
    _, cells = built
    arrays = [cell for cell in cells if cell.rows.get("generator") == "mim_array"]
    assert len(arrays) >= 3
    text = (ROOT / "benches/mim.sp").read_text()
    assert text.count('echo "ratio_err_pct =') == len(arrays)
