import math
import subprocess
import sys
from pathlib import Path

import pytest

from study import eq6

ROOT = Path(__file__).resolve().parents[1]

HAND = {
    "m1": {"gm": 40e-6, "gds": 0.2e-6},
    "m2": {"gm": 10e-6, "gds": 0.1e-6},
    "m3": {"gm": 20e-6, "gds": 0.1e-6},
    "m4": {"gm": 4e-6, "gds": 0.02e-6},
}

# our name to the paper's P-terminal name
PAPER = {"m1": "m9", "m2": "m10", "m3": "m12", "m4": "m11"}


def log_text(op=HAND, rin_kohm="5.6", extra=()):
    lines = ["Circuit: * input cell rin", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    for device, terms in op.items():
        for parameter, value in terms.items():
            lines.append(f"op_{device}_{parameter} = {value:e}")
    lines += ["No. of Data Rows : 1", f"rin_kohm = {rin_kohm}", *extra, ""]
    return "\n".join(lines)


# hand calculation

def test_rin_and_loop_gain_by_hand():
    # All conductances in uS.
    # node Y:   gds1 + gm3 + gds3 = 0.2 + 20 + 0.1 = 20.3
    # node W:   gds4 + gm2 + gds2 = 0.02 + 10 + 0.1 = 10.12
    # gm1 gm4 = 40 * 4 = 160 uS^2
    # gm1 gm3 = 40 * 20 = 800 uS^2
    # gm1 gm4 / node W = 160 / 10.12 = 15.810277 uS (exactly 4000/253)
    # numerator = 20.3 - 4000/253 = (5135.9 - 4000) / 253 = 1135.9/253 = 4.4897233 uS
    # rin = 4.4897233 uS / 800 uS^2 = 0.0056121542 / uS = 5612.1542 ohm (exactly 1419875/253 ohm)
    assert eq6.rin_eq6(HAND) == pytest.approx(1419875 / 253, rel=1e-9)
    assert eq6.rin_eq6(HAND) == pytest.approx(5612.154150197628, rel=1e-9)

    # node W * node Y = 10.12 * 20.3 = 205.436 uS^2
    # T = 160 / 205.436 = 0.77883136 (exactly 40000/51359)
    assert eq6.loop_gain(HAND) == pytest.approx(40000 / 51359, rel=1e-9)

    # cross-check: node Y / (gm1 gm3) = 20.3 / 800 uS = 25375 ohm
    # 25375 * (1 - 40000/51359) = 25375 * 11359/51359 = 5612.1542 ohm
    assert 25375 * (1 - eq6.loop_gain(HAND)) == pytest.approx(eq6.rin_eq6(HAND), rel=1e-9)


def test_loop_gain_for_rin_by_hand():
    # T = 1 - rin gm1 gm3 / node Y = 1 - 10 kohm * 800 uS^2 / 20.3 uS = 1 - 8 / 20.3 = 12.3 / 20.3
    assert eq6.loop_gain_for_rin(HAND, 10e3) == pytest.approx(12.3 / 20.3, rel=1e-9)
    assert eq6.loop_gain_for_rin(HAND, eq6.rin_eq6(HAND)) == pytest.approx(eq6.loop_gain(HAND), rel=1e-9)

    # a lower rin asks a higher T
    assert eq6.loop_gain_for_rin(HAND, 5e3) > eq6.loop_gain_for_rin(HAND, 10e3)


def test_loop_gain_for_rin_needs_m1_and_m3():
    op = {device: terms for device, terms in HAND.items() if device != "m3"}
    with pytest.raises(KeyError):
        eq6.loop_gain_for_rin(op, 10e3)


def test_loop_gain_above_one_gives_negative_rin():
    op = {device: dict(terms) for device, terms in HAND.items()}
    op["m4"]["gm"] = 6e-6
    assert eq6.loop_gain(op) > 1
    assert eq6.rin_eq6(op) < 0


# Eq. 7

def test_eq7_with_mapped_names_equals_eq6():
    paper = {PAPER[device]: terms for device, terms in HAND.items()}
    assert eq6.rin_eq7(paper) == pytest.approx(eq6.rin_eq6(HAND), rel=1e-12)


def test_eq7_mapping_is_not_symmetric():
    # swapping M11 and M12 must change the result, or the mapping test proves nothing
    paper = {PAPER[device]: terms for device, terms in HAND.items()}
    paper["m11"], paper["m12"] = paper["m12"], paper["m11"]
    assert not math.isclose(eq6.rin_eq7(paper), eq6.rin_eq6(HAND), rel_tol=1e-3)


# agreement

@pytest.mark.parametrize("rin_ac", [5612.15, 1e3, 7.37e3])
@pytest.mark.parametrize("offset", [0.101, -0.101])
def test_agree_fails_just_past_limit(rin_ac, offset):
    difference, passed = eq6.agree(rin_ac * (1 + offset), rin_ac)
    assert difference == pytest.approx(0.101)
    assert not passed


@pytest.mark.parametrize("rin_ac", [5612.15, 1e3, 7.37e3])
@pytest.mark.parametrize("offset", [0.099, -0.099])
def test_agree_passes_inside_limit(rin_ac, offset):
    difference, passed = eq6.agree(rin_ac * (1 + offset), rin_ac)
    assert difference == pytest.approx(0.099)
    assert passed


def test_agree_at_limit_passes():
    assert eq6.agree(1100.0, 1000.0) == (0.1, True)
    assert eq6.agree(900.0, 1000.0) == (0.1, True)


def test_agree_is_relative_to_rin_ac():
    # rin_ac 10.1 % above rin_eq is 9.17 % of rin_ac
    difference, passed = eq6.agree(10e3, 11.01e3)
    assert difference == pytest.approx(0.101 / 1.101)
    assert passed

    # rin_ac 10.1 % below rin_eq is 11.2 % of rin_ac
    difference, passed = eq6.agree(10e3, 8.99e3)
    assert difference == pytest.approx(0.101 / 0.899)
    assert not passed


def test_agree_negative_rin_fails():
    difference, passed = eq6.agree(-5e3, 5e3)
    assert difference == pytest.approx(2.0)
    assert not passed


@pytest.mark.parametrize("rin_eq, rin_ac", [(5e3, 0.0), (math.nan, 5e3), (5e3, math.inf)])
def test_agree_refuses_bad_values(rin_eq, rin_ac):
    with pytest.raises(ValueError):
        eq6.agree(rin_eq, rin_ac)


# parsing

def test_parse_reads_log():
    reading = eq6.parse(log_text(extra=["op_vx = 1.62", "rin_kohm_p = 3.1"]))
    assert reading.op == HAND
    assert reading.rin_ac == pytest.approx(5600)


def test_parse_accepts_repeated_equal_value():
    reading = eq6.parse(log_text(extra=["op_m1_gm = 4.000000e-05"]))
    assert reading.op["m1"]["gm"] == 40e-6


def test_parse_refuses_conflicting_value():
    with pytest.raises(eq6.LogError, match="op_m1_gm is given twice"):
        eq6.parse(log_text(extra=["op_m1_gm = 4.1e-05"]))


@pytest.mark.parametrize("device", ["m1", "m2", "m3", "m4"])
def test_parse_missing_device(device):
    op = {name: terms for name, terms in HAND.items() if name != device}
    with pytest.raises(eq6.LogError, match=f"op_{device}_gm, op_{device}_gds"):
        eq6.parse(log_text(op))


def test_parse_missing_gds():
    op = {device: dict(terms) for device, terms in HAND.items()}
    del op["m3"]["gds"]
    with pytest.raises(eq6.LogError, match="missing from the log: op_m3_gds$"):
        eq6.parse(log_text(op))


def test_parse_missing_rin():
    text = log_text().replace("rin_kohm = 5.6", "")
    with pytest.raises(eq6.LogError, match="missing from the log: rin_kohm"):
        eq6.parse(text)


@pytest.mark.parametrize("line", ["op_m2_gm = 1.2e-0x", "op_m3_gds 4e-8", "rin_kohm = nan",
                                  "rin_kohm = inf", "op_m1_gds = 1e999", "op_m4_gm =", "op_m1_gm = 4e-5 4e-5"])
def test_parse_garbled_line(line):
    with pytest.raises(eq6.LogError, match="line|finite"):
        eq6.parse(log_text(extra=[line]))


@pytest.mark.parametrize("name, value", [("gm", -40e-6), ("gm", 0.0)])
def test_parse_refuses_gm_not_positive(name, value):
    op = {device: dict(terms) for device, terms in HAND.items()}
    op["m1"][name] = value
    with pytest.raises(eq6.LogError, match="op_m1_gm must be positive"):
        eq6.parse(log_text(op))


def test_parse_refuses_negative_gds():
    op = {device: dict(terms) for device, terms in HAND.items()}
    op["m2"]["gds"] = -1e-9
    with pytest.raises(eq6.LogError, match="op_m2_gds must not be negative"):
        eq6.parse(log_text(op))


def test_parse_refuses_zero_rin():
    with pytest.raises(eq6.LogError, match="rin_kohm must be positive"):
        eq6.parse(log_text(rin_kohm="0"))


@pytest.mark.parametrize("text", ["", "\n\n", "Circuit: * input cell rin\nngspice-45 done\n"])
def test_parse_empty_log(text):
    with pytest.raises(eq6.LogError, match="op_m1_gm, op_m1_gds, .*rin_kohm"):
        eq6.parse(text)


# command line

def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_main_passes(tmp_path, capsys):
    path = write(tmp_path, "tt.log", log_text(rin_kohm="5.6"))
    assert eq6.main([path]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"{path}: rin_eq6_kohm = 5.61215",
        f"{path}: loop_gain = 0.778831",
        f"{path}: rin_ac_kohm = 5.6",
        f"{path}: difference_pct = 0.217038",
        f"{path}: pass",
    ]


def test_main_disagrees(tmp_path, capsys):
    good = write(tmp_path, "tt.log", log_text(rin_kohm="5.6"))
    bad = write(tmp_path, "ss.log", log_text(rin_kohm="7.37"))
    assert eq6.main([good, bad]) == 1
    out = capsys.readouterr().out
    assert f"{bad}: difference_pct = 23.8514" in out
    assert f"{bad}: fail (above 10 %)" in out


def test_main_unreadable(tmp_path, capsys):
    good = write(tmp_path, "tt.log", log_text(rin_kohm="5.6"))
    bad = write(tmp_path, "ss.log", log_text(rin_kohm="7.37"))
    garbled = write(tmp_path, "ff.log", log_text(extra=["op_m3_gds 4e-8"]))
    missing = str(tmp_path / "fs.log")
    assert eq6.main([good, bad, garbled, missing]) == 2
    captured = capsys.readouterr()
    assert f"{garbled}: error: line" in captured.err
    assert f"{missing}: error: cannot read the log" in captured.err
    assert garbled not in captured.out


def test_main_without_logs():
    assert eq6.main([]) == 2


@pytest.mark.parametrize("rin_kohm, status", [("5.6", 0), ("7.37", 1), ("nan", 2)])
def test_module_exit_status(tmp_path, rin_kohm, status):
    path = write(tmp_path, "tt.log", log_text(rin_kohm=rin_kohm))
    result = subprocess.run([sys.executable, "-m", "study.eq6", path], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == status, result.stderr
