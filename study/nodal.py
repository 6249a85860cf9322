"""Small-signal nodal models in sympy.

A Network holds conductances, capacitances, voltage-controlled current sources and single
entries of a capacitance matrix (the transcapacitances of a BSIM4 device) between named
nodes. Its nodal matrix is Y(s) = G + s C over every node that is not ground, with the
current that leaves each node into the elements as rows. A small network is solved by
sympy into a closed form; a whole netlist is solved at each frequency of a grid after the
operating point is put in, with the inner nodes of each device (behind its drain and
source resistances) folded into the device first, so that the matrix keeps one row a net.
Nothing is fitted: every value is the operating point's or a symbol.
"""

import math
from typing import NamedTuple

import numpy
import sympy

S = sympy.Symbol("s")
GROUND = "0"


class NodalError(ValueError):
    """A network or an operating point that cannot be solved as asked."""


class Entry(NamedTuple):
    kind: str  # "g" (conductance) or "c" (capacitance, times s)
    row: str
    column: str
    value: object
    group: str


def number(value, name):
    """value as a finite float, or an error that names it."""
    if isinstance(value, bool):
        raise NodalError(f"{name} is not a number: {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise NodalError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise NodalError(f"{name} is not finite: {value!r}")
    return result


class Network:
    """Nodes named by strings; grounds are at AC ground (the reference, supplies, bias sources)."""

    def __init__(self, grounds=(GROUND,)):
        self.grounds = set(grounds) | {GROUND}
        self.entries = []
        self.inner = {}  # inner node -> the group (device) it belongs to
        self.order = []

    def _node(self, node):
        if node not in self.grounds and node not in self.order:
            self.order.append(node)

    def entry(self, kind, row, column, value, group=""):
        """One entry of G or C: the current that leaves row is value * v(column) (times s for C)."""
        if kind not in ("g", "c"):
            raise NodalError(f"unknown entry kind {kind!r}")
        for node in (row, column):
            if node in self.inner and self.inner[node] != group:
                raise NodalError(f"{node} is inner to {self.inner[node]}, not to {group or 'the network'}")
            self._node(node)
        if row in self.grounds or column in self.grounds:
            return
        self.entries.append(Entry(kind, row, column, value, group))

    def two_terminal(self, kind, a, b, value, group=""):
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self.entry(kind, row, column, sign * value, group)

    def conductance(self, a, b, value, group=""):
        self.two_terminal("g", a, b, value, group)

    def resistance(self, a, b, value, group=""):
        self.two_terminal("g", a, b, 1 / value if isinstance(value, sympy.Basic) else 1 / number(value, "R"),
                          group)

    def capacitance(self, a, b, value, group=""):
        self.two_terminal("c", a, b, value, group)

    def vccs(self, out, back, plus, minus, value, group=""):
        """A current value * (v(plus) - v(minus)) that leaves node out and returns into node back."""
        for row, sign in ((out, 1), (back, -1)):
            self.entry("g", row, plus, sign * value, group)
            self.entry("g", row, minus, -sign * value, group)

    def inner_node(self, node, group):
        """Declare node as private to group, to be folded into it before a numeric solve."""
        if node in self.grounds or node in self.order:
            raise NodalError(f"{node} is already a node of the network")
        self.inner[node] = group

    # symbolic

    def nodes(self):
        return [node for node in self.order if node not in self.grounds]

    def matrix(self):
        """Y(s) = G + s C as a sympy Matrix over nodes(), every inner node included."""
        nodes = self.nodes()
        index = {node: number for number, node in enumerate(nodes)}
        matrix = sympy.zeros(len(nodes), len(nodes))
        for entry in self.entries:
            factor = S if entry.kind == "c" else 1
            matrix[index[entry.row], index[entry.column]] += factor * sympy.sympify(entry.value)
        return nodes, matrix

    def voltages(self, drives, values=None):
        """Node voltages (sympy) for currents driven into nodes, {node: current}, with values
        (a {symbol: value} map) put in before the solve where given."""
        nodes, matrix = self.matrix()
        if values:
            matrix = matrix.xreplace(values)
        unknown = [node for node in drives if node not in nodes]
        if unknown:
            raise NodalError(f"no node {', '.join(unknown)} to drive")
        excitation = sympy.Matrix([sympy.sympify(drives.get(node, 0)) for node in nodes])
        solution = solve(matrix, excitation)
        return {node: sympy.cancel(sympy.together(value)) for node, value in zip(nodes, solution)}

    def impedance(self, node, values=None):
        """Z(s) seen into node against ground, as a cancelled sympy expression."""
        return self.voltages({node: 1}, values)[node]

    def reduce(self, ports):
        """The admittance matrix among ports with every other node solved out (Kron reduction):
        entry (a, b) is the current that leaves port a per volt on port b, the other ports held at 0."""
        nodes, matrix = self.matrix()
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise NodalError(f"no port {', '.join(missing)} in the network")
        keep = [nodes.index(port) for port in ports]
        rest = [number for number in range(len(nodes)) if number not in keep]
        outer = matrix.extract(keep, keep)
        if not rest:
            return outer
        inner = matrix.extract(rest, rest)
        reduced = outer - matrix.extract(keep, rest) * solve(inner, matrix.extract(rest, keep))
        return reduced.applyfunc(lambda value: sympy.cancel(sympy.together(value)))

    # numeric

    def numeric(self, values=None):
        """G and C over the outer nodes and each group's inner block, with values put in."""
        values = values or {}
        outer = [node for node in self.nodes() if node not in self.inner]
        index = {node: number for number, node in enumerate(outer)}
        size = len(outer)
        conductance = numpy.zeros((size, size))
        capacitance = numpy.zeros((size, size))
        blocks = {}
        for entry in self.entries:
            value = entry.value
            if isinstance(value, sympy.Basic):
                value = value.xreplace(values)
                if isinstance(value, sympy.Basic) and value.free_symbols:
                    raise NodalError(f"no value for {', '.join(sorted(map(str, value.free_symbols)))}")
            value = number(value, f"entry {entry.row}, {entry.column} of {entry.group or 'the network'}")
            if entry.row in self.inner or entry.column in self.inner:
                blocks.setdefault(entry.group, []).append(entry._replace(value=value))
                continue
            target = conductance if entry.kind == "g" else capacitance
            target[index[entry.row], index[entry.column]] += value
        return NumericModel(outer, conductance, capacitance, [self._block(group, entries, index)
                                                              for group, entries in blocks.items()])

    def _block(self, group, entries, index):
        """One group's entries over its outer nodes and then its inner ones."""
        nodes = []
        for entry in entries:
            for node in (entry.row, entry.column):
                if node not in nodes:
                    nodes.append(node)
        outer = [node for node in nodes if node not in self.inner]
        inner = [node for node in nodes if node in self.inner]
        local = {node: number for number, node in enumerate(outer + inner)}
        size = len(local)
        conductance = numpy.zeros((size, size))
        capacitance = numpy.zeros((size, size))
        for entry in entries:
            target = conductance if entry.kind == "g" else capacitance
            target[local[entry.row], local[entry.column]] += entry.value
        return Block(group, [index[node] for node in outer], len(outer), conductance, capacitance)

    def impedance_at(self, node, frequencies, values=None):
        return self.numeric(values).impedance(node, frequencies)


def solve(matrix, right):
    """matrix^-1 right by sympy; a singular matrix is an error, also where a pivot is a symbol
    that cancels to zero."""
    if not matrix.free_symbols and matrix.det() == 0:
        raise NodalError("the nodal matrix is singular")
    try:
        solution = matrix.LUsolve(right)
    except (ValueError, ZeroDivisionError) as error:
        raise NodalError(f"the nodal matrix is singular ({error})") from None
    if any(value.has(sympy.zoo, sympy.nan, sympy.oo) for value in solution):
        raise NodalError("the nodal matrix is singular")
    return solution


class Block(NamedTuple):
    group: str
    outer: list  # indices of its outer nodes in the network's matrix
    count: int  # how many of its local nodes are outer; the rest are inner
    conductance: numpy.ndarray
    capacitance: numpy.ndarray


class NumericModel(NamedTuple):
    nodes: list
    conductance: numpy.ndarray
    capacitance: numpy.ndarray
    blocks: list

    def admittance(self, frequencies):
        """Y at each frequency (F x N x N), each block's inner nodes folded in by its Schur complement."""
        s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
        matrices = self.conductance[None, :, :] + s[:, None, None] * self.capacitance[None, :, :]
        for block in self.blocks:
            local = block.conductance[None, :, :] + s[:, None, None] * block.capacitance[None, :, :]
            count = block.count
            outer, inner = slice(0, count), slice(count, None)
            if local.shape[1] > count:
                folded = local[:, outer, outer] - local[:, outer, inner] @ numpy.linalg.solve(
                    local[:, inner, inner], local[:, inner, outer])
            else:
                folded = local
            rows = numpy.asarray(block.outer)
            matrices[:, rows[:, None], rows[None, :]] += folded
        return matrices

    def voltages(self, node, frequencies):
        """Every node voltage for 1 A into node, at each frequency (F x N)."""
        if node not in self.nodes:
            raise NodalError(f"no node {node} to drive")
        frequencies = numpy.asarray(frequencies, dtype=float)
        if frequencies.ndim != 1 or len(frequencies) == 0 or not numpy.all(frequencies >= 0):
            raise NodalError("frequencies must be a list of non-negative numbers")
        matrices = self.admittance(frequencies)
        excitation = numpy.zeros((len(frequencies), len(self.nodes), 1), dtype=complex)
        excitation[:, self.nodes.index(node), 0] = 1
        try:
            solution = numpy.linalg.solve(matrices, excitation)[:, :, 0]
        except numpy.linalg.LinAlgError:
            raise NodalError("the nodal matrix is singular") from None
        if not numpy.all(numpy.isfinite(solution)):
            raise NodalError("the nodal solution is not finite")
        return solution

    def impedance(self, node, frequencies):
        return self.voltages(node, frequencies)[:, self.nodes.index(node)]


# MOS devices

TERMINALS = "dgsb"
INTRINSIC = tuple(f"c{first}{second}" for first in TERMINALS for second in TERMINALS)
OVERLAP = (("cgso", "g", "s"), ("cgdo", "g", "d"), ("cgbo", "g", "b"), ("capbd", "b", "d"), ("capbs", "b", "s"))
CONDUCTANCES = ("gm", "gds", "gmbs", "gbd", "gbs")
# what ngspice reports of each device for its model, and the series resistances made of them
REPORTED = CONDUCTANCES + INTRINSIC + tuple(name for name, _, _ in OVERLAP) + ("nrd", "nrs", "vds")
PARAMETERS = CONDUCTANCES + INTRINSIC + tuple(name for name, _, _ in OVERLAP) + ("rd", "rs")


def device_parameters(reported, rsh, name="device"):
    """The parameters of one device's model from what ngspice reports and the sheet resistance
    of its model card: the drain and source resistances are rsh times nrd and nrs."""
    missing = [key for key in REPORTED if key not in reported]
    if missing:
        raise NodalError(f"{name}: operating point lacks {', '.join(missing)}")
    values = {key: number(reported[key], f"{name} {key}") for key in REPORTED}
    sheet = number(rsh, f"{name} rsh")
    for key in ("gm", "gds", "gbd", "gbs", "nrd", "nrs"):
        if values[key] < 0:
            raise NodalError(f"{name}: {key} is negative ({values[key]:g})")
    if sheet < 0:
        raise NodalError(f"{name}: rsh is negative ({sheet:g})")
    # BSIM4 swaps drain and source inside a device whose drain sits below its source, and then
    # reports gm and gds of the swapped device, which this stamp does not follow
    if values["vds"] < 0:
        raise NodalError(f"{name}: drain and source swapped (vds = {values['vds']:g}), not modelled")
    parameters = {key: values[key] for key in PARAMETERS if key in values}
    parameters["rd"] = sheet * values["nrd"]
    parameters["rs"] = sheet * values["nrs"]
    return parameters


def symbols(name):
    """One sympy symbol for each parameter of a device, for a symbolic model."""
    return {key: sympy.Symbol(f"{key}_{name}") for key in PARAMETERS}


def add_mosfet(network, name, nets, parameters, capacitances=True):
    """A BSIM4 device between nets (d, g, s, b): gm, gds and gmbs from its inner drain and source,
    the junction conductances, its charge matrix, overlap and junction capacitances, and
    the drain and source resistances from the outer nets to the inner ones. The body
    resistance network of the kit's models (50 ohm) is left out."""
    drain, gate, source, body = nets
    inner = {}
    for terminal, net, key in (("d", drain, "rd"), ("s", source, "rs")):
        resistance = parameters[key]
        if isinstance(resistance, sympy.Basic) or resistance > 0:
            node = f"{name}#{terminal}"
            network.inner_node(node, name)
            network.resistance(net, node, resistance, name)
            inner[terminal] = node
        else:
            inner[terminal] = net
    local = {"d": inner["d"], "g": gate, "s": inner["s"], "b": body}

    # drain current gm (vg - vs) + gds (vd - vs) + gmbs (vb - vs), leaving the drain
    for control, key in (("g", "gm"), ("d", "gds"), ("b", "gmbs")):
        network.vccs(local["d"], local["s"], local[control], local["s"], parameters[key], name)
    network.conductance(local["d"], local["b"], parameters["gbd"], name)
    network.conductance(local["s"], local["b"], parameters["gbs"], name)
    if not capacitances:
        return
    for first in TERMINALS:
        for second in TERMINALS:
            network.entry("c", local[first], local[second], parameters[f"c{first}{second}"], name)
    for key, first, second in OVERLAP:
        network.capacitance(local[first], local[second], parameters[key], name)
