import pytest

from hiblip_flow.sim import SimulationError, parse, run

NAMES = ["ratio_err_pct", "rout_mohm"]


def test_every_printed_value_is_kept_in_order():
    output = "ratio_err_pct = 0.5\nrout_mohm = 12.5\nnoise here\nratio_err_pct = -1.25e-03\n"
    assert parse(output, NAMES) == {"ratio_err_pct": [0.5, -1.25e-3], "rout_mohm": [12.5]}


def test_other_names_and_other_lines_are_ignored():
    output = "Note: ratio_err_pct = \nother = \nother = garbled\nratio_err_pct = 1\nrout_mohm = 2\n"
    assert parse(output, NAMES) == {"ratio_err_pct": [1.0], "rout_mohm": [2.0]}


BAD = {
    "empty": "ratio_err_pct = ",
    "empty without a space": "ratio_err_pct =",
    "garbled": "ratio_err_pct = 0.5x",
    "two values": "ratio_err_pct = 0.5 0.6",
    "unit after it": "ratio_err_pct = 0.5 %",
    "underscore": "ratio_err_pct = 1_0",
    "nan": "ratio_err_pct = nan",
    "negative nan": "ratio_err_pct = -nan",
    "inf": "ratio_err_pct = inf",
}


@pytest.mark.parametrize("line", BAD.values(), ids=BAD)
def test_unreadable_value_fails(line):
    with pytest.raises(SimulationError, match="ratio_err_pct is not a number"):
        parse(f"rout_mohm = 2\n{line}\n", NAMES)


@pytest.mark.parametrize("position", [0, 1, 2])
def test_empty_value_between_good_ones_fails(position):
    lines = ["ratio_err_pct = 0.1", "ratio_err_pct = 0.2", "ratio_err_pct = 0.3"]
    lines[position] = "ratio_err_pct = "
    with pytest.raises(SimulationError):
        parse("\n".join(lines + ["rout_mohm = 2"]), NAMES)


def test_missing_name_fails():
    with pytest.raises(SimulationError, match="not printed: rout_mohm"):
        parse("ratio_err_pct = 0.5\n", NAMES)


def test_nothing_printed_fails():
    with pytest.raises(SimulationError, match="not printed: ratio_err_pct, rout_mohm"):
        parse("", NAMES)


# ngspice itself prints "name = " when the vector behind $& is undefined
UNDEFINED = """echo of an undefined vector
V1 a 0 1
R1 a 0 1k
.control
op
let known = 2.5
echo "rout_mohm = $&known"
echo "ratio_err_pct = $&unknown"
.endc
.end
"""


def test_undefined_vector_in_a_real_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="ratio_err_pct is not a number"):
        run(UNDEFINED, tmp_path / "run", NAMES)


def test_real_run_reads_its_figures(tmp_path):
    deck = UNDEFINED.replace("$&unknown", "$&known")
    assert run(deck, tmp_path / "run", NAMES) == {"ratio_err_pct": [2.5], "rout_mohm": [2.5]}
