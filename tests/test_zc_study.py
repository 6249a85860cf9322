import math

import numpy
import pytest

from conftest import ROOT
from hiblip.sim import header, run, with_header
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


@pytest.mark.parametrize("supply", [{"tt": 9.0, "ss_cold_low": 9.2}, {"ss_cold_low": 9.2, "tt": 9.0}])
def test_budget_picks_the_corner_of_the_least_margin_in_both_orders(supply):
    worst, worst_margin, _ = study.judge_budget(supply, 12.0)
    # the VDD figure holds the 0.5 uA of IB, so the transconductor adds 1.5 uA to it
    assert worst == "ss_cold_low"
    assert worst_margin == pytest.approx(1.3)


def test_budget_margin_just_over_0p5_uA_meets():
    _, worst_margin, missed = study.judge_budget({"tt": 9.999}, 12.0)
    assert worst_margin == pytest.approx(0.501)
    assert missed == []


def test_budget_margin_just_under_0p5_uA_misses():
    _, worst_margin, missed = study.judge_budget({"tt": 10.001}, 12.0)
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
