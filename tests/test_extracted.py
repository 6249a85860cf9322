import pytest

from study import extracted
from study.runs import Row, RunError

AMPLIFIER = """.subckt zc_cdta VDD VSS P Y
XCP VDD VSS P Y input_cell
.ends
.subckt input_cell VDD VSS X Y
XM1 Y X VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
.subckt other A B
R1 A B 1k
.ends
"""

CELL = """* input_cell, extracted by Magic
.subckt input_cell VDD VSS X Y
X0 Y X VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 X VSS 2.5e-15
C1 X Y 1.5f
C2 Y VSS 0.001p
.ends input_cell
"""


def test_the_cell_is_replaced_and_the_rest_kept():
    text = extracted.substitute(AMPLIFIER, CELL)
    assert "XM1" not in text and "C1 X Y 1.5f" in text
    assert text.count(".subckt") == 3 and "R1 A B 1k" in text and "XCP VDD VSS P Y input_cell" in text


@pytest.mark.parametrize("amplifier, cell, message", [
    (AMPLIFIER, CELL.replace("VDD VSS X Y", "VDD VSS Y X", 1), "differ from the schematic's"),
    (AMPLIFIER.replace("input_cell VDD", "input_cell2 VDD"), CELL, "amplifier netlist: no subcircuit"),
    (AMPLIFIER, "", "extracted netlist: no subcircuit"),
    (AMPLIFIER, CELL.replace(".ends input_cell", ""), "has no .ends"),
    (AMPLIFIER + ".subckt input_cell VDD VSS X Y\n.ends\n", CELL, "defined 2 times"),
])
def test_a_netlist_that_does_not_fit_is_refused(amplifier, cell, message):
    with pytest.raises(RunError, match=message):
        extracted.substitute(amplifier, cell)


def test_capacitance_counts_a_coupling_capacitor_on_both_nets_and_once_in_the_total():
    nets, total = extracted.capacitance(CELL)
    assert nets == pytest.approx({"X": 4.0, "VSS": 3.5, "Y": 2.5})
    assert total == pytest.approx(5.0)


@pytest.mark.parametrize("line", ["C1 X Y 1.5q", "C1 X Y", "C1 X Y big"])
def test_a_garbled_capacitor_is_refused(line):
    with pytest.raises(RunError, match="cannot read capacitor"):
        extracted.capacitance(CELL.replace("C1 X Y 1.5f", line))


def test_a_cell_without_capacitors_is_refused():
    with pytest.raises(RunError, match="no capacitors"):
        extracted.capacitance("\n".join(line for line in CELL.splitlines() if not line.startswith("C")))


BW = Row("bw", "gain.bw_mhz", minimum=2.0, unit="MHz")


def runs(values):
    return {"gain": {corner: {"bw_mhz": [value]} for corner, value in values.items()}}


@pytest.mark.parametrize("first, second", [(2.5, 2.01), (2.01, 2.5)])
def test_the_worst_corner_is_found_in_either_order(first, second):
    schematic = runs({"tt": 3.0, "ss": 2.8})
    laid_out = runs({"tt": first, "ss": second})
    lines, misses = extracted.compare([BW], schematic, laid_out, ["tt", "ss"])
    worst = "tt" if first < second else "ss"
    assert lines[0][3] == "2.800 (ss)" and lines[0][4] == f"2.010 ({worst})"
    assert lines[0][5] == "-28.21 %" and misses == []


def test_a_value_just_past_the_limit_is_a_miss():
    lines, misses = extracted.compare([BW], runs({"tt": 3.0}), runs({"tt": 1.999}), ["tt"])
    assert misses == [["bw", "binding", "1.999 (tt)", "at least 2 MHz", "1 of 1: tt"]]


def test_a_corner_without_its_figure_is_a_miss():
    lines, misses = extracted.compare([BW], runs({"tt": 3.0}), {"gain": {"tt": {}}}, ["tt"])
    assert lines[0][4] == "none (none)" and misses == [["bw", "binding", "none (none)", "at least 2 MHz", "1 of 1: tt"]]


def cell_results(rin, least):
    """Figures of both netlists at one corner, the extracted cell's own values given."""
    results = {}
    for version in ("schematic", "extracted"):
        for idc in extracted.CURRENTS:
            results[version, "tt", idc] = {"rin_kohm": 8.0, "re_min_ohm": 2000.0}
    results["extracted", "tt", 0.0]["rin_kohm"] = rin
    results["extracted", "tt", extracted.CURRENTS[-1]]["re_min_ohm"] = least
    return results


def test_the_cell_bench_passes_inside_both_limits():
    lines, misses = extracted.cell_lines(cell_results(9.99, 1.0), ["tt"])
    assert lines == [["tt", "8.000", "9.990", "2000", "1.000"]] and misses == []


def test_the_cell_bench_misses_just_past_each_limit():
    lines, misses = extracted.cell_lines(cell_results(10.01, -0.5), ["tt"])
    assert [miss[:2] for miss in misses] == [["tt", "rin"], ["tt", "least Re Zin"]]


def test_a_cell_bench_figure_that_is_not_a_number_is_a_miss():
    lines, misses = extracted.cell_lines(cell_results(float("nan"), float("nan")), ["tt"])
    assert len(misses) == 2


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_the_least_real_part_is_found_in_either_order(values):
    assert extracted.least_of(values) == 1.0
