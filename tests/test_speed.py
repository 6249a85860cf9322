import subprocess
import sys

import pytest

from conftest import ROOT
from hiblip_flow.speed import SpeedError, benchmark, magic_devices, report, spread

# two cells, so a real Magic run stays near a second
SMALL_SWEEP = """\
[[mirror]]
device = "nfet_01v8"
ratio = [1, 1]
w = 2
l = 0.5
fingers = 2
pattern = "ABAB"

[[cascode]]
device = "pfet_01v8"
w_lower = 2
l_lower = 2
fingers_lower = 2
w_upper = 2
l_upper = 0.5
fingers_upper = 2
"""


def small_sweep(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text(SMALL_SWEEP)
    return path


def fixed_times(times):
    """Run every step for real but report the given times for it, one a run."""
    left = {label: list(values) for label, values in times.items()}

    def timed(label, action):
        action()
        return left[label].pop(0)
    return timed


@pytest.mark.parametrize("hiblip, magic, with_startup, without_startup", [
    (0.5, 2.5, "5.00 (HIBLIP is 5.00 times as fast as Magic)", "4.50 (Magic drawing 2.250 s, HIBLIP is 4.50 times"),
    (2.5, 0.5, "0.20 (Magic is 5.00 times as fast as HIBLIP)", "0.10 (Magic drawing 0.250 s, Magic is 10.00 times"),
])
def test_ratio_is_magic_over_hiblip(tmp_path, hiblip, magic, with_startup, without_startup):
    times = benchmark(small_sweep(tmp_path), tmp_path / "speed", runs=2,
                      timed=fixed_times({"hiblip": [hiblip] * 2, "startup": [0.25] * 2, "magic": [magic] * 2}))
    lines = report("sweep.toml", times)
    assert lines[-4] == f"Magic / HIBLIP with start-up, least times: {with_startup}"
    assert lines[-2].startswith(f"Magic / HIBLIP without start-up, least times: {without_startup}")
    assert len(list((tmp_path / "speed/magic").glob("*.gds"))) == 2


@pytest.mark.parametrize("values", [[0.2, 0.3], [0.3, 0.2], [0.3, 0.2, 0.25]])
def test_spread_is_least_and_greatest(values):
    assert spread("HIBLIP", values) == (0.2, 0.3)


@pytest.mark.parametrize("values, words", [
    ([], "no times"),
    (None, "no times"),
    ([0.2, None], "not a time"),
    ([0.2, "0.3 s"], "not a time"),
    ([0.2, float("nan")], "not a time"),
    ([0.2, 0.0], "zero or negative"),
    ([-0.1, 0.2], "zero or negative"),
])
def test_spread_of_missing_or_garbled_times_fails(values, words):
    with pytest.raises(SpeedError, match=words):
        spread("HIBLIP", values)


@pytest.mark.parametrize("hiblip, magic", [([0.2, 0.33], [1.2, 1.5]), ([0.33, 0.2], [1.5, 1.2])])
def test_report_takes_least_of_each_side(hiblip, magic):
    times = {"cells": 2, "hiblip": hiblip, "startup": [0.5, 0.4], "magic": magic}
    lines = report("sweep.toml", times)
    assert lines[1].endswith("0.200 s to 0.330 s")
    assert lines[2].endswith("0.400 s to 0.500 s")
    assert lines[3].endswith("1.200 s to 1.500 s")
    assert lines[4].startswith("Magic / HIBLIP with start-up, least times: 6.00 ")
    # runs pair up in their own order: 1.2 / 0.2 and 1.5 / 0.33
    assert lines[5] == "Magic / HIBLIP with start-up, run by run: 4.55 to 6.00"
    assert lines[6].startswith("Magic / HIBLIP without start-up, least times: 4.00 ")


@pytest.mark.parametrize("hiblip, magic", [([0.2, 0.3], [0.6, 1.2]), ([0.3, 0.2], [1.2, 0.6])])
def test_ratio_spread_pairs_runs(hiblip, magic):
    lines = report("sweep.toml", {"cells": 2, "hiblip": hiblip, "startup": [0.1, 0.1], "magic": magic})
    assert lines[5] == "Magic / HIBLIP with start-up, run by run: 3.00 to 4.00"


@pytest.mark.parametrize("times, words", [
    ({"cells": 2, "hiblip": [0.2, 0.3], "startup": [0.1, 0.1]}, "lack a side"),
    ({"cells": 2, "hiblip": [0.2, 0.3], "startup": [0.1, 0.1], "magic": [1.0]}, "different numbers of runs"),
    ({"cells": 2, "hiblip": [0.2], "startup": [0.1], "magic": [1.0]}, "gives no spread"),
    ({"cells": 2, "hiblip": [0.2, 0.3], "startup": [0.1, 0.1], "magic": [1.0, "slow"]}, "not a time"),
])
def test_report_of_missing_or_garbled_times_fails(times, words):
    with pytest.raises(SpeedError, match=words):
        report("sweep.toml", times)


@pytest.mark.parametrize("runs", [1, 0, 2.5, "5", True])
def test_too_few_or_garbled_runs_fail(tmp_path, runs):
    with pytest.raises(SpeedError, match="runs must be a whole number of at least 2"):
        benchmark(small_sweep(tmp_path), tmp_path / "speed", runs=runs)


def test_every_run_is_timed(tmp_path):
    labels = []

    def timed(label, action):
        action()
        labels.append(label)
        return 1.0
    times = benchmark(small_sweep(tmp_path), tmp_path / "speed", runs=3, timed=timed)
    assert labels == ["hiblip", "startup", "magic"] * 3
    assert [len(times[label]) for label in ("hiblip", "startup", "magic")] == [3, 3, 3]


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SpeedError, match="no such sweep file"):
        benchmark(tmp_path / "absent.toml", tmp_path / "speed")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text("[[mirror]\ndevice = nfet_01v8\n")
    with pytest.raises(SpeedError, match="not a valid TOML sweep"):
        benchmark(path, tmp_path / "speed")


def test_empty_sweep_fails(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text("# no cells\n")
    with pytest.raises(SpeedError, match="no cells"):
        benchmark(path, tmp_path / "speed")


def test_failing_magic_fails(tmp_path):
    with pytest.raises(SpeedError, match="Magic exited with 1"):
        benchmark(small_sweep(tmp_path), tmp_path / "speed", command=["false"])


def test_magic_without_gds_fails(tmp_path):
    with pytest.raises(SpeedError, match="Magic wrote 0 of 2 GDS files"):
        benchmark(small_sweep(tmp_path), tmp_path / "speed", command=["true"])


def run_speed(*args):
    return subprocess.run([sys.executable, "-m", "hiblip_flow.speed", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_exits_nonzero_without_a_ratio(tmp_path):
    result = run_speed(tmp_path / "absent.toml", tmp_path / "speed")
    assert result.returncode != 0
    assert "bench-speed failed" in result.stderr
    assert "Magic / HIBLIP" not in result.stdout


@pytest.mark.parametrize("runs", ["1", "five"])
def test_command_refuses_bad_runs(tmp_path, runs):
    result = run_speed(small_sweep(tmp_path), tmp_path / "speed", "--runs", runs)
    assert result.returncode != 0
    assert "runs" in result.stderr
    assert "Magic / HIBLIP" not in result.stdout


def test_cells_without_mos_borrow_a_size():
    wide = {"device": "pfet_01v8", "ratio": [1, 4], "w": 2, "l": 0.5, "fingers": 2, "pattern": "ABAB"}
    long = {"device": "nfet_01v8", "ratio": [1, 1], "w": 1, "l": 4, "fingers": 1, "pattern": "ABAB"}
    devices = magic_devices([("mirror", wide), ("ptap_ring", {"width": 6, "height": 4}),
                             ("nwell_ring", {"width": 9, "height": 8, "around": {"mirror": long}})])
    assert devices == [("speed_00", "nfet_01v8", 2, 0.5, 10), ("speed_01", "pfet_01v8", 1, 4, 2),
                       ("speed_02", "nfet_01v8", 1, 4, 2)]
