"""Dummy and guard ring check of drawn cells: python -m hiblip.check GDS [GDS ...]"""

import json
import re
import sys
from pathlib import Path

import klayout.db as kdb

from hiblip import tech

ORDER = re.compile(r"[A-Zd]+")
RING_KINDS = ("ptap", "nwell")
KEYS = ("cell", "generator", "rows", "rings")

# licon joins diffusion terminals, poly and tap to li1; the capacitor arrays bus their top
# plates on met3
CONNECTIONS = [("sd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
               ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3")]
DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "nsdm",
         "psdm")


class CheckError(Exception):
    """An input that cannot be checked at all."""

    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")
        self.path = path


def read_description(path):
    if not path.is_file():
        raise CheckError(path, "row description not found")
    try:
        rows = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(path, f"row description is not valid JSON ({error})") from None
    if not isinstance(rows, dict):
        raise CheckError(path, "row description must be a JSON object")
    missing = [key for key in KEYS if key not in rows]
    if missing:
        raise CheckError(path, f"row description lacks {', '.join(missing)}")
    if not isinstance(rows["cell"], str) or not isinstance(rows["generator"], str):
        raise CheckError(path, "cell and generator must be strings")
    if not isinstance(rows["rows"], list) or not isinstance(rows["rings"], list):
        raise CheckError(path, "rows and rings must be lists")

    for index, row in enumerate(rows["rows"]):
        if not isinstance(row, dict) or "device" not in row or "order" not in row:
            raise CheckError(path, f"row {index} needs a device and an order")
        if row["device"] not in tech.DEVICES:
            raise CheckError(path, f"row {index}: device must be one of {', '.join(tech.DEVICES)}, "
                             f"got {row['device']!r}")
        if not isinstance(row["order"], str) or not ORDER.fullmatch(row["order"]):
            raise CheckError(path, f"row {index}: order must be letters A-Z and d, got {row['order']!r}")
        ends = row.get("ends", ["S", "S"])
        if not isinstance(ends, list) or len(ends) != 2 or not all(isinstance(end, str) and end for end in ends):
            raise CheckError(path, f"row {index}: ends must name the net of the left and the right dummy, got {ends!r}")
        devices = row.get("devices", {})
        if not isinstance(devices, dict) or not all(isinstance(name, str) and ORDER.fullmatch(name) and name != "d"
                                                    and isinstance(port, str) and port
                                                    for name, port in devices.items()):
            raise CheckError(path, f"row {index}: devices must map gate letters to drain ports, got {devices!r}")
    for index, ring in enumerate(rows["rings"]):
        if not isinstance(ring, dict) or ring.get("kind") not in RING_KINDS:
            raise CheckError(path, f"ring {index}: kind must be one of {', '.join(RING_KINDS)}")
    read_ties(path, rows)
    read_groups(path, rows)
    return rows


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def read_groups(path, rows):
    """A shared ring lists the groups it holds, and every row of a group names it."""
    named = set()
    for index, row in enumerate(rows["rows"]):
        if "group" in row:
            if not whole(row["group"]):
                raise CheckError(path, f"row {index}: group must be a whole number, got {row['group']!r}")
            named.add(row["group"])
    for index, ring in enumerate(rows["rings"]):
        if "groups" not in ring:
            continue
        groups = ring["groups"]
        if not isinstance(groups, list) or not groups or not all(whole(group) for group in groups):
            raise CheckError(path, f"ring {index}: groups must list group numbers, got {groups!r}")
        inner = ring.get("inner")
        if (not isinstance(inner, list) or len(inner) != 4
                or not all(isinstance(value, int) and not isinstance(value, bool) for value in inner)
                or inner[0] >= inner[2] or inner[1] >= inner[3]):
            raise CheckError(path, f"ring {index}: a shared ring needs its opening as inner = [x0, y0, x1, y1] "
                             f"in database units, got {inner!r}")
        empty = [group for group in groups if group not in named]
        if empty:
            raise CheckError(path, f"ring {index}: no row belongs to group {empty[0]}")


def read_layout(path, cell):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(path, f"cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) > 1:
        tops = [top for top in tops if top.name == cell]
    if len(tops) != 1:
        raise CheckError(path, f"expected one top cell, found {len(layout.top_cells())}")
    return layout, tops[0]


def flat_layers(layout, top):
    layers = {}
    for name in DRAWN:
        index = layout.find_layer(*tech.LAYERS[name])
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        layers[name] = region.merged()
    return layers


def inside_point(polygon):
    """A point inside the polygon: the vertex mean of one of its convex pieces."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return kdb.Point(round(sum(point.x for point in points) / len(points)),
                     round(sum(point.y for point in points) / len(points)))


class Nets:
    """Connectivity of diffusion terminals, poly and tap up to met3."""

    def __init__(self, top, dbu, layers):
        self.extractor = kdb.LayoutToNetlist(top.name, dbu)
        self.regions = dict(layers, sd=layers["diff"] - layers["poly"])
        names = {name for pair in CONNECTIONS for name in pair}
        for name in names:
            self.extractor.register(self.regions[name], name)
            self.extractor.connect(self.regions[name])
        for first, second in CONNECTIONS:
            self.extractor.connect(self.regions[first], self.regions[second])
        self.extractor.extract_netlist()

    def of(self, layer, polygon):
        net = self.extractor.probe_net(self.regions[layer], inside_point(polygon))
        return None if net is None else net.cluster_id


class Row:
    def __init__(self, island, gates, poly):
        self.island = island
        region = kdb.Region(island)
        self.gates = sorted(gates.inside(region).each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
        self.terminals = list((region - poly).merged().each())


def holes(region):
    """Every opening of the closed loops of a region, and the number of loops."""
    openings = kdb.Region()
    loops = 0
    for polygon in region.each():
        if polygon.holes():
            loops += 1
        for index in range(polygon.holes()):
            openings.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return openings.merged(), loops


class Cell:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise CheckError(self.path, "GDS not found")
        self.description = read_description(self.path.with_suffix(".rows.json"))
        layout, top = read_layout(self.path, self.description["cell"])
        self.name = top.name
        self.dbu = layout.dbu
        self.layers = flat_layers(layout, top)
        self.labels = read_labels(layout, top)
        self.findings = []

        layers = self.layers
        if self.description["rows"]:
            for name in ("diff", "poly"):
                if layers[name].is_empty():
                    raise CheckError(self.path, f"no {name} on {tech.LAYERS[name][0]}/{tech.LAYERS[name][1]}, "
                                     f"but the description lists MOS rows")
        self.gates = (layers["poly"] & layers["diff"]).merged()

        islands = [island for island in layers["diff"].each() if not self.gates.inside(kdb.Region(island)).is_empty()]
        islands.sort(key=lambda island: (island.bbox().bottom, island.bbox().left))
        self.rows = [Row(island, self.gates, layers["poly"]) for island in islands]
        self.nets = Nets(top, self.dbu, layers)
        self.net_labels = {}
        for text, metal, point in self.labels:
            net = self.nets.extractor.probe_net(self.nets.regions[metal], point)
            if net is not None:
                self.net_labels.setdefault(net.cluster_id, set()).add(text)

    def report(self, message):
        self.findings.append(f"{self.name}: {message}")

    def at(self, polygon):
        centre = polygon.bbox().center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f}) um"

    def run(self):
        self.cross_check()
        described = self.description["rows"]
        for index, row in enumerate(self.rows):
            ends = described[index].get("ends", ["S", "S"]) if len(described) == len(self.rows) else ["S", "S"]
            # in a row of dummies alone every gate is on the source net, which dummy_rows judges
            alone = len(described) == len(self.rows) and set(described[index]["order"]) == {"d"}
            for side, end in zip(("left", "right"), ends):
                problem = self.dummy_problem(row, side, end == "S" and not alone)
                if problem:
                    self.report(f"row {index}: missing dummy at the {side} end ({problem})")
        self.guard_rings()
        for rule in TIE_RULES:
            rule(self)
        self.dummy_rows()
        self.body_terminals()
        self.shared_rings()
        self.gate_order()
        return self.findings

    def cross_check(self):
        described = self.description["rows"]
        if self.description["cell"] != self.name:
            self.report(f"description mismatch: it is for cell {self.description['cell']}")
        if len(described) != len(self.rows):
            self.report(f"description mismatch: {counted(len(described), 'MOS row')} described, "
                        f"{len(self.rows)} in the layout")
            return
        for index, (entry, row) in enumerate(zip(described, self.rows)):
            if len(entry["order"]) != len(row.gates):
                self.report(f"row {index}: description mismatch: {counted(len(entry['order']), 'gate')} "
                            f"described, {len(row.gates)} in the layout")
            kinds = {self.kind(gate) for gate in row.gates}
            if kinds != {tech.DEVICES[entry["device"]]["type"]}:
                self.report(f"row {index}: description mismatch: {entry['device']} described")

    def dummy_problem(self, row, side, on_source=True):
        """Why the end gate of a row is no full dummy, or None if it is one.

        A dummy that the description puts on another net than the source (the drain of a device
        with an odd gate count at a row's end) must still have its gate, source and drain on
        one net, which leaves it shorted and inert."""
        if len(row.gates) < 2:
            return "the row has fewer than two gates"
        end, neighbour = (row.gates[0], row.gates[1]) if side == "left" else (row.gates[-1], row.gates[-2])
        box, other = end.bbox(), neighbour.bbox()
        if box.width() != other.width():
            return f"its L of {box.width() * self.dbu:g} um differs from the next gate"

        island = row.island.bbox()
        column = kdb.Region(row.island) & kdb.Region(kdb.Box(box.left, island.bottom, box.right, island.top))
        if not (column - kdb.Region(end)).is_empty():
            return "its poly does not cross the full diffusion"
        if box.height() != other.height():
            return f"its W of {box.height() * self.dbu:g} um differs from the next gate"

        poly = self.layers["poly"].interacting(kdb.Region(end))
        if self.gates.inside(poly).count() > 1:
            return "its poly also carries other gates"

        gate = kdb.Region(end)
        touching = [terminal for terminal in row.terminals if not kdb.Region(terminal).interacting(gate).is_empty()]
        centre = box.center().x
        left = [terminal for terminal in touching if terminal.bbox().center().x < centre]
        right = [terminal for terminal in touching if terminal.bbox().center().x > centre]
        if not left or not right:
            return "no diffusion terminal beyond it"

        net = self.nets.of("poly", end)
        terminals = {self.nets.of("sd", terminal) for terminal in left + right}
        if net is None or terminals != {net}:
            return "its gate, source and drain are not on one net"
        if not on_source:
            return None
        if net in {self.nets.of("poly", inner) for inner in row.gates[1:-1]}:
            return "it is tied to a gate net"
        counts = {}
        for terminal in row.terminals:
            terminal_net = self.nets.of("sd", terminal)
            counts[terminal_net] = counts.get(terminal_net, 0) + 1
        if counts[net] < max(counts.values()):
            return "it is not tied to the source net of the row"
        return None

    def kind(self, gate):
        region = kdb.Region(gate)
        n = (region - self.layers["nsdm"]).is_empty()
        p = (region - self.layers["psdm"]).is_empty()
        if n != p:
            return "n" if n else "p"
        return None

    def guard_rings(self):
        layers = self.layers
        taps = {
            "n": (layers["tap"] & layers["psdm"]) - layers["nwell"],
            "p": (layers["tap"] & layers["nsdm"]) & layers["nwell"],
        }
        openings = {}
        loops = {}
        for kind, tap in taps.items():
            openings[kind], loops[kind] = holes(tap.merged())

        for row in self.rows:
            for gate in row.gates:
                kind = self.kind(gate)
                region = kdb.Region(gate)
                if kind is None:
                    self.report(f"the gate at {self.at(gate)} is under neither nsdm nor psdm alone")
                    continue
                name = "NMOS" if kind == "n" else "PMOS"
                inside = (region - layers["nwell"]).is_empty()
                outside = (region & layers["nwell"]).is_empty()
                if kind == "n" and not outside:
                    self.report(f"the NMOS gate at {self.at(gate)} lies in n-well")
                if kind == "p" and not inside:
                    self.report(f"the PMOS gate at {self.at(gate)} is not inside n-well")
                if not (region - openings[kind]).is_empty():
                    ring = "p-tap" if kind == "n" else "n-tap"
                    self.report(f"missing guard ring: the {name} gate at {self.at(gate)} is not enclosed "
                                f"by a closed {ring} ring")

        for kind, tap in (("ptap", "n"), ("nwell", "p")):
            described = sum(1 for ring in self.description["rings"] if ring["kind"] == kind)
            if loops[tap] < described:
                self.report(f"missing guard ring: {counted(described, kind + ' ring')} described, "
                            f"{loops[tap]} closed in the layout")

    # rows of capacitor arrays

    def described_rows(self):
        described = self.description["rows"]
        return list(zip(described, self.rows)) if len(described) == len(self.rows) else []

    def dummy_rows(self):
        """Every inner gate of a row described as dummies alone has its gate, source and drain
        on one net, as its end gates must."""
        for index, (entry, row) in enumerate(self.described_rows()):
            if set(entry["order"]) != {"d"}:
                continue
            for gate in row.gates[1:-1]:
                region = kdb.Region(gate)
                terminals = [terminal for terminal in row.terminals
                             if not kdb.Region(terminal).interacting(region).is_empty()]
                nets = {self.nets.of("sd", terminal) for terminal in terminals}
                if len(terminals) < 2 or nets != {self.nets.of("poly", gate)}:
                    self.report(f"row {index}: the dummy gate at {self.at(gate)} is not shorted to its source "
                                f"and drain")

    def body_terminals(self):
        """In a row described with "terminals": "body" (the units of an NMOS capacitor), every
        diffusion terminal is on the net of the closed ring around the row, so no unit is left
        with its source or drain off the bottom plate."""
        for index, (entry, row) in enumerate(self.described_rows()):
            terminals = entry.get("terminals")
            if terminals is None:
                continue
            if terminals != "body":
                raise CheckError(self.path, f"row {index}: terminals must be \"body\" where given, got {terminals!r}")
            kind = tech.DEVICES[entry["device"]]["type"]
            layers = self.layers
            tap = ((layers["tap"] & layers["psdm"]) - layers["nwell"] if kind == "n"
                   else (layers["tap"] & layers["nsdm"]) & layers["nwell"])
            island = kdb.Region(row.island)
            rings = [loop for loop in tap.merged().each()
                     if loop.holes() and not island.inside(holes(kdb.Region(loop))[0]).is_empty()]
            if not rings:
                self.report(f"row {index}: no closed ring encloses the row, so its terminals have no body net")
                continue
            body = self.nets.of("tap", rings[0])
            for terminal in row.terminals:
                if self.nets.of("sd", terminal) != body:
                    self.report(f"row {index}: the terminal at {self.at(terminal)} is not on the body net of its ring")


    # Shared rings. The rules above pass a group that sits in a closed ring of its own type, so
    # they cannot tell a group in the shared ring from one beside it in a ring of its own, or
    # from a group of the other type in its own ring inside the shared one.
    def shared_rings(self):
        described = self.description["rows"]
        for number, ring in enumerate(self.description["rings"]):
            if "groups" not in ring:
                continue
            kind = "n" if ring["kind"] == "ptap" else "p"
            opening = self.opening(ring["inner"], kind)
            for group in ring["groups"]:
                members = [index for index, row in enumerate(described) if row.get("group") == group]
                others = sorted({described[index]["device"] for index in members} -
                                {device for device, info in tech.DEVICES.items() if info["type"] == kind})
                if others:
                    self.report(f"shared ring {number}: group {group} holds {', '.join(others)}, "
                                f"which a {ring['kind']} ring does not guard")
                    continue
                if len(described) != len(self.rows):
                    continue
                gates = kdb.Region()
                for index in members:
                    gates.insert(kdb.Region(self.rows[index].gates))
                outside = gates - opening
                if not outside.is_empty():
                    self.report(f"shared ring {number}: group {group} lies outside its opening "
                                f"(the gate at {self.at(next(outside.each()))})")

    def opening(self, inner, kind):
        """The opening of the innermost closed ring of the tap type that holds the described opening."""
        layers = self.layers
        if kind == "n":
            tap = (layers["tap"] & layers["psdm"]) - layers["nwell"]
        else:
            tap = (layers["tap"] & layers["nsdm"]) & layers["nwell"]
        described = kdb.Region(kdb.Box(*inner))
        found = kdb.Region()
        for polygon in tap.merged().each():
            for hole in range(polygon.holes()):
                region = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
                if (described - region).is_empty() and (found.is_empty() or region.area() < found.area()):
                    found = region
        return found

    # Gate order: each inner gate is read as the device whose drain its unit reaches. A unit's
    # middle terminals are the nets with one diffusion terminal and no label, which the walk
    # from a gate crosses until it meets a source or a drain on either side. In a row described
    # with "terminals": "body" (capacitor units, every terminal on the body) a gate is read by
    # the net of its own poly, the device's top plate, instead. A cell placed
    # mirrored or turned reads its rows reversed or in reverse order, which is no finding as
    # long as every row reads that way. A row of dummies only has no order to read; the dummy
    # rule judges it.

    def gate_order(self):
        described = self.description["rows"]
        if len(described) != len(self.rows):
            return
        nets = {id(terminal): self.nets.of("sd", terminal) for row in self.rows for terminal in row.terminals}
        counts = {}
        for net in nets.values():
            counts[net] = counts.get(net, 0) + 1
        middle = {net for net, count in counts.items() if count == 1 and net is not None and net not in self.net_labels}

        def reading(flip_x, flip_y):
            """Every row's reading and the order it is compared with under one orientation."""
            found = []
            for index, row in enumerate(self.rows):
                entry = described[len(described) - 1 - index if flip_y else index]
                order = entry["order"][::-1] if flip_x else entry["order"]
                if len(order) != len(row.gates) or len(order) < 3 or set(order) == {"d"}:
                    found.append(None)
                    continue
                found.append((self.read_order(row, order, entry.get("devices", {}), nets, middle,
                                              entry.get("terminals") == "body"), order))
            return found

        straight = reading(False, False)
        if all(item is None or item[0] == item[1][1:-1] for item in straight):
            return
        for flips in ((True, False), (False, True), (True, True)):
            if all(item is None or item[0] == item[1][1:-1] for item in reading(*flips)):
                return
        for index, item in enumerate(straight):
            if item is not None and item[0] != item[1][1:-1]:
                read, order = item
                self.report(f"row {index}: gate order differs from the description: the layout reads "
                            f"{order[0]}{read}{order[-1]}, described {order}")

    def read_order(self, row, order, devices, nets, middle, by_gate=False):
        """The letters of the inner gates of a row as the layout connects them. A drain (with
        by_gate, the gate's own net) that carries the label of a port of the description gives
        that port's letter; any other takes the letter of the first gate that reaches it, unless
        that letter is taken."""
        by_right = {terminal.bbox().right: terminal for terminal in row.terminals}
        by_left = {terminal.bbox().left: terminal for terminal in row.terminals}

        def reach(gate, step):
            """The first net beyond the middle terminals on one side of a gate."""
            while 0 <= gate < len(row.gates):
                box = row.gates[gate].bbox()
                terminal = by_right.get(box.left) if step < 0 else by_left.get(box.right)
                value = None if terminal is None else nets[id(terminal)]
                if value not in middle:
                    return value
                gate += step
            return None

        ports = {port: name for name, port in devices.items()}
        drains = []
        for gate in range(1, len(row.gates) - 1):
            if by_gate:
                ends = frozenset((self.nets.of("poly", row.gates[gate]),))
            else:
                ends = frozenset((reach(gate, -1), reach(gate, 1)))
            named = {ports[text] for value in ends for text in self.net_labels.get(value, ()) if text in ports}
            drains.append(("port", *sorted(named)) if named else ("nets", ends))
        letters = {drain: drain[1] for drain in drains if drain[0] == "port" and len(drain) == 2}
        read = []
        for drain, described in zip(drains, order[1:-1]):
            if drain[0] == "port" and len(drain) > 2:
                read.append("?")
                continue
            if drain not in letters:
                letters[drain] = "?" if described in letters.values() else described
            read.append(letters[drain])
        return "".join(read)


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def inspect(path):
    """The cell name and the findings of one GDS."""
    cell = Cell(path)
    return cell.name, cell.run()


def check(gds_path):
    return inspect(gds_path)[1]


def main(argv):
    if not argv:
        print("usage: python -m hiblip.check GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            name, findings = inspect(path)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(finding)
        if findings:
            print(f"{name}: {counted(len(findings), 'finding')}")
            status = max(status, 1)
        else:
            print(f"{name}: clean")
    return status


# Rings and rows tied to named nets. A ring may declare the label of the net it is tied to
# ("tied"), and a row may give each device's source label beside its drain label ("sources"),
# for devices that keep their own sources and drains.

LABEL_LAYERS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3"}
TAPS = {"ptap": "p-tap", "nwell": "n-tap"}


def read_ties(path, rows):
    for index, ring in enumerate(rows["rings"]):
        if "tied" not in ring:
            continue
        if not isinstance(ring["tied"], str) or not ring["tied"]:
            raise CheckError(path, f"ring {index}: tied must name a net, got {ring['tied']!r}")
        for key in ("inner", "outer"):
            box = ring.get(key)
            if not isinstance(box, list) or len(box) != 4 or not all(type(value) is int for value in box):
                raise CheckError(path, f"ring {index}: a tied ring needs its {key} box as four whole numbers")
    for index, row in enumerate(rows["rows"]):
        if "sources" not in row:
            continue
        sources = row["sources"]
        letters = set(row["order"]) - {"d"}
        if (not isinstance(sources, dict) or not sources
                or not all(letter in letters and isinstance(net, str) and net for letter, net in sources.items())):
            raise CheckError(path, f"row {index}: sources must name the source net of devices in the row, "
                             f"got {sources!r}")


def read_labels(layout, top):
    """Every text on a label layer as (text, metal, point) in the top cell's coordinates."""
    labels = []
    for name, metal in LABEL_LAYERS.items():
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.append((text.string, metal, kdb.Point(text.x, text.y)))
            shapes.next()
    return labels


def label_nets(cell):
    """The nets under each label text."""
    nets = {}
    for net, texts in cell.net_labels.items():
        for text in texts:
            nets.setdefault(text, set()).add(net)
    return nets


def ring_ties(cell):
    """A ring that declares the net it is tied to must be on the net of that label."""
    nets = None
    for index, ring in enumerate(cell.description["rings"]):
        name = ring.get("tied")
        if name is None:
            continue
        nets = label_nets(cell) if nets is None else nets
        if name not in nets:
            cell.report(f"ring {index}: no label {name} on metal for the net that the ring is tied to")
            continue
        band = kdb.Region(kdb.Box(*ring["outer"])) - kdb.Region(kdb.Box(*ring["inner"]))
        pieces = list((cell.layers["tap"] & band).merged().each())
        if not pieces:
            cell.report(f"ring {index}: no tap between its inner and outer box")
            continue
        if not {cell.nets.of("tap", piece) for piece in pieces} <= nets[name]:
            cell.report(f"ring {index}: the {TAPS[ring['kind']]} ring is not on {name}, the net it is tied to")


def own_islands(cell):
    """Devices with sources of their own must not meet in one diffusion island, so no island of
    a row that names its devices' sources may touch the source or drain net of two devices."""
    described = cell.description["rows"]
    if len(described) != len(cell.rows) or not any("sources" in entry for entry in described):
        return
    nets = label_nets(cell)
    for index, (entry, row) in enumerate(zip(described, cell.rows)):
        if "sources" not in entry:
            continue
        owners = {}
        for letter, source in entry["sources"].items():
            owners[source] = letter
            if letter in entry.get("devices", {}):
                owners[entry["devices"][letter]] = letter
        missing = sorted(set(owners) - set(nets))
        if missing:
            cell.report(f"row {index}: no label {', '.join(missing)} on metal for the devices' own sources and drains")
            continue
        terminals = {cell.nets.of("sd", terminal) for terminal in row.terminals}
        touched = sorted(label for label in owners if nets[label] & terminals)
        devices = sorted({owners[label] for label in touched})
        if len(devices) > 1:
            cell.report(f"row {index}: devices {' and '.join(devices)} meet in one diffusion island "
                        f"({', '.join(touched)})")


TIE_RULES = (ring_ties, own_islands)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
