"""Amplifier study of the ZC-CDTA current differencing part over the corners of its specification."""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy

from hiblip import netlist
from hiblip_flow.sim import SimulationError, header, run, with_header
from study import input_cell
from study.input_cell import rst_table

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build/netlists"
LIMITS = ROOT / "signoff/zc_cdta.limits.toml"
BENCHES = ROOT / "benches"
RUNS = ROOT / "build/study_amp"
TOP = "zc_cdta"
CELLS = ("input_bias", "input_cell", "transconductor", "zc_cdta")

# DC inputs of the benches, as (P, N) in ampere
INPUT_RANGE = 0.35e-6
STATES = {
    "zero": (0.0, 0.0),
    "p_minus": (-INPUT_RANGE, 0.0),
    "p_plus": (INPUT_RANGE, 0.0),
    "n_minus": (0.0, -INPUT_RANGE),
    "n_plus": (0.0, INPUT_RANGE),
}
# the state of each path at each DC input, in the order the gain bench prints its passes
PATH_STATES = {"p": ("zero", "p_minus", "p_plus"), "n": ("zero", "n_minus", "n_plus")}
STATE_INPUT = {"zero": 0.0, "p_minus": -INPUT_RANGE, "p_plus": INPUT_RANGE, "n_minus": -INPUT_RANGE,
               "n_plus": INPUT_RANGE}

# Z held off VCM with P and N open, about the edge of the transconductor's linear range
Z_STEP = 0.03
Z_STATES = {"z_minus": -Z_STEP, "z_plus": Z_STEP}

# limits of the study
MARGIN_NEED_UA = 0.5
FOLD_GATE_NEED_V = 0.3
FOLD_GATE_CORNER = "ss_cold_low"
HEADROOM_CORNER = "ss_cold_low"
GM_MODEL_TOLERANCE = 0.03
COPY_POLE_HZ = 5e6
BANDWIDTH_TARGET_MHZ = 2.6
SOURCE_C = 1e-12

# operating-point values read from every device, and from those on a signal node
DC_PARAMETERS = ("id", "vds", "vdsat")
INTRINSIC = ("cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
             "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb")
AC_PARAMETERS = ("gm", "gds", "gmbs") + INTRINSIC + ("cgso", "cgdo", "cgbo", "capbd", "capbs")
TERMINALS = "dgsb"

# bias nets that the cascode gates sit on, and the supplies
CASCODE_GATES = ("vcn", "vcp")
SUPPLIES = ("vdd", "vss")

# transconductor rows under XGM
GM_CELL = "xgm."
PAIR = ("xm5", "xm6")

# model grid, 200 points a decade from 1 kHz to 100 MHz
GRID = numpy.logspace(3, 8, 1001)

WORKER_CAP = 4


class StudyError(RuntimeError):
    """A run, figure or input that the study needs and does not have."""


Device = netlist.Device


# netlists

def parse_subckts(text, where="netlist"):
    """Every .subckt of a netlist as name -> (ports, [(instance, nets, model, line)]), each line joined."""
    return netlist.parse_subckts(text, where, StudyError)


def read_netlists(paths):
    """Every .subckt in the files as name -> (ports, [(instance, nets, model)])."""
    return netlist.read_netlists(paths, StudyError, " (run make schematics)")


def flatten(subckts, top=TOP):
    """Every MOS device under top, with nets named as ngspice names them below the instance."""
    if top not in subckts:
        raise StudyError(f"no subcircuit {top}")
    ports = subckts[top][0]
    devices = netlist.expand(subckts, top, "", {port: port for port in ports}, StudyError)
    if not devices:
        raise StudyError(f"no devices under {top}")
    return devices


def group(devices, prefix, name):
    """The units of one device row, such as xcp.xm3_0 to xcp.xm3_10 for ('xcp.', 'xm3')."""
    pattern = re.compile(rf"^{re.escape(prefix + name)}(_\d+)?$")
    found = [device for device in devices if pattern.match(device.name)]
    if not found:
        raise StudyError(f"no device {prefix}{name}")
    return found


def cascodes(devices):
    """Each cascode's middle net, mapped to the drain of the cascode above (NMOS) or below it (PMOS)."""
    middles = {}
    for device in devices:
        if device.net("g") in CASCODE_GATES and device.net("s") not in SUPPLIES:
            middle, drain = device.net("s"), device.net("d")
            if middles.setdefault(middle, drain) != drain:
                raise StudyError(f"middle net {middle} under two drains")
    return middles


# decks

def vector(device, parameter):
    return f"@m.xdut.{device.name}.m{device.model}[{parameter}]"


def signal_nets(devices):
    """The nets of the hand model: X, W and Y of each cell and the fold node F."""
    return {"p": ["p", "xcp.w", "yp", "f"], "n": ["n", "xcn.w", "yn"]}


def model_nets(devices):
    """Every net that a hand model may hold: the signal nodes, Z, ZC and the cascode middles."""
    return {net for path in signal_nets(devices).values() for net in path} | {"z", "zc"} | set(cascodes(devices))


def touches(device, nets):
    return any(net in nets for net in device.nets)


def in_cell(device, prefix=GM_CELL):
    return device.name.startswith(prefix)


def in_pair(device):
    return re.match(rf"^{re.escape(GM_CELL)}({'|'.join(PAIR)})(_\d+)?$", device.name) is not None


def parameters(device, nets, stacked=frozenset()):
    """What the op deck prints of a device at a DC input: gm and gmbs also for the pair's hand gm,
    and gm, gds and gmbs for the series parts of the offset budget's stacks."""
    if touches(device, nets):
        return DC_PARAMETERS + AC_PARAMETERS
    if in_pair(device):
        return DC_PARAMETERS + ("gm", "gmbs")
    if device.name in stacked:
        return DC_PARAMETERS + ("gm", "gds", "gmbs")
    return DC_PARAMETERS


def stacked_parts(devices):
    # imported here because study.offset imports this module
    from study import offset
    return offset.grouped_stack_parts(devices)


# node figures of every state, as (name, ngspice expression)
NODE_FIGURES = (("idd", "i(vdd)"), ("iz", "i(vz)"), ("izc", "i(vzc)"), ("ixp", "i(vxp)"), ("ixn", "i(vxn)"),
                ("v.vdd", "v(vdd)"), ("v.t", "v(xdut.xgm.t)"))
INPUT_FIGURES = (("v.p", "v(p)"), ("v.n", "v(n)"), ("v.f", "v(xdut.f)"))


def op_states(devices):
    """Each op of the deck as (state, P input, N input, Z - VCM, [(name, expression)])."""
    nets = model_nets(devices)
    stacked = stacked_parts(devices)
    states = []
    for state, (current_p, current_n) in STATES.items():
        figures = list(NODE_FIGURES + INPUT_FIGURES)
        figures += [(f"{device.name}.{parameter}", vector(device, parameter)) for device in devices
                    for parameter in parameters(device, nets, stacked)]
        states.append((state, current_p, current_n, 0.0, figures))

    # Z off VCM moves only the transconductor's pair, so only XGM is read there
    for state, step in Z_STATES.items():
        figures = list(NODE_FIGURES)
        figures += [(f"{device.name}.{parameter}", vector(device, parameter)) for device in devices
                    if in_cell(device) for parameter in DC_PARAMETERS]
        states.append((state, 0.0, 0.0, step, figures))
    return states


def op_deck(devices):
    """Operating points at every DC input of STATES and Z_STATES, one op each, every figure echoed by name."""
    lines = [
        "ZC-CDTA amplifier study, operating points at every DC input",
        *input_cell.AMPLIFIER_SOURCES,
        "",
        ".control",
        "* no transient fallback, so a DC point that op cannot solve fails the run",
        "optran 1 1 1 0 0 0",
    ]
    for state, current_p, current_n, step, figures in op_states(devices):
        lines += [f"alter iinp dc = {current_p:g}", f"alter iinn dc = {current_n:g}", f"alter vz dc = {step:g}", "op"]
        lines += [f'echo "{state}.{name} = $&{expression}"' for name, expression in figures]
        lines.append("destroy all")
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def op_names(devices):
    return {f"{state}.{name}" for state, _, _, _, figures in op_states(devices) for name, _ in figures}


def single(figures):
    """Each printed figure once; a name printed twice is an error."""
    repeated = [name for name, values in figures.items() if len(values) != 1]
    if repeated:
        raise StudyError(f"printed more than once: {', '.join(sorted(repeated)[:5])}")
    return {name: values[0] for name, values in figures.items()}


def corner_header(corner, paths):
    return header(corner["process"], corner["vdd"], corner["temp"], paths)


def netlist_paths():
    return [NETLISTS / f"{cell}.spice" for cell in CELLS]


def simulate(task):
    """One run: ('op', 'gain' or 'gm', corner) -> figures."""
    kind, corner = task
    paths = netlist_paths()
    folder = RUNS / f"{corner['name']}_{kind}"
    if kind == "op":
        devices = flatten(read_netlists(paths))
        deck = with_header(op_deck(devices), corner_header(corner, paths))
        return single(run(deck, folder, op_names(devices), timeout=600))
    if kind == "gain":
        deck = with_header((BENCHES / "gain.sp").read_text(), corner_header(corner, paths))
        return gain_figures(run(deck, folder, set(GAIN_NAMES), timeout=600))
    if kind == "gm":
        deck = with_header((BENCHES / "gm.sp").read_text(), corner_header(corner, paths))
        return single(run(deck, folder, set(GM_NAMES), timeout=600))
    raise StudyError(f"unknown run kind {kind}")


GAIN_NAMES = ("bandwidth_hz", "bw_p_mhz", "bw_n_mhz", "gain_p", "gain_n")
GM_NAMES = ("gm_xp_us", "gm_xn_us", "gm_xp_low_us", "gm_xn_low_us", "tuning_ratio", "linear_mv", "xp_span_ua",
            "xn_span_ua", "ixp_dc_na", "ixn_dc_na")


def gain_figures(figures):
    """The bandwidth of each path at each DC input from the passes of the gain bench.

    The bench prints one bandwidth_hz per pass, P first and then N, each at 0, -0.35 and
    +0.35 uA, and the least of each path as bw_p_mhz and bw_n_mhz, which must agree."""
    passes = figures.get("bandwidth_hz", [])
    if len(passes) != 6:
        raise StudyError(f"gain bench printed {len(passes)} bandwidths, not 6")
    result = {}
    for offset, path in ((0, "p"), (3, "n")):
        values = [value / 1e6 for value in passes[offset:offset + 3]]
        for state, value in zip(PATH_STATES[path], values):
            result[f"bw_{path}_{state}"] = value
        least = figures.get(f"bw_{path}_mhz", [])
        if len(least) != 1 or not math.isclose(least[0], min(values), rel_tol=1e-4):
            raise StudyError(f"bw_{path}_mhz {least} is not the least of the passes {values}")
        gain = figures.get(f"gain_{path}", [])
        if len(gain) != 1:
            raise StudyError(f"gain_{path} printed {len(gain)} times")
        result[f"gain_{path}"] = gain[0]
    return result


# operating point

def value(op, key):
    if key not in op:
        raise StudyError(f"operating point has no {key}")
    number = op[key]
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise StudyError(f"{key} is not a finite number: {number!r}")
    return number


def device_value(op, state, device, parameter):
    return value(op, f"{state}.{device.name}.{parameter}")


def row_current(op, state, units):
    """Drain current of a device row in uA, as a magnitude."""
    return sum(abs(device_value(op, state, device, "id")) for device in units) * 1e6


def terminal_capacitance(op, state, device):
    """The device's 4 x 4 capacitance matrix over d, g, s, b: BSIM4 intrinsic, overlap and junction."""
    matrix = numpy.zeros((4, 4))
    for row, first in enumerate(TERMINALS):
        for column, second in enumerate(TERMINALS):
            matrix[row, column] = device_value(op, state, device, f"c{first}{second}")
    for (first, second), name in ((("g", "s"), "cgso"), (("g", "d"), "cgdo"), (("g", "b"), "cgbo"),
                                  (("b", "d"), "capbd"), (("b", "s"), "capbs")):
        capacitance = device_value(op, state, device, name)
        one, two = TERMINALS.index(first), TERMINALS.index(second)
        matrix[one, one] += capacitance
        matrix[two, two] += capacitance
        matrix[one, two] -= capacitance
        matrix[two, one] -= capacitance
    return matrix


class Model(NamedTuple):
    nodes: list
    conductance: numpy.ndarray
    capacitance: numpy.ndarray
    output_conductance: numpy.ndarray
    output_capacitance: numpy.ndarray


def node_model(devices, op, state, nodes, output="z"):
    """Small-signal matrices of the signal nodes and of the middle nets of every cascode that
    sits on them or under a device they drive, with every other net at AC ground. The output row is the current that leaves the output
    net into the devices."""
    gated = {device.net("d") for device in devices if device.net("g") in nodes}
    middles = [middle for middle, drain in cascodes(devices).items()
               if drain in nodes or drain == output or middle in gated]
    nodes = list(nodes) + middles
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    conductance = numpy.zeros((size + 1, size))
    capacitance = numpy.zeros((size + 1, size))

    def row(net):
        return size if net == output else index.get(net)

    for device in devices:
        if not touches(device, set(nodes) | {output}):
            continue
        nets = device.nets
        matrix = terminal_capacitance(op, state, device)
        for first in range(4):
            for second in range(4):
                if row(nets[first]) is not None and nets[second] in index:
                    capacitance[row(nets[first]), index[nets[second]]] += matrix[first, second]

        # drain current gm (vg - vs) + gds (vd - vs) + gmbs (vb - vs), into the drain
        drain, gate, source, body = nets
        for net, gain in ((gate, "gm"), (drain, "gds"), (body, "gmbs")):
            gain = device_value(op, state, device, gain)
            for target, sign in ((drain, 1), (source, -1)):
                if row(target) is None:
                    continue
                if net in index:
                    conductance[row(target), index[net]] += sign * gain
                if source in index:
                    conductance[row(target), index[source]] -= sign * gain

    return Model(nodes, conductance[:size], capacitance[:size], conductance[size], capacitance[size])


def transfer(model, frequencies, input_node, source_c=SOURCE_C):
    """Output current over the current into input_node, with source_c on that node."""
    size = len(model.nodes)
    drive = model.nodes.index(input_node)
    capacitance = model.capacitance.copy()
    capacitance[drive, drive] += source_c
    s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
    matrices = model.conductance[None, :, :] + s[:, None, None] * capacitance[None, :, :]
    excitation = numpy.zeros((len(s), size, 1), dtype=complex)
    excitation[:, drive, 0] = 1
    voltages = numpy.linalg.solve(matrices, excitation)[:, :, 0]
    rows = model.output_conductance[None, :] + s[:, None] * model.output_capacitance[None, :]
    return -(rows * voltages).sum(axis=1)


def bandwidth(frequencies, response, reference_hz=1e3):
    """First frequency above reference_hz where |response| falls 3 dB under its value there."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    magnitude = numpy.abs(numpy.asarray(response))
    if len(frequencies) < 2 or len(frequencies) != len(magnitude):
        raise StudyError("response and grid do not match")
    if not numpy.all(numpy.isfinite(magnitude)) or not numpy.all(numpy.diff(frequencies) > 0):
        raise StudyError("response not finite or grid not rising")
    reference = numpy.interp(math.log10(reference_hz), numpy.log10(frequencies), magnitude)
    if not reference > 0:
        raise StudyError("no gain at the reference frequency")
    relative = 20 * numpy.log10(magnitude / reference)
    for number in range(1, len(frequencies)):
        if frequencies[number] <= reference_hz:
            continue
        if relative[number] <= -3 < relative[number - 1]:
            low, high = math.log10(frequencies[number - 1]), math.log10(frequencies[number])
            share = (-3 - relative[number - 1]) / (relative[number] - relative[number - 1])
            return 10 ** (low + share * (high - low))
    raise StudyError(f"gain never falls 3 dB below its {reference_hz:g} Hz value on the grid")


DRIVERS = {"x": "xm1", "w": "xm2", "y": "xm3", "f": "xmf"}


def node_names(path):
    return {"p": ["x", "w", "y", "f"], "n": ["x", "w", "y"]}[path]


def poles(devices, op, state, path):
    """gm of the driving device, node capacitance and pole of each node of one path."""
    nets = signal_nets(devices)[path]
    model = node_model(devices, op, state, nets)
    cell = f"xc{path}."
    result = {}
    for number, (node, net) in enumerate(zip(node_names(path), nets)):
        prefix = "" if node == "f" else cell
        gm = sum(device_value(op, state, device, "gm") for device in group(devices, prefix, DRIVERS[node]))
        capacitance = model.capacitance[number, number] + (SOURCE_C if node == "x" else 0.0)
        result[node] = (gm, capacitance, pole(gm, capacitance))
    return model, result


def pole(gm, capacitance):
    if not gm > 0 or not capacitance > 0:
        raise StudyError(f"no pole for gm {gm!r} and C {capacitance!r}")
    return gm / (2 * math.pi * capacitance)


def model_bandwidth(model, path):
    return bandwidth(GRID, transfer(model, GRID, path)) / 1e6


# limits

headroom_need = input_cell.headroom_needed


def margin(supply_ua, limit_ua):
    """Supply margin in uA. The VDD current holds IREF, IB and the transconductor."""
    return limit_ua - supply_ua


def judge_budget(supply, limit_ua):
    """The corner of the least supply margin, that margin, and a miss when it is under 0.5 uA."""
    worst = least(supply, lambda name: margin(supply[name], limit_ua))
    worst_margin = margin(supply[worst], limit_ua)
    missed = []
    if worst_margin < MARGIN_NEED_UA:
        missed.append(f"supply margin {worst_margin:.4g} uA at {worst}, under {MARGIN_NEED_UA:g} uA")
    return worst, worst_margin, missed


def copy_capacitance_limit(gm):
    return gm / (2 * math.pi * COPY_POLE_HZ)


def finite_number(figure):
    return isinstance(figure, (int, float)) and not isinstance(figure, bool) and math.isfinite(figure)


def positive(*figures):
    return all(finite_number(figure) and figure > 0 for figure in figures)


def hand_gm(gm5, gmbs5, gm6, gmbs6):
    """gm of the pair from its operating point, each figure summed over the units of a side.

    With an ideal tail the source node follows Z by gm5 / (gs5 + gs6), gs = gm + gmbs, so the
    difference of the drain currents is gm5 2 gs6 / (gs5 + gs6) times VZ - VCM."""
    if not positive(gm5, gm6) or not all(finite_number(figure) and figure >= 0 for figure in (gmbs5, gmbs6)):
        raise StudyError(f"no hand gm for gm {gm5!r}, {gm6!r} and gmbs {gmbs5!r}, {gmbs6!r}")
    gs5, gs6 = gm5 + gmbs5, gm6 + gmbs6
    return gm5 * 2 * gs6 / (gs5 + gs6)


def thermal_voltage(temp):
    return input_cell.BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def slope_factor(current, gm, temp):
    """n of the weak-inversion law gm = ID / (n UT)."""
    if not positive(current, gm):
        raise StudyError(f"no slope factor for ID {current!r} and gm {gm!r}")
    return current / (gm * thermal_voltage(temp))


def gm_misses(ratios):
    """Every (corner, output, hand / bench) whose ratio is more than 3 % off 1."""
    ratios, _ = checked(ratios, lambda item: item[2])
    return [f"hand gm over {output} bench gm {ratio:.4g} at {corner}, more than "
            f"{GM_MODEL_TOLERANCE * 100:g} % off 1" for corner, output, ratio in ratios
            if abs(ratio - 1) > GM_MODEL_TOLERANCE]


def judge_tuning(tuning, minimum):
    """The corner of the least tuning ratio, that ratio, and a miss when it is under the stretch row's min."""
    worst = least(tuning, lambda name: tuning[name])
    missed = []
    if tuning[worst] < minimum:
        missed.append(f"tuning ratio {tuning[worst]:.4g} at {worst}, under the stretch row's {minimum:g}")
    return worst, tuning[worst], missed


# pickers

def checked(items, key):
    items = list(items)
    if not items:
        raise StudyError("nothing to pick from")
    keys = [key(item) for item in items]
    if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
               for number in keys):
        raise StudyError(f"not finite: {keys!r}")
    return items, keys


def least(items, key):
    """The item with the least key, the first of equals."""
    items, keys = checked(items, key)
    return items[keys.index(min(keys))]


def greatest(items, key):
    """The item with the greatest key, the first of equals."""
    items, keys = checked(items, key)
    return items[keys.index(max(keys))]


# headroom

class Entry(NamedTuple):
    label: str
    prefix: str
    name: str


def stacked_entries():
    """Every stacked device row that must stay saturated, as (label, prefix, device)."""
    entries = []
    for path in ("p", "n"):
        cell = f"xc{path}."
        entries += [Entry(f"{path.upper()} M3", cell, "xm3"), Entry(f"{path.upper()} M3 cascode", cell, "xm3c"),
                    Entry(f"{path.upper()} M4", cell, "xm4"), Entry(f"{path.upper()} M4 cascode", cell, "xm4c"),
                    Entry(f"{path.upper()} Y sink", cell, "xmsy"),
                    Entry(f"{path.upper()} Y sink cascode", cell, "xmsyc"), Entry(f"{path.upper()} Ie", cell, "xmie")]
    for label, name in (("fold feed", "xmfn"), ("fold", "xmf"), ("Z source", "xmzp"), ("ZC source", "xmcp"),
                        ("Z sink", "xmzn"), ("ZC sink", "xmcn")):
        entries += [Entry(label, "", name), Entry(f"{label} cascode", "", f"{name}c")]
    return entries


def transconductor_entries():
    """The transconductor's rows that must stay saturated, XP and XN held at VDD - 0.2 V."""
    return [Entry(f"XGM {label}", GM_CELL, name) for label, name in (
        ("tail", "xmt"), ("M5", "xm5"), ("M6", "xm6"), ("MD5", "xmd5"), ("MD5 cascode", "xmd5c"), ("MD6", "xmd6"),
        ("MD6 cascode", "xmd6c"), ("XP source", "xmxp"), ("XN source", "xmxn"), ("XP sink", "xmsp"),
        ("XP sink cascode", "xmspc"), ("XN sink", "xmsn"), ("XN sink cascode", "xmsnc"), ("K5 feed", "xmk5"),
        ("K5 feed cascode", "xmk5c"), ("K6 feed", "xmk6"), ("K6 feed cascode", "xmk6c"), ("K5 diode", "xmn5"),
        ("K5 diode cascode", "xmn5c"), ("K6 diode", "xmn6"), ("K6 diode cascode", "xmn6c"),
        ("replica sink", "xmrs"))]


TAIL_LABEL = "XGM V(T)"


def transconductor_labels():
    return [f"{entry.label} VDS - VDSAT" for entry in transconductor_entries()] + [TAIL_LABEL]


class Headroom(NamedTuple):
    corner: str
    state: str
    label: str
    value: float
    need: float
    unit: str = "V"

    @property
    def margin(self):
        return self.value - self.need


def saturation(devices, op, name, state, entry):
    """The least VDS - VDSAT over the units of one row."""
    units = group(devices, entry.prefix, entry.name)
    worst = least(units, lambda device: device_value(op, state, device, "vds") -
                  device_value(op, state, device, "vdsat"))
    slack = device_value(op, state, worst, "vds") - device_value(op, state, worst, "vdsat")
    return Headroom(name, state, f"{entry.label} VDS - VDSAT", slack, 0.0)


def transconductor_headroom(devices, op, name, state):
    """The transconductor's stacked rows and its tail node V(T), which is reported and not judged."""
    rows = [saturation(devices, op, name, state, entry) for entry in transconductor_entries()]
    rows.append(Headroom(name, state, TAIL_LABEL, value(op, f"{state}.v.t"), math.nan))
    return rows


def headroom(devices, op, corner, state):
    """Every headroom entry of one corner and DC input: VDD - VX of both cells, the least
    VDS - VDSAT of each stacked row, the fold gate VDD - VSG(fold) and the transconductor.
    With Z off VCM only the transconductor is read."""
    name = corner["name"]
    if state in Z_STATES:
        return transconductor_headroom(devices, op, name, state)
    supply = value(op, f"{state}.v.vdd")
    rows = [Headroom(name, state, f"{path.upper()} VDD - VX", supply - value(op, f"{state}.v.{path}"),
                     headroom_need(corner["temp"])) for path in ("p", "n")]
    rows += [saturation(devices, op, name, state, entry) for entry in stacked_entries()]
    fold_gate = value(op, f"{state}.v.f")
    rows.append(Headroom(name, state, "VDD - VSG(fold)", fold_gate,
                         FOLD_GATE_NEED_V if name == FOLD_GATE_CORNER else math.nan))
    return rows + transconductor_headroom(devices, op, name, state)


def short(entries):
    """Headroom entries under their need; an entry without a need is not judged."""
    return [entry for entry in entries if not math.isnan(entry.need) and entry.value < entry.need]


def headroom_summary(entries, labels):
    """The entry of the least margin for each label, or of the least value where none is judged."""
    summary = []
    for label in labels:
        found = [entry for entry in entries if entry.label == label]
        judged = [entry for entry in found if not math.isnan(entry.need)]
        if judged:
            lowest = least(judged, lambda entry: entry.margin)
            figures = [number(lowest.need), number(lowest.value), number(lowest.margin)]
        else:
            lowest = least(found, lambda entry: entry.value)
            figures = ["none", number(lowest.value), "none"]
        summary.append([label] + figures + [lowest.corner, state_label(lowest.state)])
    return summary


def headroom_grid(entries, table, states, labels):
    """One row of values in mV for each corner and state, in the order of labels."""
    found = {(entry.corner, entry.state, entry.label): entry.value for entry in entries}
    grid = []
    for corner in table:
        for state in states:
            key = [(corner["name"], state, label) for label in labels]
            missing = [label for label in labels if (corner["name"], state, label) not in found]
            if missing:
                raise StudyError(f"no headroom {missing[0]} at {corner['name']}, {state}")
            grid.append([corner["name"], state] + [number(1e3 * found[item]) for item in key])
    return grid


def planned_rows(entries, labels, states):
    """Rows of label, need and the value at each state, from the entries of one corner."""
    found = {(entry.state, entry.label): entry for entry in entries}
    rows = []
    for label in labels:
        missing = [state for state in states if (state, label) not in found]
        if missing:
            raise StudyError(f"no headroom {label} at {missing[0]}")
        need = found[states[0], label].need
        rows.append([label, number(need)] + [number(found[state, label].value) for state in states])
    return rows


# currents

def branch_currents(devices, op, state="zero"):
    """Branch currents in uA at one DC input, in table order."""
    rows = [("IREF diode", row_current(op, state, group(devices, "xbias.", "xmnr"))),
            ("VBP branch", row_current(op, state, group(devices, "xbias.", "xmnp"))),
            ("VCN branch", row_current(op, state, group(devices, "xbias.", "xmpc"))),
            ("VCP branch", row_current(op, state, group(devices, "xbias.", "xmnc")))]
    for path in ("p", "n"):
        cell = f"xc{path}."
        label = path.upper()
        rows += [(f"{label} I1", row_current(op, state, group(devices, cell, "xmi1"))),
                 (f"{label} M4", row_current(op, state, group(devices, cell, "xm4"))),
                 (f"{label} Ie", row_current(op, state, group(devices, cell, "xmie"))),
                 (f"{label} M2 (M4 + Ie)", row_current(op, state, group(devices, cell, "xm2"))),
                 (f"{label} M3", row_current(op, state, group(devices, cell, "xm3"))),
                 (f"{label} Y sink", row_current(op, state, group(devices, cell, "xmsy")))]
    rows += [("fold feed", row_current(op, state, group(devices, "", "xmfn"))),
             ("fold", row_current(op, state, group(devices, "", "xmf"))),
             ("Z source", row_current(op, state, group(devices, "", "xmzp"))),
             ("ZC source", row_current(op, state, group(devices, "", "xmcp"))),
             ("Z sink", row_current(op, state, group(devices, "", "xmzn"))),
             ("ZC sink", row_current(op, state, group(devices, "", "xmcn"))),
             ("out of Z", 1e6 * value(op, f"{state}.iz")),
             ("out of ZC", 1e6 * value(op, f"{state}.izc"))]
    rows += transconductor_currents(devices, op, state)
    rows.append(("VDD", -1e6 * value(op, f"{state}.idd")))
    return rows


def transconductor_currents(devices, op, state="zero"):
    """The transconductor's branches in uA and its total from VDD, the IB diode and every PMOS row."""
    rows = [(f"XGM {label}", row_current(op, state, group(devices, GM_CELL, name))) for label, name in (
        ("IB diode", "xmib"), ("tail", "xmt"), ("M5 side", "xm5"), ("M6 side", "xm6"), ("XP source", "xmxp"),
        ("XP sink", "xmsp"), ("XN source", "xmxn"), ("XN sink", "xmsn"), ("K5 feed", "xmk5"),
        ("K6 feed", "xmk6"), ("replica", "xmr"))]
    rows += [("out of XP", 1e6 * value(op, f"{state}.ixp")), ("out of XN", 1e6 * value(op, f"{state}.ixn"))]
    supplied = [device for device in devices if in_cell(device) and device.net("s") == "vdd"]
    if not supplied:
        raise StudyError("no transconductor device on VDD")
    total = row_current(op, state, group(devices, GM_CELL, "xmib")) + row_current(op, state, supplied)
    rows.append(("XGM total from VDD", total))
    return rows


class Transconductance(NamedTuple):
    hand_us: float
    bench_xp_us: float
    bench_xn_us: float
    ratio_xp: float
    ratio_xn: float
    gm_over_id: float
    slope: float


def transconductance(devices, op, bench, corner, state="zero"):
    """The pair's hand gm at the study's operating point beside the gm bench, with gm/ID and n of M5."""
    sums = {(side, parameter): sum(device_value(op, state, device, parameter)
                                   for device in group(devices, GM_CELL, side))
            for side in PAIR for parameter in ("gm", "gmbs")}
    hand = 1e6 * hand_gm(sums["xm5", "gm"], sums["xm5", "gmbs"], sums["xm6", "gm"], sums["xm6", "gmbs"])
    bench_xp, bench_xn = value(bench, "gm_xp_us"), value(bench, "gm_xn_us")
    if bench_xp == 0 or bench_xn == 0:
        raise StudyError(f"gm bench reads zero at {corner['name']}")
    current = 1e-6 * row_current(op, state, group(devices, GM_CELL, "xm5"))
    gm = sums["xm5", "gm"]
    slope = slope_factor(current, gm, corner["temp"])
    return Transconductance(hand, bench_xp, bench_xn, hand / bench_xp, hand / bench_xn, gm / current, slope)


# runs

def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    if not table.get("corner"):
        raise StudyError(f"{path}: no corners")
    return table["corner"]


def spec_bound(name, key, path=LIMITS):
    """The min or max of one row of the limits file."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == name]
    bound = rows[0].get(key) if len(rows) == 1 else None
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
        raise StudyError(f"{path}: no {name} row with a {key}")
    return float(bound)


def supply_limit(path=LIMITS):
    return spec_bound("supply_current", "max", path)


def tuning_minimum(path=LIMITS):
    return spec_bound("gm_tuning", "min", path)


RUN_KINDS = ("op", "gain", "gm")


def run_all(selected, workers):
    jobs = [(kind, corner) for corner in selected for kind in RUN_KINDS]
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (kind, corner), result in zip(jobs, pool.map(simulate, jobs)):
            results[corner["name"], kind] = result
    return results


BENCH_NAMES = {
    "zin": ("rin_p_kohm", "re_p_min_ohm", "rin_n_kohm", "re_n_min_ohm"),
    "gain": ("gain_p", "gain_n", "bw_p_mhz", "bw_n_mhz", "peak_p_db", "peak_n_db"),
    "zout": ("rout_z_mohm", "iz_dc_na"),
    "gm": ("gm_xp_us", "gm_xn_us", "tuning_ratio", "linear_mv"),
    "supply": ("idd_ua", "idd_low_ib_ua"),
}


def timed_benches(corner):
    """One run of each sign-off bench at one corner, one after another, with its wall time."""
    paths = netlist_paths()
    rows = []
    for bench, names in BENCH_NAMES.items():
        deck = with_header((BENCHES / f"{bench}.sp").read_text(), corner_header(corner, paths))
        start = time.perf_counter()
        figures = single(run(deck, RUNS / f"timed_{bench}", set(names), timeout=600))
        rows.append((bench, time.perf_counter() - start, figures))
    return rows


# tables

def number(figure, digits=4):
    """A figure as the input-cell study prints it, text passed through and nan as none."""
    if isinstance(figure, str):
        return figure
    if math.isnan(figure):
        return "none"
    return input_cell.number(figure, digits)


def rst_file(*parts):
    return "\n".join([".. generated by python -m study.zc_cdta; do not edit\n"] + list(parts))


def commit():
    """The commit the study ran on, marked when tracked files outside doc/study differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/study"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def input_label(state):
    figure = STATE_INPUT[state]
    return "0" if figure == 0 else f"{figure * 1e6:+.2f}"


def state_label(state):
    """The DC input of a state with the input it drives, such as -0.35 uA into P."""
    if state == "zero":
        return "no DC input"
    if state in Z_STATES:
        step = Z_STATES[state]
        return f"Z {abs(step) * 1e3:.0f} mV {'above' if step > 0 else 'below'} VCM"
    return f"{input_label(state)} uA into {state[0].upper()}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.zc_cdta")
    parser.add_argument("--out", default=str(ROOT / "doc/study"))
    parser.add_argument("--jobs", type=int, default=None,
                        help=f"parallel ngspice runs, by default the cores this process may use, at most {WORKER_CAP}")
    parser.add_argument("--corners", help="comma-separated corner names, default all")
    args = parser.parse_args(argv)

    if args.jobs is not None and not 1 <= args.jobs <= WORKER_CAP:
        parser.error(f"--jobs must be 1 to {WORKER_CAP}")
    table = corners()
    if args.corners:
        try:
            table = input_cell.pick_corners(table, args.corners)
        except ValueError as error:
            parser.error(str(error))
    workers = args.jobs or input_cell.worker_count(cap=WORKER_CAP)
    caption = f"python -m study.zc_cdta --out {args.out} at {commit()}"
    started = time.perf_counter()
    print(f"amplifier study: {len(table)} corners, {workers} workers")

    try:
        limit_ua, tuning_min = supply_limit(), tuning_minimum()
        results = run_all(table, workers)
        tt = next((corner for corner in table if corner["name"] == "tt"), None)
        timed = timed_benches(tt) if tt else []
        devices = flatten(read_netlists(netlist_paths()))
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        misses = write_tables(out, table, devices, results, timed, caption, limit_ua, tuning_min)

        # imported here because study.offset imports this module
        from study import offset
        offset.budget(out, table, devices, results, workers, caption)
    except (SimulationError, StudyError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 2

    for miss in misses:
        print(f"miss: {miss}")
    print(f"amplifier study: {len(misses)} misses, wall time {time.perf_counter() - started:.0f} s")
    return 1 if misses else 0


def write_tables(out, table, devices, results, timed, caption, limit_ua, tuning_min):
    misses = []
    names = [corner["name"] for corner in table]
    note = f"Made by {caption}."

    # currents and budget
    currents = {name: dict(branch_currents(devices, results[name, "op"])) for name in names}
    labels = [label for label, _ in branch_currents(devices, results[names[0], "op"])]
    rows = [[label] + [number(currents[name][label]) for name in names] for label in labels]
    supply = {name: currents[name]["VDD"] for name in names}
    budget = [[name, number(supply[name]), number(currents[name]["XGM total from VDD"]), number(limit_ua),
               number(margin(supply[name], limit_ua))] for name in names]
    worst, worst_margin, missed = judge_budget(supply, limit_ua)
    misses += missed
    (out / "zc_cdta_currents.rst").write_text(rst_file(
        rst_table("Branch currents in uA with P and N open", ["branch"] + names, rows,
                  note + " IREF and IB are 0.5 uA each from VDD, Z and ZC are held at VCM = VDD / 2, and XP "
                  "and XN at VDD - 0.2 V. The VDD row holds both sources and the transconductor. XGM total "
                  "from VDD is the IB diode and every PMOS row of XGM, and out of XP and XN is the current "
                  "that leaves the pin."),
        rst_table("Supply budget in uA", ["corner", "VDD", "of which XGM", "limit", "margin"], budget,
                  note + " The margin is the limit of row supply_current less the simulated VDD current, "
                  f"which holds the transconductor. The least margin is {number(worst_margin)} uA at {worst}, "
                  f"against the {number(MARGIN_NEED_UA)} uA asked.")))

    # headroom
    states = list(STATES) + list(Z_STATES)
    entries = []
    for corner in table:
        for state in states:
            entries += headroom(devices, results[corner["name"], "op"], corner, state)
    misses += [f"headroom {entry.label} {entry.value:.4g} V at {entry.corner}, {state_label(entry.state)}, "
               f"under {entry.need:.4g} V" for entry in short(entries)]
    entry_labels = list(dict.fromkeys(entry.label for entry in entries))
    summary = headroom_summary(entries, entry_labels)
    gm_labels = transconductor_labels()
    cell_labels = [label for label in entry_labels if label not in gm_labels]
    grid = headroom_grid(entries, table, STATES, cell_labels)
    gm_grid = headroom_grid(entries, table, states, gm_labels)
    z_states = ("zero",) + tuple(Z_STATES)
    planned = [entry for entry in entries if entry.corner == HEADROOM_CORNER and entry.label in gm_labels
               and entry.state in z_states]
    if planned:
        at_corner = rst_table(
            f"Transconductor headroom in V at {HEADROOM_CORNER}", ["entry", "need (V)"] +
            [state_label(state) for state in z_states], planned_rows(planned, gm_labels, z_states),
            note + f" {HEADROOM_CORNER} is ss, -40 C and 1.62 V, with VCM = VDD / 2 as the benches hold it "
            "and P and N open.")
    else:
        at_corner = f"{HEADROOM_CORNER} was not among the corners run, so its transconductor headroom is not given.\n"
        print(f"no transconductor headroom at {HEADROOM_CORNER}: not among the corners run")
    (out / "zc_cdta_headroom.rst").write_text(rst_file(
        rst_table("Least headroom of every stacked branch", ["entry", "need (V)", "least (V)", "margin (V)", "corner",
                                                             "DC input"], summary,
                  note + " VDS - VDSAT is the least over the units of a row, with VDSAT from ngspice's "
                  "@m[vdsat] and both as ngspice reports them for the device type. The I1 source needs "
                  "4 kT/q + 30 mV, and VDD - VSG(fold) is judged at ss_cold_low only. The XGM rows are "
                  "also read with Z 30 mV below and above VCM, and V(T), the tail node, is given unjudged."),
        at_corner,
        rst_table("Headroom in mV at every corner and DC input", ["corner", "DC input"] + cell_labels, grid,
                  note + " The DC input names the driven input and its sign (p_minus is -0.35 uA into P)."),
        rst_table("Transconductor headroom in mV at every corner and DC input", ["corner", "DC input"] + gm_labels,
                  gm_grid, note + " z_minus and z_plus hold Z 30 mV below and above VCM with P and N open. "
                  "XP and XN are held at VDD - 0.2 V.")))

    # transconductor
    gm_table = {corner["name"]: transconductance(devices, results[corner["name"], "op"],
                                                 results[corner["name"], "gm"], corner) for corner in table}
    ratios = [(name, output, getattr(gm_table[name], f"ratio_{output}")) for name in names for output in ("xp", "xn")]
    misses += gm_misses(ratios)
    low_ratio, high_ratio = least(ratios, lambda item: item[2]), greatest(ratios, lambda item: item[2])
    tuning = {name: value(results[name, "gm"], "tuning_ratio") for name in names}
    tuning_worst, tuning_least, missed = judge_tuning(tuning, tuning_min)
    misses += missed
    model_rows, range_rows = [], []
    for name in names:
        row, figures = gm_table[name], results[name, "gm"]
        model_rows.append([name, number(row.hand_us), number(row.bench_xp_us), number(row.bench_xn_us),
                           number(row.ratio_xp), number(row.ratio_xn), number(value(figures, "gm_xp_low_us")),
                           number(value(figures, "gm_xn_low_us")), number(tuning[name])])
        range_rows.append([name] + [number(value(figures, key)) for key in
                                    ("linear_mv", "xp_span_ua", "xn_span_ua", "ixp_dc_na", "ixn_dc_na")] +
                          [number(row.gm_over_id), number(row.slope)])
    (out / "zc_cdta_transconductor.rst").write_text(rst_file(
        rst_table("Hand gm of the pair against the gm bench", [
            "corner", "hand gm (uS)", "gm XP (uS)", "gm XN (uS)", "hand / XP", "hand / XN",
            "gm XP at 0.0625 uA (uS)", "gm XN at 0.0625 uA (uS)", "tuning ratio"], model_rows,
            note + " The hand gm is gm5 2 gs6 / (gs5 + gs6), gs = gm + gmbs, each summed over the four units "
            "of a side at the operating point of the study (IB = 0.5 uA, Z at VCM). The bench columns are "
            f"gm.sp at IB = 0.5 uA unless marked. Hand over bench must lie within {GM_MODEL_TOLERANCE * 100:g} % of 1, "
            f"and the tuning ratio must be at least {tuning_min:g} (stretch row gm_tuning). Hand over "
            f"bench runs from {number(low_ratio[2])} ({low_ratio[0]}, {low_ratio[1].upper()}) to "
            f"{number(high_ratio[2])} ({high_ratio[0]}, {high_ratio[1].upper()}), and the least tuning ratio is "
            f"{number(tuning_least)} at {tuning_worst}."),
        rst_table("Linear range, output span, offset and inversion of the pair", [
            "corner", "linear range (mV)", "XP span (uA)", "XN span (uA)", "XP at VCM (nA)", "XN at VCM (nA)",
            "gm/ID of M5 (1/V)", "n of M5"], range_rows,
            note + " The first five columns are gm.sp at IB = 0.5 uA. gm/ID is that of the four units of M5 "
            "at the study's operating point, and n = ID / (gm UT) with UT = kT/q at the corner's temperature.")))

    # poles and bandwidth
    node_rows, band_rows, copy_rows, ratios = [], [], [], []
    for corner in table:
        name = corner["name"]
        op = results[name, "op"]
        for path in ("p", "n"):
            for state in PATH_STATES[path]:
                model, nodes = poles(devices, op, state, path)
                cells = []
                for node in ("x", "w", "y", "f"):
                    if node in nodes:
                        gm, capacitance, frequency = nodes[node]
                        cells += [number(gm * 1e6), number(capacitance * 1e15), number(frequency / 1e6)]
                    else:
                        cells += ["", "", ""]
                node_rows.append([name, input_label(state), path.upper()] + cells)
                modelled = model_bandwidth(model, signal_nets(devices)[path][0])
                simulated = value(results[name, "gain"], f"bw_{path}_{state}")
                ratios.append((name, state, path, modelled / simulated))
                band_rows.append([name, input_label(state), path.upper(), number(modelled), number(simulated),
                                  number(modelled / simulated)])
                if simulated < BANDWIDTH_TARGET_MHZ:
                    misses.append(f"bandwidth {path.upper()} {simulated:.4g} MHz at {name} {state_label(state)}, "
                                  f"under the {BANDWIDTH_TARGET_MHZ:g} MHz target")
                if STATE_INPUT[state] < 0:
                    for node, label in (("y", f"Y{path.upper()}"), ("f", "F")):
                        if node not in nodes:
                            continue
                        gm, capacitance, _ = nodes[node]
                        ceiling = copy_capacitance_limit(gm)
                        copy_rows.append([name, label, number(gm * 1e6), number(capacitance * 1e15),
                                          number(ceiling * 1e15), number((ceiling - capacitance) * 1e15)])
                        if capacitance > ceiling:
                            misses.append(f"{label} carries {capacitance * 1e15:.4g} fF at {name} -0.35 uA, "
                                          f"over gm / (2 pi 5 MHz) = {ceiling * 1e15:.4g} fF")
    lowest, highest = least(ratios, lambda item: item[3]), greatest(ratios, lambda item: item[3])
    spread = (f" The model over the simulation runs from {number(lowest[3])} ({lowest[0]}, {lowest[2].upper()}, "
              f"{input_label(lowest[1])} uA) to {number(highest[3])} ({highest[0]}, {highest[2].upper()}, "
              f"{input_label(highest[1])} uA).")
    node_header = ["corner", "DC input (uA)", "path"] + [f"{figure} {node}" for node in ("X", "W", "Y", "F")
                                                         for figure in ("gm (uS)", "C (fF)", "pole (MHz)")]
    (out / "zc_cdta_poles.rst").write_text(rst_file(
        rst_table("Node gm, capacitance and pole at every corner and DC input", node_header, node_rows,
                  note + " gm is that of the device row that drives the node (M1 for X, M2 for W, M3 for Y, the "
                  "fold diode for F). C is the diagonal of the nodal capacitance matrix, the sum over every device "
                  "terminal on the node of the BSIM4 intrinsic capacitances (cgg to cbb), the overlaps (cgso, cgdo, "
                  "cgbo) and the junctions (capbd, capbs), with the 1 pF source added on X. Middle nets of "
                  "cascodes are left out."),
        rst_table("Bandwidth of the hand model against the gain bench", ["corner", "DC input (uA)", "path",
                                                                        "model (MHz)", "gain.sp (MHz)", "ratio"],
                  band_rows, note + " The model solves the nodal matrices of X, W, Y (and F on the P path) over "
                  "frequency, with every other net at AC ground, and reads the first 3 dB fall below the 1 kHz "
                  "gain." + spread),
        rst_table("Copy nodes at -0.35 uA against a 5 MHz pole", ["corner", "node", "gm (uS)", "C (fF)",
                                                                 "gm / (2 pi 5 MHz) (fF)", "margin (fF)"],
                  copy_rows, note)))

    # timed benches
    if timed:
        bench_rows = [[bench, f"{seconds:.1f}", ", ".join(f"{key} = {number(figure)}"
                                                          for key, figure in figures.items())]
                      for bench, seconds, figures in timed]
        (out / "zc_cdta_benches.rst").write_text(rst_file(rst_table(
            "One run of each bench at tt on the schematic netlist", ["bench", "wall time (s)", "figures"],
            bench_rows, note + " Each bench ran alone, after the corner runs.")))

    text = rst_file(rst_table("Misses of the amplifier study", ["miss"], [[miss] for miss in misses], note)
                    if misses else f"No entry of the amplifier study misses its limit. {note}\n")
    (out / "zc_cdta_misses.rst").write_text(text)
    print(f"least supply margin {worst_margin:.4f} uA at {worst}")
    for row in summary:
        print(f"least {row[0]}: {row[2]} V at {row[4]} {row[5]}")
    for entry in planned:
        print(f"{entry.corner} {state_label(entry.state)}: {entry.label} {entry.value:.4f} V")
    print(f"model over simulated bandwidth: {lowest[3]:.4f} to {highest[3]:.4f}")
    print(f"hand over bench gm: {low_ratio[2]:.4f} ({low_ratio[0]} {low_ratio[1]}) to {high_ratio[2]:.4f} "
          f"({high_ratio[0]} {high_ratio[1]}); least tuning ratio {tuning_least:.4g} at {tuning_worst}")
    return misses


if __name__ == "__main__":
    # Run the copy that study.offset imports, not this __main__ one, so that both raise one StudyError.
    from study.zc_cdta import main as study_main
    sys.exit(study_main())
