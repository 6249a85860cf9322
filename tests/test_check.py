import json
import shutil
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


# one case per dummy rule: the builder, the reason the check must give, and the patch
# in tests/cases/rules_off that switches that rule off
RULES = {
    "L longer": (lambda folder, side: cases.dummy_off_in_l(folder, side, longer=True),
                 "differs from the next gate", "l_differs"),
    "L shorter": (lambda folder, side: cases.dummy_off_in_l(folder, side, longer=False),
                  "differs from the next gate", "l_differs"),
    "notched": (cases.dummy_notched, "does not cross the full diffusion", "full_crossing"),
    "W of the end": (lambda folder, side: cases.dummy_off_in_w(folder, side, "end"),
                     "differs from the next gate", "w_differs"),
    "W of the neighbour": (lambda folder, side: cases.dummy_off_in_w(folder, side, "neighbour"),
                           "differs from the next gate", "w_differs"),
    "bare end": (cases.dummy_without_outer_terminal, "no diffusion terminal beyond it", "terminal_beyond"),
    "source split": (cases.source_split, "not tied to the source net of the row", "source_net"),
}


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("rule", RULES)
def test_dummy_rule_catches_its_case(tmp_path, rule, side):
    build, reason, _ = RULES[rule]
    findings = check(build(tmp_path, side))
    assert len(findings) == 1, findings
    assert f"row 0: missing dummy at the {side} end" in findings[0] and reason in findings[0]


def test_dummy_one_grid_step_off_names_its_size(tmp_path):
    assert "its L of 0.505 um" in check(cases.dummy_off_in_l(tmp_path, "left", longer=True))[0]
    assert "its L of 0.495 um" in check(cases.dummy_off_in_l(tmp_path, "right", longer=False))[0]
    assert "its W of 0.495 um" in check(cases.dummy_off_in_w(tmp_path, "left", "end"))[0]
    assert "its W of 0.5 um" in check(cases.dummy_off_in_w(tmp_path, "right", "neighbour"))[0]


BOTH_ENDS = {
    "bridged": (cases.dummies_bridged, "its poly also carries other gates", "own_poly"),
    "source on gate": (cases.source_on_gate, "it is tied to a gate net", "gate_net"),
}


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("rule", BOTH_ENDS)
def test_dummy_rule_catches_both_ends(tmp_path, rule, device):
    build, reason, _ = BOTH_ENDS[rule]
    findings = check(build(tmp_path, DEVICES[device]))
    assert len(findings) == 2, findings
    for finding, side in zip(findings, ["left", "right"]):
        assert f"row 0: missing dummy at the {side} end ({reason})" in finding


WELLS = {
    "NMOS in n-well": (cases.nwell_into_nmos, "NMOS gate at", "lies in n-well", "nmos_in_nwell"),
    "PMOS out of n-well": (cases.pmos_out_of_nwell, "PMOS gate at", "is not inside n-well", "pmos_outside_nwell"),
}


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("rule", WELLS)
def test_well_rule_catches_one_grid_step(tmp_path, rule, side):
    build, gate, reason, _ = WELLS[rule]
    findings = check(build(tmp_path, side))
    assert len(findings) == 1, findings
    assert gate in findings[0] and reason in findings[0]


@pytest.mark.xfail(strict=True, reason="listed as miss:layout_check:source_net_by_count in signoff/pending")
def test_dummies_on_the_drain_of_a_row_with_drains_outside(tmp_path):
    # The source is labelled S on met1, but the check takes the most common terminal net as
    # the source, which here is the drain that the dummies are tied to.
    findings = check(cases.drains_outside(tmp_path))
    assert len(findings) == 2, findings
    assert all("not tied to the source net" in finding for finding in findings)


def test_dummy_on_a_declared_drain_end_passes(tmp_path):
    assert check(cases.drain_end(tmp_path)) == []


def test_dummy_on_a_declared_drain_end_must_still_be_shorted(tmp_path):
    findings = check(cases.drain_end(tmp_path, floating=True))
    assert len(findings) == 1, findings
    assert "right end" in findings[0] and "not on one net" in findings[0]


@pytest.fixture(scope="module")
def switched_off(tmp_path_factory):
    """A copy of hiblip/ with one rule taken out by its patch, made once per rule."""
    copies = {}

    def copy(rule):
        if rule not in copies:
            folder = tmp_path_factory.mktemp(rule)
            shutil.copytree(ROOT / "hiblip", folder / "hiblip")
            patch = ROOT / "tests/cases/rules_off" / f"{rule}.patch"
            result = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(folder), "-i", str(patch)],
                                    capture_output=True, text=True, timeout=60)
            assert result.returncode == 0, result.stdout + result.stderr
            copies[rule] = folder
        return copies[rule]

    return copy


def on_device(build, device):
    return lambda folder, side: build(folder, DEVICES[device])


ALONE = ([(rule, build, patch) for rule, (build, _, patch) in RULES.items()]
         + [(f"{rule}, {device}", on_device(build, device), patch)
            for rule, (build, _, patch) in BOTH_ENDS.items() for device in DEVICES]
         + [(rule, build, patch) for rule, (build, _, _, patch) in WELLS.items()])


@pytest.mark.parametrize("rule,build,patch", ALONE, ids=[entry[0] for entry in ALONE])
def test_case_escapes_once_its_rule_is_off(tmp_path, switched_off, rule, build, patch):
    path = build(tmp_path, "left")
    result = subprocess.run([sys.executable, "-m", "hiblip.check", str(path)], cwd=switched_off(patch),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout == f"{path.stem}: clean\n", result.stdout + result.stderr


def test_hierarchy_is_flattened(tmp_path):
    assert check(cases.nested(tmp_path)) == []
    findings = check(cases.nested(tmp_path, faulty=True))
    assert len(findings) == 1
    # the instance is turned by 180 degrees, so the drawn left end is now the right end
    assert "missing dummy at the right end" in findings[0]


@pytest.mark.xfail(strict=True, reason="listed as miss:layout_check:rows_along_y in signoff/pending")
@pytest.mark.parametrize("rotation", [90, 270])
def test_clean_mirror_turned_by_a_quarter_is_clean(tmp_path, rotation):
    # the row then runs along y, which the check does not expect
    assert check(cases.turned(tmp_path, rotation)) == []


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
    "ends not a pair": json.dumps({"cell": "x", "generator": "mirror", "rings": [],
                                   "rows": [{"device": "nfet_01v8", "order": "dAAd", "ends": ["S"]}]}),
    "empty end": json.dumps({"cell": "x", "generator": "mirror", "rings": [],
                             "rows": [{"device": "nfet_01v8", "order": "dAAd", "ends": ["S", ""]}]}),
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


# rings tied to a named net, and devices with sources of their own

TIES = {
    "untied PMOS ring": (cases.untied_ring, "ring 0: the n-tap ring is not on S, the net it is tied to", "ring_tie"),
    "untied NMOS ring": (lambda folder: cases.untied_ring(folder, cases.NMOS_DEVICE),
                         "ring 0: the p-tap ring is not on S, the net it is tied to", "ring_tie"),
    "shared NMOS island": (cases.shared_island, "row 0: devices A and B meet in one diffusion island (D0, D1, S0, S1)",
                           "own_islands"),
    "shared PMOS island, sources swapped": (lambda folder: cases.shared_island(folder, cases.PMOS, swapped=True),
                                            "row 0: devices A and B meet in one diffusion island", "own_islands"),
}


@pytest.mark.parametrize("case", TIES)
def test_tie_rule_catches_its_case(tmp_path, case):
    build, reason, _ = TIES[case]
    findings = check(build(tmp_path))
    assert len(findings) == 1 and reason in findings[0], findings


@pytest.mark.parametrize("case", TIES)
def test_tie_case_escapes_once_its_rule_is_off(tmp_path, switched_off, case):
    build, _, patch = TIES[case]
    path = build(tmp_path)
    result = subprocess.run([sys.executable, "-m", "hiblip.check", str(path)], cwd=switched_off(patch),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout == f"{path.stem}: clean\n", result.stdout + result.stderr


@pytest.mark.parametrize("parameters", [cases.PMOS_DEVICE, cases.NMOS_DEVICE, dict(cases.PMOS_DEVICE, body="B")])
def test_tied_devices_pass(tmp_path, parameters):
    from hiblip.device import device

    cell = device(**parameters)
    assert check(cases.write(cell.drawing, cell.rows, tmp_path, cell.name)) == []


@pytest.mark.parametrize("parameters", cases.SERIES_DEVICES, ids=lambda parameters: str(parameters))
def test_series_devices_pass_with_every_part_drawn(tmp_path, parameters):
    from hiblip.check import Cell
    from hiblip.device import device

    cell = device(**parameters)
    path = cases.write(cell.drawing, cell.rows, tmp_path, cell.name)
    assert check(path) == []
    rows = Cell(path).rows
    assert len(rows) == 1
    assert len(rows[0].gates) == parameters.get("fingers", 1) * parameters["series"] + 2


@pytest.mark.parametrize("fingers,kind", [((1, 1), "nfet_01v8"), ((11, 2, 11, 11), "pfet_01v8"), ((3, 1, 2), "nfet_01v8")])
def test_copies_in_islands_of_their_own_pass(tmp_path, fingers, kind):
    assert check(cases.clean_copies(tmp_path, fingers, kind)) == []


def test_tied_ring_without_its_label(tmp_path):
    findings = check(cases.tied_ring_unlabelled(tmp_path))
    assert len(findings) == 1 and "ring 0: no label X on metal" in findings[0], findings


def test_copies_without_a_source_label(tmp_path):
    path = cases.clean_copies(tmp_path)
    rows = json.loads(path.with_suffix(".rows.json").read_text())
    rows["rows"][1]["sources"] = {"B": "S7"}
    path.with_suffix(".rows.json").write_text(json.dumps(rows))
    findings = check(path)
    assert len(findings) == 1 and "no label S7 on metal" in findings[0], findings


TIES_GARBLED = {
    "tied not a name": {"tied": 5},
    "tied empty": {"tied": ""},
    "tied without its boxes": {"tied": "S", "inner": None},
    "tied with a box of three": {"tied": "S", "outer": [0, 0, 1]},
    "sources not a table": {"sources": ["S0"]},
    "sources empty": {"sources": {}},
    "sources of a letter not in the row": {"sources": {"C": "S0"}},
    "sources naming no net": {"sources": {"A": ""}},
}


@pytest.mark.parametrize("change", TIES_GARBLED.values(), ids=TIES_GARBLED)
def test_garbled_ties(tmp_path, change):
    path = cases.clean_copies(tmp_path)
    rows = json.loads(path.with_suffix(".rows.json").read_text())
    target = rows["rings"][0] if "tied" in change else rows["rows"][0]
    target.update(change)
    path.with_suffix(".rows.json").write_text(json.dumps(rows))
    with pytest.raises(CheckError):
        check(path)


# capacitor arrays: one case a rule, the reason the check must give and the patch that switches
# the rule off
MOSCAP_RULES = {
    "terminal off body": (cases.moscap_terminal_off_body, "row 1: the terminal at", "not on the body net",
                          "body_net"),
    "dummy gate open": (cases.moscap_dummy_gate_open, "row 0: the dummy gate at", "is not shorted", "dummy_row"),
}


def test_clean_capacitor_array_passes(tmp_path):
    assert check(cases.moscap_clean(tmp_path)) == []


@pytest.mark.parametrize("rule", MOSCAP_RULES)
def test_capacitor_rule_catches_its_case(tmp_path, rule):
    build, where, reason, _ = MOSCAP_RULES[rule]
    findings = check(build(tmp_path))
    assert len(findings) == 1, findings
    assert where in findings[0] and reason in findings[0]


@pytest.mark.parametrize("rule", MOSCAP_RULES)
def test_capacitor_case_escapes_once_its_rule_is_off(tmp_path, switched_off, rule):
    build, _, _, patch = MOSCAP_RULES[rule]
    path = build(tmp_path)
    result = subprocess.run([sys.executable, "-m", "hiblip.check", str(path)], cwd=switched_off(patch),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout == f"{path.stem}: clean\n", result.stdout + result.stderr


def test_end_of_a_dummy_row_must_still_be_shorted(tmp_path):
    # the ends of a row of dummies are judged without the gate-net rule, but must still be shorted
    findings = check(cases.moscap_dummy_row_end_floating(tmp_path))
    assert len(findings) == 1, findings
    assert "row 0: missing dummy at the left end (its gate, source and drain are not on one net)" in findings[0]


def test_capacitor_row_without_a_ring(tmp_path):
    findings = check(cases.moscap_without_ring(tmp_path))
    assert findings and all("missing guard ring" in finding or "no closed ring encloses the row" in finding
                            for finding in findings)
    assert sum("no closed ring encloses the row" in finding for finding in findings) == 4


@pytest.mark.parametrize("value", ["bulk", ["body"], ""])
def test_terminals_key_other_than_body(tmp_path, value):
    path = cases.moscap_clean(tmp_path)
    description = path.with_suffix(".rows.json")
    rows = json.loads(description.read_text())
    rows["rows"][1]["terminals"] = value
    description.write_text(json.dumps(rows))
    with pytest.raises(CheckError, match="terminals must be"):
        check(path)


# shared rings

@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_clean_shared_ring_passes(tmp_path, kind):
    assert check(cases.clean_shared(tmp_path, kind)) == []


# one case per shared-ring rule: the builder, the finding and the patch that switches it off
SHARED = {
    "other kind": (cases.shared_other_kind, "shared ring 0: group 1 holds pfet_01v8, which a ptap ring does not guard",
                   "shared_kind"),
    "outside": (cases.shared_group_outside, "shared ring 0: group 2 lies outside its opening", "shared_opening"),
}


@pytest.mark.parametrize("rule", SHARED)
def test_shared_rule_catches_its_case(tmp_path, rule):
    build, finding, _ = SHARED[rule]
    findings = check(build(tmp_path))
    assert len(findings) == 1 and finding in findings[0], findings


@pytest.mark.parametrize("rule", SHARED)
def test_shared_case_escapes_once_its_rule_is_off(tmp_path, switched_off, rule):
    build, _, patch = SHARED[rule]
    path = build(tmp_path)
    result = subprocess.run([sys.executable, "-m", "hiblip.check", str(path)], cwd=switched_off(patch),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout == f"{path.stem}: clean\n", result.stdout + result.stderr


# Gate order of arrays of whole units

@pytest.mark.parametrize("device", DEVICES)
def test_clean_array_reads_as_described(tmp_path, device):
    assert check(cases.array(tmp_path, DEVICES[device]["device"])) == []


@pytest.mark.parametrize("labels", [True, False], ids=["labelled", "unlabelled"])
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("swap,row", [("ends", 1), ("pairs", 0)])
def test_two_swapped_units_differ_from_the_description(tmp_path, swap, row, device, labels):
    findings = check(cases.units_swapped(tmp_path, swap, DEVICES[device]["device"], labels))
    assert len(findings) == 1, findings
    assert f"row {row}: gate order differs from the description" in findings[0]


@pytest.mark.parametrize("labels", [True, False], ids=["labelled", "unlabelled"])
def test_capacitor_units_swapped_read_by_their_gates(tmp_path, labels):
    # every terminal of a capacitor unit is on the body, so its gate's own net names it
    findings = check(cases.moscap_units_swapped(tmp_path, labels))
    assert len(findings) == 1, findings
    read = "dABAABAd" if labels else "dA?AA?Ad"
    assert f"row 1: gate order differs from the description: the layout reads {read}, described dAABBAAd" in findings[0]


def test_swapped_capacitor_units_escape_once_the_order_rule_is_off(tmp_path, switched_off):
    path = cases.moscap_units_swapped(tmp_path)
    result = subprocess.run([sys.executable, "-m", "hiblip.check", str(path)], cwd=switched_off("gate_order"),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout == f"{path.stem}: clean\n", result.stdout + result.stderr


def test_order_swapped_in_the_description_alone(tmp_path):
    path = cases.array(tmp_path)
    description = path.with_suffix(".rows.json")
    rows = json.loads(description.read_text())
    order = rows["rows"][0]["order"]
    rows["rows"][0]["order"] = order[0] + order[5:9] + order[1:5] + order[9:]
    description.write_text(json.dumps(rows))
    findings = check(path)
    assert len(findings) == 1 and "row 0: gate order differs" in findings[0]
    assert f"described {rows['rows'][0]['order']}" in findings[0]


@pytest.mark.parametrize("rotation,mirrored", [(0, True), (180, False), (180, True)])
def test_array_placed_mirrored_or_turned_reads_as_described(tmp_path, rotation, mirrored):
    assert check(cases.array_placed(tmp_path, rotation, mirrored)) == []
    findings = check(cases.array_placed(tmp_path / "swapped", rotation, mirrored, "ends"))
    assert findings and all("gate order differs" in finding for finding in findings)


def test_swapped_units_escape_once_the_order_rule_is_off(tmp_path, switched_off):
    path = cases.units_swapped(tmp_path, "ends")
    result = subprocess.run([sys.executable, "-m", "hiblip.check", str(path)], cwd=switched_off("gate_order"),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout == f"{path.stem}: clean\n", result.stdout + result.stderr


@pytest.mark.parametrize("side", ["left", "right"])
def test_shared_ring_one_grid_step_into_its_opening(tmp_path, side):
    # the tap still clears every gate, but the ring no longer holds the opening it describes
    findings = check(cases.shared_ring_narrowed(tmp_path, side))
    assert len(findings) == 2, findings
    for finding, group in zip(findings, (0, 1)):
        assert f"shared ring 0: group {group} lies outside its opening" in finding


def test_shared_ring_is_the_innermost_ring_around_its_opening(tmp_path):
    # a larger ring around everything holds the third group too, but it is not the shared ring
    findings = check(cases.shared_inside_another(tmp_path))
    assert len(findings) == 1 and "group 2 lies outside its opening" in findings[0], findings


def shared_rows(change):
    def edit(rows):
        rows["rows"] = [dict(row, group=index) for index, row in enumerate(rows["rows"])]
        rows["rings"] = [dict(rows["rings"][0], groups=[0])]
        change(rows)
    return edit


GARBLED_SHARED = {
    "group as text": lambda rows: rows["rows"][0].update(group="0"),
    "negative group": lambda rows: rows["rows"][0].update(group=-1),
    "group true": lambda rows: rows["rows"][0].update(group=True),
    "groups not a list": lambda rows: rows["rings"][0].update(groups=0),
    "no groups": lambda rows: rows["rings"][0].update(groups=[]),
    "group of no row": lambda rows: rows["rings"][0].update(groups=[0, 1]),
    "no opening": lambda rows: rows["rings"][0].pop("inner"),
    "opening turned over": lambda rows: rows["rings"][0].update(inner=rows["rings"][0]["inner"][2:] +
                                                                 rows["rings"][0]["inner"][:2]),
    "opening in um": lambda rows: rows["rings"][0].update(inner=[value / 1000 for value in rows["rings"][0]["inner"]]),
    "opening of three": lambda rows: rows["rings"][0].update(inner=rows["rings"][0]["inner"][:3]),
    "opening of flags": lambda rows: rows["rings"][0].update(inner=[False, False, True, True]),
}


def test_described_groups_pass_when_whole(tmp_path):
    assert check(cases.described(tmp_path, shared_rows(lambda rows: None))) == []


@pytest.mark.parametrize("change", GARBLED_SHARED.values(), ids=GARBLED_SHARED)
def test_garbled_shared_description(tmp_path, change):
    with pytest.raises(CheckError):
        check(cases.described(tmp_path, shared_rows(change)))

@pytest.mark.parametrize("devices", [["A", "D0"], {"a": "D0"}, {"A": ""}, {"A": 0}, {"d": "D0"}])
def test_garbled_devices_of_a_row(tmp_path, devices):
    text = json.dumps({"cell": "x", "generator": "mirror", "rings": [],
                       "rows": [{"device": "nfet_01v8", "order": "dAAd", "devices": devices}]})
    with pytest.raises(CheckError, match="devices must map gate letters"):
        check(cases.garbled(tmp_path, text))
