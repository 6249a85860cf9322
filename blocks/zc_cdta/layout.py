"""Layouts of the amplifier's cells from their schematic netlists: python blocks/zc_cdta/layout.py CELL NETLIST OUTDIR"""

import json
import re
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

import klayout.db as kdb

from hiblip import netlist, tech
from hiblip.assembly import PITCH, AssemblyError, Block

UNIT = re.compile(r"^x(?P<base>[a-z0-9]+?)(?:_(?P<unit>\d+))?(?:_s(?P<part>\d+))?$")


class LayoutError(Exception):
    """A netlist that the layout cannot be built from."""


class Unit(NamedTuple):
    drain: str
    gate: str
    source: str
    body: str


class Group(NamedTuple):
    name: str
    device: str
    w: float  # per finger
    l: float  # per series part
    fingers: int
    parts: int
    units: list


# reading the schematic

def read_groups(path, cell):
    """Every device row of the cell's netlist, such as xm3_0 to xm3_10 with their parts xm3_0_s1,
    as one group of units, each unit read as drain, gate, source and body of its series chain."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"netlist missing: {path} (run make schematics)")
    subckts = netlist.parse_subckts(path.read_text(), path, LayoutError)
    if cell not in subckts:
        raise LayoutError(f"{path}: no subcircuit {cell}")
    found = defaultdict(lambda: defaultdict(dict))
    sizes = {}
    for instance, nets, model, line in subckts[cell][1]:
        match = UNIT.match(instance)
        if not match or len(nets) != 4 or not model.startswith("sky130_fd_pr__"):
            raise LayoutError(f"{path}: cannot read instance {instance}")
        values = netlist.parameters(line)
        size = tuple(values.get(key) for key in ("w", "l", "nf"))
        if not all(isinstance(value, float) and value > 0 for value in size):
            raise LayoutError(f"{path}: {instance} has no plain W, L and nf")
        base = match["base"]
        sizes.setdefault(base, (model, size))
        if sizes[base] != (model, size):
            raise LayoutError(f"{path}: {instance} differs in model or size from the rest of {base}")
        found[base][int(match["unit"] or 0)][int(match["part"] or 0)] = nets

    groups = {}
    for base, units in found.items():
        model, (w, l, nf) = sizes[base]
        counts = {len(parts) for parts in units.values()}
        if len(counts) != 1:
            raise LayoutError(f"{path}: the units of {base} have different numbers of series parts")
        parts = counts.pop()
        read = []
        for index in sorted(units):
            if sorted(units[index]) != list(range(parts)):
                raise LayoutError(f"{path}: {base} unit {index} lacks a series part")
            chain = [units[index][part] for part in range(parts)]
            if len({nets[1] for nets in chain}) != 1 or len({nets[3] for nets in chain}) != 1:
                raise LayoutError(f"{path}: the parts of {base} unit {index} differ in gate or body")
            for upper, lower in zip(chain, chain[1:]):
                if upper[2] != lower[0]:
                    raise LayoutError(f"{path}: the parts of {base} unit {index} are not in series")
            read.append(Unit(chain[0][0], chain[0][1], chain[-1][2], chain[0][3]))
        if sorted(units) != list(range(len(units))):
            raise LayoutError(f"{path}: the units of {base} are not numbered from 0")
        groups[base] = Group(base, model.split("__")[-1], round(w / nf, 6), l, int(nf), parts, read)
    return groups


def one(group, field):
    values = {getattr(unit, field) for unit in group.units}
    if len(values) != 1:
        raise LayoutError(f"{group.name}: its units differ in {field}")
    return values.pop()


# groups

def build(groups, steps):
    """Each group of the cell with its generator, and the net of each port, in placement order
    from the top of the cell down."""
    from hiblip.copies import copies
    from hiblip.device import device
    from hiblip.mirror import mirror
    from hiblip.pair import diff_pair

    built = []
    used = [name for _, names, _ in steps for name in names]
    if sorted(used) != sorted(groups):
        missing = sorted(set(groups) - set(used))
        unknown = sorted(set(used) - set(groups))
        raise LayoutError("the placement table " + "; ".join(
            part for part in (f"leaves out {', '.join(missing)}" * bool(missing),
                              f"names {', '.join(unknown)}, which the netlist lacks" * bool(unknown)) if part))

    def single(name, body="B"):
        group = groups[name]
        if len(group.units) != 1 and group.fingers != 1:
            raise LayoutError(f"{name}: units of more than one finger each")
        fingers = group.fingers * len(group.units)
        unit = group.units[0]
        for field in ("drain", "gate", "source", "body"):
            one(group, field)
        cell = device(group.device, group.w, group.l, fingers, body=body, series=group.parts)
        nets = {"D": unit.drain, "G": unit.gate, "S": unit.source}
        if body == "B":
            nets["B"] = unit.body
        elif unit.body != unit.source:
            raise LayoutError(f"{name}: its body is tied to its source in the layout but not in the schematic")
        built.append((name, cell, nets))

    def matched(names, pattern):
        members = [groups[name] for name in names]
        first = members[0]
        for name, other in zip(names[1:], members[1:]):
            if (first.device, first.w, first.l, first.fingers, first.parts) != \
                    (other.device, other.w, other.l, other.fingers, other.parts):
                raise LayoutError(f"{names[0]} and {name} differ in device or size, so they cannot share one group")
            for field in ("gate", "source", "body"):
                if one(first, field) != one(other, field):
                    raise LayoutError(f"{names[0]} and {name} differ in {field}, so they are no mirror")
        if one(first, "source") != one(first, "body"):
            raise LayoutError(f"{names[0]}: a mirror's source is its ring, so it must be the body too")
        cell = mirror(first.device, [len(member.units) for member in members], first.w, first.l,
                      fingers=first.fingers, pattern=pattern, series=first.parts)
        nets = {f"D{index}": one(member, "drain") for index, member in enumerate(members)}
        nets.update({"G": one(first, "gate"), "S": one(first, "source")})
        if "B" in cell.ports:
            # a ringed PMOS mirror keeps its well as a port of its own
            nets["B"] = one(first, "body")
        built.append(("_".join(names), cell, nets))

    def pair(names, pattern):
        first, second = (groups[name] for name in names)
        if (first.device, first.w, first.l, first.fingers, first.parts, len(first.units)) != \
                (second.device, second.w, second.l, second.fingers, second.parts, len(second.units)):
            raise LayoutError(f"{names[0]} and {names[1]} differ in device or size, so they are no pair")
        if first.parts != 1:
            raise LayoutError(f"{names[0]}: a pair has no series parts")
        for field in ("source", "body"):
            if one(first, field) != one(second, field):
                raise LayoutError(f"{names[0]} and {names[1]} differ in {field}, so they are no pair")
        cell = diff_pair(first.device, first.w, first.l, fingers=first.fingers * len(first.units), pattern=pattern)
        nets = {"DA": one(first, "drain"), "DB": one(second, "drain"), "GA": one(first, "gate"),
                "GB": one(second, "gate"), "S": one(first, "source"), "B": one(first, "body")}
        built.append(("_".join(names), cell, nets))

    def cascodes(names):
        first, second = names
        one_group, other_group = groups[first], groups[second]
        if (one_group.device, one_group.w, one_group.l) != (other_group.device, other_group.w, other_group.l):
            raise LayoutError(f"{first} and {second} differ in device or size, so they cannot share one group")
        if one(one_group, "gate") != one(other_group, "gate") or one(one_group, "body") != one(other_group, "body"):
            raise LayoutError(f"{first} and {second} differ in gate or body, so they cannot share a row")
        cell = copies(one_group.device, one_group.w, one_group.l,
                      [len(one_group.units) * one_group.fingers, len(other_group.units) * other_group.fingers])
        nets = {"D0": one(one_group, "drain"), "S0": one(one_group, "source"),
                "D1": one(other_group, "drain"), "S1": one(other_group, "source"),
                "G": one(one_group, "gate"), "B": one(one_group, "body")}
        built.append(("_".join(names), cell, nets))

    def same_gates(key, cell, members):
        """Every gate drawn at the schematic's W per finger and L per part, because the models
        differ with W and L even where LVS merges the parallel gates back into one device."""
        drawn = {(values["w"], values["l"]) for line in cell.spice.splitlines() if line.startswith("X")
                 for values in [netlist.parameters(line)]}
        wanted = {(member.w, member.l) for member in members}
        if len(wanted) != 1 or {(round(w, 6), round(l, 6)) for w, l in drawn} != wanted:
            sizes = ", ".join(f"W = {w:g}, L = {l:g}" for w, l in sorted(drawn))
            raise LayoutError(f"{key}: {cell.name} draws gates of {sizes}, where the schematic has "
                              + ", ".join(f"W = {w:g}, L = {l:g}" for w, l in sorted(wanted)))

    for kind, names, options in steps:
        if kind == "single":
            single(names[0], **options)
        elif kind == "mirror":
            matched(names, **options)
        elif kind == "copies":
            cascodes(names)
        elif kind == "pair":
            pair(names, **options)
        else:
            raise LayoutError(f"unknown placement step {kind}")
        key, cell, _ = built[-1]
        same_gates(key, cell, [groups[name] for name in names])
    return built


class Plan(NamedTuple):
    ports: tuple
    steps: list  # (generator, group names, options), from the top of the cell down


# placement tables; a mirror's pattern has one string a row
PLANS = {
    "input_cell": Plan(("VDD", "VSS", "X", "Y", "VBP", "VBN", "VCN"), [
        ("single", ["mi1"], {}),
        ("single", ["m2"], {}),
        ("single", ["m1"], {"body": "S"}),
        ("single", ["msyc"], {}),
        ("copies", ["m3c", "m4c"], {}),
        ("mirror", ["m3", "m4"], {"pattern": "ABBA"}),
        ("mirror", ["msy", "mie"], {"pattern": "AAB/BAA/ABB/BAA"}),
    ]),
    "input_bias": Plan(("VDD", "VSS", "IREF", "VBP", "VCN", "VCP"), [
        ("mirror", ["mpr", "mpc"], {"pattern": "A/B"}),
        ("single", ["mpt"], {}),
        ("single", ["mpb"], {}),
        ("single", ["mct"], {}),
        ("single", ["mcb"], {}),
        ("mirror", ["mnr", "mnp", "mnc"], {"pattern": "ABAB"}),
    ]),
    "transconductor": Plan(("VDD", "VSS", "Z", "VCM", "IB", "VCN", "XP", "XN"), [
        ("single", ["mr"], {}),
        ("single", ["md5c"], {"body": "S"}),
        ("single", ["md6c"], {"body": "S"}),
        ("single", ["mk5c"], {"body": "S"}),
        ("single", ["mk6c"], {"body": "S"}),
        ("mirror", ["md5", "mk5", "mxp"], {"pattern": "A/C/B/C/A"}),
        ("mirror", ["md6", "mk6", "mxn"], {"pattern": "A/C/B/C/A"}),
        ("pair", ["m5", "m6"], {"pattern": "ABBA"}),
        ("mirror", ["mib", "mt"], {"pattern": "AAB/BBB/BAA"}),
        ("copies", ["mn5c", "msnc"], {}),
        ("copies", ["mn6c", "mspc"], {}),
        ("mirror", ["mn5", "msn"], {"pattern": "ABAB"}),
        ("mirror", ["mn6", "msp"], {"pattern": "ABAB"}),
        ("single", ["mrs"], {}),
    ]),
}

# gaps between groups, wide enough for n-wells of different nets (nwell.2a)
GAP = 2000
# exits just outside the groups, then one met2 track a net further out
EXIT = 700
FIRST_TRACK = 2000


def outer_ring(group):
    """The outermost ring of a placed group, in the block's coordinates."""
    rings = [group.trans * kdb.Box(*ring["outer"]) for ring in group.generated.rows["rings"]]
    if not rings:
        raise LayoutError(f"{group.key} has no ring")
    return min(rings, key=lambda box: box.left)


def assemble(groups, cell):
    plan = PLANS[cell]
    block = Block(cell)
    built = build(groups, plan.steps)

    # stack the groups, left edges aligned
    y = 0
    placed = []
    for key, cell, nets in built:
        height = cell.cell.bbox().height()
        y -= height
        placed.append((block.place(key, cell, 0, y / 1000), nets))
        y -= GAP

    # one track per net, in order of first use
    order = []
    for group, nets in placed:
        for net in nets.values():
            if net not in order:
                order.append(net)
    left = min(group.box.left for group, _ in placed)
    tracks = {net: left - FIRST_TRACK - index * PITCH for index, net in enumerate(order)}
    reach = defaultdict(list)

    for group, nets in placed:
        for port_name, net in nets.items():
            port = block.port(group.key, port_name)
            piece = port.shape.bbox()
            ring = outer_ring(group)
            if port.layer == "met1" and piece.left <= ring.left:
                # a ring: met1 from its outer edge at the height of its lower side
                block.touch(net, port)
                y = ring.bottom + 150
                y -= y % tech.GRID
                block.horizontal(net, y, ring.left, tracks[net])
            else:
                x, y = block.extend(net, port, "left", group.box.left - EXIT)
                block.horizontal(net, y, x, tracks[net])
            block.via(net, tracks[net], y)
            reach[net].append(y)

    for net, ys in reach.items():
        top = max(ys)
        if len(ys) > 1:
            block.vertical(net, tracks[net], min(ys), top)
        if net.upper() in plan.ports:
            block.label(net, "met2", tracks[net], top, net.upper())
    missing = [port for port in plan.ports if port.lower() not in reach]
    if missing:
        raise LayoutError(f"no group uses the port {', '.join(missing)}")
    return block, placed


def description(block, placed, cell):
    """The row description of the whole cell for the layout check: every group's rows, bottom
    group first as the check sorts rows, and every group's rings."""
    rows, rings = [], []
    for group, _ in sorted(placed, key=lambda entry: entry[0].box.bottom):
        rows += group.generated.rows["rows"]
        for ring in group.generated.rows["rings"]:
            moved = dict(ring)
            for key in ("inner", "outer"):
                if key in ring:
                    box = group.trans * kdb.Box(*ring[key])
                    moved[key] = [box.left, box.bottom, box.right, box.top]
            rings.append(moved)
    return {"cell": cell, "generator": "zc_cdta_layout", "rows": rows, "rings": rings}


def main(argv):
    if len(argv) != 3 or argv[0] not in PLANS:
        raise SystemExit(f"usage: python blocks/zc_cdta/layout.py CELL NETLIST OUTDIR, CELL one of {', '.join(PLANS)}")
    cell, source, outdir = argv
    try:
        block, placed = assemble(read_groups(source, cell), cell)
    except (LayoutError, AssemblyError) as error:
        raise SystemExit(f"{source}: {error}") from None
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    block.drawing.write(outdir / f"{cell}.gds")
    (outdir / f"{cell}.rows.json").write_text(json.dumps(description(block, placed, cell), indent=1) + "\n")
    for group, _ in placed:
        width, height = group.box.width() / 1000, group.box.height() / 1000
        print(f"{group.key}: {width:g} x {height:g} um, {width * height:.1f} um2")
    box = block.drawing.cell.bbox()
    print(f"{cell}: {box.width() / 1000:g} x {box.height() / 1000:g} um written to {outdir}")


if __name__ == "__main__":
    main(sys.argv[1:])
