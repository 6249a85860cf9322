"""Offset budget of Z: each matched group's share of the DC current out of Z, by hand and by mismatch samples."""

import math
import re
import statistics
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy

from hiblip_flow.sim import MODELS, header, run, with_header
from study import zc_cdta as amp
from study.input_cell import rst_table

RUNS = amp.RUNS / "offset"
SEEDS = range(1, 41)
SAMPLE_CORNER = "tt"
HAND_STATE = "zero"
EVERY = "all"

# A device line with this mult keeps its threshold practically still. The kit reads mult only
# in the mismatch term, sigma / sqrt(l w mult), and never passes it to the device.
STILL = 1e12

# the biquad's larger gm, and the swing of Z that keeps the pair linear
BIQUAD_GM_US = 4.4
LINEAR_RANGE_MV = 20.0

KIT = MODELS.parent
FET_MODELS = KIT / "continuous/models_fet.spice"
GLOBAL_MODELS = KIT / "continuous/models_global.spice"
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"


class Side(NamedTuple):
    prefix: str
    name: str

    @property
    def label(self):
        return self.prefix + self.name


class Group(NamedTuple):
    key: str
    label: str
    sides: tuple
    carrier: Side
    route: tuple
    nodes: tuple


# matched groups of Z
# A group's two sides differ in threshold. The carrier is the side whose current and gm/ID turn
# that difference into current: the copy of a mirror, or the N side where both sides are sources
# on one bias. The route lists the mirrors, as (diode, copy), that carry it on to Z. The pole is
# that of the group's diode node, or for I1 and the Y sinks of the node they drive, on each path.
FOLD_FEED, FOLD, Z_SOURCE, Z_SINK = Side("", "xmfn"), Side("", "xmf"), Side("", "xmzp"), Side("", "xmzn")
M3_P, M3_N = Side("xcp.", "xm3"), Side("xcn.", "xm3")
GROUPS = (
    Group("m3_fold", "M3 of P into the fold", (M3_P, FOLD_FEED), FOLD_FEED, ((FOLD, Z_SOURCE),), (("p", "y"),)),
    Group("m3_sink", "M3 of N into the Z sink", (M3_N, Z_SINK), Z_SINK, (), (("n", "y"),)),
    Group("fold", "fold diode into the Z source", (FOLD, Z_SOURCE), Z_SOURCE, (), (("p", "f"),)),
    Group("i1", "I1 of P against N", (Side("xcp.", "xmi1"), Side("xcn.", "xmi1")), Side("xcn.", "xmi1"),
          ((M3_N, Z_SINK),), (("p", "x"), ("n", "x"))),
    Group("y_sink", "Y sinks", (Side("xcp.", "xmsy"), Side("xcn.", "xmsy")), Side("xcn.", "xmsy"),
          ((M3_N, Z_SINK),), (("p", "y"), ("n", "y"))),
)
NODE_LABELS = {"x": "X", "y": "Y", "f": "F"}


# kit mismatch

class Threshold(NamedTuple):
    """sigma(Vth) of one device: constant * size(w, l) / sqrt(w l), with w and l in um."""
    constant: float
    factor: tuple = ()

    def sigma(self, w, l):
        size = 1.0
        for scale, reference, offset, over in self.factor:
            size *= scale * reference / OVER[over](w, l) + offset
        return self.constant * size / math.sqrt(w * l)


OVER = {"l": lambda w, l: l, "w": lambda w, l: w, "(w*l)": lambda w, l: w * l}
FLOAT = r"([0-9.]+(?:e[-+]?\d+)?)"


def kit_block(text, start, end, what):
    match = re.search(rf"^{start}\s*$(.*?)^{end}", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise amp.StudyError(f"kit models: no {what}")
    return "\n".join(line for line in match.group(1).splitlines() if not line.lstrip().startswith("*"))


def kit_parameter(text, name, where):
    found = re.findall(rf"\b{re.escape(name)}\s*=\s*{FLOAT}", text, re.IGNORECASE)
    if len(found) != 1:
        raise amp.StudyError(f"kit models: {name} found {len(found)} times in {where}")
    return float(found[0])


def kit_threshold(model, fet_text, global_text, library_text, section="tt_mm"):
    """The threshold mismatch of one device model as the kit's continuous models define it."""
    corner = kit_block(library_text, rf"\.lib\s+{section}", rf"\.endl\s+{section}", f"section {section}")
    scale = kit_parameter(corner, "mismatch_factor", section) * kit_parameter(corner, "MC_MM_SWITCH", section)
    constant = kit_parameter(global_text, f"sw_mm_vth0_{model}", "the global models") * scale
    block = kit_block(fet_text, rf"\.subckt\s+{model}\s+d\s+g\s+s\s+b\s+mult=1", r"\.ends", f"subcircuit {model}")
    block = re.sub(r"\s*\n\+\s*", " ", block).replace(" ", "")
    term = re.escape(f"sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")
    delvto = re.search(r"delvto=\{(.*?)\}(?:\S+=|$)", block, re.IGNORECASE | re.MULTILINE)
    if not delvto:
        raise amp.StudyError(f"kit models: no delvto in {model}")
    delvto = delvto.group(1)

    # PMOS: the mismatch term is added to delvto alone, outside every bracket
    alone = re.search(rf"\+{term}$", delvto)
    if alone and delvto[:alone.start()].count("(") == delvto[:alone.start()].count(")"):
        return Threshold(constant)

    # NMOS: it enters swx_vth, which delvto scales by a size factor
    if not re.search(rf"swx_vth=\{{[^}}]*\+{term}\+", block):
        raise amp.StudyError(f"kit models: the mismatch term of {model} is not where it was expected")
    piece = rf"\({FLOAT}\*{FLOAT}/(l|w|\(w\*l\))\+{FLOAT}\)"
    if not re.fullmatch(rf"swx_vth(\*{piece})+", delvto):
        raise amp.StudyError(f"kit models: cannot read the size factor of {model} from {delvto!r}")
    factor = tuple((float(scale), float(reference), float(offset), over)
                   for scale, reference, over, offset in re.findall(piece, delvto))
    return Threshold(constant, factor)


def kit_thresholds():
    texts = []
    for path in (FET_MODELS, GLOBAL_MODELS, MODELS):
        if not path.is_file():
            raise amp.StudyError(f"kit models not found: {path}")
        texts.append(path.read_text())
    return {model: kit_threshold(model, *texts) for model in (NMOS, PMOS)}


# netlists with parameters

class Line(NamedTuple):
    instance: str
    nets: tuple
    model: str
    text: str


def read_cells_text(text, where="netlist"):
    """Every .subckt of a netlist as name -> (ports, [Line]), each line joined and kept whole."""
    return {name: (ports, [Line(*entry) for entry in lines])
            for name, (ports, lines) in amp.parse_subckts(text, where).items()}


def read_cells(paths):
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise amp.StudyError(f"netlist missing: {path} (run make schematics)")
        cells |= read_cells_text(path.read_text(), path)
    return cells


def instance_parameter(line, name):
    found = re.findall(rf"(?<=\s){name}=(\S+)", line.text, re.IGNORECASE)
    if len(found) != 1:
        raise amp.StudyError(f"{line.instance}: {name} given {len(found)} times")
    try:
        figure = float(found[0])
    except ValueError:
        raise amp.StudyError(f"{line.instance}: {name}={found[0]} is not a plain number in um") from None
    if not math.isfinite(figure) or figure <= 0:
        raise amp.StudyError(f"{line.instance}: {name}={found[0]} is not a size")
    return figure


class Geometry(NamedTuple):
    model: str
    w: float
    l: float


def geometry(cells, top=amp.TOP):
    """W and L in um of every device under top, by the name that amp.flatten gives it."""
    if top not in cells:
        raise amp.StudyError(f"no subcircuit {top}")
    found = {}

    def walk(cell, prefix):
        for line in cells[cell][1]:
            if line.model in cells:
                walk(line.model, f"{prefix}{line.instance}.")
            else:
                found[prefix + line.instance] = Geometry(line.model, instance_parameter(line, "w"),
                                                         instance_parameter(line, "l"))

    walk(top, "")
    return found


def parts(names, side):
    """Every device of a side: its units and the series parts below each, such as xmsy_3_s1."""
    pattern = re.compile(rf"^{re.escape(side.label)}(_\d+)?(_s\d+)?$")
    found = [name for name in names if pattern.match(name)]
    if not found:
        raise amp.StudyError(f"no device {side.label}")
    return found


def group_parts(names, group):
    return [name for side in group.sides for name in parts(names, side)]


def grouped_stack_parts(devices):
    """Names of every part of a unit with series parts on a side of GROUPS, sides absent from devices skipped."""
    names = {device.name for device in devices}
    found = set()
    for group in GROUPS:
        for side in group.sides:
            lower = re.compile(rf"^({re.escape(side.label)}(?:_\d+)?)_s\d+$")
            for name in names:
                match = lower.match(name)
                if match:
                    found |= {name, match.group(1)}
    return found


def with_mult(text, figure):
    text, count = re.subn(r"(?<=\s)mult=\S+", f"mult={figure:g}", text, flags=re.IGNORECASE)
    if count > 1:
        raise amp.StudyError(f"mult given {count} times: {text!r}")
    return text if count else f"{text} mult={figure:g}"


def scratch_netlist(cells, varying, top=amp.TOP):
    """The hierarchy under top with mult = STILL on every device not named in varying.

    Every instance of a subcircuit gets its own copy (input_cell__xcp and input_cell__xcn), so
    that a device of one input cell can vary while its twin in the other stays still."""
    if top not in cells:
        raise amp.StudyError(f"no subcircuit {top}")
    varying = set(varying)
    blocks = []

    def write(cell, prefix, name):
        ports, lines = cells[cell]
        body = []
        for line in lines:
            path = prefix + line.instance
            if line.model in cells:
                copy = f"{line.model}__{path.replace('.', '__')}"
                write(line.model, path + ".", copy)
                words = line.text.split(None, len(line.nets) + 2)
                words[len(line.nets) + 1] = copy
                body.append(" ".join(words))
            else:
                body.append(with_mult(line.text, 1 if path in varying else STILL))
                varying.discard(path)
        blocks.append("\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"]))

    write(top, "", top)
    if varying:
        raise amp.StudyError(f"not in the netlist: {', '.join(sorted(varying)[:5])}")
    return "* generated by python -m study.zc_cdta for the offset budget; do not edit\n" + "\n\n".join(blocks) + "\n"


# series stacks

def stacks(devices, side):
    """Each unit of a side as its chain of series parts, drain side first."""
    chains = []
    for unit in amp.group(devices, side.prefix, side.name):
        lower = re.compile(rf"^{re.escape(unit.name)}_s(\d+)$")
        below = sorted((int(match.group(1)), device) for device in devices if (match := lower.match(device.name)))
        if [index for index, _ in below] != list(range(1, len(below) + 1)):
            raise amp.StudyError(f"{unit.name}: series parts {[device.name for _, device in below]} are not s1, s2, ...")
        chain = [unit] + [device for _, device in below]
        for upper, part in zip(chain, chain[1:]):
            if part.net("d") != upper.net("s") or part.net("g") != upper.net("g"):
                raise amp.StudyError(f"{part.name} does not hang from {upper.name} on its gate")
        chains.append(chain)
    return chains


def chain_sensitivities(figures):
    """d I / d VG of each part of a series chain driven alone, drain side first, from (gm, gds, gmbs) of each.

    The drain of the top part and the source of the bottom part are held, the gate is common and every
    body sits on its rail. A threshold shift of one part acts as minus the same shift of its own gate, so
    these are also -d I / d Vth of each part, and they add up to the gm of the whole chain."""
    count = len(figures)
    for gm, gds, gmbs in figures:
        if not all(amp.finite_number(figure) for figure in (gm, gds, gmbs)) or not (gm > 0 and gds > 0 and gmbs >= 0):
            raise amp.StudyError(f"no series chain from gm, gds, gmbs = {gm!r}, {gds!r}, {gmbs!r}")

    # unknowns v1 .. v(n-1) of the inner nodes, then I
    # part k: I = gm (vg - v(k+1)) + gds (v(k) - v(k+1)) - gmbs v(k+1)
    matrix = numpy.zeros((count, count))
    for index, (gm, gds, gmbs) in enumerate(figures):
        if index > 0:
            matrix[index, index - 1] = gds
        if index < count - 1:
            matrix[index, index] = -(gm + gds + gmbs)
        matrix[index, -1] = -1.0
    drives = -numpy.diag([gm for gm, _, _ in figures])
    sensitivities = numpy.linalg.solve(matrix, drives)[-1]
    if not all(amp.finite_number(figure) and figure > 0 for figure in sensitivities):
        raise amp.StudyError(f"series chain of {figures!r} gives sensitivities {list(sensitivities)!r}")
    return [float(figure) for figure in sensitivities]


def unit_sensitivities(op, state, chain):
    """-d I / d Vth of each part of one unit: its gm for a single device, else from the chain."""
    if len(chain) == 1:
        return [amp.device_value(op, state, chain[0], "gm")]
    figures = [tuple(amp.device_value(op, state, device, parameter) for parameter in ("gm", "gds", "gmbs"))
               for device in chain]
    try:
        return chain_sensitivities(figures)
    except amp.StudyError as error:
        raise amp.StudyError(f"{chain[0].name}: {error}") from None


def side_shares(devices, side, op, state):
    """Each part's share of the threshold that a side's current sees, or None to share by area.

    Units of single devices share by area, since a row's units are drawn alike and share their bias.
    A side with series parts shares by each part's own sensitivity over the side's gm."""
    chains = stacks(devices, side)
    if all(len(chain) == 1 for chain in chains):
        return None
    sensitivities = {device.name: figure for chain in chains
                     for device, figure in zip(chain, unit_sensitivities(op, state, chain))}
    gm = sum(sensitivities.values())
    return {name: figure / gm for name, figure in sensitivities.items()}


# hand budget

def side_sigma(names, sizes, thresholds, shares=None):
    """sigma(Vth) of a side in V. The side's threshold is the mean over its parts, each drawing its own,
    weighted by shares (name -> share, adding up to 1) or else by area."""
    area = sum(sizes[name].w * sizes[name].l for name in names)
    variance = 0.0
    for name in names:
        size = sizes[name]
        if size.model not in thresholds:
            raise amp.StudyError(f"{name}: no mismatch figure for {size.model}")
        share = size.w * size.l / area if shares is None else shares[name]
        variance += (share * thresholds[size.model].sigma(size.w, size.l)) ** 2
    return math.sqrt(variance)


def contribution(current, gm_over_id, sigma_a, sigma_b, gain=1.0):
    """Current at Z, in the unit of current, from one group's threshold difference."""
    return current * gm_over_id * math.hypot(sigma_a, sigma_b) * gain


class Hand(NamedTuple):
    current_na: float
    gm_over_id: float
    gain: float
    sigmas_mv: tuple
    sigma_na: float


def hand(group, devices, sizes, thresholds, op, state=HAND_STATE):
    """The hand contribution of one group from the operating point, with its working."""
    units = amp.group(devices, group.carrier.prefix, group.carrier.name)
    current = amp.row_current(op, state, units) * 1e-6
    gm = sum(sum(unit_sensitivities(op, state, chain)) for chain in stacks(devices, group.carrier))
    if not current > 0 or not gm > 0:
        raise amp.StudyError(f"{group.key}: no gm/ID for ID {current!r} and gm {gm!r}")
    gain = 1.0
    for diode, copy in group.route:
        fed = amp.row_current(op, state, amp.group(devices, diode.prefix, diode.name))
        if not fed > 0:
            raise amp.StudyError(f"{group.key}: no current in {diode.label}")
        gain *= amp.row_current(op, state, amp.group(devices, copy.prefix, copy.name)) / fed
    names = list(sizes)
    sigmas = []
    for side in group.sides:
        shares = side_shares(devices, side, op, state)
        found = parts(names, side)
        if shares is not None and set(shares) != set(found):
            raise amp.StudyError(f"{side.label}: netlist readers disagree on its parts")
        sigmas.append(side_sigma(found, sizes, thresholds, shares))
    sigma = contribution(current, gm / current, *sigmas, gain)
    return Hand(current * 1e9, gm / current, gain, tuple(1e3 * figure for figure in sigmas), sigma * 1e9)


def root_sum_square(figures):
    figures = list(figures)
    if not figures or not all(amp.finite_number(figure) for figure in figures):
        raise amp.StudyError(f"no root sum of squares of {figures!r}")
    return math.sqrt(sum(figure ** 2 for figure in figures))


def largest(contributions):
    """The key of the largest of {key: sigma}, the first of equals."""
    return amp.greatest(contributions, lambda key: contributions[key])


# samples

def sample_deck(bench_text):
    """The zout bench's circuit with an op of its own: the DC current out of Z, inputs open."""
    lines = bench_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise amp.StudyError(f"zout bench: {len(starts)} .control lines")
    circuit = lines[1:starts[0]]
    return "\n".join(["ZC-CDTA DC current out of Z, inputs open, one mismatch sample"] + circuit + [
        ".control",
        "* no transient fallback, so a DC point that op cannot solve fails the run",
        "optran 1 1 1 0 0 0",
        "op",
        "let iz_na = 1e9 * i(vz)",
        'echo "iz_dc_na = $&iz_na"',
        ".endc",
        "",
        ".end",
    ]) + "\n"


def sample(task):
    """One mismatch sample: (key, seed, netlist paths, corner, deck) -> iz_dc_na."""
    key, seed, paths, corner, deck = task
    head = header(corner["process"] + "_mm", corner["vdd"], corner["temp"], paths) + f".option seed={seed}\n"
    figures = run(with_header(deck, head), RUNS / key / f"seed_{seed}", {"iz_dc_na"}, timeout=600)
    return amp.single(figures)["iz_dc_na"]


def spread(values, what):
    values = list(values)
    if len(values) < 2 or not all(amp.finite_number(figure) for figure in values):
        raise amp.StudyError(f"{what}: no sigma from {values!r}")
    sigma = statistics.stdev(values)
    if not sigma > 0:
        raise amp.StudyError(f"{what}: every sample reads {values[0]:g} nA, so mismatch did not vary")
    return sigma


def sample_all(cells, groups, corner, workers, seeds=SEEDS):
    """sigma of iz_dc_na in nA with only each group varying, and with every device varying."""
    deck = sample_deck((amp.BENCHES / "zout.sp").read_text())
    names = list(geometry(cells))
    folder = RUNS / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    paths = {EVERY: [str(path) for path in amp.netlist_paths()]}
    for group in groups:
        path = folder / f"{group.key}.spice"
        path.write_text(scratch_netlist(cells, group_parts(names, group)))
        paths[group.key] = [str(path)]
    tasks = [(key, seed, paths[key], corner, deck) for key in paths for seed in seeds]
    values = {key: [] for key in paths}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (key, _, _, _, _), figure in zip(tasks, pool.map(sample, tasks)):
            values[key].append(figure)
    return {key: spread(found, key) for key, found in values.items()}


# other figures of a group

def gate_area(names, sizes, group):
    return sum(sizes[name].w * sizes[name].l for name in group_parts(names, group))


def least_headroom(devices, op, group, corner):
    """The least VDS - VDSAT over both sides' units at every DC input of one corner."""
    found = [amp.saturation(devices, op, corner, state, amp.Entry(side.label, side.prefix, side.name))
             for side in group.sides for state in amp.STATES]
    return amp.least(found, lambda entry: entry.value)


def node_pole(devices, op, group, state=HAND_STATE):
    """The lowest pole among the group's nodes as (Hz, node label)."""
    found = []
    for path, node in group.nodes:
        _, nodes = amp.poles(devices, op, state, path)
        if node not in nodes:
            raise amp.StudyError(f"{group.key}: no node {node} on path {path}")
        found.append((nodes[node][2], f"{NODE_LABELS[node]} of {path.upper()}"))
    return amp.least(found, lambda item: item[0])


# biquad DC point

def x_currents(results, names):
    """The largest |ixp_dc_na| and |ixn_dc_na| over the corners, each as (nA, corner)."""
    worst = []
    for key in ("ixp_dc_na", "ixn_dc_na"):
        found = [(abs(amp.value(results[name, "gm"], key)), name) for name in names]
        worst.append(amp.greatest(found, lambda item: item[0]))
    return tuple(worst)


def biquad_point(sigma_z_na, ixp_na, ixn_na):
    """3 sigma of V2 - VCM in mV: the Z offset of two amplifiers and both X currents into 4.4 uS."""
    figures = (sigma_z_na, ixp_na, ixn_na)
    if not all(amp.finite_number(figure) for figure in figures):
        raise amp.StudyError(f"no biquad DC point from {figures!r}")
    return (3 * math.sqrt(2) * sigma_z_na + abs(ixp_na) + abs(ixn_na)) / BIQUAD_GM_US


def biquad_line(sigma_z_na, ixp_na, ixn_na):
    millivolts = biquad_point(sigma_z_na, ixp_na, ixn_na)
    verdict = "past" if millivolts > LINEAR_RANGE_MV else "within"
    return (f"biquad DC point: 3 sigma of V2 - VCM = {amp.number(millivolts)} mV (sigma_Z {amp.number(sigma_z_na)} "
            f"nA, worst X currents {amp.number(abs(ixp_na))} and {amp.number(abs(ixn_na))} nA), {verdict} the "
            f"{LINEAR_RANGE_MV:g} mV linear range")


# study

def operating_point(results, name):
    """The study's op at one corner, run here when the corner was not among those asked for."""
    if (name, "op") not in results:
        table = {corner["name"]: corner for corner in amp.corners()}
        if name not in table:
            raise amp.StudyError(f"no corner {name} in the limits file")
        results[name, "op"] = amp.simulate(("op", table[name]))
    return results[name, "op"]


def budget(out, table, devices, results, workers, caption):
    """Write zc_cdta_offset.rst and print one line a group, the total and the biquad's DC point."""
    started = time.perf_counter()
    sample_corner = next((corner for corner in amp.corners() if corner["name"] == SAMPLE_CORNER), None)
    if sample_corner is None:
        raise amp.StudyError(f"no corner {SAMPLE_CORNER} in the limits file")
    thresholds = kit_thresholds()
    cells = read_cells(amp.netlist_paths())
    sizes = geometry(cells)
    names = list(sizes)
    missing = sorted({device.name for device in devices} ^ set(names))
    if missing:
        raise amp.StudyError(f"netlist readers disagree on {', '.join(missing[:5])}")
    tt_op = operating_point(results, SAMPLE_CORNER)
    cold_op = operating_point(results, amp.HEADROOM_CORNER)

    hands = {group.key: hand(group, devices, sizes, thresholds, tt_op) for group in GROUPS}
    simulated = sample_all(cells, GROUPS, sample_corner, workers)
    total_hand = root_sum_square(figures.sigma_na for figures in hands.values())
    total = simulated[EVERY]
    groups_only = root_sum_square(simulated[group.key] for group in GROUPS)

    rows = []
    for group in GROUPS:
        figures = hands[group.key]
        share = 100 * (simulated[group.key] / total) ** 2
        frequency, node = node_pole(devices, cold_op, group)
        room = least_headroom(devices, cold_op, group, amp.HEADROOM_CORNER)
        sides = " / ".join(side.label for side in group.sides)
        rows.append([group.label, sides, amp.number(gate_area(names, sizes, group)), amp.number(figures.current_na),
                     amp.number(figures.gm_over_id), " / ".join(amp.number(sigma) for sigma in figures.sigmas_mv),
                     amp.number(figures.sigma_na), amp.number(simulated[group.key]), amp.number(share),
                     f"{amp.number(frequency / 1e6)} ({node})", amp.number(1e3 * room.value)])
        print(f"offset {group.label}: hand {figures.sigma_na:.4g} nA, simulated {simulated[group.key]:.4g} nA, "
              f"{share:.1f} % of the variance, {rows[-1][2]} um2, pole {frequency / 1e6:.4g} MHz at {node}, "
              f"least VDS - VDSAT {1e3 * room.value:.4g} mV at {amp.HEADROOM_CORNER}")
    area = sum(gate_area(names, sizes, group) for group in GROUPS)
    rows.append(["total", "every device", amp.number(area), "", "", "", amp.number(total_hand), amp.number(total),
                 amp.number(100 * (groups_only / total) ** 2), "", ""])
    by_hand = largest({group.label: hands[group.key].sigma_na for group in GROUPS})
    by_samples = largest({group.label: simulated[group.key] for group in GROUPS})
    print(f"offset total: hand {total_hand:.4g} nA, simulated {total:.4g} nA with every device varying "
          f"({groups_only:.4g} nA from the groups alone), largest {by_hand} by hand and {by_samples} in the samples")

    names_run = [corner["name"] for corner in table]
    (ixp, ixp_corner), (ixn, ixn_corner) = x_currents(results, names_run)
    line = biquad_line(total, ixp, ixn)
    print(line)

    note = (f"Made by {caption}. The hand sigma is I (gm/ID) sqrt(sigma_A^2 + sigma_B^2) at tt with no DC input, "
            "with I and gm/ID of the side whose current reaches Z (the copy of a mirror, the N side of I1 and of "
            "the Y sinks) and the ratio of any mirror on the way. sigma(Vth) is the kit's threshold mismatch, "
            "averaged by area over the units of a side. On a side of series parts, gm is that of the whole "
            "chain and each part weighs by its own sensitivity -dI/dVth, both solved from every part's gm, gds "
            "and gmbs. The simulated sigma is over "
            f"{len(SEEDS)} samples (seeds {SEEDS[0]} to {SEEDS[-1]}) at tt_mm of an op of the zout bench's circuit "
            "with only that group varying. Only the group varies because a scratch copy of the netlist under "
            f"build/ sets mult = 10^{math.log10(STILL):.0f} on every other device. The kit reads mult only in "
            "its mismatch term, so the circuit is unchanged and the other thresholds stay still. The total row "
            "sets the root sum of squares of the hand column beside the same seeds with every device varying "
            "(the Monte Carlo sigma of zout.iz_dc_na), and its share is that of the groups together, "
            f"{amp.number(groups_only)} nA. The gate area counts every unit and series part of both sides. The pole "
            f"is gm / (2 pi C) at {amp.HEADROOM_CORNER} with no DC input, of the diode node of a mirror and of the "
            "node that I1 (X) or the Y sinks (Y) drive, the lower of the two paths. The headroom is the least "
            f"VDS - VDSAT over both sides and every DC input at {amp.HEADROOM_CORNER}.")
    millivolts = biquad_point(total, ixp, ixn)
    prediction = (f"The biquad's DC point follows as 3 sigma of V2 - VCM = (3 sqrt(2) sigma_Z + IXP + IXN) / "
                  f"{BIQUAD_GM_US:g} uS, the Z offset of two amplifiers and the magnitudes of both X currents into "
                  "the biquad's gm. "
                  f"With sigma_Z = {amp.number(total)} nA from the samples above and the worst X currents of the gm "
                  f"bench over the corners run, {amp.number(ixp)} nA ({ixp_corner}, ixp_dc_na) and "
                  f"{amp.number(ixn)} nA ({ixn_corner}, ixn_dc_na), it is {amp.number(millivolts)} mV, "
                  f"{'past' if millivolts > LINEAR_RANGE_MV else 'within'} the {LINEAR_RANGE_MV:g} mV linear range.")
    (Path(out) / "zc_cdta_offset.rst").write_text(amp.rst_file(rst_table(
        "Offset at Z by matched group, sigma in nA",
        ["group", "sides", "gate area (um2)", "I (nA)", "gm/ID (1/V)", "sigma(Vth) A / B (mV)", "hand (nA)",
         "simulated (nA)", "share of variance (%)", f"pole at {amp.HEADROOM_CORNER} (MHz)",
         f"least VDS - VDSAT at {amp.HEADROOM_CORNER} (mV)"], rows, note + "\n\n" + prediction)))
    seconds = time.perf_counter() - started
    print(f"offset budget: {len(SEEDS) * (len(GROUPS) + 1)} samples, wall time {seconds:.0f} s")
    return seconds
