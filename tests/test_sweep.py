import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT
from hiblip import tech
from hiblip_flow import sweep
from hiblip_flow.sweep import ScoreError
from hiblip_flow.build import GENERATORS, load
from hiblip.errors import ParameterError

CASES = Path(__file__).resolve().parent / "cases/sweep"
MIRROR = "mirror_n_w1_l0p505_f2_r1_1_abab"
PAIR = "pair_n_w4_l2_f4_abba"
CASCODE = "cascode_n_w1_l2_f2_w1_l1_f2"
CELLS = {"mirror": MIRROR, "diff_pair": PAIR, "cascode": CASCODE}


def sizes(draws):
    return [(draw.generator, draw.index, draw.parameters) for draw in draws]


def made_up_report():
    return json.loads((CASES / "report.json").read_text())


def draws_of(cells):
    return [sweep.Draw(generator, 1, {}, cell=SimpleNamespace(name=name)) for generator, name in cells.items()]


def scored(report, tmp_path, cells=CELLS):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    draws = draws_of(cells)
    results = sweep.read_report(path, "sweep_0", list(cells.values()))
    found = sweep.failures(draws, results)
    return found, sweep.score(draws, found)


# draws

def test_same_seed_same_sizes():
    first = sweep.choose(11, 2)
    assert sizes(first) == sizes(sweep.choose(11, 2))
    assert sizes(first) != sizes(sweep.choose(12, 2))


def test_drawn_sizes_are_accepted(tmp_path):
    draws = sweep.choose(3, 2)
    assert [draw.generator for draw in draws] == [name for name in GENERATORS for _ in range(2)]
    assert not [draw.crash for draw in draws if draw.crash]

    # the written sweep reads back as the same sizes, and every generator takes them
    sweep.write_sweep(tmp_path / "sweep.toml", draws, 3)
    entries = load(tmp_path / "sweep.toml")
    assert entries == [(draw.generator, draw.parameters) for draw in draws]
    for generator, entry in entries:
        try:
            GENERATORS[generator](**entry)
        except ParameterError as error:
            pytest.fail(f"{generator} {entry} refused: {error}")


def test_mos_sizes_within_kit():
    for draw in sweep.choose(5, 4, {"mirror": GENERATORS["mirror"], "cascode": GENERATORS["cascode"]}):
        for key, value in draw.parameters.items():
            if key[0] in "wl":
                least, most = (0.42, 5) if key[0] == "w" else (0.15, 8)
                assert least <= value <= most
                assert round(value * 1000) % tech.GRID == 0


# score reader

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_score_counts(tmp_path, reverse, swap):
    report = made_up_report()
    cells = dict(CELLS)
    if swap:
        # the mirror now fails lvs and the pair drc
        text = json.dumps(report).replace(MIRROR, "@").replace(PAIR, MIRROR).replace("@", PAIR)
        report = json.loads(text)
    if reverse:
        report["checks"] = dict(reversed(report["checks"].items()))
        for check in report["checks"].values():
            check["items"].reverse()

    found, rows = scored(report, tmp_path, cells)
    assert rows == [("mirror", 0, 1), ("diff_pair", 0, 1), ("cascode", 1, 1), ("all", 1, 3)]
    drc, lvs = ("diff_pair 1", "mirror 1") if swap else ("mirror 1", "diff_pair 1")
    assert "drc fail" in found[drc] and "poly_OFFGRID" in found[drc] and "lvs" not in found[drc]
    assert "lvs fail" in found[lvs] and "shorted" in found[lvs] and "drc" not in found[lvs]


def test_crash_and_error_are_not_clean(tmp_path):
    report = made_up_report()
    report["checks"]["lvs"]["items"][2]["status"] = "error"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    draws = draws_of(CELLS) + [sweep.Draw("mim_array", 1, {"unit": 2}, crash="KeyError: 'capm'")]
    found = sweep.failures(draws, sweep.read_report(path, "sweep_0", list(CELLS.values())))
    assert "lvs error" in found["cascode 1"]
    assert "crashed" in found["mim_array 1"]
    assert sweep.score(draws, found)[-1] == ("all", 0, 4)


def test_missing_item_fails(tmp_path):
    report = made_up_report()
    report["checks"]["lvs"]["items"].pop()
    with pytest.raises(sweep.ScoreError, match=f"no lvs item for {CASCODE}"):
        scored(report, tmp_path)


@pytest.mark.parametrize("change", ["no drc", "unknown status", "other cell", "other name"])
def test_unexpected_report_fails(tmp_path, change):
    report = made_up_report()
    item = report["checks"]["drc"]["items"][2]
    if change == "no drc":
        del report["checks"]["drc"]
    elif change == "unknown status":
        item["status"] = "waived"
    elif change == "other cell":
        item["name"] = "mirror_p_w1_l1_f1_r1_1_abab"
    else:
        report["name"] = "primitives"
    with pytest.raises(sweep.ScoreError):
        scored(report, tmp_path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text((CASES / "report.json").read_text()[:300])
    with pytest.raises(sweep.ScoreError, match="not valid JSON"):
        sweep.read_report(path, "sweep_0", list(CELLS.values()))


def test_missing_report_fails(tmp_path):
    with pytest.raises(sweep.ScoreError, match="no report"):
        sweep.read_report(tmp_path / "report.json", "sweep_0", list(CELLS.values()))


def test_failing_size_becomes_a_case(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "CASES", tmp_path)
    parameters = {"ring": 0.33, "around": {"mirror": {"device": "pfet_01v8", "ratio": [1, 2], "w": 1,
                                                      "l": 0.5, "fingers": 2, "pattern": "ABAB"}}}
    path = sweep.write_case(sweep.Draw("ptap_ring", 4, parameters), 9, "drc fail (psdm.1: 2 of 'psdm.1')")
    assert path.name == "9_ptap_ring_4.toml"
    assert path.read_text().startswith("# seed 9, ptap_ring 4: drc fail")
    assert load(path) == [("ptap_ring", parameters)]


def test_fixed_cases_are_read_back(tmp_path):
    from hiblip_flow.sweep import read_cases

    draws = read_cases(ROOT / "tests/cases/sweep")
    assert len(draws) >= 17 and all(draw.cell is not None for _, draw in draws)


def test_garbled_or_missing_cases_fail(tmp_path):
    from hiblip_flow.sweep import read_cases

    with pytest.raises(ScoreError):
        read_cases(tmp_path)
    (tmp_path / "1_mirror_1.toml").write_text("[[mirror]\n")
    with pytest.raises(ScoreError):
        read_cases(tmp_path)
    (tmp_path / "1_mirror_1.toml").write_text("[[nokit_generator]]\nw = 1\n")
    with pytest.raises(ScoreError):
        read_cases(tmp_path)
