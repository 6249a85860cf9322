"""The input cell's own small-signal model, built from the bench's netlist and the operating
point of every device, beside the .ac run of the same bench and Eqs. 6 and 7.

The full model is every MOS device of the bench (the cell, its bias block and, in the
amplifier, everything else) as study.nodal stamps it: gm, gds, gmbs, the junction
conductances, the 4 x 4 charge matrix, the overlap and junction capacitances and the drain
and source resistances (rsh of the model card times nrd and nrs), all as ngspice reports
them at the run's operating point. Voltage sources are AC shorts and current sources are
open. The reduced model keeps one lumped device for each part of each matched group, and
sympy solves it into the closed form of rin that closed_form gives.
"""

import functools
import math
import random
import re
from typing import NamedTuple

import numpy
import sympy

from hiblip import netlist
from study import nodal
from study.nodal import NodalError, Network

# frequencies of the comparison
RIN_HZ = 1e3
BAND_HZ = (10.0, 10e6)  # the band of the least real part, as the bench reads it
# limits of the model against the .ac run
RIN_LIMIT = 0.10
RIN_AIM = 0.03
PEAK_LIMIT = 0.10

LINE = re.compile(r"^([A-Za-z_][\w.#]*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
RSH_MARK = re.compile(r"^rsh\.(\S+):$")
RSH_LINE = re.compile(r"^rsh\s+(\S+)$")


Device = netlist.Device


class Bench(NamedTuple):
    devices: list
    grounds: set  # nets at AC ground
    merged: dict  # net -> the net it is shorted to by a voltage source, where not ground


# netlists

def subcircuits(paths):
    """Every .subckt of the files as name -> (ports, [(instance, nets, model)])."""
    return netlist.read_netlists(paths, NodalError)


def bench(deck_text, paths):
    """The MOS devices of a testbench deck and its AC grounds: the deck's top lines (V, I and X
    elements, the title and the control section left out) over the subcircuits of paths."""
    cells = subcircuits(paths)
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    devices = []
    lines = netlist.logical_lines(deck_text)[1:]
    control = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        if control or head.startswith("."):
            continue
        if head.startswith("v"):
            if len(words) < 3:
                raise NodalError(f"cannot read source line {line!r}")
            first, second = find(words[1].lower()), find(words[2].lower())
            if first != second:
                # keep ground as the root of its set
                if first == nodal.GROUND:
                    first, second = second, first
                parent[first] = second
        elif head.startswith("i"):
            continue
        elif head.startswith("x"):
            nets, model = netlist.instance(words if "=" in line else words + ["end="], "deck", NodalError)
            if model not in cells:
                raise NodalError(f"deck places {model}, which no netlist holds")
            ports = cells[model][0]
            if len(ports) != len(nets):
                raise NodalError(f"{head}: {len(nets)} nets for {len(ports)} ports of {model}")
            devices += netlist.expand(cells, model, f"{head}.", dict(zip(ports, nets)), NodalError)
        else:
            raise NodalError(f"cannot read deck line {line!r}")
    if not devices:
        raise NodalError("no MOS device in the bench")
    others = [device.name for device in devices if "fet" not in device.model]
    if others:
        raise NodalError(f"the model has no element for {', '.join(others)}, which are not MOS devices")
    nets = {net for device in devices for net in device.nets} | set(parent)
    grounds = {net for net in nets if find(net) == nodal.GROUND} | {nodal.GROUND}
    merged = {net: find(net) for net in nets if net not in grounds and find(net) != net}
    return Bench(devices, grounds, merged)


# operating point

def vector(device, parameter):
    return f"@m.{device.name}.m{device.model}[{parameter}]"


def op_lines(devices, state=""):
    """Control lines that print every value of every device that the model needs, after an op."""
    tag = f"{state}." if state else ""
    return [f'echo "op.{tag}{device.name}.{parameter} = $&{vector(device, parameter)}"'
            for device in devices for parameter in nodal.REPORTED]


def rsh_lines(devices):
    """Control lines that print the sheet resistance of every device's model card, once."""
    lines = []
    for device in devices:
        lines += [f'echo "rsh.{device.name}:"', f"showmod m.{device.name}.m{device.model} : rsh"]
    return lines


def read_op(text, devices, state=""):
    """Each device's reported values {name: {parameter: value}} from the printed lines."""
    tag = f"op.{state}." if state else "op."
    wanted = {device.name for device in devices}
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line.startswith(tag):
            continue
        match = LINE.match(line)
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise NodalError(f"line {number} is not 'name = number': {line!r}")
        name, _, parameter = match.group(1)[len(tag):].rpartition(".")
        if name not in wanted or parameter not in nodal.REPORTED:
            raise NodalError(f"line {number} names no device value of the bench: {line!r}")
        value = float(match.group(2))
        terms = values.setdefault(name, {})
        if parameter in terms and terms[parameter] != value:
            raise NodalError(f"{name} {parameter} is given twice, as {terms[parameter]:g} and {value:g}")
        terms[parameter] = value
    missing = sorted(wanted - set(values))
    if missing:
        raise NodalError(f"no operating point for {len(missing)} devices, such as {missing[0]}")
    return values


def read_rsh(text, devices):
    """The sheet resistance of each device's model card from the showmod blocks."""
    found = {}
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        mark = RSH_MARK.match(line)
        if mark:
            if current is not None:
                raise NodalError(f"line {number}: no rsh printed for {current}")
            current = mark.group(1)
            continue
        match = RSH_LINE.match(line)
        if match and current is not None:
            if not NUMBER.fullmatch(match.group(1)):
                raise NodalError(f"line {number}: rsh of {current} is not a number: {line!r}")
            found[current] = float(match.group(1))
            current = None
    if current is not None:
        raise NodalError(f"no rsh printed for {current}")
    missing = [device.name for device in devices if device.name not in found]
    if missing:
        raise NodalError(f"no rsh for {len(missing)} devices, such as {missing[0]}")
    return found


def network(bench_, parameters):
    """The full small-signal network of a bench from each device's model parameters."""
    model = Network(bench_.grounds)
    for device in bench_.devices:
        nets = tuple(bench_.merged.get(net, net) for net in device.nets)
        nodal.add_mosfet(model, device.name, nets, parameters[device.name])
    return model


# figures of one Zin curve

class Figures(NamedTuple):
    rin: float  # |Zin| at 1 kHz, ohm
    re_min: float  # least real part over the band, ohm
    peak_hz: float  # frequency of the largest |Zin| on the grid
    peak_ohm: float
    peak_inside: bool  # False where the largest |Zin| is at an end of the grid


def curve(frequencies, zin):
    frequencies = numpy.asarray(frequencies, dtype=float)
    zin = numpy.asarray(zin, dtype=complex)
    if frequencies.ndim != 1 or len(frequencies) < 3 or len(frequencies) != len(zin):
        raise NodalError("Zin and its grid do not match")
    if not numpy.all(numpy.diff(frequencies) > 0) or not numpy.all(numpy.isfinite(zin)):
        raise NodalError("grid not rising or Zin not finite")
    return frequencies, zin


def figures(frequencies, zin):
    """rin at 1 kHz, least Re Zin over the band and the |Zin| peak, read alike for both curves.
    The peak is refined by a parabola through the three grid points around it in log f and log |Z|."""
    frequencies, zin = curve(frequencies, zin)
    if not frequencies[0] <= RIN_HZ <= frequencies[-1]:
        raise NodalError("grid does not hold 1 kHz")
    magnitude = numpy.abs(zin)
    logf = numpy.log10(frequencies)
    rin = float(numpy.interp(math.log10(RIN_HZ), logf, magnitude))
    band = (frequencies >= BAND_HZ[0] * (1 - 1e-9)) & (frequencies <= BAND_HZ[1] * (1 + 1e-9))
    if not band.any():
        raise NodalError("grid holds nothing of the band")
    re_min = float(zin.real[band].min())
    top = int(numpy.argmax(magnitude))
    inside = 0 < top < len(frequencies) - 1
    peak_hz, peak_ohm = float(frequencies[top]), float(magnitude[top])
    if inside:
        x = logf[top - 1:top + 2]
        y = numpy.log10(magnitude[top - 1:top + 2])
        curvature = (y[2] - 2 * y[1] + y[0])
        if curvature < 0:
            step = (x[2] - x[0]) / 2
            shift = 0.5 * step * (y[0] - y[2]) / curvature
            peak_hz = 10 ** (x[1] + shift)
            peak_ohm = 10 ** (y[1] - (y[2] - y[0]) ** 2 / (8 * curvature))
    return Figures(rin, re_min, peak_hz, peak_ohm, inside)


class Comparison(NamedTuple):
    rin_error: float  # (model - ac) / ac
    re_same_sign: bool
    peak_error: float  # (model - ac) / ac of the peak frequency, nan where either peak is at a grid end
    magnitude_error: float  # largest |(|Z model| - |Z ac|)| / |Z ac| over the grid
    phase_error_deg: float  # largest |phase model - phase ac| over the grid


def compare(frequencies, model, ac):
    """The model's curve against the .ac curve on the same grid."""
    frequencies, model = curve(frequencies, model)
    _, ac = curve(frequencies, ac)
    mine, theirs = figures(frequencies, model), figures(frequencies, ac)
    if theirs.rin <= 0:
        raise NodalError("the .ac rin is not positive")
    peak = (mine.peak_hz - theirs.peak_hz) / theirs.peak_hz if mine.peak_inside and theirs.peak_inside else math.nan
    magnitude = float(numpy.max(numpy.abs(numpy.abs(model) - numpy.abs(ac)) / numpy.abs(ac)))
    phase = numpy.degrees(numpy.angle(model / ac))
    return Comparison((mine.rin - theirs.rin) / theirs.rin, (mine.re_min > 0) == (theirs.re_min > 0), peak,
                      magnitude, float(numpy.max(numpy.abs(phase))))


def largest(items, key):
    """The item whose key has the largest magnitude, the first of equals; an error when empty or not finite."""
    items = list(items)
    if not items:
        raise NodalError("nothing to pick from")
    best = None
    for item in items:
        value = key(item)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NodalError(f"not a finite error: {value!r}")
        if best is None or abs(value) > abs(key(best)):
            best = item
    return best


# the reduced model and its closed form

# groups of the cell by instance name below the cell, and the part of a series unit
GROUP = re.compile(r"^x(m1|m2|mi1|m3c|m3|m4c|m4|msyc|msy|mie)(?:_\d+)?(?:_s(\d+))?$")


def group_sums(devices, op, prefix):
    """gm, gds, gmbs and the drain and source resistances of each group of one cell, summed over
    units for each part position (0 at the drain side), as {(group, part): {parameter: value}}.
    The resistances are kept for M2 only, the one device narrow enough for them to count."""
    sums = {}
    for device in devices:
        if not device.name.startswith(prefix):
            continue
        match = GROUP.match(device.name[len(prefix):])
        if not match:
            continue
        group, part = match.group(1), int(match.group(2) or 0)
        terms = op[device.name]
        entry = sums.setdefault((group, part), {"gm": 0.0, "gds": 0.0, "gmbs": 0.0, "units": 0})
        for key in ("gm", "gds", "gmbs"):
            entry[key] += nodal.number(terms[key], f"{device.name} {key}")
        entry["units"] += 1
        if group == "m2":
            entry["rd"] = terms["rd"]
            entry["rs"] = terms["rs"]
    if ("m1", 0) not in sums or ("m2", 0) not in sums:
        raise NodalError(f"no M1 or M2 under {prefix or 'the top'}")
    return sums


def chain(network_, group, parts, top, gate, bottom):
    """A series unit of parts lumped NMOS devices from top down to bottom, gates on gate, bodies at
    ground; part 0 at the drain side is named group0, the next group1 and so on."""
    nodes = [top] + [f"{group}.n{index}" for index in range(1, parts)] + [bottom]
    for part in range(parts):
        name = f"{group}{part}"
        drain, source = nodes[part], nodes[part + 1]
        network_.vccs(drain, source, gate, source, sympy.Symbol(f"gm_{name}"))
        network_.vccs(drain, source, drain, source, sympy.Symbol(f"gds_{name}"))
        network_.vccs(drain, source, nodal.GROUND, source, sympy.Symbol(f"gmbs_{name}"))


GROUNDS = (nodal.GROUND, "vdd", "vcn", "vbn", "vbp")


def symbol(name):
    return sympy.Symbol(name)


def add_m3(network_, parts):
    chain(network_, "m3c", 1, "y", "vcn", "m3.mid")
    chain(network_, "m3", parts, "m3.mid", "y", nodal.GROUND)


def add_m4(network_, parts):
    chain(network_, "m4c", 1, "w", "vcn", "m4.mid")
    chain(network_, "m4", parts, "m4.mid", "y", nodal.GROUND)


def add_y_sink(network_, parts):
    chain(network_, "msyc", 1, "y", "vcn", "msy.mid")
    chain(network_, "msy", parts, "msy.mid", "vbn", nodal.GROUND)


def add_m2(network_):
    """The M2 diode from W to VDD through its drain and source resistances; its body is at VDD."""
    network_.resistance("w", "m2.d", symbol("rd_m20"))
    network_.resistance("m2.s", "vdd", symbol("rs_m20"))
    network_.vccs("m2.d", "m2.s", "w", "m2.s", symbol("gm_m20"))
    network_.vccs("m2.d", "m2.s", "m2.d", "m2.s", symbol("gds_m20"))
    network_.vccs("m2.d", "m2.s", "vdd", "m2.s", symbol("gmbs_m20"))


def group_admittances(parts):
    """Each group's figure at the nodes of the hand model, solved by sympy from the group alone:
    g3 (M3 diode with its cascode, into Y), gm4e and g4o (the M4 copy with its cascode: current
    out of W per volt on Y and on W), gsy and ge (the cascoded Y sink and the Ie sink) and g2
    (the M2 diode with its drain and source resistances)."""
    diode = Network(GROUNDS)
    add_m3(diode, parts["m3"])
    g3 = diode.reduce(["y"])[0, 0]

    if parts["m4"]:
        copy = Network(GROUNDS)
        add_m4(copy, parts["m4"])
        admittance = copy.reduce(["w", "y"])
        gm4e, g4o = admittance[0, 1], admittance[0, 0]
    else:
        gm4e = g4o = sympy.Integer(0)

    sink = Network(GROUNDS)
    add_y_sink(sink, parts["msy"])
    gsy = sink.reduce(["y"])[0, 0]

    extra = Network(GROUNDS)
    chain(extra, "mie", parts["mie"], "w", "vbn", nodal.GROUND)
    ge = extra.reduce(["w"])[0, 0]

    load = Network(GROUNDS)
    add_m2(load)
    g2 = load.reduce(["w"])[0, 0]
    return {"g3": g3, "gm4e": gm4e, "g4o": g4o, "gsy": gsy, "ge": ge, "g2": g2}


# the closed form, in the hand model's conductances
GX, GM1, GDS1, GY, GW, GM4E = sympy.symbols("g_x g_m1 g_ds1 g_y g_w g_m4e")


def closed_form():
    """rin of the cell over X, W and Y:

        rin = (gY + gds1 - gm1 gm4e / gW) / (gY (gm1 + gds1) + gX (gY + gds1 - gm1 gm4e / gW))

    with gX the I1 source at X, gY = g3 + gsy at Y, gW = g2 + ge + g4o at W and gm4e the
    current that the M4 copy draws from W per volt on Y. Written as T = gm1 gm4e / (gW (gY + gds1)),
    it is rin = (gY + gds1) (1 - T) / (gY (gm1 + gds1) + gX (gY + gds1) (1 - T)), Eq. 6 with the
    I1 source, the Y sink, the Ie sink and the cascodes put in."""
    loop = GM1 * GM4E / GW
    return (GY + GDS1 - loop) / (GY * (GM1 + GDS1) + GX * (GY + GDS1 - loop))


def hand_network():
    """The three nodes of the hand model, for sympy to solve into rin."""
    network_ = Network(GROUNDS)
    network_.conductance("x", nodal.GROUND, GX)
    # M1, source X, gate W, drain Y, body X
    network_.vccs("y", "x", "w", "x", GM1)
    network_.vccs("y", "x", "y", "x", GDS1)
    network_.conductance("y", nodal.GROUND, GY)
    network_.conductance("w", nodal.GROUND, GW)
    network_.vccs("w", nodal.GROUND, "y", nodal.GROUND, GM4E)
    return network_


def check_closed_form():
    """sympy's rin of the three-node hand model less the closed form, which must be 0."""
    return sympy.simplify(hand_network().impedance("x") - closed_form())


def reduced_network(parts):
    """Every group of the cell at once, one lumped device a part, for sympy to solve at DC."""
    network_ = Network(GROUNDS)
    network_.conductance("x", nodal.GROUND, symbol("gds_mi10"))
    network_.vccs("y", "x", "w", "x", symbol("gm_m10"))
    network_.vccs("y", "x", "y", "x", symbol("gds_m10"))
    add_m3(network_, parts["m3"])
    if parts["m4"]:
        add_m4(network_, parts["m4"])
    add_y_sink(network_, parts["msy"])
    chain(network_, "mie", parts["mie"], "w", "vbn", nodal.GROUND)
    add_m2(network_)
    return network_


def hand_values(parts):
    """The hand model's conductances as sympy expressions in the lumped parts' symbols."""
    return dict(_hand_values(tuple(sorted(parts.items()))))


@functools.lru_cache(maxsize=None)
def _hand_values(parts):
    group = group_admittances(dict(parts))
    return tuple({GX: symbol("gds_mi10"), GM1: symbol("gm_m10"), GDS1: symbol("gds_m10"),
                  GY: group["g3"] + group["gsy"], GW: group["g2"] + group["ge"] + group["g4o"],
                  GM4E: group["gm4e"]}.items())


def check_reduction(parts, draws=3, seed=7):
    """The closed form over the groups' own solutions against sympy's exact solution of the whole
    reduced network, both at draws sets of rational values; the largest difference, 0 when they agree."""
    whole = reduced_network(parts)
    composed = closed_form().xreplace(hand_values(parts))
    nodes, matrix = whole.matrix()
    names = sorted(matrix.free_symbols | composed.free_symbols, key=str)
    generator = random.Random(seed)
    largest_difference = sympy.Integer(0)
    for _ in range(draws):
        values = {nodal.S: 0}
        for name in names:
            text = str(name)
            if text.startswith(("rd_", "rs_")):
                values[name] = sympy.Rational(generator.randint(1, 2000), 1)
            elif text.startswith("gm"):
                values[name] = sympy.Rational(generator.randint(1, 1000), 10 ** 6)
            else:
                values[name] = sympy.Rational(generator.randint(1, 1000), 10 ** 8)
        difference = abs(whole.impedance("x", values) - composed.xreplace(values))
        largest_difference = max(largest_difference, difference)
    return largest_difference


def part_counts(sums):
    """How many series parts each group has, from its part positions."""
    counts = {}
    for group, part in sums:
        counts[group] = max(counts.get(group, 0), part + 1)
    counts.setdefault("m4", 0)
    for group in ("m3", "msy", "mie"):
        if group not in counts:
            raise NodalError(f"no {group} in the cell")
    return counts


def lumped_values(sums):
    """The lumped parts' symbols with the summed operating point of each."""
    values = {}
    for (group, part), terms in sums.items():
        for key in ("gm", "gds", "gmbs"):
            values[symbol(f"{key}_{group}{part}")] = terms[key]
        if group == "m2":
            values[symbol("rd_m20")] = terms["rd"]
            values[symbol("rs_m20")] = terms["rs"]
    return values


class Hand(NamedTuple):
    rin: float
    loop_gain: float
    terms: dict  # the hand model's conductances in S


def hand_rin(devices, parameters, prefix):
    """rin of the closed form and its T from the operating point of one cell's devices."""
    sums = group_sums(devices, parameters, prefix)
    parts = part_counts(sums)
    values = lumped_values(sums)
    terms = {}
    for name, expression in hand_values(parts).items():
        value = sympy.sympify(expression).xreplace(values)
        terms[str(name)] = nodal.number(value, str(name))
    rin = nodal.number(closed_form().xreplace({symbol(name): value for name, value in terms.items()}), "rin")
    t = terms["g_m1"] * terms["g_m4e"] / (terms["g_w"] * (terms["g_y"] + terms["g_ds1"]))
    return Hand(rin, t, terms)


def cell_parameters(devices, op, rsh):
    """Each device's model parameters, from the reported values and the sheet resistances."""
    return {device.name: nodal.device_parameters(op[device.name], rsh[device.name], device.name)
            for device in devices}
