import json
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from hiblip import check, tech

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "zc_cdta"))

import layout  # noqa: E402

CELL = """.subckt input_cell VDD VSS X Y VBP VBN VCN
XM3_0 Y3 Y M3_0_n1 VSS sky130_fd_pr__nfet_01v8 L=3.5 W=0.5 nf=1 ad='0.29 * W'
XM3_0_s1 M3_0_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 L=3.5 W=0.5 nf=1
XM3_1 Y3 Y M3_1_n1 VSS sky130_fd_pr__nfet_01v8 L=3.5 W=0.5 nf=1
XM3_1_s1 M3_1_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 L=3.5 W=0.5 nf=1
XM1 Y W X X sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "input_cell.spice"
    path.write_text(text)
    return path


def test_groups_read_units_and_series_parts(tmp_path):
    groups = layout.read_groups(write(tmp_path, CELL), "input_cell")
    m3 = groups["m3"]
    assert (m3.device, m3.w, m3.l, m3.fingers, m3.parts, len(m3.units)) == ("nfet_01v8", 0.5, 3.5, 1, 2, 2)
    assert m3.units[0] == layout.Unit("y3", "y", "vss", "vss")
    m1 = groups["m1"]
    assert (m1.w, m1.fingers, m1.units[0]) == (10, 16, layout.Unit("y", "w", "x", "x"))


BROKEN = {
    "size differs": (CELL.replace("XM3_1 Y3 Y M3_1_n1 VSS sky130_fd_pr__nfet_01v8 L=3.5 W=0.5",
                                  "XM3_1 Y3 Y M3_1_n1 VSS sky130_fd_pr__nfet_01v8 L=3.5 W=0.55"), "differs in model or size"),
    "chain broken": (CELL.replace("XM3_0_s1 M3_0_n1", "XM3_0_s1 M3_0_n2"), "not in series"),
    "part missing": (CELL.replace("XM3_1_s1 M3_1_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 L=3.5 W=0.5 nf=1\n", ""),
                     "different numbers of series parts"),
    "unit missing": (CELL.replace("XM3_0", "XM3_5"), "not numbered from 0"),
    "gate differs": (CELL.replace("XM3_0_s1 M3_0_n1 Y", "XM3_0_s1 M3_0_n1 VBN"), "differ in gate or body"),
    "no width": (CELL.replace("W=160", "W='2*80'"), "no plain W, L and nf"),
    "other cell": (CELL.replace(".subckt input_cell", ".subckt other_cell"), "no subcircuit input_cell"),
    "unknown line": (CELL.replace(".ends", "R1 a b 1k\n.ends"), "unexpected line"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_a_garbled_netlist_is_refused(tmp_path, case):
    text, message = BROKEN[case]
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_groups(write(tmp_path, text), "input_cell")


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(layout.LayoutError, match="netlist missing"):
        layout.read_groups(tmp_path / "none.spice", "input_cell")



@pytest.mark.parametrize("cell", sorted(layout.PLANS))
def test_each_cell_is_built_clean_with_every_port_labelled_in_the_top_cell(tmp_path, cell):
    source = ROOT / f"build/netlists/{cell}.spice"
    assert source.is_file(), "run make schematics first"
    block, placed = layout.assemble(layout.read_groups(source, cell), cell)
    block.drawing.write(tmp_path / f"{cell}.gds")
    (tmp_path / f"{cell}.rows.json").write_text(json.dumps(layout.description(block, placed, cell)))

    assert check.inspect(tmp_path / f"{cell}.gds") == (cell, [])

    drawn = kdb.Layout()
    drawn.read(str(tmp_path / f"{cell}.gds"))
    top = drawn.top_cell()
    labels = {}
    for name in ("met1_label", "met2_label"):
        index = drawn.find_layer(*tech.LAYERS[name])
        if index is not None:
            labels.update({shape.text.string: name for shape in top.shapes(index).each() if shape.is_text()})
    assert sorted(labels) == sorted(layout.PLANS[cell].ports)


@pytest.mark.parametrize("change, message", [
    (lambda steps: steps[:-1], "leaves out mie, msy"),
    (lambda steps: steps + [("single", ["mx9"], {})], "names mx9, which the netlist lacks"),
])
def test_a_placement_table_that_does_not_match_the_netlist_is_refused(change, message):
    groups = layout.read_groups(ROOT / "build/netlists/input_cell.spice", "input_cell")
    with pytest.raises(layout.LayoutError, match=message):
        layout.build(groups, change(layout.PLANS["input_cell"].steps))


def test_a_group_drawn_at_another_gate_width_than_the_schematic_is_refused():
    # ABAB splits each W = 8 um finger of MPR:MPC into four gates of 2 um, which LVS would merge
    groups = layout.read_groups(ROOT / "build/netlists/input_bias.spice", "input_bias")
    steps = [("mirror", ["mpr", "mpc"], {"pattern": "ABAB"})] + layout.PLANS["input_bias"].steps[1:]
    with pytest.raises(layout.LayoutError, match="draws gates of W = 2, L = 4, where the schematic has W = 8, L = 4"):
        layout.build(groups, steps)
