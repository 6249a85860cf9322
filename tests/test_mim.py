import re
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import ROOT
from hiblip import ParameterError, tech
from hiblip_flow.benches import mim_block, mim_deck
from hiblip.mim import mim_array
from hiblip_flow.sim import MODELS, SimulationError, header, run, with_header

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


def region(cell, layer):
    index = cell.layout.find_layer(*tech.LAYERS[layer])
    return kdb.Region() if index is None else kdb.Region(cell.cell.shapes(index))


def across(cell, layer, y):
    """The x spans of a layer along a line at height y, left to right."""
    box = cell.cell.bbox()
    line = kdb.Region(kdb.Box(box.left - 1, y - 1, box.right + 1, y + 1))
    return sorted((piece.bbox().left, piece.bbox().right) for piece in (region(cell, layer) & line).each())


def buses(cell):
    """The met5 box under each TOP label."""
    labels = cell.cell.shapes(cell.layout.find_layer(*tech.LAYERS["met5_label"]))
    met5 = [polygon.bbox() for polygon in region(cell, "met5").each()]
    return {text.text_string: next(box for box in met5 if box.contains(text.text_pos)) for text in labels.each()}


def array(unit, rows, pattern):
    return mim_array(unit=unit, rows=rows, columns=len(pattern), assignment=[pattern] * rows)


SHAPES = [(2, 1, "BAB"), (2, 2, "ABBA"), (2, 3, "ACBCA"), (2.005, 2, "BABBAB"), (5, 3, "ACBCA"),
          (3, 1, "ABCDEDCBA"), (4, 2, "ABBBBA")]


@pytest.mark.parametrize("unit, rows, pattern", SHAPES)
def test_units_and_their_via3(unit, rows, pattern):
    cell = array(unit, rows, pattern)
    side = round(unit * 1000)
    units = boxes(cell, "capm")
    assert len(units) == (rows + 2) * (len(pattern) + 2)
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == {(side, side)}

    # every unit, dummies too, holds the same number of via3
    via3 = region(cell, "via3")
    counts = {(via3 & kdb.Region(unit)).count() for unit in units}
    assert len(counts) == 1 and counts.pop() > 0


@pytest.mark.parametrize("unit, rows, pattern", SHAPES)
def test_every_track_has_a_shield_on_each_side(unit, rows, pattern):
    # Over the units in use, nothing but the track and two shields lies within half a
    # pitch of a column's centre, so outer and inner columns see the same metal. An odd
    # pitch puts the track 2.5 nm off the middle, on the grid.
    cell = array(unit, rows, pattern)
    side = round(unit * 1000)
    pitch = side + 1200
    met4 = region(cell, "met4")
    bottom, top = 1200 + pitch + 100, 1200 + rows * pitch + side - 100
    for column in range(1, len(pattern) + 1):
        x = 1200 + column * pitch + side // 2 // 5 * 5
        window = kdb.Region(kdb.Box(x - pitch // 2 - 205, bottom, x + pitch // 2 + 205, top))
        assert (met4 & window).area() == 3 * 400 * (top - bottom), f"column {column}"


@pytest.mark.parametrize("unit, rows, pattern", SHAPES)
def test_every_line_reaches_the_same_depth(unit, rows, pattern):
    cell = array(unit, rows, pattern)
    pitch = round(unit * 1000) + 1200
    met4 = region(cell, "met4")
    extent = met4.bbox()
    plate = region(cell, "met3").bbox()
    lines = across(cell, "met4", plate.bottom - 1000)
    assert lines == across(cell, "met4", plate.top + 1000)
    assert {right - left for left, right in lines} == {400}
    assert all(abs(2 * (second[0] - first[0]) - pitch) <= 10 for first, second in zip(lines, lines[1:]))

    # each line runs unbroken from the plate to the far end on both sides
    for left, right in lines:
        x = (left + right) // 2
        for y0, y1 in ((extent.bottom, plate.bottom), (plate.top, extent.top)):
            probe = kdb.Box(x - 1, y0, x + 1, y1)
            assert (met4 & kdb.Region(probe)).area() == probe.area(), (x, y0)


@pytest.mark.parametrize("unit, rows, pattern", SHAPES)
def test_bus_length_grows_with_the_columns(unit, rows, pattern):
    cell = array(unit, rows, pattern)
    pitch = round(unit * 1000) + 1200
    found = buses(cell)
    assert sorted(found) == [f"TOP_{index}" for index in range(len(set(pattern)))]

    # a bus covers whole track positions, the same number for every column it serves
    shares = set()
    for port, box in found.items():
        letter = chr(ord("A") + int(port[4:]))
        positions = round((box.width() + pitch / 2) / pitch)
        assert abs(box.width() - (positions - 0.5) * pitch) <= 10
        assert positions > pattern.rindex(letter) - pattern.index(letter)
        shares.add(positions / pattern.count(letter))
    assert len(shares) == 1

    # every level, above and below the array, reaches as far, with BOT beside each bus
    ends = set()
    levels = {box.center().y for box in found.values()}
    height = region(cell, "met3").bbox().top
    for y in levels | {height - y for y in levels}:
        pieces = across(cell, "met5", y)
        ends.add((pieces[0][0], pieces[-1][1]))
    assert len(ends) == 1


def test_dummy_ring_is_tied_to_the_bottom_plate():
    cell = mim_array(**ABBA)
    via3 = region(cell, "via3")
    pitch = 5000 + 1200
    for row in range(2 + 2):
        for column in range(4 + 2):
            if row in (0, 3) or column in (0, 5):
                x, y = 1200 + column * pitch + 300, 1200 + row * pitch - 600
                tie = kdb.Box(x - 100, y - 100, x + 100, y + 100)
                assert (via3 & kdb.Region(tie)).area() == tie.area(), (row, column)


def unit_ff(side_um):
    """Hand calculation with the kit's 2.00 fF/um^2 over each side widened by 0.15 um."""
    return 2.00 * (side_um + 0.15) ** 2


def test_kit_values_of_the_hand_calculation():
    # the combined library that every bench loads gives the MIM no perimeter term
    parameters = (MODELS.parent / "continuous/parameters_cap_nom.spice").read_text()
    assert re.search(r"sw_cap_mim_ca\s*=\s*\{2e-15\+", parameters)
    assert re.search(r"sw_cap_mim_dw\s*=\s*\{1\.5e-07\+", parameters)
    models = (MODELS.parent / "continuous/models_capacitors.spice").read_text()
    body = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends", models, re.S).group(1)
    assert "carea = {sw_cap_mim_ca*wc*lc*" in body and "perim" not in body


def test_unit_capacitance_against_hand_calculation(tmp_path):
    cells = [mim_array(unit=10, rows=1, columns=4, assignment=["ABBA"]),
             mim_array(unit=5, rows=2, columns=6, assignment=["BABBAB"] * 2)]
    for cell in cells:
        cell.write(tmp_path)
    deck = with_header(mim_deck(cells), header(netlists=[tmp_path / "spice" / f"{cell.name}.spice" for cell in cells]))
    figures = run(deck, tmp_path / "run", ["cap_ff_a0_a", "cap_ff_a0_b", "cap_ff_a1_a", "cap_ff_a1_b",
                                           "ratio_err_pct"])
    assert figures["cap_ff_a0_a"][0] / 2 == pytest.approx(unit_ff(10), rel=1e-4)
    assert figures["cap_ff_a0_b"][0] / 2 == pytest.approx(unit_ff(10), rel=1e-4)
    assert figures["cap_ff_a1_a"][0] / 4 == pytest.approx(unit_ff(5), rel=1e-4)
    assert figures["cap_ff_a1_b"][0] / 8 == pytest.approx(unit_ff(5), rel=1e-4)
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
