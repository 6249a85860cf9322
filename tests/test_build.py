import subprocess
import sys

import pytest

from conftest import ROOT
from hiblip_flow.build import main as build_main

MIRROR = '[[mirror]]\ndevice = "nfet_01v8"\nratio = [1, 1]\nw = 1\nl = 0.5\nfingers = 4\n'


def refused(tmp_path, text):
    """The one line that the build prints for a sweep, which must leave no output behind."""
    sweep = tmp_path / "sweep.toml"
    sweep.write_text(text)
    outdir = tmp_path / "out"
    with pytest.raises(SystemExit) as stop:
        build_main([str(sweep), str(outdir)])
    assert not outdir.exists()
    message = str(stop.value.code)
    assert "\n" not in message and message.startswith(f"{sweep}: ")
    return message[len(f"{sweep}: "):]


def test_bad_size_names_the_entry_parameter_and_rule(tmp_path):
    message = refused(tmp_path, MIRROR + MIRROR.replace("l = 0.5", "l = 0.1"))
    assert message == "mirror 2: l: 0.1 um is below the kit's minimum of 0.15 um for nfet_01v8"


def test_misspelt_key(tmp_path):
    message = refused(tmp_path, MIRROR.replace("fingers = 4", "finger = 4"))
    assert message.startswith("mirror 1: finger: mirror has no such parameter")


def test_missing_key(tmp_path):
    assert refused(tmp_path, MIRROR.replace("l = 0.5\n", "")) == "mirror 1: l: mirror needs this parameter"


def test_misspelt_key_of_the_enclosed_cell(tmp_path):
    ring = '[[nwell_ring]]\naround = { mirror = { device = "nfet_01v8", ratio = [1, 1], w = 1, l = 0.5, finger = 4 } }\n'
    message = refused(tmp_path, MIRROR + ring)
    assert message.startswith("nwell_ring 1: finger: mirror has no such parameter")


def test_index_counts_within_its_generator(tmp_path):
    ring = '[[ptap_ring]]\nwidth = 2\nheight = 2\n'
    message = refused(tmp_path, ring + MIRROR + ring.replace("height = 2", "height = 0.6") + MIRROR)
    assert message.startswith("ptap_ring 2: height: ")


@pytest.mark.parametrize("text,says", [
    ("[[mirror]\ndevice = \n", "not valid TOML"),
    ("[mirror]\ndevice = \"nfet_01v8\"\n", "mirror must be a list of tables"),
    ("mirror = [1, 2]\n", "mirror must be a list of tables"),
    ("[[nokit_cell]]\nw = 1\n", "unknown generator nokit_cell"),
    ('[[mirror]]\ndevice = ["nfet_01v8"]\nratio = [1, 1]\nw = 1\nl = 0.5\n', "mirror 1: device: "),
    ('[[ptap_ring]]\nwidth = 2\nheight = 2\naround = { mirror = 5 }\n', "ptap_ring 1: around: "),
    (MIRROR + MIRROR, "mirror 1 and mirror 2 both give the cell mirror_n_w1_l0p5_f4_r1_1_abab"),
])
def test_garbled_sweep(tmp_path, text, says):
    assert says in refused(tmp_path, text)


def test_missing_sweep(tmp_path):
    with pytest.raises(SystemExit) as stop:
        build_main([str(tmp_path / "none.toml"), str(tmp_path / "out")])
    assert str(stop.value.code) == f"{tmp_path / 'none.toml'}: no such sweep file"
    assert not (tmp_path / "out").exists()


def test_command_prints_one_line_and_fails(tmp_path):
    sweep = tmp_path / "sweep.toml"
    sweep.write_text(MIRROR.replace("w = 1", "w = nan"))
    result = subprocess.run([sys.executable, "-m", "hiblip_flow.build", str(sweep), str(tmp_path / "out")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr == f"{sweep}: mirror 1: w: a finite size in um expected, got nan\n"
    assert not (tmp_path / "out").exists()
