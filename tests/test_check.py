import json
import subprocess
import sys

import pytest

from cases import check_cases as cases
from conftest import ROOT
from hiblip.check import CheckError, check

DEVICES = {"nmos": cases.NMOS, "pmos": cases.PMOS}


def run_check(*paths):
    return subprocess.run([sys.executable, "-m", "hiblip.check", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("device", DEVICES)
def test_clean_mirror_passes(tmp_path, device):
    assert check(cases.clean(tmp_path, DEVICES[device])) == []


def test_clean_standalone_ring_passes(tmp_path):
    assert check(cases.clean_ring(tmp_path)) == []


@pytest.mark.parametrize("device", DEVICES)
def test_ring_with_a_gap_of_one_grid_step(tmp_path, device):
    findings = check(cases.ring_gap(tmp_path, DEVICES[device]))
    assert findings
    assert all("missing guard ring" in finding for finding in findings)


def test_standalone_ring_with_a_gap(tmp_path):
    findings = check(cases.standalone_ring_gap(tmp_path))
    assert len(findings) == 1 and "missing guard ring" in findings[0]


@pytest.mark.parametrize("device", DEVICES)
def test_closed_ring_of_the_other_implant(tmp_path, device):
    findings = check(cases.swapped_ring_implant(tmp_path, DEVICES[device]))
    assert findings
    assert all("missing guard ring" in finding for finding in findings)


@pytest.mark.parametrize("case", [cases.nmos_in_ntap_ring, cases.pmos_in_ptap_ring])
def test_row_inside_a_closed_ring_of_the_wrong_type(tmp_path, case):
    path = case(tmp_path)
    findings = check(path)
    gates = len(json.loads(path.with_suffix(".rows.json").read_text())["rows"][0]["order"])
    assert len(findings) == gates
    assert all("missing guard ring" in finding for finding in findings)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("how", ["removed", "joined", "floating"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_on_one_end_only(tmp_path, device, how, side):
    findings = check(cases.one_dummy(tmp_path, side, how, DEVICES[device]))
    assert len(findings) == 1, findings
    assert "missing dummy" in findings[0] and "row 0" in findings[0]
    assert f"{side} end" in findings[0]


@pytest.mark.parametrize("device", DEVICES)
def test_two_rows_with_their_dummies_pass(tmp_path, device):
    assert check(cases.two_rows(tmp_path, parameters=DEVICES[device])) == []


@pytest.mark.parametrize("lacking,side", [(1, "right"), (0, "left"), (1, "left"), (0, "right")])
def test_two_rows_where_one_lacks_a_dummy(tmp_path, lacking, side):
    findings = check(cases.two_rows(tmp_path, lacking, side))
    assert len(findings) == 1, findings
    assert f"row {lacking}: missing dummy at the {side} end" in findings[0]


def test_hierarchy_is_flattened(tmp_path):
    assert check(cases.nested(tmp_path)) == []
    findings = check(cases.nested(tmp_path, faulty=True))
    assert len(findings) == 1
    # the instance is turned by 180 degrees, so the drawn left end is now the right end
    assert "missing dummy at the right end" in findings[0]


def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="GDS not found"):
        check(tmp_path / "absent.gds")


def test_missing_row_description(tmp_path):
    path = cases.clean(tmp_path)
    path.with_suffix(".rows.json").unlink()
    with pytest.raises(CheckError, match="row description not found"):
        check(path)


GARBLED = {
    "bad json": "{\"cell\": ",
    "not an object": "[]",
    "no rows": json.dumps({"cell": "x", "generator": "mirror", "rings": []}),
    "rows not a list": json.dumps({"cell": "x", "generator": "mirror", "rows": "dAAd", "rings": []}),
    "lower-case letter": json.dumps({"cell": "x", "generator": "mirror", "rings": [],
                                     "rows": [{"device": "nfet_01v8", "order": "dAaBBd"}]}),
    "digit": json.dumps({"cell": "x", "generator": "mirror", "rings": [],
                         "rows": [{"device": "nfet_01v8", "order": "dA1BBd"}]}),
    "empty order": json.dumps({"cell": "x", "generator": "mirror", "rings": [],
                               "rows": [{"device": "nfet_01v8", "order": ""}]}),
    "no order": json.dumps({"cell": "x", "generator": "mirror", "rings": [], "rows": [{"device": "nfet_01v8"}]}),
    "unknown device": json.dumps({"cell": "x", "generator": "mirror", "rings": [],
                                  "rows": [{"device": "nokit_nfet", "order": "dAAd"}]}),
    "unknown ring": json.dumps({"cell": "x", "generator": "mirror", "rows": [], "rings": [{"kind": "deep"}]}),
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED)
def test_garbled_row_description(tmp_path, text):
    with pytest.raises(CheckError):
        check(cases.garbled(tmp_path, text))


@pytest.mark.parametrize("case", [cases.noise, cases.truncated])
def test_unreadable_gds(tmp_path, case):
    with pytest.raises(CheckError, match="cannot read the GDS"):
        check(case(tmp_path))


def test_gds_without_the_device_layers(tmp_path):
    with pytest.raises(CheckError, match="65/20"):
        check(cases.metal_only(tmp_path))
    with pytest.raises(CheckError, match="66/20"):
        check(cases.without(tmp_path, "poly"))



def test_cell_without_any_tap_misses_its_ring(tmp_path):
    # no tap at all is a cell without its ring, which is a finding and not an unreadable input
    findings = check(cases.without(tmp_path, "tap"))
    assert findings and all("missing guard ring" in finding for finding in findings)


def extra_gate(rows):
    rows["rows"][0]["order"] += "A"


def extra_row(rows):
    rows["rows"].append(dict(rows["rows"][0]))


def other_device(rows):
    rows["rows"][0]["device"] = "pfet_01v8"


@pytest.mark.parametrize("change", [extra_gate, extra_row, other_device])
def test_description_that_differs_from_the_layout(tmp_path, change):
    findings = check(cases.described(tmp_path, change))
    assert len(findings) == 1 and "description mismatch" in findings[0]


def test_every_built_cell_is_clean(built):
    outdir, cells = built
    result = run_check(*sorted((outdir / "gds").glob("*.gds")))
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(result.stdout.splitlines()) == sorted(f"{cell.name}: clean" for cell in cells)


def test_command_reports_findings_and_errors(tmp_path):
    clean = cases.clean(tmp_path / "clean")
    faulty = cases.one_dummy(tmp_path / "faulty", "left")
    result = run_check(clean, faulty)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert f"{clean.stem}: clean" in lines
    assert f"{faulty.stem}: 1 finding" in lines
    assert any("missing dummy" in line and "left end" in line for line in lines)

    result = run_check(clean, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "GDS not found" in result.stderr

    assert run_check().returncode == 2
