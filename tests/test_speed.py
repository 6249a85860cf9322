import subprocess
import sys

import pytest

from conftest import ROOT
from hiblip.speed import SpeedError, benchmark, magic_devices, report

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
    """Run every step for real but report the given time for it."""
    def timed(label, action):
        action()
        return times[label]
    return timed


@pytest.mark.parametrize("hiblip, magic, with_startup, without_startup", [
    (0.5, 2.5, "5.00 (HIBLIP is 5.00 times as fast as Magic)", "4.50 (Magic drawing 2.250 s, HIBLIP is 4.50 times"),
    (2.5, 0.5, "0.20 (Magic is 5.00 times as fast as HIBLIP)", "0.10 (Magic drawing 0.250 s, Magic is 10.00 times"),
])
def test_ratio_is_magic_over_hiblip(tmp_path, hiblip, magic, with_startup, without_startup):
    times = benchmark(small_sweep(tmp_path), tmp_path / "speed",
                      timed=fixed_times({"hiblip": hiblip, "startup": 0.25, "magic": magic}))
    lines = report("sweep.toml", times)
    assert lines[-3] == f"Magic / HIBLIP with start-up: {with_startup}"
    assert lines[-2].startswith(f"Magic / HIBLIP without start-up: {without_startup}")
    assert len(list((tmp_path / "speed/magic").glob("*.gds"))) == 2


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


def test_command_exits_nonzero_without_a_ratio(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hiblip.speed", str(tmp_path / "absent.toml"),
                             str(tmp_path / "speed")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "bench-speed failed" in result.stderr
    assert "Magic / HIBLIP" not in result.stdout


def test_cells_without_mos_borrow_a_size():
    wide = {"device": "pfet_01v8", "ratio": [1, 4], "w": 2, "l": 0.5, "fingers": 2, "pattern": "ABAB"}
    long = {"device": "nfet_01v8", "ratio": [1, 1], "w": 1, "l": 4, "fingers": 1, "pattern": "ABAB"}
    devices = magic_devices([("mirror", wide), ("ptap_ring", {"width": 6, "height": 4}),
                             ("nwell_ring", {"width": 9, "height": 8, "around": {"mirror": long}})])
    assert devices == [("speed_00", "nfet_01v8", 2, 0.5, 10), ("speed_01", "pfet_01v8", 1, 4, 2),
                       ("speed_02", "nfet_01v8", 1, 4, 2)]
