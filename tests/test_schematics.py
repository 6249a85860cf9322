import os
import re
import shutil
import subprocess
from collections import Counter

import pytest

from conftest import ROOT

BLOCK = ROOT / "blocks/zc_cdta"
CASES = ROOT / "tests/cases/input_cell"
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.tech/xschem/xschemrc")
MOS_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")


def netlist(cell, outdir):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    # the command of make schematics
    command = ["xschem", "--rcfile", XSCHEMRC, "--tcl", "set top_is_subckt 1; set bespice_listen_port {}",
               "-n", "-s", "-q", "--no_x", "-o", str(outdir), str(BLOCK / f"{cell}.sch")]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    path = outdir / f"{cell}.spice"
    assert result.returncode == 0, f"xschem failed on {cell}:\n{result.stdout}{result.stderr}"
    assert path.is_file(), f"xschem wrote no netlist for {cell}"
    return path.read_text()


def read_subckt(text):
    """Return the subcircuit's name, its ports and its MOS devices by instance name."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            assert lines, f"continuation without a line: {raw}"
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    assert lines and lines[0].lower().startswith(".subckt "), f"no .subckt line in\n{text}"
    _, name, *ports = lines[0].split()
    devices = {}
    for line in lines[1:]:
        if line.lower() == ".ends":
            break
        head = PARAMETER.sub("", line).split()
        assert len(head) == 6 and head[0][0] in "Xx" and head[5] in MOS_MODELS, f"unexpected line: {line}"
        values = {key.lower(): value for key, value in PARAMETER.findall(line)}
        assert values.get("mult", "1") == "1" and values.get("m", "1") == "1", f"multiplier on {head[0]}"
        devices[head[0]] = (head[5], tuple(head[1:5]), float(values["w"]), float(values["l"]),
                            int(values.get("nf", "1")))
    else:
        pytest.fail(f"no .ends in\n{text}")
    return name, ports, devices


@pytest.mark.parametrize("cell", ["input_cell", "input_cell_cg", "input_bias", "transconductor"])
def test_schematic_matches_reference(cell, tmp_path):
    name, ports, devices = read_subckt(netlist(cell, tmp_path))
    ref_name, ref_ports, ref_devices = read_subckt((CASES / f"{cell}.spice").read_text())

    assert (name, ports) == (ref_name, ref_ports)
    drawn, wanted = Counter(devices.values()), Counter(ref_devices.values())
    assert drawn == wanted, f"drawn but not in the reference: {drawn - wanted}, missing: {wanted - drawn}"

    # Benches probe devices by these names, and ngspice cannot address a bus instance such as XM3[0].
    assert sorted(devices) == sorted(ref_devices)


def unit_count(devices, prefix):
    return sum(1 for name in devices if re.fullmatch(rf"{prefix}(_\d+)?", name))


def test_study_units_follow_the_reference():
    from study.input_cell import PLAIN_UNITS, UNITS

    _, _, cell = read_subckt((CASES / "input_cell.spice").read_text())
    _, _, plain = read_subckt((CASES / "input_cell_cg.spice").read_text())
    assert {name: unit_count(cell, name.upper()) for name in UNITS} == UNITS
    assert {name: unit_count(plain, name.upper()) for name in PLAIN_UNITS} == PLAIN_UNITS
    assert unit_count(plain, "XM4") == 0


def test_reference_currents_leave_one_microamp_for_m3():
    # Every sink unit copies the reference diode, and every PMOS unit copies the VBP diode,
    # which one sink unit feeds. I3 = I1 - Y sink must be the 1 uA that the DC error assumes.
    _, _, bias = read_subckt((CASES / "input_bias.spice").read_text())
    _, _, cell = read_subckt((CASES / "input_cell.spice").read_text())
    sink = 0.5 / unit_count(bias, "XMNR")
    assert bias["XMNP"][2:] == bias["XMNR_0"][2:] and bias["XMPR"][2:] == cell["XMI1_0"][2:]
    assert cell["XMSY_0"][2:] == cell["XMIE_0"][2:] == bias["XMNR_0"][2:]
    i1 = unit_count(cell, "XMI1") * sink
    assert i1 == pytest.approx(1.875)
    assert i1 - unit_count(cell, "XMSY") * sink == pytest.approx(1.0)

    # M4 copies M3 unit for unit, k = 2/11
    assert cell["XM4_0"][2:] == cell["XM3_0"][2:] and cell["XM4C_0"][2:] == cell["XM3C_0"][2:]
    assert unit_count(cell, "XM4") / unit_count(cell, "XM3") == pytest.approx(2 / 11)



def test_series_parts_chain_from_drain_to_source():
    # a Y sink unit: the part at the drain keeps the unit's name, the others follow toward VSS
    _, _, cell = read_subckt((CASES / "input_cell.spice").read_text())
    parts = [cell["XMSY_3"]] + [cell[f"XMSY_3_s{part}"] for part in (1, 2, 3)]
    assert [device[1][0] for device in parts] == ["YS", "MSY_3_n1", "MSY_3_n2", "MSY_3_n3"]
    assert [device[1][2] for device in parts] == ["MSY_3_n1", "MSY_3_n2", "MSY_3_n3", "VSS"]
    assert {device[1][1] for device in parts} == {"VBN"}
    assert sum(device[3] for device in parts) == pytest.approx(16)
