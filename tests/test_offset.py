import math
import statistics

import pytest

from conftest import ROOT
from hiblip_flow.sim import header, run, with_header
from study import offset
from study import zc_cdta as study
from study.offset import Geometry, Group, Side
from study.zc_cdta import Device, StudyError

CASES = ROOT / "tests/cases/offset"
NFET, PFET = offset.NMOS, offset.PMOS


@pytest.fixture(scope="module")
def thresholds():
    return offset.kit_thresholds()


def row(name, units, model, w, l):
    return {f"{name}_{index}": Geometry(model, w, l) for index in range(units)}


def mirror_case(units, model, w, l, current, gm_over_id):
    """A diode row xa against a copy row xb, each of units units, the copy carrying current."""
    sizes = row("xa", units, model, w, l) | row("xb", units, model, w, l)
    devices = [Device(name, model, ("d", "g", "vss", "vss")) for name in sizes]
    op = {}
    for index in range(units):
        op[f"zero.xb_{index}.id"] = current / units
        op[f"zero.xb_{index}.gm"] = gm_over_id * current / units
    group = Group("case", "case", (Side("", "xa"), Side("", "xb")), Side("", "xb"), (), ())
    return group, devices, sizes, op


# hand budget on cases worked by hand

def test_hand_contribution_of_an_nmos_mirror_with_the_size_factor(thresholds):
    # W = 0.5, L = 2 um: size factor (0.008 x 8 / 2 + 0.992)(0.035 x 7 / 0.5 + 0.965)(0.001 x 56 / 1 + 0.999)
    # = 1.024 x 1.455 x 1.055 = 1.571866, so sigma of a unit is 3.356 mV x 1.571866 / sqrt(1) = 5.27518 mV.
    # Eleven units a side give 1.590527 mV, the difference sqrt(2) times that, 2.249352 mV, and at 1 uA
    # and gm/ID = 20 /V the current is 1 uA x 20 x 2.249352 mV = 44.987 nA.
    group, devices, sizes, op = mirror_case(11, NFET, 0.5, 2, 1e-6, 20)
    figures = offset.hand(group, devices, sizes, thresholds, op)
    assert thresholds[NFET].sigma(0.5, 2) == pytest.approx(5.27518e-3, rel=1e-5)
    assert figures.sigmas_mv == pytest.approx((1.590527, 1.590527), rel=1e-5)
    assert figures.sigma_na == pytest.approx(44.987, rel=1e-4)


def test_hand_contribution_of_a_pmos_pair_without_a_size_factor(thresholds):
    # W = 4, L = 2 um: 5.856 mV / sqrt(8) = 2.070409 mV a unit, 0.534577 mV for fifteen, 0.756010 mV
    # for the difference, and at 2 uA and 17.5 /V, 2 uA x 17.5 x 0.756010 mV = 26.460 nA
    group, devices, sizes, op = mirror_case(15, PFET, 4, 2, 2e-6, 17.5)
    assert offset.hand(group, devices, sizes, thresholds, op).sigma_na == pytest.approx(26.460, rel=1e-4)


def test_series_parts_count_as_area_of_their_unit(thresholds):
    # two units of two equal parts average four thresholds, so half a part's sigma
    sizes = row("xa", 2, NFET, 0.5, 2) | {f"xa_{index}_s1": Geometry(NFET, 0.5, 2) for index in range(2)}
    names = offset.parts(list(sizes), Side("", "xa"))
    assert sorted(names) == ["xa_0", "xa_0_s1", "xa_1", "xa_1_s1"]
    assert offset.side_sigma(names, sizes, thresholds) == pytest.approx(thresholds[NFET].sigma(0.5, 2) / 2)


def test_route_scales_the_contribution_by_the_mirror_ratio(thresholds):
    group, devices, sizes, op = mirror_case(11, NFET, 0.5, 2, 1e-6, 20)
    devices += [Device("xf", PFET, ("f", "f", "vdd", "vdd")), Device("xz", PFET, ("z", "f", "vdd", "vdd"))]
    op |= {"zero.xf.id": -1e-6, "zero.xz.id": -1.5e-6}
    group = group._replace(route=((Side("", "xf"), Side("", "xz")),))
    assert offset.hand(group, devices, sizes, thresholds, op).sigma_na == pytest.approx(1.5 * 44.987, rel=1e-4)


# series stacks

US = 1e-6
TOP, BOTTOM = (10 * US, 1 * US, 2 * US), (6 * US, 7 * US, 1 * US)


def test_two_part_chain_worked_by_hand():
    # (gm, gds, gmbs) = (10, 1, 2) uS over (6, 7, 1) uS. With v the inner node and g1, g2 the gates,
    # I = gm1 g1 - G1 v (G1 = gm1 + gds1 + gmbs1 = 13 uS) and I = gm2 g2 + gds2 v, so
    # I = (gm1 gds2 g1 + gm2 G1 g2) / (G1 + gds2): s1 = 70 / 20 = 3.5 uS, s2 = 78 / 20 = 3.9 uS,
    # and both gates together give the chain's gm of 7.4 uS.
    assert offset.chain_sensitivities([TOP, BOTTOM]) == pytest.approx([3.5 * US, 3.9 * US])


def test_three_part_chain_worked_by_hand():
    # (10, 2, 2) over (6, 7, 1) over (4, 14, 1) uS: v1 = (gm1 g1 - I) / G1 with G1 = 14, v2 = (I - gm3 g3) / gds3
    # with gds3 = 14, and the middle part I = gm2 g2 + gds2 v1 - G2 v2 with G2 = 14, so
    # I (1 + G2 / gds3 + gds2 / G1) = gm2 g2 + (G2 / gds3) gm3 g3 + (gds2 / G1) gm1 g1. The divisor is
    # 1 + 1 + 0.5 = 2.5: s1 = 10 x 0.5 / 2.5 = 2, s2 = 6 / 2.5 = 2.4, s3 = 4 / 2.5 = 1.6, the chain's gm 6 uS.
    found = offset.chain_sensitivities([(10 * US, 2 * US, 2 * US), (6 * US, 7 * US, 1 * US), (4 * US, 14 * US, 1 * US)])
    assert found == pytest.approx([2.0 * US, 2.4 * US, 1.6 * US])
    assert sum(found) == pytest.approx(6.0 * US)


def test_single_device_is_its_own_gm():
    assert offset.chain_sensitivities([(5 * US, 0.1 * US, 1 * US)]) == pytest.approx([5 * US])


def test_unequal_parts_in_both_orders():
    # (6, 7, 1) over (10, 1, 2) uS: G1 = 14, gds2 = 1, so s1 = 6 x 1 / 15 = 0.4 and s2 = 10 x 14 / 15 = 9.333 uS
    assert offset.chain_sensitivities([TOP, BOTTOM]) == pytest.approx([3.5 * US, 3.9 * US])
    assert offset.chain_sensitivities([BOTTOM, TOP]) == pytest.approx([0.4 * US, 140 / 15 * US])


def stacked_mirror_case(units):
    """xa against xb, each of units units of TOP over BOTTOM with W = 1, L = 4 um, 0.1 uA a unit."""
    sizes, devices, op = {}, [], {}
    for row in ("xa", "xb"):
        for index in range(units):
            unit = f"{row}_{index}"
            for name, nets, figures in ((unit, ("d", "g", f"{unit}_n1", "vss"), TOP),
                                        (f"{unit}_s1", (f"{unit}_n1", "g", "vss", "vss"), BOTTOM)):
                sizes[name] = Geometry(NFET, 1, 4)
                devices.append(Device(name, NFET, nets))
                op |= {f"zero.{name}.{parameter}": figure for parameter, figure in zip(("gm", "gds", "gmbs"), figures)}
                op[f"zero.{name}.id"] = 0.1e-6
    group = Group("case", "case", (Side("", "xa"), Side("", "xb")), Side("", "xb"), (), ())
    return group, devices, sizes, op


def test_hand_contribution_of_a_stacked_mirror(thresholds):
    # Each side's current moves by sqrt(2 (3.5^2 + 3.9^2)) uS times sigma of a part, and the copy adds both sides.
    group, devices, sizes, op = stacked_mirror_case(2)
    figures = offset.hand(group, devices, sizes, thresholds, op)
    part = thresholds[NFET].sigma(1, 4)
    assert figures.gm_over_id == pytest.approx(14.8 * US / 0.2e-6)
    assert figures.sigma_na == pytest.approx(math.sqrt(2 * 2 * (3.5 ** 2 + 3.9 ** 2)) * US * part * 1e9)


def test_op_deck_reads_every_part_of_a_grouped_stack():
    devices = [Device("xcn.xmsy_0", NFET, ("xcn.ys", "vbn", "xcn.msy_0_n1", "vss")),
               Device("xcn.xmsy_0_s1", NFET, ("xcn.msy_0_n1", "vbn", "vss", "vss")),
               Device("xmcb_s1", NFET, ("mcb_n1", "vcn", "vss", "vss"))]
    names = study.op_names(devices)
    assert {"zero.xcn.xmsy_0.gds", "zero.xcn.xmsy_0_s1.gm", "zero.xcn.xmsy_0_s1.gmbs"} <= names
    assert "zero.xmcb_s1.gm" not in names


@pytest.mark.parametrize("contributions, expected", [
    ({"M3": 44.3, "fold": 28.4, "I1": 24.2}, "M3"),
    ({"I1": 24.2, "fold": 28.4, "M3": 44.3}, "M3"),
    ({"M3": 6.0, "fold": 28.4, "I1": 24.2}, "fold"),
    ({"I1": 24.2, "fold": 28.4, "M3": 6.0}, "fold"),
])
def test_largest_contributor_in_both_orders(contributions, expected):
    assert offset.largest(contributions) == expected


def test_root_sum_square_of_the_groups():
    assert offset.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(StudyError):
        offset.root_sum_square([3.0, math.nan])


# refusals

REFUSALS = [("mirror", "zero.xb_3.gm", None), ("mirror", "zero.xb_0.id", None),
            ("mirror", "zero.xb_2.gm", math.nan), ("mirror", "zero.xb_1.id", "0.1u"),
            ("stack", "zero.xb_1_s1.gds", None), ("stack", "zero.xa_0_s1.gmbs", math.nan),
            ("stack", "zero.xb_0_s1.gm", "0.1u")]


@pytest.mark.parametrize("case, key, figure", REFUSALS)
def test_hand_refuses_a_missing_or_garbled_operating_point(thresholds, case, key, figure):
    if case == "mirror":
        group, devices, sizes, op = mirror_case(11, NFET, 0.5, 2, 1e-6, 20)
    else:
        group, devices, sizes, op = stacked_mirror_case(2)
    if figure is None:
        del op[key]
    else:
        op[key] = figure
    with pytest.raises(StudyError, match=key):
        offset.hand(group, devices, sizes, thresholds, op)


def test_a_group_missing_from_the_netlist_is_refused():
    sizes = offset.geometry(offset.read_cells([CASES / "twin.spice"]), "twin")
    group = Group("case", "case", (Side("xl1.", "xma"), Side("", "xmzn")), Side("", "xmzn"), (), ())
    with pytest.raises(StudyError, match="xmzn"):
        offset.group_parts(list(sizes), group)


def test_spread_refuses_too_few_or_equal_samples():
    with pytest.raises(StudyError):
        offset.spread([12.0], "case")
    with pytest.raises(StudyError):
        offset.spread([12.0, 12.0, 12.0], "case")
    assert offset.spread([1.0, 2.0, 3.0], "case") == pytest.approx(1.0)


# scratch netlist

def mults(text):
    """mult of every device line of a netlist, by subcircuit and instance."""
    found = {}
    for cell, (_, lines) in offset.read_cells_text(text).items():
        for line in lines:
            if line.model.startswith("sky130_fd_pr__"):
                found[cell, line.instance] = float(offset.instance_parameter(line, "mult"))
    return found


def test_scratch_netlist_holds_still_exactly_the_devices_outside_the_group():
    cells = offset.read_cells([CASES / "twin.spice"])
    sizes = offset.geometry(cells, "twin")
    group = Group("case", "case", (Side("xl1.", "xma"), Side("", "xmb")), Side("", "xmb"), (), ())
    varying = offset.group_parts(list(sizes), group)
    assert sorted(varying) == ["xl1.xma_0", "xl1.xma_0_s1", "xl1.xma_1", "xl1.xma_1_s1", "xmb"]
    assert offset.gate_area(list(sizes), sizes, group) == pytest.approx(4 * 0.5 * 2 + 1 * 2)

    found = mults(offset.scratch_netlist(cells, varying, "twin"))
    moving = {key for key, figure in found.items() if figure == 1}
    assert moving == {("leg__xl1", "xma_0"), ("leg__xl1", "xma_0_s1"), ("leg__xl1", "xma_1"),
                      ("leg__xl1", "xma_1_s1"), ("twin", "xmb")}
    assert len(found) == 2 * 6 + 2
    assert all(figure == offset.STILL for key, figure in found.items() if key not in moving)


def test_scratch_netlist_refuses_a_device_it_does_not_hold():
    cells = offset.read_cells([CASES / "twin.spice"])
    with pytest.raises(StudyError, match="xl3.xma_0"):
        offset.scratch_netlist(cells, ["xl3.xma_0"], "twin")


# biquad DC point

def test_biquad_point_just_past_and_just_under_the_linear_range():
    # (3 sqrt(2) 10 + 20 + 25.6) / 4.4 = (42.4264 + 45.6) / 4.4 = 20.0060 mV, and with 25.5 nA 19.9833 mV
    assert offset.biquad_point(10, 20, -25.6) == pytest.approx(20.0060, abs=1e-4)
    assert offset.biquad_point(10, 20, 25.5) == pytest.approx(19.9833, abs=1e-4)
    assert "past the 20 mV" in offset.biquad_line(10, 20, -25.6)
    assert "within the 20 mV" in offset.biquad_line(10, 20, 25.5)


def test_worst_x_currents_are_the_largest_magnitudes_over_the_corners():
    results = {("tt", "gm"): {"ixp_dc_na": 3.0, "ixn_dc_na": -8.0},
               ("ss", "gm"): {"ixp_dc_na": -5.0, "ixn_dc_na": 2.0}}
    assert offset.x_currents(results, ["tt", "ss"]) == ((5.0, "ss"), (8.0, "tt"))
    with pytest.raises(StudyError):
        offset.x_currents({("tt", "gm"): {"ixp_dc_na": 3.0}}, ["tt"])


# hand against simulation

COPIES = 100
MIRROR_CURRENT = 0.36e-6


def mirror_deck(copies, operating_point=False):
    lines = ["NMOS mirrors of the offset case, each fed 0.36 uA with its copy held at 0.9 V"]
    for index in range(copies):
        lines += [f"I{index} 0 d{index} dc {MIRROR_CURRENT:g}", f"V{index} o{index} 0 0.9",
                  f"X{index} vdd 0 d{index} o{index} mirror"]
    lines += ["VDD vdd 0 1.8", ".control", "op"]
    if operating_point:
        for unit in range(4):
            for parameter in ("id", "gm"):
                vector = f"@m.x0.xmo_{unit}.m{NFET}[{parameter}]"
                lines.append(f'echo "xmo_{unit}.{parameter} = $&{vector}"')
    lines += [f'echo "copy = $&i(v{index})"' for index in range(copies)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_hand_sigma_of_a_mirror_agrees_with_its_mismatch_samples(tmp_path, thresholds):
    netlist = CASES / "mirror.spice"
    cells = offset.read_cells([netlist])
    sizes = offset.geometry(cells, "mirror")
    nominal = run(with_header(mirror_deck(1, True), header("tt", 1.8, 27, [netlist])), tmp_path / "tt",
                  {f"xmo_{unit}.{parameter}" for unit in range(4) for parameter in ("id", "gm")} | {"copy"})
    op = {f"zero.{name}": values[0] for name, values in nominal.items()}
    devices = [Device(name, NFET, ("d", "d", "vss", "vss")) for name in sizes]
    group = Group("mirror", "mirror", (Side("", "xmd"), Side("", "xmo")), Side("", "xmo"), (), ())
    hand = offset.hand(group, devices, sizes, thresholds, op).sigma_na

    # Every copy draws its own thresholds, so one run of a hundred copies gives a hundred samples.
    head = header("tt_mm", 1.8, 27, [netlist]) + ".option seed=1\n"
    currents = run(with_header(mirror_deck(COPIES), head), tmp_path / "tt_mm", {"copy"})["copy"]
    assert len(currents) == COPIES
    simulated = statistics.stdev(currents) * 1e9
    assert simulated == pytest.approx(hand, rel=0.25)
