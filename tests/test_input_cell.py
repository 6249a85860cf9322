import re
import subprocess

import pytest

from conftest import ROOT
from hiblip_flow.sim import SimulationError, header, run, with_header
from study import input_cell
from study.input_cell import INPUT_RANGE, UNITS, corners, deck, judge, simulate

CORNERS = {corner["name"]: corner for corner in corners()}
TYPICAL = CORNERS["tt"]


@pytest.fixture(scope="module")
def runs(netlists, tmp_path_factory):
    """The testbench at tt and the two extreme corners, at zero and both ends of the DC input range,
    and the plain common gate at tt."""
    runs_folder = tmp_path_factory.mktemp("runs")
    original = (input_cell.NETLISTS, input_cell.RUNS)
    input_cell.NETLISTS, input_cell.RUNS = netlists, runs_folder
    try:
        results = {}
        for name in ("tt", "ss_cold_low", "ff_hot_high"):
            for idc in (0.0, -INPUT_RANGE, INPUT_RANGE):
                results[name, idc] = simulate((f"{name}_{idc:g}", CORNERS[name], idc, "input_cell", None, None))
        results["tt", "cg"] = simulate(("tt_cg", TYPICAL, 0.0, "input_cell_cg", None, None))
    finally:
        input_cell.NETLISTS, input_cell.RUNS = original
    return results


def test_positive_input_current_raises_the_loop_gain(runs):
    for name in ("tt", "ss_cold_low", "ff_hot_high"):
        assert runs[name, -INPUT_RANGE]["loop_gain"] < runs[name, 0.0]["loop_gain"] < runs[name, INPUT_RANGE]["loop_gain"]


def test_feedback_lowers_rin_against_the_plain_common_gate(runs):
    # the plain common gate reads about 1 / gm1, and the loop divides it by 1 / (1 - T)
    plain = runs["tt", "cg"]["rin_kohm"]
    loop = runs["tt", 0.0]
    assert loop["rin_kohm"] == pytest.approx(plain * (1 - loop["loop_gain"]), rel=0.15)


def test_the_model_against_the_ac_runs(runs):
    # A second simulation: the full small-signal model against the .ac run of the same deck, and
    # the closed form against both, at three corners and both ends of the input range. A stamp
    # with a swapped sense or a capacitance off by a factor of 2 moves rin or the peak far more.
    for key, result in runs.items():
        assert abs(result["model_rin_error_pct"]) < 0.1, key
        assert abs(result["model_peak_error_pct"]) < 1.0, key
        assert result["model_magnitude_error_pct"] < 1.0, key
        assert abs(result["hand_error_pct"]) < 3.0, key
        assert (result["model_re_min_ohm"] > 0) == (result["ac_re_min_ohm"] > 0), key
    # without the drain and source resistances (M2's above all) the model reads rin several % high
    assert runs["tt", 0.0]["model_bare_error_pct"] > 2.0
    # the plain common gate has no copy, so its closed form has no loop
    assert runs["tt", "cg"]["hand_t"] == 0
    assert "paper_error_pct" not in runs["tt", "cg"]


def test_dc_error_is_the_m3_current_less_its_nominal(runs):
    # KCL at Y: M3 carries I1 less the Y sink, so the error must equal I(M3) - 1 uA
    result = runs["tt", 0.0]
    assert result["dc_error_na"] == pytest.approx(1e9 * (result["op_m3_id"] - 1e-6), abs=0.05)


def test_loss_against_currents_read_through_zero_volt_sources(netlists, tmp_path):
    # second simulation: 0 V sources in series with every I1 unit and Y-sink unit read the
    # 1 kHz currents that the bench works out from conductances
    text = (netlists / "input_cell.spice").read_text()
    text = re.sub(r"^(XMI1_\d+) X ", lambda match: f"V{match.group(1)} X {match.group(1)}_d 0\n{match.group(1)} {match.group(1)}_d ",
                  text, flags=re.M)
    text = re.sub(r"^(XMSYC_\d+) Y ", lambda match: f"V{match.group(1)} Y {match.group(1)}_d 0\n{match.group(1)} {match.group(1)}_d ",
                  text, flags=re.M)
    probed = tmp_path / "input_cell.spice"
    probed.write_text(text)
    sources = [f"v.xdut.vxmi1_{index}" for index in range(UNITS["xmi1"])] + \
        [f"v.xdut.vxmsyc_{index}" for index in range(UNITS["xmsyc"])]
    total = " + ".join(f"i({source})" for source in sources)
    check = deck().replace(".endc", f"let lost_now = abs({total})\nmeas ac lost find lost_now at=1k\n"
                           "let lost_pct = 100 * lost\necho \"check_loss_pct = $&lost_pct\"\n.endc")
    head = header(netlists=[netlists / "input_bias.spice", probed]) + ".param idc=0\n"
    figures = run(with_header(check, head), tmp_path / "run", ["loss_pct", "check_loss_pct"])
    assert figures["check_loss_pct"][0] == pytest.approx(figures["loss_pct"][0], rel=0.1)


def test_missing_netlist_fails(tmp_path):
    original = (input_cell.NETLISTS, input_cell.RUNS)
    input_cell.NETLISTS, input_cell.RUNS = tmp_path, tmp_path
    try:
        with pytest.raises(SimulationError):
            simulate(("none", TYPICAL, 0.0, "input_cell", None, None))
    finally:
        input_cell.NETLISTS, input_cell.RUNS = original


GOOD = {"rin_kohm": 8.0, "re_min_ohm": 8000.0, "vdd_vx_v": 0.2, "loss_pct": 0.2, "eq6_agrees": True,
        "eq6_difference_pct": 5.0, "loop_gain": 0.78, "loop_gain_floor": 0.70}
SIGMA = 0.014


def limits(result, corner=TYPICAL, idc=0.0, t_sigma=SIGMA, sample=False):
    return [miss.limit for miss in judge(result, corner, idc, t_sigma, sample)]


def test_judge_just_past_each_limit():
    assert limits(GOOD) == []
    assert limits(dict(GOOD, rin_kohm=10.0)) == []
    assert limits(dict(GOOD, rin_kohm=10.01)) == ["rin"]
    assert limits(dict(GOOD, rin_kohm=10.01), idc=INPUT_RANGE) == []
    assert limits(dict(GOOD, re_min_ohm=0.0)) == ["re_zin"]
    assert limits(dict(GOOD, re_min_ohm=-1e-3), idc=INPUT_RANGE) == ["re_zin"]
    assert limits(dict(GOOD, re_min_ohm=1e-3), idc=INPUT_RANGE) == []
    assert limits(dict(GOOD, loss_pct=1.0)) == ["loss"]
    assert limits(dict(GOOD, loss_pct=0.99), idc=-INPUT_RANGE) == []
    assert limits(dict(GOOD, loss_pct=1.002), idc=-INPUT_RANGE) == ["loss"]
    assert limits(dict(GOOD, eq6_agrees=False)) == ["eq6"]
    assert limits(dict(GOOD, eq6_agrees=False), idc=INPUT_RANGE) == []
    need = input_cell.headroom_needed(27)
    # kT/q at 300.15 K is 25.865 mV
    assert need == pytest.approx(4 * 0.025865 + 0.03, abs=1e-5)
    assert limits(dict(GOOD, vdd_vx_v=need + 1e-4)) == []
    assert limits(dict(GOOD, vdd_vx_v=need - 1e-4)) == ["headroom"]
    # the headroom limit follows the temperature, so a cold corner accepts less
    assert limits(dict(GOOD, vdd_vx_v=need - 1e-4), CORNERS["ss_cold_low"]) == []


def test_judge_the_t_window():
    # bottom: the T at which Eq. 6 gives 10 kohm, judged at zero input only
    assert limits(dict(GOOD, loop_gain=0.7001)) == []
    assert limits(dict(GOOD, loop_gain=0.6999)) == ["t_window_bottom"]
    assert limits(dict(GOOD, loop_gain=0.6999), idc=-INPUT_RANGE) == []

    # top: 1 - 4 sigma for a corner run, at every input
    top = 1 - 4 * SIGMA
    assert limits(dict(GOOD, loop_gain=top - 1e-4), idc=INPUT_RANGE) == []
    assert limits(dict(GOOD, loop_gain=top + 1e-4), idc=INPUT_RANGE) == ["t_window_top"]
    assert limits(dict(GOOD, loop_gain=top + 1e-4), idc=INPUT_RANGE, t_sigma=SIGMA / 2) == []

    # a mismatch sample is its own draw, so its top is one
    assert limits(dict(GOOD, loop_gain=0.9999), idc=INPUT_RANGE, sample=True) == []
    assert limits(dict(GOOD, loop_gain=1.0), idc=INPUT_RANGE, sample=True) == ["t_window_top"]

    # without a sigma the top cannot be judged, which is a miss
    assert limits(GOOD, t_sigma=None) == ["t_window_top"]
    assert limits(GOOD, t_sigma=None, sample=True) == []


@pytest.mark.parametrize("key", ["rin_kohm", "loop_gain", "loop_gain_floor", "re_min_ohm", "vdd_vx_v", "loss_pct"])
def test_judge_refuses_a_missing_or_garbled_figure(key):
    missing = {name: value for name, value in GOOD.items() if name != key}
    for result in (missing, dict(GOOD, **{key: float("nan")}), dict(GOOD, **{key: True})):
        with pytest.raises(input_cell.StudyError):
            judge(result, TYPICAL, 0.0, SIGMA)


def test_judge_refuses_a_missing_eq6_figure():
    result = {name: value for name, value in GOOD.items() if name not in ("eq6_agrees", "eq6_difference_pct")}
    with pytest.raises(input_cell.StudyError):
        judge(result, TYPICAL, 0.0, SIGMA)


def test_misses_print_past_their_bound():
    miss = judge(dict(GOOD, loss_pct=1.0002), TYPICAL, -INPUT_RANGE, SIGMA)[0]
    assert miss.text() == "loss 1.0002 %, must be under 1 %"


def test_committed_decks_are_current():
    assert (ROOT / "benches/input_cell.sp").read_text() == deck("input_cell")
    assert (ROOT / "benches/input_cell_cg.sp").read_text() == deck("input_cell_cg")


def test_mismatch_samples_repeat_with_their_seed(netlists, tmp_path):
    original = (input_cell.NETLISTS, input_cell.RUNS)
    input_cell.NETLISTS, input_cell.RUNS = netlists, tmp_path
    try:
        first = simulate(("first", TYPICAL, 0.0, "input_cell", 5000, None))
        again = simulate(("again", TYPICAL, 0.0, "input_cell", 5000, None))
        other = simulate(("other", TYPICAL, 0.0, "input_cell", 5001, None))
    finally:
        input_cell.NETLISTS, input_cell.RUNS = original
    assert first["rin_kohm"] == again["rin_kohm"] and first["loop_gain"] == again["loop_gain"]
    assert first["rin_kohm"] != other["rin_kohm"]


def test_netlist_units_reads_the_patched_m4(tmp_path):
    from study.input_cell import netlist_units

    path = tmp_path / "cell.spice"
    path.write_text("XM4C_0 W VCN Y4 VSS nfet\nXM4_0 Y4 Y VSS VSS nfet\nXM4C_1 W VCN Y4 VSS nfet\n"
                    "XM4_1 Y4 Y VSS VSS nfet\nXM41 A B C D nfet\n")
    assert netlist_units(path, "xm4") == ["xm4_0", "xm4_1"]
    path.write_text("XM4C_0 W VCN Y4 VSS nfet\n")
    with pytest.raises(SimulationError):
        netlist_units(path, "xm4")


# A stand-in for the cell: every probed device is present but idle, X sees a known network
# and a divider from VDD sets the M3 drain, so the deck's figures can be worked out by hand.
STAND_IN = """.subckt input_cell VDD VSS X Y VBP VBN VCN
{devices}
{network}
RA VDD Y3 800k
RB Y3 VSS 100k
.ends
.subckt input_bias VDD VSS IREF VBP VCN VCP
RB IREF VSS 1meg
.ends
"""


def stand_in(network):
    devices = []
    for name, count, model in (("XM1", 1, "pfet"), ("XM2", 1, "pfet"), ("XM3", UNITS["xm3"], "nfet"),
                               ("XM4", UNITS["xm4"], "nfet"), ("XMI1", UNITS["xmi1"], "pfet"),
                               ("XMSY", UNITS["xmsy"], "nfet"), ("XMSYC", UNITS["xmsyc"], "nfet"),
                               ("XMIE", UNITS["xmie"], "nfet")):
        names = [name] if count == 1 else [f"{name}_{index}" for index in range(count)]
        devices += [f"{inst} VSS VSS VSS VSS sky130_fd_pr__{model}_01v8 W=1 L=1" for inst in names]
    return STAND_IN.format(devices="\n".join(devices), network=network)


def known_impedance(frequencies, kind):
    """R1 in series with R2 || C (real part falling with frequency), or R1 || (R2 + L) (rising)."""
    import cmath

    values = []
    for frequency in frequencies:
        omega = 2 * cmath.pi * frequency
        if kind == "falling":
            values.append(1e3 + 1 / (1 / 9e3 + 1j * omega * 1e-12))
        else:
            branch = 1e3 + 1j * omega * 1e-3
            values.append(1 / (1 / 9e3 + 1 / branch))
    return values


@pytest.mark.parametrize("kind, network", [
    ("falling", "R1 X N1 1k\nR2 N1 VSS 9k\nC1 N1 VSS 1p"),
    ("rising", "R1 X VSS 9k\nR2 X N1 1k\nL1 N1 VSS 1m"),
])
def test_least_real_part_and_largest_phase_by_hand(tmp_path, kind, network):
    import cmath
    import math

    cell = tmp_path / "stand_in.spice"
    cell.write_text(stand_in(network))
    head = header(netlists=[cell]) + ".param idc=0\n"
    names = ["re_min_ohm", "phase_max_deg", "rin_kohm", "zin_2mhz_kohm", "idd_ua", "vd_m3_v"]
    figures = run(with_header(deck(), head), tmp_path / "run", names)

    # the deck's grid: 40 points a decade from 10 Hz to 10 MHz
    grid = [10 * 10 ** (index / 40) for index in range(241)]
    values = known_impedance(grid, kind)
    least = min(value.real for value in values)
    largest = max(abs(math.degrees(cmath.phase(value))) for value in values)
    assert figures["re_min_ohm"][0] == pytest.approx(least, rel=1e-3)
    assert figures["phase_max_deg"][0] == pytest.approx(largest, rel=1e-3)
    assert figures["rin_kohm"][0] == pytest.approx(abs(known_impedance([1e3], kind)[0]) / 1e3, rel=1e-3)
    assert figures["zin_2mhz_kohm"][0] == pytest.approx(abs(known_impedance([2e6], kind)[0]) / 1e3, rel=1e-2)

    # 1.8 V across RA and RB is 2 uA, and IREF adds 0.5 uA; RB takes 0.2 V
    assert figures["idd_ua"][0] == pytest.approx(2.5, rel=1e-4)
    assert figures["vd_m3_v"][0] == pytest.approx(0.2, rel=1e-4)


CELL = """.subckt input_cell VDD VSS X Y VBP VBN VCN
XM3_0 Y3 Y VSS VSS nfet L=2 W=0.5
XM4C_0 W VCN Y4 VSS nfet L=0.5 W=0.5 nf=1
+ sa=0
XM4_0 Y4 Y VSS VSS nfet L=2 W=0.5 nf=1
+ sa=0
XM4C_1 W VCN Y4 VSS nfet L=0.5 W=0.5 nf=1
+ sa=0
XM4_1 Y4 Y VSS VSS nfet L=2 W=0.5 nf=1
+ sa=0
XMIE_0 W VBN VSS VSS nfet L=16 W=1
.ends
"""


def test_more_m4_adds_whole_units_only(tmp_path):
    original = (input_cell.NETLISTS, input_cell.RUNS)
    input_cell.NETLISTS = tmp_path
    try:
        (tmp_path / "input_cell.spice").write_text(CELL)
        text = input_cell.more_m4(4, tmp_path / "out").read_text()
        added = ("XM4C_2 W VCN Y4 VSS nfet L=0.5 W=0.5 nf=1\n+ sa=0\nXM4_2 Y4 Y VSS VSS nfet L=2 W=0.5 nf=1\n+ sa=0\n"
                 "XM4C_3 W VCN Y4 VSS nfet L=0.5 W=0.5 nf=1\n+ sa=0\nXM4_3 Y4 Y VSS VSS nfet L=2 W=0.5 nf=1\n+ sa=0\n")
        assert text == CELL.replace(".ends", added + ".ends")

        # no unit to add, a lost unit, a doubled unit and a lost .ends
        with pytest.raises(SimulationError):
            input_cell.more_m4(2, tmp_path / "out")
        for broken in (CELL.replace("XM4_0 ", "XM5_0 "), CELL.replace("XM4C_1 ", "XM4C_0 "), CELL.replace(".ends", "")):
            (tmp_path / "input_cell.spice").write_text(broken)
            with pytest.raises(SimulationError):
                input_cell.more_m4(3, tmp_path / "out")
    finally:
        input_cell.NETLISTS, input_cell.RUNS = original


def test_subckt_name_needs_exactly_one(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* fault\n.subckt input_cell_fb VDD VSS X Y VBP VBN VCN\n.ends\n")
    assert input_cell.subckt_name(path) == "input_cell_fb"
    for text in ("XM1 Y W X X pfet\n", ".subckt a VDD\n.ends\n.SUBCKT b VDD\n.ends\n"):
        path.write_text(text)
        with pytest.raises(SimulationError):
            input_cell.subckt_name(path)


def test_deck_names_the_bias_ports_and_the_patched_cell():
    text = deck("input_cell", {"xm4": ["xm4_0", "xm4_1", "xm4_2", "xm4_3"]}, "input_cell_fb")
    assert "XBIAS vdd 0 iref vbp vcn vcp input_bias\n" in text
    assert "XDUT vdd 0 x y vbp iref vcn input_cell_fb\n" in text
    assert "@m.xdut.xm4_3.msky130_fd_pr__nfet_01v8[gm]" in text
    assert "XDUT vdd 0 x y vbp iref vcn input_cell\n" in deck()
    assert ("let op = @m.xdut.xm4_0.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xm4_1.msky130_fd_pr__nfet_01v8[gds]\n"
            in deck())
    assert "xm4" not in deck("input_cell_cg").lower()


def test_fault_netlist_has_two_more_m4_units_than_the_cell(netlists, tmp_path):
    # the Makefile rule of make study, into a folder of its own
    build = tmp_path / "build"
    subprocess.run(["make", "-s", "--no-print-directory", f"BUILD={build}", f"{build}/fault/input_cell_fb.spice"],
                   cwd=ROOT, check=True, capture_output=True)
    fault = (build / "fault/input_cell_fb.spice").read_text()
    cell = (netlists / "input_cell.spice").read_text()
    devices = lambda text: sorted(re.findall(r"^(X\w+) ", text, flags=re.M))
    assert sorted(set(devices(fault)) - set(devices(cell))) == ["XM4C_2", "XM4C_3", "XM4_2", "XM4_2_s1", "XM4_3", "XM4_3_s1"]
    assert set(devices(cell)) <= set(devices(fault))

    # every device of the cell is in the fault with its nets and size, so the copy differs in M4 only
    sized = lambda text: set(re.findall(r"^(X\w+ .*? L=\S+ W=\S+)", text, flags=re.M))
    assert sized(cell) <= sized(fault)
    assert input_cell.subckt_name(build / "fault/input_cell_fb.spice") == "input_cell_fb"
