import math

import numpy
import pytest

from conftest import ROOT
from hiblip_flow.sim import header, run, with_header
from study import zc_cdta as study
from study.zc_cdta import Model, StudyError

CASES = ROOT / "tests/cases/zc_study"


def one_node(conductance, capacitance):
    """A single node whose voltage is the output."""
    return Model(["a"], numpy.array([[conductance]]), numpy.array([[capacitance]]), numpy.array([-1.0]),
                 numpy.array([0.0]))


# hand model on cases worked by hand

# The benches read the fall of exactly 3 dB, which a single pole reaches at p sqrt(10^0.3 - 1),
# 0.24 % before the pole itself.
THREE_DB = math.sqrt(10 ** 0.3 - 1)


def test_one_pole_node_falls_3_db_at_g_over_2_pi_c():
    model = one_node(10e-6, 1e-12)
    found = study.bandwidth(study.GRID, study.transfer(model, study.GRID, "a", source_c=0))
    assert found == pytest.approx(10e-6 / (2 * math.pi * 1e-12) * THREE_DB, rel=1e-4)


def test_source_capacitance_lands_on_the_driven_node():
    model = one_node(10e-6, 0.0)
    found = study.bandwidth(study.GRID, study.transfer(model, study.GRID, "a", source_c=1e-12))
    assert found == pytest.approx(1.5915e6 * THREE_DB, rel=1e-4)


def test_two_equal_poles_fall_3_db_at_0p644_of_the_pole():
    # node b is driven by gm va, so Vb / Iin = -gm / (g + sC)^2 and |H| is down 3 dB at
    # f = p sqrt(10^0.15 - 1), about 0.644 p
    g, c, gm = 20e-6, 1e-12, 20e-6
    model = Model(["a", "b"], numpy.array([[g, 0.0], [gm, g]]), numpy.diag([c, c]), numpy.array([0.0, -1.0]),
                  numpy.zeros(2))
    found = study.bandwidth(study.GRID, study.transfer(model, study.GRID, "a", source_c=0))
    assert found == pytest.approx(g / (2 * math.pi * c) * math.sqrt(10 ** 0.15 - 1), rel=1e-4)


def test_low_frequency_gain_of_a_mirror_is_its_gm_ratio():
    # a diode of gm 10 uS feeding a copy of gm 20 uS gives a gain of 2
    model = Model(["a"], numpy.array([[10e-6]]), numpy.array([[1e-15]]), numpy.array([20e-6]), numpy.array([0.0]))
    assert abs(study.transfer(model, [1e3], "a", source_c=0)[0]) == pytest.approx(2, rel=1e-6)


def test_bandwidth_is_the_first_fall_after_a_peak():
    frequencies = numpy.array([1e3, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    response = 10 ** (numpy.array([0, 0, 2, -1, -2.5, -3.5, -10]) / 20)
    found = study.bandwidth(frequencies, response)
    assert 4e6 < found < 5e6


def test_bandwidth_refuses_a_gain_that_never_falls():
    with pytest.raises(StudyError, match="never falls"):
        study.bandwidth(study.GRID, numpy.ones(len(study.GRID)))


def test_bandwidth_refuses_a_garbled_response():
    response = numpy.ones(len(study.GRID))
    response[10] = math.nan
    with pytest.raises(StudyError):
        study.bandwidth(study.GRID, response)
    with pytest.raises(StudyError):
        study.bandwidth(study.GRID, numpy.ones(5))
    with pytest.raises(StudyError):
        study.bandwidth(study.GRID, numpy.zeros(len(study.GRID)))


def test_pole_refuses_zero_capacitance():
    with pytest.raises(StudyError):
        study.pole(1e-6, 0.0)


# pickers

@pytest.mark.parametrize("items", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_least_and_greatest_in_both_orders(items):
    assert study.least(items, lambda item: item[1])[0] == "a"
    assert study.greatest(items, lambda item: item[1])[0] == "b"


@pytest.mark.parametrize("bad", [[], [("a", math.nan)], [("a", 1.0), ("b", None)], [("a", "1")]])
def test_pickers_refuse_missing_or_garbled_values(bad):
    with pytest.raises(StudyError):
        study.least(bad, lambda item: item[1])
    with pytest.raises(StudyError):
        study.greatest(bad, lambda item: item[1])


@pytest.mark.parametrize("supply", [{"tt": 10.5, "ss_cold_low": 10.7}, {"ss_cold_low": 10.7, "tt": 10.5}])
def test_budget_picks_the_corner_of_the_least_margin_in_both_orders(supply):
    worst, worst_margin, _ = study.judge_budget(supply, 12.0)
    # the VDD figure holds the transconductor, so nothing is added to it
    assert worst == "ss_cold_low"
    assert worst_margin == pytest.approx(1.3)


def test_budget_margin_just_over_0p5_uA_meets():
    _, worst_margin, missed = study.judge_budget({"tt": 11.499}, 12.0)
    assert worst_margin == pytest.approx(0.501)
    assert missed == []


def test_budget_margin_just_under_0p5_uA_misses():
    _, worst_margin, missed = study.judge_budget({"tt": 11.501}, 12.0)
    assert worst_margin == pytest.approx(0.499)
    assert len(missed) == 1 and "tt" in missed[0]


def test_budget_refuses_a_missing_supply_figure():
    with pytest.raises(StudyError):
        study.judge_budget({"tt": math.nan}, 12.0)
    with pytest.raises(StudyError):
        study.judge_budget({}, 12.0)


# headroom and copy-node limits

def test_i1_headroom_need_is_4_kt_over_q_plus_30_mV():
    assert study.headroom_need(27) == pytest.approx(4 * 0.025865 + 0.03, abs=1e-5)
    assert study.headroom_need(-40) == pytest.approx(4 * 0.020092 + 0.03, abs=1e-5)


def test_headroom_just_past_its_need_in_both_directions():
    need = study.headroom_need(-40)
    entries = [study.Headroom("ss_cold_low", "zero", "P VDD - VX", need + 1e-4, need),
               study.Headroom("ss_cold_low", "zero", "N VDD - VX", need - 1e-4, need),
               study.Headroom("tt", "zero", "P M3 VDS - VDSAT", 1e-4, 0.0),
               study.Headroom("tt", "zero", "N M3 VDS - VDSAT", -1e-4, 0.0),
               study.Headroom("tt", "zero", "VDD - VSG(fold)", 0.1, math.nan)]
    assert [entry.label for entry in study.short(entries)] == ["N VDD - VX", "N M3 VDS - VDSAT"]


def test_copy_node_capacitance_limit_is_a_5_MHz_pole():
    ceiling = study.copy_capacitance_limit(10e-6)
    assert ceiling == pytest.approx(318.3e-15, rel=1e-4)
    assert study.pole(10e-6, ceiling * 1.001) < 5e6 < study.pole(10e-6, ceiling * 0.999)


# inputs

def test_netlist_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        study.read_netlists([tmp_path / "none.spice"])


def test_netlist_reader_refuses_a_garbled_device_line():
    with pytest.raises(StudyError, match="cannot read"):
        study.read_netlists([CASES / "garbled.spice"])


def test_flatten_refuses_an_unknown_model(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt top A B\nXM1 A B A B other_model W=1\n.ends\n")
    with pytest.raises(StudyError, match="unknown model"):
        study.flatten(study.read_netlists([path]), "top")


def test_flatten_names_nets_below_each_instance(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt leaf D G\nXM D G MID D sky130_fd_pr__nfet_01v8 W=1\n.ends\n"
                    ".subckt top A B\nXL A B leaf\n.ends\n")
    devices = study.flatten(study.read_netlists([path]), "top")
    assert devices == [study.Device("xl.xm", "sky130_fd_pr__nfet_01v8", ("a", "b", "xl.mid", "a"))]


def test_flatten_refuses_a_port_count_mismatch(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt leaf D G\nXM D G D D sky130_fd_pr__nfet_01v8 W=1\n.ends\n"
                    ".subckt top A B\nXL A leaf\n.ends\n")
    with pytest.raises(StudyError, match="ports"):
        study.flatten(study.read_netlists([path]), "top")


def test_operating_point_refuses_missing_and_garbled_values():
    with pytest.raises(StudyError, match="no zero.idd"):
        study.value({}, "zero.idd")
    with pytest.raises(StudyError, match="not a finite"):
        study.value({"zero.idd": math.inf}, "zero.idd")


def gain_output(bandwidths, least_p, least_n):
    return {"bandwidth_hz": bandwidths, "bw_p_mhz": [least_p], "bw_n_mhz": [least_n], "gain_p": [1.0],
            "gain_n": [1.0]}


def test_gain_passes_are_read_in_the_bench_order():
    figures = study.gain_figures(gain_output([4e6, 3e6, 5e6, 4.1e6, 3.1e6, 5.1e6], 3.0, 3.1))
    assert figures["bw_p_p_minus"] == pytest.approx(3.0)
    assert figures["bw_n_n_plus"] == pytest.approx(5.1)


def test_gain_passes_refuse_a_lost_pass():
    with pytest.raises(StudyError, match="5 bandwidths"):
        study.gain_figures(gain_output([4e6, 3e6, 5e6, 4.1e6, 3.1e6], 3.0, 3.1))


def test_gain_passes_refuse_a_least_that_disagrees():
    with pytest.raises(StudyError, match="not the least"):
        study.gain_figures(gain_output([4e6, 3e6, 5e6, 4.1e6, 3.1e6, 5.1e6], 3.0, 4.1))


def test_corners_refuse_a_missing_file(tmp_path):
    with pytest.raises(StudyError):
        study.corners(tmp_path / "none.toml")


def test_supply_limit_refuses_a_table_without_the_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "rin_p"\nmax = 10\n')
    with pytest.raises(StudyError):
        study.supply_limit(path)


def test_supply_limit_is_read_from_the_limits_file():
    assert study.supply_limit() == 12


def test_tuning_minimum_is_read_from_the_limits_file():
    assert study.tuning_minimum() == 4


@pytest.mark.parametrize("text", ['[[spec]]\nname = "rin_p"\nmin = 4\n', '[[spec]]\nname = "gm_tuning"\nmin = "four"\n',
                                  '[[spec]]\nname = "gm_tuning"\nmax = 4\n', '[[spec]\nname = "gm_tuning"\n'])
def test_tuning_minimum_refuses_a_missing_or_garbled_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(StudyError):
        study.tuning_minimum(path)


def test_limits_refuse_a_missing_file(tmp_path):
    with pytest.raises(StudyError):
        study.supply_limit(tmp_path / "none.toml")
    with pytest.raises(StudyError):
        study.tuning_minimum(tmp_path / "none.toml")


# the pole figure against a second simulation

def diode_deck(devices):
    lines = ["diode node: operating point and AC impedance",
             "VDD vdd 0 1.8", "VCN vcn 0 0.75", "IIN vdd d dc 1u ac 1",
             "XDUT vdd 0 d vcn diode_node", ".control", "op"]
    for device in devices:
        lines += [f'echo "s.{device.name}.{parameter} = $&{study.vector(device, parameter)}"'
                  for parameter in study.AC_PARAMETERS]
    lines += ["ac dec 100 1k 1g", "let zmag = abs(v(d))", "meas ac z_1k find zmag at=1k",
              "let relative = db(zmag / z_1k)", "meas ac f3db_hz when relative=-3 fall=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def diode_node(tmp_path_factory):
    """Operating point, devices and simulated -3 dB frequency of the impedance of the diode node."""
    netlist = CASES / "diode_node.spice"
    devices = study.flatten(study.read_netlists([netlist]), "diode_node")
    names = {f"s.{device.name}.{parameter}" for device in devices for parameter in study.AC_PARAMETERS}
    figures = run(with_header(diode_deck(devices), header(netlists=[netlist])), tmp_path_factory.mktemp("diode"),
                  names | {"f3db_hz"})
    op = {name: values[0] for name, values in figures.items()}
    return devices, op, op["f3db_hz"]


def test_node_model_of_a_diode_node_against_its_ac_impedance(diode_node):
    devices, op, simulated = diode_node
    model = study.node_model(devices, op, "s", ["d"])
    size = len(model.nodes)
    matrices = model.conductance[None] + 2j * math.pi * study.GRID[:, None, None] * model.capacitance[None]
    excitation = numpy.zeros((len(study.GRID), size, 1), dtype=complex)
    excitation[:, 0, 0] = 1
    impedance = numpy.linalg.solve(matrices, excitation)[:, 0, 0]
    assert study.bandwidth(study.GRID, impedance) == pytest.approx(simulated, rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed as miss:zc_study:pole_column_cascode_middle in signoff/pending")
def test_pole_figure_of_a_diode_node_against_its_ac_impedance(diode_node):
    devices, op, simulated = diode_node
    model = study.node_model(devices, op, "s", ["d"])
    gm = sum(op[f"s.{device.name}.gm"] for device in study.group(devices, "", "xm"))
    assert study.pole(gm, model.capacitance[0, 0]) == pytest.approx(simulated, rel=0.05)


# transconductor

def test_hand_gm_of_an_equal_pair_is_its_gm():
    assert study.hand_gm(6e-6, 1e-6, 6e-6, 1e-6) == pytest.approx(6e-6)


def test_hand_gm_takes_gm5_over_the_source_node_in_both_orders():
    # gs5 = 12 and gs6 = 14, so 10 x 28 / 26; swapped, 12 x 24 / 26
    assert study.hand_gm(10e-6, 2e-6, 12e-6, 2e-6) == pytest.approx(10e-6 * 28 / 26)
    assert study.hand_gm(12e-6, 2e-6, 10e-6, 2e-6) == pytest.approx(12e-6 * 24 / 26)


@pytest.mark.parametrize("figures", [(0.0, 1e-6, 6e-6, 1e-6), (6e-6, 1e-6, -6e-6, 1e-6), (6e-6, math.nan, 6e-6, 1e-6),
                                     (6e-6, 1e-6, None, 1e-6), (6e-6, -1e-6, 6e-6, 1e-6)])
def test_hand_gm_refuses_missing_or_garbled_figures(figures):
    with pytest.raises(StudyError):
        study.hand_gm(*figures)


def test_slope_factor_of_a_pair_in_weak_inversion():
    thermal = study.thermal_voltage(27)
    assert thermal == pytest.approx(0.025865, abs=1e-5)
    assert study.slope_factor(0.25e-6, 0.25e-6 / (1.5 * thermal), 27) == pytest.approx(1.5)


@pytest.mark.parametrize("figures", [(0.25e-6, 0.0), (0.25e-6, math.nan), (-0.25e-6, 6e-6), (None, 6e-6)])
def test_slope_factor_refuses_missing_or_garbled_figures(figures):
    with pytest.raises(StudyError):
        study.slope_factor(*figures, 27)


def test_gm_ratio_just_past_3_percent_either_side_misses():
    ratios = [("tt", "xp", 1.031), ("tt", "xn", 1.029), ("ss_cold_low", "xp", 0.971), ("ss_cold_low", "xn", 0.969)]
    missed = study.gm_misses(ratios)
    assert len(missed) == 2
    assert "1.031 at tt" in missed[0] and "0.969 at ss_cold_low" in missed[1]
    assert study.gm_misses(list(reversed(ratios))) == list(reversed(missed))


def test_gm_ratio_of_a_swapped_output_misses():
    assert len(study.gm_misses([("tt", "xp", -1.0)])) == 1


@pytest.mark.parametrize("ratios", [[], [("tt", "xp", math.nan)], [("tt", "xp", 1.0), ("tt", "xn", None)]])
def test_gm_ratio_refuses_missing_or_garbled_figures(ratios):
    with pytest.raises(StudyError):
        study.gm_misses(ratios)


@pytest.mark.parametrize("tuning", [{"tt": 7.1, "ss_cold_low": 5.0}, {"ss_cold_low": 5.0, "tt": 7.1}])
def test_tuning_picks_the_least_ratio_in_both_orders(tuning):
    worst, ratio, missed = study.judge_tuning(tuning, 4.0)
    assert (worst, ratio, missed) == ("ss_cold_low", 5.0, [])


def test_tuning_just_over_and_under_its_minimum():
    assert study.judge_tuning({"tt": 4.01}, 4.0)[2] == []
    missed = study.judge_tuning({"tt": 3.99}, 4.0)[2]
    assert len(missed) == 1 and "tt" in missed[0]


@pytest.mark.parametrize("tuning", [{}, {"tt": math.nan}, {"tt": 7.0, "ss_cold_low": None}])
def test_tuning_refuses_missing_or_garbled_figures(tuning):
    with pytest.raises(StudyError):
        study.judge_tuning(tuning, 4.0)


# a transconductor of one unit a row, nets as the schematic names them below XGM
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
ROWS = {"xmib": ("ib", "ib", "vss", NFET), "xmt": ("xgm.t", "ib", "vss", NFET), "xm5": ("xgm.d5", "z", "xgm.t", NFET),
        "xm6": ("xgm.d6", "vcm", "xgm.t", NFET), "xmd5": ("xgm.vl5", "xgm.d5", "vdd", PFET),
        "xmd5c": ("xgm.d5", "xgm.vr", "xgm.vl5", PFET), "xmd6": ("xgm.vl6", "xgm.d6", "vdd", PFET),
        "xmd6c": ("xgm.d6", "xgm.vr", "xgm.vl6", PFET), "xmxp": ("xp", "xgm.d5", "vdd", PFET),
        "xmxn": ("xn", "xgm.d6", "vdd", PFET), "xmk5": ("xgm.kl5", "xgm.d5", "vdd", PFET),
        "xmk5c": ("xgm.k5", "xgm.vr", "xgm.kl5", PFET), "xmk6": ("xgm.kl6", "xgm.d6", "vdd", PFET),
        "xmk6c": ("xgm.k6", "xgm.vr", "xgm.kl6", PFET), "xmn5": ("xgm.ks5", "xgm.k5", "vss", NFET),
        "xmn5c": ("xgm.k5", "vcn", "xgm.ks5", NFET), "xmn6": ("xgm.ks6", "xgm.k6", "vss", NFET),
        "xmn6c": ("xgm.k6", "vcn", "xgm.ks6", NFET), "xmsp": ("xgm.xps", "xgm.k6", "vss", NFET),
        "xmspc": ("xp", "vcn", "xgm.xps", NFET), "xmsn": ("xgm.xns", "xgm.k5", "vss", NFET),
        "xmsnc": ("xn", "vcn", "xgm.xns", NFET), "xmr": ("xgm.vr", "xgm.vr", "vdd", PFET),
        "xmrs": ("xgm.vr", "ib", "vss", NFET)}


def transconductor_devices():
    return [study.Device(f"xgm.{name}_0", model, (drain, gate, source, "vdd" if model == PFET else "vss"))
            for name, (drain, gate, source, model) in ROWS.items()]


def transconductor_op(state="zero", slack=0.1):
    """Every row at 0.25 uA but the IB diode and tail at 0.5 uA, and every row slack V into saturation."""
    op = {f"{state}.ixp": -10e-9, f"{state}.ixn": 10e-9, f"{state}.v.t": 0.2}
    for device in transconductor_devices():
        current = 0.5e-6 if device.name in ("xgm.xmib_0", "xgm.xmt_0") else 0.25e-6
        sign = -1 if device.model == PFET else 1
        op |= {f"{state}.{device.name}.id": sign * current, f"{state}.{device.name}.vds": 0.05 + slack,
               f"{state}.{device.name}.vdsat": 0.05, f"{state}.{device.name}.gm": 6e-6,
               f"{state}.{device.name}.gmbs": 1e-6}
    return op


def test_transconductor_total_is_ib_and_every_pmos_row():
    rows = dict(study.transconductor_currents(transconductor_devices(), transconductor_op()))
    # IB 0.5 uA and seven PMOS rows of 0.25 uA on VDD, the replica's among them; the cascodes
    # carry the same current again and are not counted
    assert rows["XGM total from VDD"] == pytest.approx(2.25)
    assert rows["XGM tail"] == pytest.approx(0.5)
    assert rows["out of XP"] == pytest.approx(-0.01)
    assert rows["out of XN"] == pytest.approx(0.01)


def test_transconductor_currents_refuse_a_missing_row_or_figure():
    devices = [device for device in transconductor_devices() if device.name != "xgm.xmsn_0"]
    with pytest.raises(StudyError, match="no device"):
        study.transconductor_currents(devices, transconductor_op())
    op = transconductor_op()
    del op["zero.ixp"]
    with pytest.raises(StudyError, match="zero.ixp"):
        study.transconductor_currents(transconductor_devices(), op)


@pytest.mark.parametrize("slacks", [(0.2, 0.1), (0.1, 0.2)])
def test_transconductor_headroom_takes_the_least_unit_in_both_orders(slacks):
    devices = transconductor_devices() + [study.Device("xgm.xmt_1", NFET, ("xgm.t", "ib", "vss", "vss"))]
    op = transconductor_op()
    for unit, slack in zip(("xgm.xmt_0", "xgm.xmt_1"), slacks):
        op[f"zero.{unit}.vds"], op[f"zero.{unit}.vdsat"] = 0.05 + slack, 0.05
    rows = {entry.label: entry for entry in study.transconductor_headroom(devices, op, "tt", "zero")}
    assert rows["XGM tail VDS - VDSAT"].value == pytest.approx(0.1)


def test_transconductor_headroom_just_out_of_saturation_misses():
    op = transconductor_op(slack=0.05)
    op["zero.xgm.xm6_0.vds"] = 0.0499
    entries = study.transconductor_headroom(transconductor_devices(), op, "ss_cold_low", "zero")
    assert [entry.label for entry in study.short(entries)] == ["XGM M6 VDS - VDSAT"]


def test_tail_node_is_reported_and_not_judged():
    op = transconductor_op()
    op["zero.v.t"] = 0.0
    entries = study.transconductor_headroom(transconductor_devices(), op, "tt", "zero")
    assert entries[-1].label == study.TAIL_LABEL and study.short(entries) == []


def test_headroom_with_z_off_vcm_reads_only_the_transconductor():
    entries = study.headroom(transconductor_devices(), transconductor_op("z_plus"), {"name": "ss_cold_low", "temp": -40},
                             "z_plus")
    assert [entry.label for entry in entries] == study.transconductor_labels()
    assert study.state_label("z_plus") == "Z 30 mV above VCM"
    assert study.state_label("z_minus") == "Z 30 mV below VCM"


def test_headroom_tables_refuse_a_missing_entry():
    entries = study.transconductor_headroom(transconductor_devices(), transconductor_op(), "tt", "zero")
    labels = study.transconductor_labels()
    with pytest.raises(StudyError, match="z_plus"):
        study.headroom_grid(entries, [{"name": "tt"}], ["zero", "z_plus"], labels)
    with pytest.raises(StudyError, match="z_minus"):
        study.planned_rows(entries, labels, ("zero", "z_minus"))


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_summary_in_both_orders_and_unjudged_entries(order):
    entries = [study.Headroom("tt", "zero", "XGM M5 VDS - VDSAT", 0.25, 0.0),
               study.Headroom("ss_cold_low", "z_plus", "XGM M5 VDS - VDSAT", 0.22, 0.0),
               study.Headroom("tt", "zero", study.TAIL_LABEL, 0.23, math.nan),
               study.Headroom("ss_cold_low", "z_minus", study.TAIL_LABEL, 0.20, math.nan)][::order]
    summary = study.headroom_summary(entries, ["XGM M5 VDS - VDSAT", study.TAIL_LABEL])
    assert summary[0][2:] == ["0.2200", "0.2200", "ss_cold_low", "Z 30 mV above VCM"]
    assert summary[1][1:] == ["none", "0.2000", "none", "ss_cold_low", "Z 30 mV below VCM"]


BENCH = {"gm_xp_us": 6.0, "gm_xn_us": 6.1}


def test_transconductance_sets_the_hand_gm_beside_the_bench():
    row = study.transconductance(transconductor_devices(), transconductor_op(), BENCH, {"name": "tt", "temp": 27})
    # an equal pair reads its own gm of 6 uS
    assert row.hand_us == pytest.approx(6.0)
    assert (row.ratio_xp, row.ratio_xn) == (pytest.approx(1.0), pytest.approx(6.0 / 6.1))
    assert row.gm_over_id == pytest.approx(24.0)
    assert row.slope == pytest.approx(0.25e-6 / (6e-6 * study.thermal_voltage(27)))


@pytest.mark.parametrize("bench", [{"gm_xp_us": 6.0}, {"gm_xp_us": 6.0, "gm_xn_us": math.nan},
                                   {"gm_xp_us": 0.0, "gm_xn_us": 6.0}])
def test_transconductance_refuses_a_missing_or_garbled_bench(bench):
    with pytest.raises(StudyError):
        study.transconductance(transconductor_devices(), transconductor_op(), bench, {"name": "tt", "temp": 27})


def test_op_deck_reads_the_pair_and_moves_only_z_in_its_z_states():
    devices = transconductor_devices() + [study.Device("xcp.xm3_0", NFET, ("yp", "yp", "vss", "vss"))]
    names = study.op_names(devices)
    assert {"zero.xgm.xm6_0.gm", "zero.xgm.xm6_0.gmbs", "zero.v.t", "zero.ixp"} <= names
    assert "zero.xgm.xmt_0.gm" not in names
    assert "z_plus.xgm.xmt_0.vdsat" in names and "z_plus.xcp.xm3_0.vds" not in names
    deck = study.op_deck(devices)
    assert deck.count("alter vz dc = 0\n") == len(study.STATES)
    assert "alter vz dc = 0.03\n" in deck and "alter vz dc = -0.03\n" in deck
