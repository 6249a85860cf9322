import klayout.db as kdb
import pytest

from conftest import ROOT
from hiblip import mirror, nwell_ring, ptap_ring, shared_ring, tech
from hiblip.cascode import cascode
from hiblip.mim import mim_array
from hiblip.pair import diff_pair
from hiblip.ringed import least_spacing
from hiblip_flow.benches import benched, cascode_block, mirror_deck, pins
from hiblip_flow.build import main as build_main
from hiblip_flow.sim import header, run

from test_build import refused
from test_layout import labels
from test_parameters import raises

MIRROR = dict(device="nfet_01v8", ratio=[1, 1], w=2, l=0.5, fingers=2, pattern="ABAB")
FOUR = dict(device="nfet_01v8", ratio=[1, 4], w=2, l=1, fingers=1, pattern="ABBA")
PAIR = dict(device="nfet_01v8", w=1, l=4, fingers=2, pattern="ABBA/BAAB")
STACK = dict(device="nfet_01v8", w_lower=1, l_lower=2, fingers_lower=2, w_upper=1, l_upper=1, fingers_upper=2)
PMOS = dict(MIRROR, device="pfet_01v8", ratio=[1, 4])
PMOS_STACK = dict(STACK, device="pfet_01v8")
GENERATORS = {"mirror": mirror, "diff_pair": diff_pair, "cascode": cascode}


def region(cell, layer):
    index = cell.layout.find_layer(*tech.LAYERS[layer])
    return kdb.Region() if index is None else kdb.Region(cell.cell.begin_shapes_rec(index))


def devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


# ringless groups

@pytest.mark.parametrize("generator,parameters", [("mirror", MIRROR), ("mirror", PMOS), ("diff_pair", PAIR),
                                                  ("cascode", STACK), ("cascode", PMOS_STACK)])
def test_ring_zero_draws_no_tap_and_no_well(generator, parameters):
    ringed = GENERATORS[generator](**parameters)
    bare = GENERATORS[generator](**parameters, ring=0)
    assert bare.name == ringed.name + "_noring"
    assert bare.rows["rings"] == [] and bare.rows["rows"] == ringed.rows["rows"]
    assert region(bare, "tap").is_empty() and region(bare, "nwell").is_empty()
    assert "B" in bare.ports and all(line[4] == "B" for line in devices(bare.spice))

    # no shape of the ringless cell differs from the ringed one inside the ring's opening
    inner = kdb.Region(kdb.Box(*ringed.rows["rings"][0]["inner"]))
    for layer in ("diff", "poly", "li", "met2"):
        assert (region(bare, layer) ^ (region(ringed, layer) & inner)).is_empty(), layer


def test_ringless_nmos_mirror_has_its_bulk_apart_from_its_source():
    ringed = mirror(**MIRROR)
    bare = mirror(**MIRROR, ring=0)
    assert ringed.ports == ["D0", "D1", "G", "S"]
    assert bare.ports == ["D0", "D1", "G", "S", "B"]
    assert {line[3] for line in devices(bare.spice)} == {"S"} and {line[4] for line in devices(bare.spice)} == {"B"}


def test_only_the_ring_around_a_cell_refuses_ring_zero():
    assert mirror(**MIRROR, ring=0.0).name.endswith("_noring")
    raises("ring", ptap_ring, 2, 2, ring=0)
    raises("ring", nwell_ring, 2, 2, ring=0)
    raises("ring", mirror, **MIRROR, ring=False)


# the shared cell

def test_ports_are_prefixed_and_every_bulk_is_the_ring():
    cell = shared_ring("ptap", [{"mirror": MIRROR}, {"mirror": FOUR}])
    assert cell.name == "ptap_shared_mirror_n_w2_l0p5_f2_r1_1_abab_mirror_n_w2_l1_f1_r1_4_abba"
    assert cell.ports == ["G0_D0", "G0_D1", "G0_G", "G0_S", "G1_D0", "G1_D1", "G1_G", "G1_S", "B"]
    lines = devices(cell.spice)
    assert {line[4] for line in lines} == {"B"}
    for index, parameters in enumerate((MIRROR, FOUR)):
        own = devices(mirror(**parameters).spice)
        mine = [line for line in lines if line[0].startswith(f"XG{index}_")]
        assert [line[0] for line in mine] == [f"XG{index}_" + line[0][1:] for line in own]
        assert [line[1:4] for line in mine] == [[f"G{index}_{net}" for net in line[1:4]] for line in own]
        assert [line[5:] for line in mine] == [line[5:] for line in own]


def test_inner_nets_take_the_prefix():
    cell = shared_ring("nwell", [{"mirror": PMOS}, {"cascode": PMOS_STACK}])
    nets = {net for line in devices(cell.spice) for net in line[1:5]}
    assert "G1_X" in nets and "X" not in nets
    assert {line[5] for line in devices(cell.spice)} == {"sky130_fd_pr__pfet_01v8"}


def test_every_port_is_labelled_once():
    cell = shared_ring("ptap", [{"diff_pair": PAIR}, {"cascode": STACK}, {"mirror": MIRROR}])
    layout = cell.layout
    found = [shape.text_string for index in layout.layer_indexes() for shape in cell.cell.shapes(index).each()
             if shape.is_text()]
    assert sorted(found) == sorted(cell.ports)


def test_groups_stand_side_by_side_at_the_spacing():
    groups = [mirror(**MIRROR, ring=0), mirror(**FOUR, ring=0), cascode(**STACK, ring=0)]
    cell = shared_ring("ptap", groups)
    least = least_spacing()
    boxes = [group.drawing.bbox().moved(*entry["offset"]) for group, entry in zip(groups, cell.rows["groups"])]
    assert [second.left - first.right for first, second in zip(boxes, boxes[1:])] == [least, least]
    assert {box.bottom for box in boxes} == {0}

    # the rows of the two mirrors (both drawn as 1 um gates) share their edges, and the lower row
    # of the cascode (1 um) lines up with them
    diff = region(cell, "diff").merged()
    rows = sorted((island.bbox() for island in diff.each()), key=lambda box: (box.bottom, box.left))
    assert [(box.bottom, box.top) for box in rows[:3]] == [(rows[0].bottom, rows[0].bottom + 1000)] * 3
    assert rows[3].bottom > rows[0].top

    wider = shared_ring("ptap", groups[:2], spacing=1)
    assert wider.name == "ptap_shared_mirror_n_w2_l0p5_f2_r1_1_abab_mirror_n_w2_l1_f1_r1_4_abba_s1"
    assert wider.rows["groups"][1]["offset"][0] - cell.rows["groups"][1]["offset"][0] == 1000 - least


def test_rows_are_described_in_the_order_the_check_reads_them():
    cell = shared_ring("ptap", [{"diff_pair": PAIR}, {"cascode": STACK}])
    rows = cell.rows["rows"]
    # the pair's drain straps lie below its rows, so the cascode's rows stand lower than the pair's
    assert [row["group"] for row in rows] == [1, 0, 1, 0]
    assert rows[0]["devices"] == {"A": "G1_X"} and rows[2]["devices"] == {"A": "G1_D"}
    assert rows[1]["devices"] == rows[3]["devices"] == {"A": "G0_DA", "B": "G0_DB"}
    ring = cell.rows["rings"]
    assert len(ring) == 1 and ring[0]["groups"] == [0, 1] and ring[0]["net"] == "B"


def test_one_well_over_every_pmos_group():
    cell = shared_ring("nwell", [{"mirror": PMOS}, {"cascode": PMOS_STACK}])
    well = region(cell, "nwell").merged()
    assert well.count() == 1
    gates = (region(cell, "diff") & region(cell, "poly")).merged()
    assert (gates - well).is_empty()
    assert cell.rows["rings"][0]["kind"] == "nwell"


def test_a_shared_ring_is_smaller_than_a_ring_for_each_group():
    cell = shared_ring("ptap", [{"mirror": MIRROR}, {"mirror": FOUR}])
    alone = sum(mirror(**parameters).drawing.bbox().area() for parameters in (MIRROR, FOUR))
    assert cell.drawing.bbox().area() < alone


def test_generated_groups_are_taken_as_they_are():
    groups = [mirror(**MIRROR, ring=0), mirror(**FOUR, ring=0)]
    assert shared_ring("ptap", groups).spice == shared_ring("ptap", [{"mirror": MIRROR}, {"mirror": FOUR}]).spice


def test_ring_width_names_the_cell():
    default = shared_ring("ptap", [{"mirror": MIRROR}, {"mirror": FOUR}])
    wide = shared_ring("ptap", [{"mirror": MIRROR}, {"mirror": FOUR}], ring=0.5)
    assert wide.name == default.name + "_w0p5"
    outer, inner = wide.rows["rings"][0]["outer"], wide.rows["rings"][0]["inner"]
    assert inner[0] - outer[0] == 500


# bad input, one ParameterError each

def test_kind():
    raises("kind", shared_ring, "nmos", [{"mirror": MIRROR}, {"mirror": FOUR}])
    raises("kind", shared_ring, None, [{"mirror": MIRROR}, {"mirror": FOUR}])


@pytest.mark.parametrize("cells", [[{"mirror": MIRROR}], [], {"mirror": MIRROR}, "mirror", None],
                         ids=["one group", "none", "a table", "a string", "nothing"])
def test_two_or_more_groups(cells):
    assert "two or more" in raises("cells", shared_ring, "ptap", cells)


@pytest.mark.parametrize("entry", [5, {"mirror": 5}, {"nokit_cell": {}}, {"mirror": MIRROR, "cascode": STACK}],
                         ids=["number", "not a table", "unknown generator", "two generators"])
def test_garbled_group(entry):
    assert "group 1" in raises("cells", shared_ring, "ptap", [{"mirror": MIRROR}, entry])


def test_group_that_is_no_mos_cell():
    array = mim_array(unit=2, rows=1, columns=3, assignment=["BAB"])
    raises("cells", shared_ring, "ptap", [{"mirror": MIRROR}, array])
    raises("cells", shared_ring, "ptap", [{"mirror": MIRROR}, ptap_ring(2, 2)])


def test_group_with_a_ring_of_its_own():
    assert "ring=0" in raises("cells", shared_ring, "ptap", [mirror(**MIRROR), {"mirror": FOUR}])
    assert "ring must be 0" in raises("cells", shared_ring, "ptap", [{"mirror": dict(MIRROR, ring=0.29)},
                                                                     {"mirror": FOUR}])
    assert shared_ring("ptap", [{"mirror": dict(MIRROR, ring=0)}, {"mirror": FOUR}]).name


def test_groups_of_the_other_kind():
    message = raises("cells", shared_ring, "ptap", [{"mirror": PMOS}, {"cascode": PMOS_STACK}])
    assert "'nwell'" in message
    message = raises("cells", shared_ring, "nwell", [{"mirror": MIRROR}, {"mirror": FOUR}])
    assert "'ptap'" in message


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_groups_of_mixed_kinds_in_either_order(kind):
    for cells in ([{"mirror": MIRROR}, {"mirror": PMOS}], [{"mirror": PMOS}, {"mirror": MIRROR}]):
        assert "mix nfet_01v8 and pfet_01v8" in raises("cells", shared_ring, kind, cells)


def test_bad_group_parameter_is_named():
    raises("finger", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": dict(FOUR, finger=1)}])
    raises("l", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": dict(FOUR, l=0.1)}])


def test_least_spacing():
    assert shared_ring("ptap", [{"mirror": MIRROR}, {"mirror": FOUR}], spacing=0.38).name
    message = raises("spacing", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": FOUR}], spacing=0.375)
    assert "at least 0.38 um" in message and "nsd.2" in message
    raises("spacing", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": FOUR}], spacing=0.3801)
    raises("spacing", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": FOUR}], spacing=float("nan"))
    raises("spacing", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": FOUR}], spacing="1")


def test_spacing_beyond_layout_coordinates():
    # each gap fits a coordinate alone, but not the row of groups with the ring around it
    message = raises("spacing", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": FOUR}, {"mirror": MIRROR}],
                     spacing=1073741)
    assert "2147.48 mm" in message


def test_ring_of_the_shared_cell():
    raises("ring", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": FOUR}], ring=0.285)
    raises("ring", shared_ring, "ptap", [{"mirror": MIRROR}, {"mirror": FOUR}], ring=0)


def test_bad_sweep_entry_names_the_entry(tmp_path):
    entry = ('[[shared_ring]]\nkind = "ptap"\ncells = [{ mirror = { device = "nfet_01v8", ratio = [1, 1], '
             'w = 2, l = 0.5, fingers = 2 } }, { mirror = { device = "pfet_01v8", ratio = [1, 1], w = 2, '
             'l = 0.5, fingers = 2 } }]\n')
    assert refused(tmp_path, entry).startswith("shared_ring 1: cells: the groups mix")


def test_sweep_entry_builds(tmp_path):
    sweep = tmp_path / "sweep.toml"
    sweep.write_text('[[shared_ring]]\nkind = "nwell"\ncells = [{ mirror = { device = "pfet_01v8", '
                     'ratio = [1, 4], w = 2, l = 0.5, fingers = 2 } }, { cascode = { device = "pfet_01v8", '
                     'w_lower = 1, l_lower = 2, fingers_lower = 2, w_upper = 1, l_upper = 1, fingers_upper = 2 } }]\n')
    build_main([str(sweep), str(tmp_path / "out")])
    name, = (tmp_path / "out/cells.txt").read_text().split()
    _, found = labels(tmp_path / "out/gds" / f"{name}.gds")
    assert "B" in found and "G1_G_UPPER" in found


# benches

def test_bench_drives_one_group_and_ties_the_others_to_the_bulk_rail():
    nmos = shared_ring("ptap", [{"mirror": MIRROR}, {"cascode": STACK}])
    mirror_group, stack = benched([nmos])
    assert pins(mirror_group, {"D0": "d0", "D1": "d1", "G": "d0", "S": "0", "B": "0"}) == \
        ["d0", "d1", "d0", "0", "0", "0", "0", "0", "0"]
    lines = cascode_block(0, stack)
    assert lines[2].split()[1:-1] == ["0", "0", "0", "0", "c0_d", "c0_gu", "c0_ref", "0", "0"]

    pmos = shared_ring("nwell", [{"cascode": PMOS_STACK}, {"mirror": PMOS}])
    stack, mirror_group = benched([pmos])
    assert pins(mirror_group, {"D0": "d0", "D1": "d1", "G": "d0", "S": "vdd", "B": "vdd"}) == \
        ["vdd"] * 4 + ["d0", "d1", "d0", "vdd", "vdd"]


def simulate(cells, folder, offset, tmp_path):
    for cell in cells:
        cell.write(tmp_path / "cells")
    deck = mirror_deck(cells, offset=offset)
    head = header(netlists=[tmp_path / "cells/spice" / f"{cell.name}.spice" for cell in cells])
    title, _, body = deck.partition("\n")
    names = ["dev_pct_m0_d1", "dev_pct_m1_d1", "dev_pct_m2_d1", "dev_pct_m3_d1"]
    return run(f"{title}\n{head}{body}", tmp_path / folder, names)


def test_a_group_in_the_shared_ring_reads_as_the_mirror_alone(tmp_path):
    # with the output 0.3 V above the diode each group's error shows its own output conductance,
    # so a swapped port or a bulk on the wrong net would read differently from the mirror alone
    cells = [mirror(**MIRROR), mirror(**FOUR), shared_ring("ptap", [{"mirror": MIRROR}, {"mirror": FOUR}])]
    figures = simulate(cells, "raised", 0.3, tmp_path)
    alone = figures["dev_pct_m0_d1"][0], figures["dev_pct_m1_d1"][0]
    shared = figures["dev_pct_m2_d1"][0], figures["dev_pct_m3_d1"][0]
    assert alone[0] > 1 and alone[1] > 1 and alone[0] != pytest.approx(alone[1], rel=0.05)
    assert shared == pytest.approx(alone, rel=1e-6)


def test_a_cascode_in_the_shared_ring_reads_as_the_stack_alone(tmp_path):
    alone = cascode(**PMOS_STACK)
    cell = shared_ring("nwell", [{"mirror": PMOS}, {"cascode": PMOS_STACK}])
    for each in (alone, cell):
        each.write(tmp_path / "cells")
    stacks = [alone] + [group for group in benched([cell]) if group.rows["generator"] == "cascode"]
    lines = [line for index, stack in enumerate(stacks) for line in cascode_block(index, stack)]
    control = ["ac lin 1 1 1"] + [f'let r{index} = 1e-6 / abs(i(Vc{index}_sense))\necho "rout_{index} = $&r{index}"'
                                  for index in range(2)]
    head = header(netlists=[tmp_path / "cells/spice" / f"{each.name}.spice" for each in (alone, cell)])
    deck = "\n".join(["cascode alone and in a shared ring", head, "VDD vdd 0 {vdd}"] + lines
                     + [".control"] + control + [".endc", ".end"]) + "\n"
    figures = run(deck, tmp_path / "run", ["rout_0", "rout_1"])
    assert figures["rout_0"][0] > 100
    assert figures["rout_1"][0] == pytest.approx(figures["rout_0"][0], rel=1e-6)


def test_committed_decks_bench_every_group_of_the_sweep():
    text = {name: (ROOT / "benches" / name).read_text() for name in ("mirror.sp", "pair.sp", "cascode.sp")}
    assert text["mirror.sp"].count("ptap_shared_mirror_n_w2_l0p5_f2_r1_1_abab_mirror_n_w2_l1_f1_r1_4_abba, group") == 2
    assert "nwell_shared_mirror_p_w2_l0p5_f2_r1_4_abab_cascode_p_w2_l2_f2_w2_l0p5_f2, group G0" in text["mirror.sp"]
    assert "nwell_shared_mirror_p_w2_l0p5_f2_r1_4_abab_cascode_p_w2_l2_f2_w2_l0p5_f2, group G1" in text["cascode.sp"]
    assert "ptap_shared_pair_n_w1_l4_f2_abba_baab_cascode_n_w1_l2_f2_w1_l1_f2, group G0" in text["pair.sp"]
    assert "ptap_shared_pair_n_w1_l4_f2_abba_baab_cascode_n_w1_l2_f2_w1_l1_f2, group G1" in text["cascode.sp"]
