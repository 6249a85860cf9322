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

from hiblip.sim import SimulationError, header, run, with_header
from study import input_cell
from study.input_cell import rst_table

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build/netlists"
LIMITS = ROOT / "signoff/zc_cdta.limits.toml"
BENCHES = ROOT / "benches"
RUNS = ROOT / "build/study_amp"
TOP = "zc_cdta"
CELLS = ("input_bias", "input_cell", "zc_cdta")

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

# limits of the study
# The transconductor of the next step is counted at 2 uA (about 4 IB at IB = 0.5 uA) with its
# IB input, which the VDD row already holds because the bench feeds IB from VDD.
TRANSCONDUCTOR_UA = 2.0
IB_UA = 0.5
MARGIN_NEED_UA = 0.5
FOLD_GATE_NEED_V = 0.3
FOLD_GATE_CORNER = "ss_cold_low"
COPY_POLE_HZ = 5e6
BANDWIDTH_TARGET_MHZ = 3.0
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

# model grid, 200 points a decade from 1 kHz to 100 MHz
GRID = numpy.logspace(3, 8, 1001)

WORKER_CAP = 4


class StudyError(RuntimeError):
    """A run, figure or input that the study needs and does not have."""


class Device(NamedTuple):
    name: str
    model: str
    nets: tuple

    def net(self, terminal):
        return self.nets[TERMINALS.index(terminal)]


# netlists

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlists(paths):
    """Every .subckt in the files as name -> (ports, [(instance, nets, model)])."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StudyError(f"netlist missing: {path} (run make schematics)")
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = ([word.lower() for word in words[2:]], [])
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                words = [word.lower() for word in words]
                first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
                if first_parameter < 3:
                    raise StudyError(f"{path}: cannot read instance line {line!r}")
                subckts[current][1].append((head, words[1:first_parameter - 1], words[first_parameter - 1]))
            elif current is not None:
                raise StudyError(f"{path}: unexpected line in {current}: {line!r}")
    return subckts


def flatten(subckts, top=TOP):
    """Every MOS device under top, with nets named as ngspice names them below the instance."""
    if top not in subckts:
        raise StudyError(f"no subcircuit {top}")
    devices = []

    def walk(cell, prefix, mapping):
        for instance, nets, model in subckts[cell][1]:
            local = tuple(mapping.get(net, prefix + net) for net in nets)
            if model in subckts:
                ports = subckts[model][0]
                if len(ports) != len(local):
                    raise StudyError(f"{prefix}{instance}: {len(local)} nets for {len(ports)} ports of {model}")
                walk(model, f"{prefix}{instance}.", dict(zip(ports, local)))
            elif model.startswith("sky130_fd_pr__") and len(local) == 4:
                devices.append(Device(prefix + instance, model, local))
            else:
                raise StudyError(f"{prefix}{instance}: unknown model {model} or {len(local)} terminals")

    ports = subckts[top][0]
    walk(top, "", {port: port for port in ports})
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


def op_deck(devices):
    """Operating points at every DC input of STATES, one op each, every figure echoed by name."""
    nets = model_nets(devices)
    lines = [
        "ZC-CDTA amplifier study, operating points at every DC input",
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 0.5u",
        "IB vdd ib 0.5u",
        "VCM vcm 0 {vdd/2}",
        "VZ z vcm 0",
        "VZC zc vcm 0",
        "VX xbias 0 {vdd-0.2}",
        "VXP xp xbias 0",
        "VXN xn xbias 0",
        "IINP 0 p dc 0",
        "IINN 0 n dc 0",
        "XDUT vdd 0 p n z zc xp xn iref ib vcm zc_cdta",
        "",
        ".control",
        "* no transient fallback, so a DC point that op cannot solve fails the run",
        "optran 1 1 1 0 0 0",
    ]
    for state, (current_p, current_n) in STATES.items():
        lines += [f"alter iinp dc = {current_p:g}", f"alter iinn dc = {current_n:g}", "op",
                  f'echo "{state}.idd = $&i(vdd)"', f'echo "{state}.iz = $&i(vz)"', f'echo "{state}.izc = $&i(vzc)"',
                  f'echo "{state}.v.vdd = $&v(vdd)"', f'echo "{state}.v.p = $&v(p)"', f'echo "{state}.v.n = $&v(n)"',
                  f'echo "{state}.v.f = $&v(xdut.f)"']
        for device in devices:
            parameters = DC_PARAMETERS + (AC_PARAMETERS if touches(device, nets) else ())
            lines += [f'echo "{state}.{device.name}.{parameter} = $&{vector(device, parameter)}"'
                      for parameter in parameters]
        lines.append("destroy all")
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def op_names(devices):
    nets = model_nets(devices)
    names = set()
    for state in STATES:
        names |= {f"{state}.{name}" for name in ("idd", "iz", "izc", "v.vdd", "v.p", "v.n", "v.f")}
        for device in devices:
            parameters = DC_PARAMETERS + (AC_PARAMETERS if touches(device, nets) else ())
            names |= {f"{state}.{device.name}.{parameter}" for parameter in parameters}
    return names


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
    """One run: ('op' or 'gain', corner) -> figures."""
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
    raise StudyError(f"unknown run kind {kind}")


GAIN_NAMES = ("bandwidth_hz", "bw_p_mhz", "bw_n_mhz", "gain_p", "gain_n")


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
    """Supply margin in uA with the transconductor counted, its IB input once."""
    return limit_ua - (supply_ua + TRANSCONDUCTOR_UA - IB_UA)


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


def headroom(devices, op, corner, state):
    """Every headroom entry of one corner and DC input: VDD - VX of both cells, the least
    VDS - VDSAT of each stacked row, and the fold gate VDD - VSG(fold)."""
    name = corner["name"]
    supply = value(op, f"{state}.v.vdd")
    rows = [Headroom(name, state, f"{path.upper()} VDD - VX", supply - value(op, f"{state}.v.{path}"),
                     headroom_need(corner["temp"])) for path in ("p", "n")]
    for entry in stacked_entries():
        units = group(devices, entry.prefix, entry.name)
        worst = least(units, lambda device: device_value(op, state, device, "vds") -
                      device_value(op, state, device, "vdsat"))
        slack = device_value(op, state, worst, "vds") - device_value(op, state, worst, "vdsat")
        rows.append(Headroom(name, state, f"{entry.label} VDS - VDSAT", slack, 0.0))
    fold_gate = value(op, f"{state}.v.f")
    rows.append(Headroom(name, state, "VDD - VSG(fold)", fold_gate,
                         FOLD_GATE_NEED_V if name == FOLD_GATE_CORNER else math.nan))
    return rows


def short(entries):
    """Headroom entries under their need; an entry without a need is not judged."""
    return [entry for entry in entries if not math.isnan(entry.need) and entry.value < entry.need]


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
             ("out of ZC", 1e6 * value(op, f"{state}.izc")),
             ("VDD", -1e6 * value(op, f"{state}.idd"))]
    return rows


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


def supply_limit(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == "supply_current"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise StudyError(f"{path}: no supply_current row with a max")
    return float(rows[0]["max"])


def run_all(selected, workers):
    jobs = [(kind, corner) for corner in selected for kind in ("op", "gain")]
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (kind, corner), result in zip(jobs, pool.map(simulate, jobs)):
            results[corner["name"], kind] = result
    return results


BENCH_NAMES = {
    "zin": ("rin_p_kohm", "re_p_min_ohm", "rin_n_kohm", "re_n_min_ohm"),
    "gain": ("gain_p", "gain_n", "bw_p_mhz", "bw_n_mhz", "peak_p_db", "peak_n_db"),
    "zout": ("rout_z_mohm", "iz_dc_na"),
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
        results = run_all(table, workers)
        tt = next((corner for corner in table if corner["name"] == "tt"), None)
        timed = timed_benches(tt) if tt else []
        devices = flatten(read_netlists(netlist_paths()))
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        misses = write_tables(out, table, devices, results, timed, caption, supply_limit())
    except (SimulationError, StudyError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 2

    for miss in misses:
        print(f"miss: {miss}")
    print(f"amplifier study: {len(misses)} misses, wall time {time.perf_counter() - started:.0f} s")
    return 1 if misses else 0


def write_tables(out, table, devices, results, timed, caption, limit_ua):
    misses = []
    names = [corner["name"] for corner in table]
    note = f"Made by {caption}."

    # currents and budget
    currents = {name: branch_currents(devices, results[name, "op"]) for name in names}
    labels = [label for label, _ in currents[names[0]]]
    rows = [[label] + [number(dict(currents[name])[label]) for name in names] for label in labels]
    supply = {name: dict(currents[name])["VDD"] for name in names}
    budget = [[name, number(supply[name]), number(TRANSCONDUCTOR_UA - IB_UA),
               number(supply[name] + TRANSCONDUCTOR_UA - IB_UA),
               number(limit_ua), number(margin(supply[name], limit_ua))] for name in names]
    worst, worst_margin, missed = judge_budget(supply, limit_ua)
    misses += missed
    (out / "zc_cdta_currents.rst").write_text(rst_file(
        rst_table("Branch currents in uA with P and N open", ["branch"] + names, rows,
                  note + " IREF and IB are 0.5 uA each from VDD, and Z and ZC are held at VCM = VDD / 2. "
                  "The VDD row includes both sources."),
        rst_table("Supply budget in uA", ["corner", "VDD", "transconductor", "total", "limit", "margin"], budget,
                  note + " The transconductor is counted at 2 uA with its IB input, of which the VDD column "
                  "already holds the 0.5 uA of IB, so 1.5 uA is added." + f" The least margin is {number(worst_margin)} uA at {worst}, "
                  f"against the {number(MARGIN_NEED_UA)} uA asked.")))

    # headroom
    entries = []
    for corner in table:
        for state in STATES:
            entries += headroom(devices, results[corner["name"], "op"], corner, state)
    misses += [f"headroom {entry.label} {entry.value:.4g} V at {entry.corner}, {state_label(entry.state)}, "
               f"under {entry.need:.4g} V" for entry in short(entries)]
    entry_labels = list(dict.fromkeys(entry.label for entry in entries))
    summary = []
    for label in entry_labels:
        judged = [entry for entry in entries if entry.label == label and not math.isnan(entry.need)]
        if not judged:
            continue
        lowest = least(judged, lambda entry: entry.margin)
        summary.append([label, number(lowest.need), number(lowest.value), number(lowest.margin), lowest.corner,
                        state_label(lowest.state)])
    grid = []
    for corner in table:
        for state in STATES:
            here = [entry for entry in entries if entry.corner == corner["name"] and entry.state == state]
            grid.append([corner["name"], state] + [number(1e3 * entry.value) for entry in here])
    (out / "zc_cdta_headroom.rst").write_text(rst_file(
        rst_table("Least headroom of every stacked branch", ["entry", "need (V)", "least (V)", "margin (V)", "corner",
                                                             "DC input"], summary,
                  note + " VDS - VDSAT is the least over the units of a row, with VDSAT from ngspice's "
                  "@m[vdsat] and both as ngspice reports them for the device type. The I1 source needs "
                  "4 kT/q + 30 mV, and VDD - VSG(fold) is judged at ss_cold_low only."),
        rst_table("Headroom in mV at every corner and DC input", ["corner", "DC input"] + entry_labels, grid,
                  note + " The DC input names the driven input and its sign (p_minus is -0.35 uA into P).")))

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
    print(f"model over simulated bandwidth: {lowest[3]:.4f} to {highest[3]:.4f}")
    return misses


if __name__ == "__main__":
    sys.exit(main())
