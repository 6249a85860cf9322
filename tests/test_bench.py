import tomllib

import pytest

from conftest import ROOT
from hiblip import mirror, ptap_ring
from hiblip.benches import mirror_block, mirror_deck, reference
from hiblip.sim import SimulationError, header, parse, run, with_header


def test_committed_deck_is_current(built):
    _, cells = built
    assert (ROOT / "benches/mirror.sp").read_text() == mirror_deck(cells)


def test_signoff_lists_exactly_the_sweep(built):
    _, cells = built
    with open(ROOT / "signoff/primitives.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert config["library"]["cells"] == [cell.name for cell in cells]


def test_reference_is_the_largest_matched_nmos_in_either_order():
    small = mirror("nfet_01v8", [1, 1], 1, 0.5, 2)
    large = mirror("nfet_01v8", [1, 1], 1, 4, 2)
    ratioed = mirror("nfet_01v8", [1, 4], 2, 4, 4)
    pmos = mirror("pfet_01v8", [1, 1], 4, 4, 4)
    assert reference([small, large, ratioed, pmos]) is large
    assert reference([pmos, ratioed, large, small]) is large
    with pytest.raises(SystemExit):
        reference([ratioed, pmos, ptap_ring(2, 2)])


def test_each_output_prints_both_figures():
    cell = mirror("pfet_01v8", [1, 2, 4], 1, 0.5, 2)
    _, control = mirror_block(0, cell)
    text = "\n".join(control)
    assert text.count('"ratio_err_pct =') == 2 and text.count('"dev_pct_m0_') == 2
    assert "/ 2\n" in text + "\n" or "/ 2 " in text
    assert "/ 4" in text


def test_parse_rejects_missing_and_garbled_figures():
    assert parse("ratio_err_pct = 0.5\nratio_err_pct = 1e-3\n", ["ratio_err_pct"]) == {"ratio_err_pct": [0.5, 1e-3]}
    with pytest.raises(SimulationError):
        parse("other = 1\n", ["ratio_err_pct"])
    with pytest.raises(SimulationError):
        parse("ratio_err_pct = 0.5x\n", ["ratio_err_pct"])
    with pytest.raises(SimulationError):
        parse("ratio_err_pct = nan\n", ["ratio_err_pct"])


def simulate(cells, outdir, folder, offset, names):
    netlists = [outdir / "spice" / f"{cell.name}.spice" for cell in cells]
    deck = with_header(mirror_deck(cells, offset=offset), header(netlists=netlists))
    return run(deck, folder, names)


# An independent deck for the second simulation: the output drain is set by a plain
# voltage source to the diode voltage found in a first operating point, plus the offset.
CHECK = """mirror check with the output drain on a voltage source
{header}
VDD vdd 0 {{vdd}}
X1 d0 d1 d0 0 {name}
I1 vdd d0 1u
VOUT d1 0 0.9
.control
op
let start = v(d0) + {offset}
let stop = start + 0.01
dc VOUT $&start $&stop 0.01
let iout = -i(VOUT)[0]
let gds = (-i(VOUT)[1] - iout) / 0.01
echo "check_ratio = $&iout"
echo "check_gds = $&gds"
.endc
.end
"""


def test_printed_error_against_a_second_simulation(built, tmp_path):
    outdir, cells = built
    cell = next(cell for cell in cells if cell.name == "mirror_n_w2_l0p5_f2_r1_1_abab")
    names = ["ratio_err_pct", "dev_pct_m0_d1"]
    flat = simulate([cell], outdir, tmp_path / "flat", 0.0, names + ["ratio_dev_pct"])
    raised = simulate([cell], outdir, tmp_path / "raised", 0.3, names + ["ratio_dev_pct"])

    netlist = outdir / "spice" / f"{cell.name}.spice"
    check = {}
    for offset in (0.0, 0.3):
        deck = CHECK.format(header=header(netlists=[netlist]), name=cell.name, offset=offset)
        check[offset] = run(deck, tmp_path / f"check_{offset}", ["check_ratio", "check_gds"])

    # equal drains: the bench and the plain source agree, and the error is tiny
    expected_flat = 100 * (check[0.0]["check_ratio"][0] / 1e-6 - 1)
    assert flat["dev_pct_m0_d1"][0] == pytest.approx(expected_flat, abs=1e-3)
    assert flat["ratio_err_pct"][0] < 0.01

    # a drain 0.3 V higher draws more current, by about gds x 0.3 V; a swapped input
    # and output would read the change with the opposite sign
    dev = raised["dev_pct_m0_d1"][0]
    assert dev == pytest.approx(100 * (check[0.3]["check_ratio"][0] / 1e-6 - 1), rel=1e-3)
    by_hand = 100 * check[0.0]["check_gds"][0] * 0.3 / 1e-6
    assert dev > 0
    assert dev == pytest.approx(by_hand, rel=0.3)
    assert raised["ratio_err_pct"][0] == pytest.approx(abs(dev))
