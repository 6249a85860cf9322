import cmath
import math
import tomllib

import pytest

from conftest import ROOT
from hiblip_flow.sim import SimulationError, header, run, with_header

BENCHES = ROOT / "benches"
CASES = ROOT / "tests/cases/zc_benches"
INPUTS = (0.0, -0.35e-6, 0.35e-6)
SOURCE_C = 1e-12

NAMES = {
    "zin": ["rin_p_kohm", "re_p_min_ohm", "phase_p_max_deg", "rin_p_range_kohm",
            "rin_n_kohm", "re_n_min_ohm", "phase_n_max_deg", "rin_n_range_kohm"],
    "gain": ["gain_p", "gain_n", "copy_zc", "bw_p_mhz", "bw_n_mhz", "peak_p_db", "peak_n_db"],
    "zout": ["rout_z_mohm", "rout_x_mohm", "iz_dc_na"],
    "gm": ["gm_xp_us", "gm_xn_us", "gm_xp_mid_us", "gm_xn_mid_us", "gm_xp_low_us", "gm_xn_low_us", "tuning_ratio",
           "phase_xp_deg", "phase_xn_deg", "ixp_dc_na", "ixn_dc_na", "linear_mv", "xp_span_ua", "xn_span_ua"],
    "supply": ["idd_ua", "idd_low_ib_ua"],
}
# printed once for XP and once for XN
REPEATED = {"rout_x_mohm": 2}


def simulate(bench, stand_in, folder, deck=None):
    deck = deck if deck is not None else (BENCHES / f"{bench}.sp").read_text()
    head = header(netlists=[CASES / f"{stand_in}.spice"])
    figures = run(with_header(deck, head), folder, NAMES[bench])
    assert all(len(values) == REPEATED.get(name, 1) for name, values in figures.items()), figures
    return {name: values if name in REPEATED else values[0] for name, values in figures.items()}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """One run of each bench on each stand-in, shared by the tests below."""
    cache = {}

    def get(bench, stand_in):
        if (bench, stand_in) not in cache:
            cache[bench, stand_in] = simulate(bench, stand_in, tmp_path_factory.mktemp(f"{bench}_{stand_in}"))
        return cache[bench, stand_in]

    return get


# the decks' AC grids, 40 points a decade from 10 Hz
def sweep(decades):
    return [10 * 10 ** (index / 40) for index in range(40 * decades + 1)]


ZIN_GRID = sweep(6)
GAIN_GRID = sweep(7)


def omega(frequency):
    return 2 * math.pi * frequency


def parallel(first, second):
    return first * second / (first + second)


# small-signal conductance of the stand-ins' diode-like elements at DC current i
def diode(saturation, thermal):
    return lambda current: (saturation + current) / thermal


def mirrored(saturation, thermal):
    return lambda current: (saturation - current) / thermal


def sinh_law(saturation, thermal):
    return lambda current: math.hypot(saturation, current) / thermal


def tanh_law(saturation, thermal):
    return lambda current: saturation / thermal * (1 - (current / saturation) ** 2)


# Zin of each stand-in input, as a function of frequency and DC input current
ZIN_MODELS = {
    "zin_rl": {
        "p": lambda f, i: 5e3 + 1j * omega(f) * 50e-6,
        "n": lambda f, i: parallel(8e3, 1 / (1j * omega(f) * 2e-12)),
    },
    "zin_coupled": {
        "p": lambda f, i: parallel(4e3, 10e3 + 6e3),
        "n": lambda f, i: parallel(6e3, 10e3 + 4e3),
    },
    "zin_negative": {
        "p": lambda f, i: 1e3 + parallel(-2e3, 1j * omega(f) * 64e-6),
        "n": lambda f, i: 1e3 + parallel(-2e3, 1 / (1j * omega(f) * 5e-6)),
    },
    "zin_dc_ends": {
        "p": lambda f, i: 1 / diode(0.5e-6, 2.5e-3)(i) + 1j * omega(f) * 50e-6,
        "n": lambda f, i: 1 / mirrored(0.5e-6, 2.5e-3)(i) + 1j * omega(f) * 80e-6,
    },
    "zin_dc_middle": {
        "p": lambda f, i: 1 / sinh_law(0.5e-6, 2.5e-3)(i) + 1j * omega(f) * 50e-6,
        "n": lambda f, i: 1 / tanh_law(0.5e-6, 2.5e-3)(i) + 1j * omega(f) * 50e-6,
    },
}


# fraction of the source current that enters an input of resistance r beside the 1 pF
def source(resistance, f):
    return 1 / (1 + 1j * omega(f) * resistance * SOURCE_C)


def one_pole(conductance, capacitance, transconductance, f):
    return transconductance / (conductance + 1j * omega(f) * capacitance)


def resonant(inductance, capacitance, conductance, f):
    return 1 / (1 - omega(f) ** 2 * inductance * capacitance + 1j * omega(f) * capacitance / conductance)


# Iz / Ip and -Iz / In of each stand-in with the 1 pF source, and Izc / Iz
GAIN_MODELS = {
    "gain_one_pole": {
        "p": lambda f, i: source(100, f) * one_pole(50e-6, 2.5e-12, 50e-6, f),
        "n": lambda f, i: source(80e3, f),
        "copy": 0.9,
    },
    "gain_swapped": {
        "p": lambda f, i: -source(100, f) * one_pole(50e-6, 0.2e-12, 50e-6, f),
        "n": lambda f, i: -source(8e3, f),
        "copy": -1.0,
    },
    "gain_resonant": {
        "p": lambda f, i: source(100, f) * resonant(1.6e-3, 1e-12, 1 / 20e3, f),
        "n": lambda f, i: source(100, f) * resonant(2.5e-3, 1e-12, 1 / 50e3, f),
        "copy": 1.0,
    },
    "gain_dc_ends": {
        "p": lambda f, i: source(100, f) * one_pole(diode(2.5e-6, 50e-3)(i), 2.5e-12, 50e-6, f),
        "n": lambda f, i: source(100, f) * one_pole(mirrored(2.5e-6, 50e-3)(i), 2.5e-12, 50e-6, f),
        "copy": 1.0,
    },
    "gain_dc_peaks": {
        "p": lambda f, i: source(100, f) * resonant(1.6e-3, 1e-12, diode(2.5e-6, 50e-3)(i), f),
        "n": lambda f, i: source(100, f) * resonant(2.5e-3, 1e-12, mirrored(2.5e-6, 50e-3)(i), f),
        "copy": 1.0,
    },
    "gain_dc_middle": {
        "p": lambda f, i: source(100, f) * one_pole(sinh_law(1e-6, 20e-3)(i), 2.5e-12, 50e-6, f),
        "n": lambda f, i: source(100, f) * resonant(2.5e-3, 1e-12, tanh_law(1e-6, 20e-3)(i), f),
        "copy": 1.0,
    },
    "gain_top_unreached": {
        "p": lambda f, i: source(10, f) * one_pole(diode(0.36e-6, 50e-3)(i), 15e-15, 7.2e-6, f),
        "n": lambda f, i: source(100, f) * one_pole(50e-6, 2.5e-12, 50e-6, f),
        "copy": 1.0,
    },
}


def zin_by_input(model, port):
    """Per DC input: |Zin| at 1 kHz, least real part and largest phase magnitude on the grid."""
    rows = []
    for current in INPUTS:
        values = [model[port](f, current) for f in ZIN_GRID]
        rows.append((abs(model[port](1e3, current)), min(value.real for value in values),
                     max(abs(math.degrees(cmath.phase(value))) for value in values)))
    return rows


def expected_zin(model):
    figures = {}
    for port in "pn":
        rows = zin_by_input(model, port)
        figures[f"rin_{port}_kohm"] = rows[0][0] / 1e3
        figures[f"rin_{port}_range_kohm"] = max(row[0] for row in rows) / 1e3
        figures[f"re_{port}_min_ohm"] = min(row[1] for row in rows)
        figures[f"phase_{port}_max_deg"] = max(row[2] for row in rows)
    return figures


def first_fall(relative):
    """First fall through -3 dB on the grid, interpolated linearly in frequency as meas does."""
    for index in range(len(GAIN_GRID) - 1):
        before, after = relative[index], relative[index + 1]
        if before >= -3 > after:
            low, high = GAIN_GRID[index], GAIN_GRID[index + 1]
            return low + (high - low) * (-3 - before) / (after - before)
    return None


def gain_by_input(model, port):
    """Per DC input: the -3 dB frequency and the largest gain from 1 kHz up, both against 1 kHz."""
    rows = []
    for current in INPUTS:
        reference = 20 * math.log10(abs(model[port](1e3, current)))
        relative = [20 * math.log10(abs(model[port](f, current))) - reference for f in GAIN_GRID]
        peak = max(value for f, value in zip(GAIN_GRID, relative) if f >= 1e3 * (1 - 1e-9))
        rows.append((first_fall(relative), peak))
    return rows


def expected_gain(model):
    figures = {"copy_zc": model["copy"]}
    for port in "pn":
        rows = gain_by_input(model, port)
        figures[f"gain_{port}"] = model[port](1e3, 0.0).real
        figures[f"bw_{port}_mhz"] = min(row[0] for row in rows) / 1e6
        peak = max([0.0] + [row[1] for row in rows])
        figures[f"peak_{port}_db"] = math.floor(1000 * peak + 0.5) / 1000
    return figures


def close(value, expected, name):
    # the peak is printed to 0.001 dB
    tolerance = 1.5e-3 if name.startswith("peak") else 1e-3
    return value == pytest.approx(expected, rel=1e-3, abs=tolerance)


@pytest.mark.parametrize("stand_in", ZIN_MODELS)
def test_zin_matches_the_stand_in(results, stand_in):
    figures = results("zin", stand_in)
    expected = expected_zin(ZIN_MODELS[stand_in])
    misses = {name: (figures[name], expected[name]) for name in expected
              if not close(figures[name], expected[name], name)}
    assert misses == {}


@pytest.mark.parametrize("stand_in", [name for name in GAIN_MODELS if name != "gain_top_unreached"])
def test_gain_matches_the_stand_in(results, stand_in):
    figures = results("gain", stand_in)
    expected = expected_gain(GAIN_MODELS[stand_in])
    misses = {name: (figures[name], expected[name]) for name in expected
              if not close(figures[name], expected[name], name)}
    assert misses == {}


# closed forms, worked out apart from the models above
def one_pole_bandwidth(corner):
    return corner * math.sqrt(10 ** 0.3 - 1)


def peak_db(quality):
    return 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))


HAND = [
    ("zin", "zin_rl", "rin_p_kohm", 5.0, 1e-4),
    ("zin", "zin_rl", "re_p_min_ohm", 5000.0, 1e-4),
    ("zin", "zin_rl", "phase_p_max_deg", math.degrees(math.atan(omega(10e6) * 50e-6 / 5e3)), 1e-4),
    ("zin", "zin_rl", "re_n_min_ohm", 8e3 / (1 + (omega(10e6) * 8e3 * 2e-12) ** 2), 1e-4),
    ("zin", "zin_coupled", "rin_p_kohm", 3.2, 1e-4),
    ("zin", "zin_coupled", "rin_n_kohm", 4.2, 1e-4),
    ("zin", "zin_negative", "re_p_min_ohm", 1e3 - 2e3 * (omega(10e6) * 64e-6) ** 2 / (4e6 + (omega(10e6) * 64e-6) ** 2), 1e-4),
    ("zin", "zin_negative", "re_n_min_ohm", 1e3 - 2e3 / (1 + (omega(10) * 2e3 * 5e-6) ** 2), 1e-4),
    ("zin", "zin_dc_ends", "rin_p_range_kohm", 2.5e-3 / 0.15e-6 / 1e3, 1e-3),
    ("zin", "zin_dc_ends", "re_p_min_ohm", 2.5e-3 / 0.85e-6, 1e-3),
    ("zin", "zin_dc_ends", "rin_n_range_kohm", 2.5e-3 / 0.15e-6 / 1e3, 1e-3),
    ("zin", "zin_dc_ends", "re_n_min_ohm", 2.5e-3 / 0.85e-6, 1e-3),
    ("zin", "zin_dc_middle", "rin_p_range_kohm", 5.0, 1e-3),
    ("zin", "zin_dc_middle", "rin_n_range_kohm", 2.5e-3 / (0.5e-6 * (1 - 0.7 ** 2)) / 1e3, 1e-3),
    ("gain", "gain_one_pole", "gain_p", 1.0, 1e-4),
    ("gain", "gain_one_pole", "gain_n", 1.0, 1e-4),
    ("gain", "gain_one_pole", "copy_zc", 0.9, 1e-4),
    ("gain", "gain_one_pole", "bw_p_mhz", one_pole_bandwidth(50e-6 / (2 * math.pi * 2.5e-12)) / 1e6, 1e-3),
    ("gain", "gain_one_pole", "bw_n_mhz", one_pole_bandwidth(1 / (2 * math.pi * 80e3 * SOURCE_C)) / 1e6, 1e-3),
    ("gain", "gain_swapped", "gain_p", -1.0, 1e-4),
    ("gain", "gain_swapped", "gain_n", -1.0, 1e-4),
    ("gain", "gain_swapped", "copy_zc", -1.0, 1e-4),
    ("gain", "gain_swapped", "bw_p_mhz", one_pole_bandwidth(50e-6 / (2 * math.pi * 0.2e-12)) / 1e6, 2e-3),
    ("gain", "gain_swapped", "bw_n_mhz", one_pole_bandwidth(1 / (2 * math.pi * 8e3 * SOURCE_C)) / 1e6, 2e-3),
    ("gain", "gain_dc_ends", "bw_p_mhz", one_pole_bandwidth(2.15e-6 / 50e-3 / (2 * math.pi * 2.5e-12)) / 1e6, 1e-3),
    ("gain", "gain_dc_ends", "bw_n_mhz", one_pole_bandwidth(2.15e-6 / 50e-3 / (2 * math.pi * 2.5e-12)) / 1e6, 1e-3),
]


@pytest.mark.parametrize("bench, stand_in, name, value, tolerance", HAND)
def test_hand_values(results, bench, stand_in, name, value, tolerance):
    assert results(bench, stand_in)[name] == pytest.approx(value, rel=tolerance)


PEAKS = [
    # Q = sqrt(L / C) g, and at the DC input of the largest g in gain_dc_peaks
    ("gain_resonant", "peak_p_db", 2.0, 0.02),
    ("gain_resonant", "peak_n_db", 1.0, 0.02),
    ("gain_dc_peaks", "peak_p_db", 40e3 * 2.85e-6 / 50e-3, 0.02),
    ("gain_dc_peaks", "peak_n_db", 50e3 * 2.85e-6 / 50e-3, 0.1),
]


@pytest.mark.parametrize("stand_in, name, quality, tolerance", PEAKS)
def test_peak_by_hand(results, stand_in, name, quality, tolerance):
    # The grid misses the top of the peak, by 0.09 dB at Q = 2.85.
    assert results("gain", stand_in)[name] == pytest.approx(peak_db(quality), abs=tolerance)


def test_real_part_goes_negative_inside_the_band_only():
    # The crossings lie inside 10 Hz to 10 MHz, so a shorter sweep at either end would read positive.
    above = omega(1e6) * 64e-6
    assert 1e3 - 2e3 * above ** 2 / (4e6 + above ** 2) > 0
    assert 1e3 - 2e3 / (1 + (omega(100) * 2e3 * 5e-6) ** 2) > 0


def unique_position(values, pick):
    extreme = pick(values)
    positions = [index for index, value in enumerate(values) if value == pytest.approx(extreme, rel=1e-9)]
    return positions[0] if len(positions) == 1 else None


def test_stand_ins_put_every_pick_at_every_dc_input():
    """Each least or greatest over the DC inputs is taken at zero, at -0.35 and at +0.35 uA
    by one stand-in or another, so that no order of the passes hides a wrong pick."""
    found = {"range": set(), "re": set(), "phase": set(), "bandwidth": set(), "peak": set()}
    for model in ZIN_MODELS.values():
        for port in "pn":
            rows = zin_by_input(model, port)
            found["range"].add(unique_position([row[0] for row in rows], max))
            found["re"].add(unique_position([row[1] for row in rows], min))
            found["phase"].add(unique_position([row[2] for row in rows], max))
    for name, model in GAIN_MODELS.items():
        for port in "pn":
            rows = gain_by_input(model, port)
            if all(row[0] is not None for row in rows):
                found["bandwidth"].add(unique_position([row[0] for row in rows], min))
            found["peak"].add(unique_position([max(row[1], 0.0) for row in rows], max))
    assert all({0, 1, 2} <= positions for positions in found.values()), found


@pytest.mark.parametrize("stand_in, port", [("gain_flat", "p"), ("gain_top_unreached", "p")])
def test_crossing_not_reached_fails(tmp_path, stand_in, port):
    if stand_in == "gain_top_unreached":
        # only +0.35 uA misses, so a deck that took the least of the other two would pass
        assert [row[0] is None for row in gain_by_input(GAIN_MODELS[stand_in], port)] == [False, False, True]
    with pytest.raises(SimulationError, match=f"bw_{port}_mhz is not a number"):
        simulate("gain", stand_in, tmp_path)


@pytest.mark.parametrize("bench, stand_in", [("zin", "no_solution"), ("gain", "no_solution"),
                                             ("zin", "floating"), ("gain", "floating"),
                                             ("zout", "floating"), ("gm", "floating"),
                                             ("supply", "floating")])
def test_dc_point_that_fails_fails_the_run(tmp_path, bench, stand_in):
    with pytest.raises(SimulationError):
        simulate(bench, stand_in, tmp_path)


@pytest.mark.parametrize("bench", NAMES)
def test_missing_cell_fails(tmp_path, bench):
    with pytest.raises(SimulationError):
        simulate(bench, "other_cell", tmp_path)


ZOUT = {
    # 20 Mohm || 5 pF, and 0.01 I(IREF) + 0.04 I(IB) + 10 nA/V V(VCM); XP then XN
    "zout_rc": (20 / math.sqrt(1 + (omega(1e3) * 20e6 * 5e-12) ** 2), 5 + 20 + 9, [30, 12]),
    "zout_sink": (4.7, -7, [2.5, 6]),
}


@pytest.mark.parametrize("stand_in", ZOUT)
def test_zout_by_hand(results, stand_in):
    rout, offset, rout_x = ZOUT[stand_in]
    figures = results("zout", stand_in)
    assert figures["rout_z_mohm"] == pytest.approx(rout, rel=1e-4)
    assert figures["iz_dc_na"] == pytest.approx(offset, rel=1e-4)
    assert figures["rout_x_mohm"] == pytest.approx(rout_x, rel=1e-4)


def sech2(x):
    return 1 - math.tanh(x) ** 2


def linear_edges(shift, scale, reference=0.0):
    """Inputs either side of VCM at which the slope of tanh((v - shift) / scale) is 0.9 of its slope at
    the reference input, VCM unless a lag has moved it."""
    reach = scale * math.atanh(math.sqrt(1 - 0.9 * sech2((reference - shift) / scale)))
    return shift - reach, shift + reach


MID = 0.35e-6
PHASE_HZ = 100e3


def no_lag(bias):
    return 0.0


def gm_by_hand(xp, xn, top=0.5e-6, bottom=0.0625e-6):
    """Figures of the gm bench for XP = a(IB) tanh((v - shift) / scale) + offset out of the pin, and
    XN alike. Each output is (amplitude as a function of IB, shift, scale, offset), and may add the
    time constant of a first-order lag as a function of IB. The offset is that at the N input's level,
    where the bench holds both outputs."""
    figures = {}
    ratios = []
    for name, output, sense in (("xp", xp, 1), ("xn", xn, -1)):
        amplitude, shift, scale, offset = output[:4]
        lag = output[4] if len(output) > 4 else no_lag

        def gain(bias, frequency):
            slope = sense * amplitude(bias) / scale * sech2(shift / scale)
            return slope / (1 + 1j * omega(frequency) * lag(bias))

        gm = [gain(bias, 1e3).real for bias in (top, bottom)]
        figures[f"gm_{name}_us"], figures[f"gm_{name}_low_us"] = gm[0] * 1e6, gm[1] * 1e6
        figures[f"gm_{name}_mid_us"] = gain(MID, 1e3).real * 1e6
        figures[f"phase_{name}_deg"] = -math.degrees(cmath.phase(gain(MID, PHASE_HZ)))
        right = gm[0] > 0 and gm[1] > 0
        ratios.append(abs(gm[0] / gm[1]) * (1 if right else -1))
        figures[f"i{name}_dc_na"] = (amplitude(top) * math.tanh(-shift / scale) + offset) * 1e9

        # A lag delays the response to the 1 mV/us ramp by its time constant, which reads as an
        # input that is lower by the time constant times 1 mV/us.
        delay = lag(top) * 1e3
        ends = [amplitude(top) * math.tanh((v - shift) / scale) + offset for v in (0.2 - delay, -0.2)]
        figures[f"{name}_span_ua"] = min(sense * ends[0], -sense * ends[1]) * 1e6
        if name == "xp":
            low, high = linear_edges(shift, scale, -delay)
            figures["linear_mv"] = min(-low - delay, high + delay) * 1e3
    figures["tuning_ratio"] = min(ratios)
    return figures


def lag_p(bias):
    return 0.5e-6 * MID / bias


def lag_n(bias):
    return 0.2e-6


GM = {
    "gm_tanh": gm_by_hand((lambda ib: ib, 5e-3, 50e-3, 3e-9), (lambda ib: -(0.8 * ib + 20e-9), 0, 30e-3, -2e-9)),
    "gm_other": gm_by_hand((lambda ib: ib + 25e-9, -5e-3, 50e-3, 0), (lambda ib: -0.8 * ib, 0, 30e-3, 0)),
    "gm_swapped": gm_by_hand((lambda ib: -ib, 0, 50e-3, 0), (lambda ib: -0.8 * ib, 0, 30e-3, 0)),
    "gm_sign_low": gm_by_hand((lambda ib: ib - 0.1e-6, 0, 50e-3, 0), (lambda ib: -0.8 * ib, 0, 30e-3, 0)),
    "gm_lag": gm_by_hand((lambda ib: ib, 0, 50e-3, 5.05e-9, lag_p), (lambda ib: -0.8 * ib, 0, 30e-3, -5.05e-9, lag_n)),
    "gm_lag_swapped": gm_by_hand((lambda ib: -ib, 0, 50e-3, -5.05e-9, lag_p),
                                 (lambda ib: -0.8 * ib, 0, 30e-3, 5.05e-9, lag_n)),
}


def test_gm_stand_ins_pick_each_side():
    # the least ratio and the nearer edge of the linear range fall on different sides in two stand-ins
    tanh, other = GM["gm_tanh"], GM["gm_other"]
    assert tanh["tuning_ratio"] == pytest.approx(6) and other["tuning_ratio"] == pytest.approx(6)
    assert tanh["gm_xn_us"] / tanh["gm_xn_low_us"] == pytest.approx(6)
    assert other["gm_xp_us"] / other["gm_xp_low_us"] == pytest.approx(6)
    assert -linear_edges(5e-3, 50e-3)[0] < linear_edges(5e-3, 50e-3)[1]
    assert -linear_edges(-5e-3, 50e-3)[0] > linear_edges(-5e-3, 50e-3)[1]
    assert GM["gm_swapped"]["tuning_ratio"] == pytest.approx(-8)
    assert GM["gm_sign_low"]["tuning_ratio"] < 0


@pytest.mark.parametrize("stand_in", GM)
def test_gm_by_hand(results, stand_in):
    figures = results("gm", stand_in)
    expected = GM[stand_in]

    # The slope comes from a ramp sampled every 1 mV, which puts the edge of the linear range
    # within 0.6 % on these stand-ins. The rest come from AC and DC points, and a phase of an
    # output that turns the wrong way may read as +180 or -180 degrees.
    tolerance = {"linear_mv": 1e-2}

    def same(name, found, value):
        if name.startswith("phase"):
            return (found - value + 180) % 360 - 180 == pytest.approx(0, abs=1e-3)
        return found == pytest.approx(value, rel=tolerance.get(name, 1e-4), abs=1e-6)

    misses = {name: (figures[name], value) for name, value in expected.items() if not same(name, figures[name], value)}
    assert misses == {}


def test_lag_stand_ins_by_hand(results):
    # atan of 2 pi 100 kHz times 0.5 us for XP and 0.2 us for XN; a swapped XP lags by 180 degrees less
    lag_xp, lag_xn = math.degrees(math.atan(math.pi / 10)), math.degrees(math.atan(math.pi / 25))
    assert (lag_xp, lag_xn) == (pytest.approx(17.44, abs=0.01), pytest.approx(7.162, abs=0.001))
    figures, swapped = results("gm", "gm_lag"), results("gm", "gm_lag_swapped")
    assert figures["phase_xp_deg"] == pytest.approx(lag_xp, rel=1e-4)
    assert figures["phase_xn_deg"] == pytest.approx(lag_xn, rel=1e-4)
    assert swapped["phase_xp_deg"] == pytest.approx(lag_xp - 180, rel=1e-4)
    assert swapped["phase_xn_deg"] == pytest.approx(lag_xn, rel=1e-4)

    # gm at IB = 0.35 uA and 1 kHz, where the lags take 1e-5 or less off the real part
    assert figures["gm_xp_mid_us"] == pytest.approx(7.0, rel=1e-4)
    assert figures["gm_xn_mid_us"] == pytest.approx(0.8 * 0.35 / 30e-3, rel=1e-4)
    assert swapped["gm_xp_mid_us"] == pytest.approx(-7.0, rel=1e-4)
    assert swapped["tuning_ratio"] < 0


def test_x_offsets_just_past_their_limits(results):
    """Both stand-ins carry 5.05 nA out of or into XP and XN at the N level, so each bound of both
    rows is passed by 0.05 nA once. Held at VDD - 0.2 V = 1.6 V instead, they would read 2 nA less."""
    with open(ROOT / "signoff/zc_cdta.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    seen = set()
    for row_name, figure in (("x_offset_p", "ixp_dc_na"), ("x_offset_n", "ixn_dc_na")):
        row = rows[row_name]
        assert row["figure"] == f"gm.{figure}" and (row["min"], row["max"]) == (-5, 5)
        for stand_in in ("gm_lag", "gm_lag_swapped"):
            found = results("gm", stand_in)[figure]
            assert abs(found) == pytest.approx(5.05, rel=1e-4)
            assert not row["min"] <= found <= row["max"]
            seen.add((row_name, "max" if found > 0 else "min"))
    assert len(seen) == 4


def test_linear_range_without_an_edge_fails(tmp_path):
    with pytest.raises(SimulationError, match="linear_mv is not a number"):
        simulate("gm", "gm_linear", tmp_path)


def test_supply_by_hand(results):
    # 1.8 uA in the resistor, IREF, IB and the 20 nA out of XP; XN's current returns through VX
    figures = results("supply", "supply_known")
    assert figures["idd_ua"] == pytest.approx(1.8 + 0.5 + 0.5 + 0.02, rel=1e-6)
    assert figures["idd_low_ib_ua"] == pytest.approx(1.8 + 0.5 + 0.0625 + 0.02, rel=1e-6)


DROPPED = [
    ("zin", 'echo "rin_{$port}_range_kohm = $&range_kohm"\n', "not printed: rin_p_range_kohm"),
    ("gain", 'echo "copy_zc = $copy_p"\n', "not printed: copy_zc"),
    ("zout", 'echo "iz_dc_na = $offset"\n', "not printed: iz_dc_na"),
    ("gm", 'echo "tuning_ratio = $&tuning"\n', "not printed: tuning_ratio"),
    ("gm", 'echo "phase_xp_deg = $&phase_xp_deg"\n', "not printed: phase_xp_deg"),
    ("gm", 'echo "gm_xn_mid_us = $&gm_xn_mid_us"\n', "not printed: gm_xn_mid_us"),
    ("supply", 'echo "idd_ua = $top"\n', "not printed: idd_ua"),
]
STAND_INS = {"zin": "zin_rl", "gain": "gain_one_pole", "zout": "zout_rc", "gm": "gm_tanh", "supply": "supply_known"}


@pytest.mark.parametrize("bench, line, message", DROPPED)
def test_missing_figure_fails(tmp_path, bench, line, message):
    deck = (BENCHES / f"{bench}.sp").read_text()
    assert line in deck
    stand_in = STAND_INS[bench]
    with pytest.raises(SimulationError, match=message):
        simulate(bench, stand_in, tmp_path, deck.replace(line, ""))


GARBLED = [
    ("zin", "$&re_min", "$&re_min ohm", "re_p_min_ohm is not a number"),
    ("gain", "$&bandwidth_min", "$&bandwidth_min$&bandwidth_min", "bw_p_mhz is not a number"),
    ("zout", "$&rout_mohm", "$&rout_mohm Mohm", "rout_z_mohm is not a number"),
    ("gm", "$&linear_mv", "$&linear_mv mV", "linear_mv is not a number"),
    ("gm", "$&phase_xn_deg", "$&phase_xn_deg deg", "phase_xn_deg is not a number"),
    ("gm", "$&gm_xp_mid_us", "$&gm_xp_mid_us uS", "gm_xp_mid_us is not a number"),
    ("supply", "$&idd_ua\"", "$&idd_ua uA\"", "idd_ua is not a number"),
]


@pytest.mark.parametrize("bench, old, new, message", GARBLED)
def test_garbled_figure_fails(tmp_path, bench, old, new, message):
    deck = (BENCHES / f"{bench}.sp").read_text()
    assert old in deck
    stand_in = STAND_INS[bench]
    with pytest.raises(SimulationError, match=message):
        simulate(bench, stand_in, tmp_path, deck.replace(old, new))
