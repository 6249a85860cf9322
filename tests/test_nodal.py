import math

import numpy
import pytest
import sympy

from study import nodal, zin_model
from study.input_cell import Miss, judge_model
from study.nodal import S, NodalError, Network


# networks solved by hand

def test_rc_impedance_by_hand():
    r, c = sympy.symbols("R C", positive=True)
    network = Network()
    network.resistance("a", "0", r)
    network.capacitance("a", "0", c)
    # R parallel C: Z = R / (1 + s R C)
    assert sympy.simplify(network.impedance("a") - r / (1 + S * r * c)) == 0

    # 1 kohm and 1 nF at 159.155 kHz, where omega R C = 1: Z = R / (1 + j) = 500 - 500j ohm
    frequency = 1 / (2 * math.pi * 1e3 * 1e-9)
    value = network.impedance_at("a", [0.0, frequency], {r: 1e3, c: 1e-9})
    assert value[0] == pytest.approx(1e3, rel=1e-12)
    assert value[1] == pytest.approx(500 - 500j, rel=1e-9)


def feedback_loop():
    g1, g2, gm, k, c = sympy.symbols("g1 g2 gm k C", positive=True)
    network = Network()
    network.conductance("x", "0", g1)
    network.conductance("y", "0", g2)
    network.capacitance("y", "0", c)
    # gm vx leaves y, and k vy leaves x
    network.vccs("y", "0", "x", "0", gm)
    network.vccs("x", "0", "y", "0", k)
    return network, (g1, g2, gm, k, c)


def test_vccs_loop_by_hand():
    network, (g1, g2, gm, k, c) = feedback_loop()
    # node y: (g2 + s C) vy + gm vx = 0, so vy = -gm vx / (g2 + s C)
    # node x: I = g1 vx + k vy = vx (g1 - k gm / (g2 + s C))
    # Z = (g2 + s C) / (g1 (g2 + s C) - k gm)
    hand = (g2 + S * c) / (g1 * (g2 + S * c) - k * gm)
    assert sympy.simplify(network.impedance("x") - hand) == 0

    # g1 = 100 uS, g2 = 100 uS, gm = 100 uS, k = 50 uS: at DC Z = 1 / (100 - 50) uS = 20 kohm,
    # twice the 10 kohm of g1 alone, as the loop takes half of the input current back
    values = {g1: 1e-4, g2: 1e-4, gm: 1e-4, k: 5e-5, c: 1e-12}
    dc, high = network.impedance_at("x", [0.0, 1e12], values)
    assert dc == pytest.approx(2e4, rel=1e-12)
    # far above g2 / (2 pi C) = 15.9 MHz the loop is gone and Z is 1 / g1
    assert high == pytest.approx(1e4, rel=1e-3)


def test_swapped_control_sense_changes_the_answer():
    # the same loop with the control of gm taken from the other side: vy = +gm vx / g2,
    # Z = 1 / (g1 + k gm / g2) = 1 / 150 uS = 6.667 kohm, not 20 kohm
    network = Network()
    network.conductance("x", "0", 1e-4)
    network.conductance("y", "0", 1e-4)
    network.vccs("y", "0", "0", "x", 1e-4)
    network.vccs("x", "0", "y", "0", 5e-5)
    assert network.impedance_at("x", [0.0])[0] == pytest.approx(1 / 1.5e-4, rel=1e-12)


def test_inner_nodes_fold_into_their_device():
    # a 1 kohm resistor in series with 1 nF, through an inner node of one group:
    # Z = R + 1 / (s C); the numeric solve folds the inner node in first
    network = Network()
    network.inner_node("d#m", "d")
    network.resistance("a", "d#m", 1e3, "d")
    network.capacitance("d#m", "0", 1e-9, "d")
    network.conductance("a", "0", 1e-6)
    frequency = 1e5
    branch = 1e3 + 1 / (2j * math.pi * frequency * 1e-9)
    hand = 1 / (1e-6 + 1 / branch)
    assert network.impedance_at("a", [frequency])[0] == pytest.approx(hand, rel=1e-10)
    assert network.numeric().nodes == ["a"]
    # the symbolic matrix keeps the inner node
    assert network.matrix()[0] == ["a", "d#m"]


def test_an_inner_node_of_another_group_is_refused():
    network = Network()
    network.inner_node("m1#d", "m1")
    with pytest.raises(NodalError, match="inner to m1"):
        network.conductance("m1#d", "a", 1.0, "m2")


def test_singular_and_unsolved_networks_fail():
    network = Network()
    network.capacitance("a", "b", 1e-12)
    with pytest.raises(NodalError, match="singular"):
        network.impedance_at("a", [0.0])
    floating = Network()
    floating.conductance("a", "b", sympy.Symbol("g"))
    with pytest.raises(NodalError, match="singular"):
        floating.impedance("a")
    with pytest.raises(NodalError, match="no value for g"):
        floating.impedance_at("a", [1.0])
    with pytest.raises(NodalError, match="no node"):
        floating.impedance_at("z", [1.0], {sympy.Symbol("g"): 1.0})


# MOS devices

REPORTED = dict({key: 0.0 for key in nodal.REPORTED}, gm=8e-6, gds=0.1e-6, gmbs=2e-6, nrd=0.5, nrs=0.5, vds=0.9)


def test_diode_with_drain_and_source_resistance_by_hand():
    # a diode-connected device from node w to ground, 1 kohm on each of drain and source:
    # i = gm (vw - vs) + gds (vd - vs) - gmbs vs, vs = i Rs, vd = vw - i Rd
    # i (1 + (gm + gds + gmbs) Rs + gds Rd) = (gm + gds) vw
    # 8.1 uS / (1 + 10.1 uS * 1 kohm + 0.1 uS * 1 kohm) = 8.1 uS / 1.0102 = 8.01822 uS
    parameters = nodal.device_parameters(REPORTED, 2e3, "m2")
    assert parameters["rd"] == pytest.approx(1e3) and parameters["rs"] == pytest.approx(1e3)
    network = Network()
    nodal.add_mosfet(network, "m2", ("w", "w", "0", "0"), parameters)
    assert network.impedance_at("w", [0.0])[0].real == pytest.approx(1.0102 / 8.1e-6, rel=1e-9)
    # the closed form's own M2 figure gives the same
    g2 = zin_model.group_admittances({"m3": 1, "m4": 0, "msy": 1, "mie": 1})["g2"]
    values = {"gm_m20": 8e-6, "gds_m20": 0.1e-6, "gmbs_m20": 2e-6, "rd_m20": 1e3, "rs_m20": 1e3}
    assert float(g2.xreplace({sympy.Symbol(key): value for key, value in values.items()})) == \
        pytest.approx(8.1e-6 / 1.0102, rel=1e-12)


def test_gate_capacitance_by_hand():
    # only cgg: the gate is 1 pF to ground, 1 / (2 pi 1 MHz 1 pF) = 159.155 kohm
    reported = dict(REPORTED, gm=0.0, gds=0.0, gmbs=0.0, cgg=1e-12, nrd=0.0, nrs=0.0)
    network = Network()
    nodal.add_mosfet(network, "m", ("0", "g", "0", "0"), nodal.device_parameters(reported, 0.0))
    network.conductance("g", "0", 1e-15)
    assert abs(network.impedance_at("g", [1e6])[0]) == pytest.approx(1 / (2 * math.pi * 1e6 * 1e-12), rel=1e-6)


@pytest.mark.parametrize("key, value, message", [
    ("gm", None, "lacks gm"),
    ("gds", "abc", "not a number"),
    ("cgg", math.nan, "not finite"),
    ("gds", -1e-9, "negative"),
    ("vds", -0.1, "swapped"),
])
def test_device_parameters_refuse_a_missing_or_garbled_value(key, value, message):
    reported = dict(REPORTED)
    if value is None:
        del reported[key]
    else:
        reported[key] = value
    with pytest.raises(NodalError, match=message):
        nodal.device_parameters(reported, 100.0, "m")
    with pytest.raises(NodalError, match="rsh"):
        nodal.device_parameters(REPORTED, "x", "m")


# operating point read from the log

DECK = """bench
VDD vdd 0 1.8
VX xb 0 1
VXP xp xb 0
IIN 0 x dc 0 ac 1
XDUT vdd 0 x xp cell
.control
op
.endc
.end
"""
CELL = """.subckt cell VDD VSS X XP
XM1 Y XP X X sky130_fd_pr__pfet_01v8 W=1 L=1
XM2 Y Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
"""


@pytest.fixture
def small_bench(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    return zin_model.bench(DECK, [path])


def log(devices, changes=None, rsh="621.7"):
    lines = []
    for device in devices:
        for key in nodal.REPORTED:
            lines.append(f"op.{device.name}.{key} = {REPORTED[key]:g}")
        lines += [f"rsh.{device.name}:", " BSIM4v5 models", "      model x", "", f"        rsh {rsh}", ""]
    text = "\n".join(lines) + "\n"
    for old, new in (changes or {}).items():
        text = text.replace(old, new)
    return text


def test_bench_flattens_and_shorts_the_voltage_sources(small_bench):
    assert [device.name for device in small_bench.devices] == ["xdut.xm1", "xdut.xm2"]
    assert small_bench.devices[0].nets == ("xdut.y", "xp", "x", "x")
    # xp hangs on xb through a 0 V source and xb on ground through another
    assert {"0", "vdd", "xb", "xp"} <= small_bench.grounds


def test_read_op_and_rsh(small_bench):
    text = log(small_bench.devices)
    op = zin_model.read_op(text, small_bench.devices)
    assert op["xdut.xm1"]["gm"] == pytest.approx(8e-6)
    assert zin_model.read_rsh(text, small_bench.devices) == {"xdut.xm1": 621.7, "xdut.xm2": 621.7}


@pytest.mark.parametrize("old, new, message", [
    ("op.xdut.xm1.gm = 8e-06", "op.xdut.xm1.gm = ", "not 'name = number'"),
    ("op.xdut.xm1.gm = 8e-06", "op.xdut.xm1.gm = 8e-06 at= 1", "not 'name = number'"),
    ("op.xdut.xm2.gm = 8e-06", "op.xdut.xm9.gm = 8e-06", "names no device value"),
])
def test_read_op_refuses_a_garbled_line(small_bench, old, new, message):
    with pytest.raises(NodalError, match=message):
        zin_model.read_op(log(small_bench.devices, {old: new}), small_bench.devices)


def test_read_op_refuses_a_missing_device_or_a_value_given_twice(small_bench):
    text = log(small_bench.devices[:1])
    with pytest.raises(NodalError, match="no operating point for 1 devices"):
        zin_model.read_op(text, small_bench.devices)
    twice = log(small_bench.devices) + "op.xdut.xm1.gm = 9e-06\n"
    with pytest.raises(NodalError, match="given twice"):
        zin_model.read_op(twice, small_bench.devices)
    missing = log(small_bench.devices).replace("op.xdut.xm2.gds = 1e-07\n", "")
    op = zin_model.read_op(missing, small_bench.devices)
    with pytest.raises(NodalError, match="lacks gds"):
        zin_model.cell_parameters(small_bench.devices, op, {"xdut.xm1": 1.0, "xdut.xm2": 1.0})


def test_read_rsh_refuses_a_missing_or_garbled_block(small_bench):
    with pytest.raises(NodalError, match="not a number"):
        zin_model.read_rsh(log(small_bench.devices, rsh="?????"), small_bench.devices)
    text = log(small_bench.devices).replace("        rsh 621.7\n", "", 1)
    with pytest.raises(NodalError, match="no rsh printed for xdut.xm1"):
        zin_model.read_rsh(text, small_bench.devices)
    with pytest.raises(NodalError, match="no rsh for 1 devices"):
        zin_model.read_rsh(log(small_bench.devices[:1]), small_bench.devices)


def test_bench_refuses_an_unknown_cell_or_line(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    with pytest.raises(NodalError, match="no netlist holds"):
        zin_model.bench(DECK.replace("x xp cell", "x xp other"), [path])
    with pytest.raises(NodalError, match="cannot read deck line"):
        zin_model.bench(DECK.replace("IIN", "RIN"), [path])
    with pytest.raises(NodalError, match="netlist missing"):
        zin_model.bench(DECK, [tmp_path / "none.spice"])
    path.write_text(CELL.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nokit_diode"))
    with pytest.raises(NodalError, match="not MOS devices"):
        zin_model.bench(DECK, [path])


# figures and comparison

def grid(low=1.0, high=8.0, per_decade=40):
    return numpy.logspace(low, high, int((high - low) * per_decade) + 1)


def resonance(frequencies, peak_hz=1e7, r=1e4):
    """R in series with a parallel LC that peaks at peak_hz, Q of 2."""
    values = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        omega = 2 * math.pi * peak_hz
        c = 2 / (omega * 1e5)
        l = 1 / (omega ** 2 * c)
        values.append(r + 1 / (1 / 1e5 + s * c + 1 / (s * l + 1e3)))
    return numpy.array(values)


def test_figures_read_rin_the_band_and_the_peak():
    frequencies = grid()
    zin = resonance(frequencies)
    result = zin_model.figures(frequencies, zin)
    # at 1 kHz the LC tank is a short through its 1 kohm: R + 1 kohm || 100 kohm
    assert result.rin == pytest.approx(1e4 + 1 / (1 / 1e5 + 1 / 1e3), rel=1e-4)
    assert result.peak_inside and result.peak_hz == pytest.approx(1e7, rel=0.03)
    # a negative real part above 10 MHz is outside the band of the least real part
    zin = zin.copy()
    zin[frequencies > 1.1e7] = -1.0
    assert zin_model.figures(frequencies, zin).re_min > 0


def test_a_peak_at_the_grid_end_is_not_compared():
    frequencies = grid(high=6.0)
    result = zin_model.figures(frequencies, resonance(frequencies))
    assert not result.peak_inside
    comparison = zin_model.compare(frequencies, resonance(frequencies), resonance(frequencies))
    assert math.isnan(comparison.peak_error)


def test_compare_sees_a_scaled_model_and_a_moved_peak():
    frequencies = grid()
    ac = resonance(frequencies)
    comparison = zin_model.compare(frequencies, 1.05 * ac, ac)
    assert comparison.rin_error == pytest.approx(0.05, rel=1e-9)
    assert comparison.magnitude_error == pytest.approx(0.05, rel=1e-9)
    moved = zin_model.compare(frequencies, resonance(frequencies, peak_hz=1.2e7), ac)
    assert moved.peak_error == pytest.approx(0.2, abs=0.03)
    # the sense: a model peak below the .ac peak reads negative
    assert zin_model.compare(frequencies, ac, resonance(frequencies, peak_hz=1.2e7)).peak_error < 0


def test_compare_refuses_a_garbled_curve():
    frequencies = grid()
    ac = resonance(frequencies)
    with pytest.raises(NodalError, match="do not match"):
        zin_model.compare(frequencies[:-1], ac, ac)
    bad = ac.copy()
    bad[3] = complex(math.nan, 0)
    with pytest.raises(NodalError, match="not finite"):
        zin_model.compare(frequencies, bad, ac)
    with pytest.raises(NodalError, match="1 kHz"):
        zin_model.figures(grid(low=4.0), resonance(grid(low=4.0)))


# the picker of the largest error

@pytest.mark.parametrize("items", [[("a", 1.0), ("b", -3.0)], [("b", -3.0), ("a", 1.0)]])
def test_largest_picks_the_largest_magnitude_in_either_order(items):
    assert zin_model.largest(items, lambda item: item[1]) == ("b", -3.0)


def test_largest_keeps_the_first_of_equals_and_refuses_nothing_or_nan():
    assert zin_model.largest([("a", 2.0), ("b", -2.0)], lambda item: item[1]) == ("a", 2.0)
    with pytest.raises(NodalError, match="nothing"):
        zin_model.largest([], lambda item: item)
    with pytest.raises(NodalError, match="not a finite"):
        zin_model.largest([1.0, math.nan], lambda item: item)


# the model's limits

GOOD = {"model_rin_error_pct": 0.5, "model_re_min_ohm": 7900.0, "ac_re_min_ohm": 7910.0, "model_peak_error_pct": 1.0}


def limits(result):
    return [miss.limit for miss in judge_model(result)]


def test_judge_model_just_past_each_limit():
    assert limits(GOOD) == []
    assert limits(dict(GOOD, model_rin_error_pct=9.99)) == []
    assert limits(dict(GOOD, model_rin_error_pct=10.01)) == ["model_rin"]
    assert limits(dict(GOOD, model_rin_error_pct=-10.01)) == ["model_rin"]
    assert limits(dict(GOOD, model_peak_error_pct=-9.99)) == []
    assert limits(dict(GOOD, model_peak_error_pct=10.01)) == ["model_peak"]
    assert limits(dict(GOOD, model_peak_error_pct=math.nan)) == ["model_peak"]


@pytest.mark.parametrize("model, ac", [(-1.0, 1.0), (1.0, -1.0)])
def test_judge_model_sees_the_other_sign_either_way(model, ac):
    assert limits(dict(GOOD, model_re_min_ohm=model, ac_re_min_ohm=ac)) == ["model_re_sign"]


@pytest.mark.parametrize("key", ["model_rin_error_pct", "model_re_min_ohm", "ac_re_min_ohm", "model_peak_error_pct"])
def test_judge_model_refuses_a_missing_or_garbled_figure(key):
    from study.input_cell import StudyError

    for result in ({name: value for name, value in GOOD.items() if name != key}, dict(GOOD, **{key: "x"})):
        with pytest.raises(StudyError):
            judge_model(result)


# the closed form

def test_closed_form_is_sympys_solution_of_the_hand_model():
    assert zin_model.check_closed_form() == 0


@pytest.mark.parametrize("parts", [{"m3": 2, "m4": 2, "msy": 4, "mie": 4}, {"m3": 2, "m4": 0, "msy": 4, "mie": 4},
                                   {"m3": 1, "m4": 1, "msy": 1, "mie": 1}])
def test_closed_form_over_the_groups_is_the_whole_reduced_network(parts):
    assert zin_model.check_reduction(parts) == 0


def test_closed_form_by_hand():
    # gX = 0.01, gm1 = 40, gds1 = 0.2, gY = 20, gW = 10, gm4e = 4 (uS)
    # gm1 gm4e / gW = 16; numerator 20 + 0.2 - 16 = 4.2
    # denominator 20 * 40.2 + 0.01 * 4.2 = 804.042 (uS^2)
    # rin = 4.2 / 804.042 / uS = 5223.61 ohm
    values = {zin_model.GX: 1e-8, zin_model.GM1: 40e-6, zin_model.GDS1: 0.2e-6, zin_model.GY: 20e-6,
              zin_model.GW: 10e-6, zin_model.GM4E: 4e-6}
    assert float(zin_model.closed_form().xreplace(values)) == pytest.approx(4.2e6 / 804.042, rel=1e-9)
    # without the copy it is the plain common gate, about 1 / gm1
    values[zin_model.GM4E] = 0
    assert float(zin_model.closed_form().xreplace(values)) == pytest.approx(20.2e6 / (20 * 40.2 + 0.01 * 20.2),
                                                                          rel=1e-9)


def test_miss_texts_of_the_model():
    assert Miss("model_rin", 12.0, "at most", 10.0, "%").text() == "model_rin 12 %, must be at most 10 %"


# the amplifier run of the P and N cells

def test_amplifier_deck_drives_each_port_at_each_state():
    from study.input_cell import INPUT_RANGE, amplifier_deck, amplifier_states

    states = amplifier_states()
    assert [(port, state) for port, state, _ in states] == [
        ("p", "zero"), ("n", "zero"), ("p", "p_minus"), ("p", "p_plus"), ("n", "n_minus"), ("n", "n_plus")]
    assert [current for _, _, current in states] == [0.0, 0.0, -INPUT_RANGE, INPUT_RANGE, -INPUT_RANGE,
                                                     INPUT_RANGE]
    devices = [zin_model.Device("xdut.xcp.xm1", "sky130_fd_pr__pfet_01v8", ("a", "b", "c", "d"))]
    text = amplifier_deck(devices)
    for port, state, _ in states:
        assert f"wrdata zin_{port}_{state}.txt re_zin im_zin" in text
        assert f'echo "rin_{port}_{state}_ohm = $&rin_ohm"' in text
    # the operating point is printed once a state, and the sheet resistance once
    assert text.count('echo "op.p_plus.xdut.xcp.xm1.gm = ') == 1
    assert text.count("showmod m.xdut.xcp.xm1.msky130_fd_pr__pfet_01v8 : rsh") == 1
    assert "op." not in amplifier_deck()


def test_amplifier_run_needs_its_netlists(tmp_path, monkeypatch):
    from hiblip_flow.sim import SimulationError
    from study import input_cell

    monkeypatch.setattr(input_cell, "NETLISTS", tmp_path)
    with pytest.raises(SimulationError, match="netlist missing"):
        input_cell.simulate_amplifier("none", input_cell.corners()[0], None)
