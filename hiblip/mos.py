"""A row of MOS fingers with shared diffusion, dummies at both ends, and its routing."""

from dataclasses import dataclass, field

import klayout.db as kdb

from hiblip import tech
from hiblip.draw import Drawing, cut_column

LICON = tech.rule("licon.1")
MCON = tech.rule("ct.1")
VIA = tech.rule("via.1a")

# a terminal column is a licon with licon.11 on either side
TERMINAL = LICON + 2 * 60
HALF = TERMINAL // 2
COLUMN = 260

# gate contacts above the diffusion, in offsets from the top of the diffusion
BAR_LOW = 340
BAR_HIGH = 670
GATE_CUT = (BAR_LOW + BAR_HIGH) // 2
STRAP = 320
STRAP_PITCH = STRAP + tech.rule("m2.2")

# dummy gate heads below the diffusion
HEAD_CUT_TOP = -tech.rule("licon.9+psd.5a")
HEAD_CUT_BOTTOM = HEAD_CUT_TOP - LICON
HEAD_POLY = (HEAD_CUT_BOTTOM - 80, HEAD_CUT_TOP + 80)
HEAD_LI = (HEAD_CUT_BOTTOM - 90, HEAD_CUT_TOP + 80)

# source strap below a common-gate row
SOURCE_STRAP = (-700, -400)

# first drain strap below a split-gate row, clear of the head columns of a facing row
DRAIN_BELOW = -860


@dataclass
class Row:
    """Geometry of a drawn row, for the generator that places it."""

    pitch: int
    w: int
    terminals: list
    kinds: list
    order: list
    mcons: list = field(default_factory=list)
    source_x: list = field(default_factory=list)
    drain_x: dict = field(default_factory=dict)
    gate_x: dict = field(default_factory=dict)
    gate_straps: dict = field(default_factory=dict)
    drain_straps: dict = field(default_factory=dict)
    source_strap: tuple = ()


def terminal_kinds(slots):
    """S and D terminals of a row with one dummy at each end and two gates per slot."""
    kinds = ["S", "S"]
    for device in slots:
        kinds += [("D", device), "S"]
    kinds.append("S")
    return kinds


def gate_order(slots):
    """One letter per gate from left to right, d for a dummy."""
    letters = ["d"]
    for device in slots:
        letters += [chr(ord("A") + device)] * 2
    letters.append("d")
    return letters


def draw_core(drawing, kind, w, l, slots):
    """Diffusion, gates, dummies and terminal contacts up to mcon, with the diffusion
    from y = 0 to w and the first terminal at x = 0."""
    return draw_row(drawing, kind, w, l, terminal_kinds(slots), gate_order(slots))


def draw_row(drawing, kind, w, l, kinds, order):
    """A row of len(kinds) terminals, each "S" or a tuple naming its net, and the gates between
    them, one letter each in order (d for the dummy at either end)."""
    if len(order) != len(kinds) - 1 or order[0] != "d" or order[-1] != "d":
        raise ValueError(f"a row of {len(kinds)} terminals needs {len(kinds) - 1} gates with a dummy at each end, "
                         f"got {''.join(order)}")
    # a dummy is tied through its head to the terminal inside it, so the one outside must match
    if kinds[0] != kinds[1] or kinds[-1] != kinds[-2]:
        raise ValueError(f"each end terminal must be on the net of the terminal inside its dummy, got {kinds}")
    pitch = l + TERMINAL
    xs = [index * pitch for index in range(len(kinds))]
    row = Row(pitch=pitch, w=w, terminals=xs, kinds=list(kinds), order=list(order))
    implant = "nsdm" if kind == "n" else "psdm"

    # diffusion and implant
    x_left, x_right = xs[0] - HALF, xs[-1] + HALF
    drawing.box("diff", x_left, 0, x_right, w)
    enclosure = tech.rule("nsd.5a")
    drawing.box(implant, x_left - enclosure, -enclosure, x_right + enclosure, w + enclosure)

    # gates; the dummies are contacted through a poly head below the diffusion
    last = len(xs) - 1
    for index in range(1, len(xs)):
        g0, g1 = xs[index - 1] + HALF, xs[index] - HALF
        if index in (1, last):
            # an L of an odd number of grid steps puts the gate centre between grid points
            centre = (g0 + g1) // 2 // tech.GRID * tech.GRID
            head = -(-max(l, 270) // (2 * tech.GRID)) * tech.GRID
            drawing.box("poly", g0, HEAD_POLY[1], g1, w + tech.rule("poly.8"))
            drawing.box("poly", centre - head, HEAD_POLY[0], centre + head, HEAD_POLY[1])
            drawing.box("licon", centre - LICON // 2, HEAD_CUT_BOTTOM, centre + LICON // 2, HEAD_CUT_TOP)
            npc = LICON // 2 + tech.rule("licon.15")
            drawing.box("npc", centre - npc, HEAD_CUT_BOTTOM - tech.rule("licon.15"),
                        centre + npc, HEAD_CUT_TOP + tech.rule("licon.15"))
            drawing.box("li", xs[index - 1] - LICON // 2, HEAD_LI[0], xs[index] + LICON // 2, HEAD_LI[1])
        else:
            drawing.box("poly", g0, -tech.rule("poly.8"), g1, w + BAR_LOW)

    # terminal contacts
    for index, (x, terminal) in enumerate(zip(xs, kinds)):
        cuts = cut_column(drawing, "licon", LICON, tech.rule("licon.2"), x, 0, w, margin=60)
        low = cuts[0] - LICON // 2 - tech.rule("li.5")
        high = cuts[-1] + LICON // 2 + tech.rule("li.5")
        if index in (0, 1, last - 1, last):
            low = HEAD_LI[0]
        drawing.box("li", x - LICON // 2, low, x + LICON // 2, high)
        mcons = cut_column(drawing, "mcon", MCON, tech.rule("ct.2"), x, low, high)
        row.mcons.append((mcons[0] - MCON // 2 - tech.rule("m1.5"), mcons[-1] + MCON // 2 + tech.rule("m1.5")))
        if terminal == "S":
            row.source_x.append(x)
        else:
            row.drain_x.setdefault(terminal[1], []).append(x)
    return row


def column(drawing, x, y0, y1):
    drawing.box("met1", x - COLUMN // 2, y0, x + COLUMN // 2, y1)


def via(drawing, x, y):
    drawing.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def strap_at(centre):
    return centre - STRAP // 2, centre + STRAP // 2


def route_common_gate(drawing, row, devices):
    """One gate bar over every real gate on met2 (G), drains up to a met2 strap per
    device, sources down to a met1 strap."""
    w, xs, kinds = row.w, row.terminals, row.kinds
    last = len(xs) - 1

    # source and drain columns
    for index, (x, terminal) in enumerate(zip(xs, kinds)):
        bottom, top = row.mcons[index]
        if terminal == "S":
            column(drawing, x, SOURCE_STRAP[0], top)
        else:
            low, high = strap_at(w + GATE_CUT + STRAP_PITCH * (terminal[1] + 1))
            column(drawing, x, bottom, high)
            via(drawing, x, (low + high) // 2)
    row.source_strap = (xs[0] - COLUMN // 2, SOURCE_STRAP[0], xs[-1] + COLUMN // 2, SOURCE_STRAP[1])
    drawing.box("met1", *row.source_strap)

    # gate bar, contacted at every inner source position
    gate_x = [x for index, x in enumerate(xs) if kinds[index] == "S" and 0 < index < last]
    bar_left = gate_x[0] - LICON // 2 - tech.rule("licon.8")
    bar_right = gate_x[-1] + LICON // 2 + tech.rule("licon.8")
    drawing.box("poly", min(bar_left, xs[1] + HALF), w + BAR_LOW, max(bar_right, xs[last - 1] - HALF), w + BAR_HIGH)
    cut_low, cut_high = w + GATE_CUT - LICON // 2, w + GATE_CUT + LICON // 2
    npc = tech.rule("licon.15")
    drawing.box("npc", gate_x[0] - LICON // 2 - npc, cut_low - npc, gate_x[-1] + LICON // 2 + npc, cut_high + npc)
    drawing.box("li", gate_x[0] - LICON // 2, cut_low - tech.rule("li.5"),
                gate_x[-1] + LICON // 2, cut_high + tech.rule("li.5"))
    strap_low, strap_high = strap_at(w + GATE_CUT)
    for x in gate_x:
        drawing.box("licon", x - LICON // 2, cut_low, x + LICON // 2, cut_high)
        drawing.box("mcon", x - MCON // 2, cut_low, x + MCON // 2, cut_high)
        column(drawing, x, strap_low, strap_high)
        via(drawing, x, w + GATE_CUT)
    row.gate_straps[None] = (gate_x[0] - COLUMN // 2, strap_low, gate_x[-1] + COLUMN // 2, strap_high)
    drawing.box("met2", *row.gate_straps[None])

    # drain straps
    for device in range(devices):
        columns = row.drain_x[device]
        low, high = strap_at(w + GATE_CUT + STRAP_PITCH * (device + 1))
        row.drain_straps[device] = (columns[0] - COLUMN // 2, low, columns[-1] + COLUMN // 2, high)
        drawing.box("met2", *row.drain_straps[device])


def route_split_gate(drawing, row, gate_order, drain_order):
    """Each gate pair joined by its own poly bar over its drain and strapped on met2 above
    the row, one strap per device in gate_order; drains down to met2 straps in drain_order;
    sources up to a met1 strap above the gate straps.

    Every gate column and every drain column runs across all straps of its kind, so each
    device sees the same wire length, crossings and via count."""
    w, xs, kinds = row.w, row.terminals, row.kinds
    left = xs[0] - COLUMN // 2
    right = xs[-1] + COLUMN // 2

    gate_centres = {device: w + GATE_CUT + STRAP_PITCH * (place + 1) for place, device in enumerate(gate_order)}
    gate_top = max(gate_centres.values()) + STRAP // 2
    drain_centres = {device: DRAIN_BELOW - STRAP_PITCH * place for place, device in enumerate(drain_order)}
    drain_bottom = min(drain_centres.values()) - STRAP // 2
    source_low = gate_top + tech.rule("m1.2")
    row.source_strap = (left, source_low, right, source_low + 300)
    drawing.box("met1", *row.source_strap)

    cut_low, cut_high = w + GATE_CUT - LICON // 2, w + GATE_CUT + LICON // 2
    for index, (x, terminal) in enumerate(zip(xs, kinds)):
        bottom, top = row.mcons[index]
        if terminal == "S":
            column(drawing, x, bottom, row.source_strap[3])
            continue
        device = terminal[1]
        row.gate_x.setdefault(device, []).append(x)

        # drain down
        column(drawing, x, drain_bottom, top)
        via(drawing, x, drain_centres[device])

        # gate pair bar over the drain, contacted at the drain position
        g0, g1 = xs[index - 1] + HALF, xs[index + 1] - HALF
        drawing.box("poly", g0, w + BAR_LOW, g1, w + BAR_HIGH)
        drawing.box("licon", x - LICON // 2, cut_low, x + LICON // 2, cut_high)
        drawing.box("li", x - LICON // 2, cut_low - tech.rule("li.5"), x + LICON // 2, cut_high + tech.rule("li.5"))
        drawing.box("mcon", x - MCON // 2, cut_low, x + MCON // 2, cut_high)
        column(drawing, x, w + GATE_CUT - STRAP // 2, gate_top)
        via(drawing, x, gate_centres[device])

    npc = tech.rule("licon.15")
    contacts = [x for x, terminal in zip(xs, kinds) if terminal != "S"]
    drawing.box("npc", contacts[0] - LICON // 2 - npc, cut_low - npc, contacts[-1] + LICON // 2 + npc, cut_high + npc)

    for device, centre in gate_centres.items():
        row.gate_straps[device] = (left, strap_at(centre)[0], right, strap_at(centre)[1])
        drawing.box("met2", *row.gate_straps[device])
    for device, centre in drain_centres.items():
        row.drain_straps[device] = (left, strap_at(centre)[0], right, strap_at(centre)[1])
        drawing.box("met2", *row.drain_straps[device])


@dataclass
class Routes:
    """Straps of routed rows: the gate, a drain strap per device, and a source strap per device
    (met2) or one for all (met1, under the key None)."""

    gate: tuple
    drains: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)


@dataclass
class Island:
    """One drawn row of a single device, placed dx along the cell's row."""

    row: Row
    dx: int
    device: int

    def xs(self):
        return [self.dx + x for x in self.row.terminals]


def route_islands(drawing, islands, devices, own_sources=True):
    """Rows of single devices under one gate strap on met2 (G), each row's gates joined by its
    own poly bar; drains up to a met2 strap per device above the gate strap; sources down to one
    met1 strap, or with own_sources to a met2 strap per device below the rows.

    Every strap spans the whole row, and every drain or source column runs across all straps
    of its kind, so that each device sees the same wire, crossings and via count."""
    w = islands[0].row.w
    terminals = [x for island in islands for x in island.xs()]
    left, right = terminals[0] - COLUMN // 2, terminals[-1] + COLUMN // 2
    drain_centres = [w + GATE_CUT + STRAP_PITCH * (device + 1) for device in range(devices)]
    drain_top = drain_centres[-1] + STRAP // 2
    source_centres = [DRAIN_BELOW - STRAP_PITCH * device for device in range(devices)]
    source_bottom = source_centres[-1] - STRAP // 2 if own_sources else SOURCE_STRAP[0]

    cut_low, cut_high = w + GATE_CUT - LICON // 2, w + GATE_CUT + LICON // 2
    strap_low, strap_high = strap_at(w + GATE_CUT)
    npc = tech.rule("licon.15")
    sources = []
    for island in islands:
        xs, kinds = island.xs(), island.row.kinds
        last = len(xs) - 1

        # source and drain columns
        for index, (x, terminal) in enumerate(zip(xs, kinds)):
            bottom, top = island.row.mcons[index]
            if terminal == "S":
                column(drawing, x, source_bottom, top)
                sources.append(x)
                if own_sources:
                    via(drawing, x, source_centres[island.device])
            else:
                column(drawing, x, bottom, drain_top)
                via(drawing, x, drain_centres[island.device])

        # gate bar over the island, contacted at every inner source position
        gate_x = [x for index, x in enumerate(xs) if kinds[index] == "S" and 0 < index < last]
        bar_left = gate_x[0] - LICON // 2 - tech.rule("licon.8")
        bar_right = gate_x[-1] + LICON // 2 + tech.rule("licon.8")
        drawing.box("poly", min(bar_left, xs[1] + HALF), w + BAR_LOW, max(bar_right, xs[last - 1] - HALF),
                    w + BAR_HIGH)
        drawing.box("npc", gate_x[0] - LICON // 2 - npc, cut_low - npc, gate_x[-1] + LICON // 2 + npc,
                    cut_high + npc)
        drawing.box("li", gate_x[0] - LICON // 2, cut_low - tech.rule("li.5"),
                    gate_x[-1] + LICON // 2, cut_high + tech.rule("li.5"))
        for x in gate_x:
            drawing.box("licon", x - LICON // 2, cut_low, x + LICON // 2, cut_high)
            drawing.box("mcon", x - MCON // 2, cut_low, x + MCON // 2, cut_high)
            column(drawing, x, strap_low, strap_high)
            via(drawing, x, w + GATE_CUT)

    # straps
    routes = Routes(gate=(left, strap_low, right, strap_high))
    drawing.box("met2", *routes.gate)
    for device, centre in enumerate(drain_centres):
        routes.drains[device] = (left, strap_at(centre)[0], right, strap_at(centre)[1])
        drawing.box("met2", *routes.drains[device])
    if own_sources:
        for device, centre in enumerate(source_centres):
            routes.sources[device] = (left, strap_at(centre)[0], right, strap_at(centre)[1])
            drawing.box("met2", *routes.sources[device])
    else:
        routes.sources[None] = (sources[0] - COLUMN // 2, SOURCE_STRAP[0], sources[-1] + COLUMN // 2, SOURCE_STRAP[1])
        drawing.box("met1", *routes.sources[None])
    return routes

def gate_centres(row):
    """The x of every inner gate of a row, on the grid, left to right."""
    xs = row.terminals
    return [(xs[index] + xs[index + 1]) // 2 // tech.GRID * tech.GRID for index in range(1, len(xs) - 2)]


def contact_each_gate(drawing, row, mcon=True):
    """A poly contact of its own on every inner gate, above the diffusion at the gate cut, with
    its li1 pad and, unless mcon is false, an mcon; returns the gate centres. The gate's poly
    must hold the licon with licon.8 on both sides, so L is at least 0.27 um."""
    w, xs = row.w, row.terminals
    cut_low, cut_high = w + GATE_CUT - LICON // 2, w + GATE_CUT + LICON // 2
    centres = gate_centres(row)
    for index, x in enumerate(centres, start=1):
        drawing.box("poly", xs[index] + HALF, w + BAR_LOW, xs[index + 1] - HALF, w + BAR_HIGH)
        drawing.box("licon", x - LICON // 2, cut_low, x + LICON // 2, cut_high)
        drawing.box("li", x - LICON // 2, cut_low - tech.rule("li.5"), x + LICON // 2, cut_high + tech.rule("li.5"))
        if mcon:
            drawing.box("mcon", x - MCON // 2, cut_low, x + MCON // 2, cut_high)
    npc = tech.rule("licon.15")
    drawing.box("npc", centres[0] - LICON // 2 - npc, cut_low - npc, centres[-1] + LICON // 2 + npc, cut_high + npc)
    return centres

# Rows of whole units. A unit is `series` gates in a chain from its drain to the source, with
# contacted middle terminals of its own. Two units of one device share their drain, and a unit
# alone at either end of a diffusion island ends it with its drain, on which that end's dummy sits.

# the source strap of a unit row lies below the drain columns of a drain end
UNIT_SOURCE = (-1000, -700)
ISLAND_GAP = TERMINAL + tech.rule("difftap.3")
JOINER = COLUMN + tech.rule("m1.2")
# a middle terminal's met1 holds its mcons and the met1 area rule
MIDDLE = -(-tech.rule("m1.6") // COLUMN // (2 * tech.GRID)) * 2 * tech.GRID


def parse_units(letters):
    """The unit alone at the left end, the letters of the pairs and the unit alone at the right
    end of an island, or None when the letters cannot share drains that way. An island of pairs
    alone is preferred, so that both ends are on the source."""
    for left in (False, True):
        rest = letters[1:] if left else letters
        right = len(rest) % 2 == 1
        if right:
            rest = rest[:-1]
        if all(rest[index] == rest[index + 1] for index in range(0, len(rest), 2)):
            return (letters[0] if left else None, rest[::2], letters[-1] if right else None)
    return None


def unit_terminals(letters, series, island):
    """Terminal kinds and gate order of one island of units, each letter one unit."""
    left, pairs, right = parse_units(letters)
    bounds = [("D", ord(left) - ord("A")), "S"] if left else ["S"]
    for letter in pairs:
        bounds += [("D", ord(letter) - ord("A")), "S"]
    if right:
        bounds.append(("D", ord(right) - ord("A")))
    kinds = [bounds[0]]
    for unit in range(len(bounds) - 1):
        kinds.append(bounds[unit])
        kinds += [("N", (island, unit, part)) for part in range(1, series)]
    kinds += [bounds[-1], bounds[-1]]
    order = ["d"] + [letter for letter in letters for _ in range(series)] + ["d"]
    return kinds, order


@dataclass
class Units:
    """Stacked unit rows as drawn: the islands bottom to top and left to right with their
    letters, terminal kinds and gate order, and the strap that carries the label of each net."""

    islands: list = field(default_factory=list)
    gate_straps: dict = field(default_factory=dict)
    drain_straps: dict = field(default_factory=dict)
    source_strap: tuple = ()


def unit_row_pitch(w, devices):
    top = w + GATE_CUT + STRAP_PITCH * devices + STRAP // 2
    return top + tech.rule("m1.2") - UNIT_SOURCE[0]


def draw_units(drawing, kind, w, l, series, grid, devices):
    """Rows of islands of units, grid listed bottom to top, each row a list of unit strings.
    Every row carries its own gate strap, drain straps and source strap; with more than one row
    the straps are joined by met1 columns beside the rows: S next to the left end, G beyond it,
    and one column a drain to the right."""
    row_pitch = unit_row_pitch(w, devices)
    units = Units()
    implant = "nsdm" if kind == "n" else "psdm"
    enclosure = tech.rule("nsd.5a")
    straps = []
    for index, islands in enumerate(grid):
        y = index * row_pitch
        placed = []
        x = 0
        for letters in islands:
            kinds, order = unit_terminals(letters, series, len(units.islands))
            part = Drawing(f"{drawing.name}_island{len(units.islands)}", drawing.layout)
            row = draw_row(part, kind, w, l, kinds, order)
            drawing.place(part, kdb.Trans(x, y))
            if placed:
                # one implant across the gap, which is narrower than the implant spacing
                gap_left = placed[-1][1] + placed[-1][0].terminals[-1] + HALF
                drawing.box(implant, gap_left, y - enclosure, x - HALF, y + w + enclosure)
            placed.append((row, x))
            units.islands.append((letters, kinds, order))
            x += row.terminals[-1] + ISLAND_GAP
        straps.append(route_units(drawing, w, y, placed, devices))
    draw_straps(drawing, straps)

    bottom = straps[0]
    units.gate_straps[None] = bottom["G"]
    units.source_strap = bottom["S"]
    for device in range(devices):
        units.drain_straps[device] = next(row[device] for row in straps if device in row)
    return units


def route_units(drawing, w, y, placed, devices):
    """Columns, gate bars and straps of one row of islands at height y; returns the strap box
    of every net in the row, keyed G, S and the device index."""
    centres = {None: y + w + GATE_CUT}
    centres.update({device: y + w + GATE_CUT + STRAP_PITCH * (device + 1) for device in range(devices)})
    xs_all, gate_x, drain_x = [], [], {}
    for row, shift in placed:
        xs = [x + shift for x in row.terminals]
        xs_all += xs
        for index, (x, terminal) in enumerate(zip(xs, row.kinds)):
            bottom, top = (y + value for value in row.mcons[index])
            if terminal == "S":
                column(drawing, x, y + UNIT_SOURCE[0], top)
            elif terminal[0] == "D":
                device = terminal[1]
                drain_x.setdefault(device, []).append(x)
                column(drawing, x, bottom, strap_at(centres[device])[1])
                via(drawing, x, centres[device])
            else:
                middle = (bottom + top) // 2
                half = max(top - bottom, MIDDLE) // 2
                column(drawing, x, middle - half, middle + half)
        gate_x += gate_bar(drawing, xs, row.kinds, y + w)

    boxes = {"S": (min(xs_all) - COLUMN // 2, y + UNIT_SOURCE[0], max(xs_all) + COLUMN // 2, y + UNIT_SOURCE[1])}
    low, high = strap_at(centres[None])
    boxes["G"] = (min(gate_x) - COLUMN // 2, low, max(gate_x) + COLUMN // 2, high)
    for device, columns in drain_x.items():
        low, high = strap_at(centres[device])
        boxes[device] = (min(columns) - COLUMN // 2, low, max(columns) + COLUMN // 2, high)
    boxes["left"], boxes["right"] = min(xs_all), max(xs_all)
    return boxes


def gate_bar(drawing, xs, kinds, top):
    """A poly bar over the real gates of an island, contacted up to met2 at every inner source
    position; returns those positions."""
    last = len(xs) - 1
    gate_x = [x for index, x in enumerate(xs) if kinds[index] == "S" and 0 < index < last]
    bar_left = gate_x[0] - LICON // 2 - tech.rule("licon.8")
    bar_right = gate_x[-1] + LICON // 2 + tech.rule("licon.8")
    drawing.box("poly", min(bar_left, xs[1] + HALF), top + BAR_LOW, max(bar_right, xs[last - 1] - HALF),
                top + BAR_HIGH)
    cut_low, cut_high = top + GATE_CUT - LICON // 2, top + GATE_CUT + LICON // 2
    npc = tech.rule("licon.15")
    drawing.box("npc", gate_x[0] - LICON // 2 - npc, cut_low - npc, gate_x[-1] + LICON // 2 + npc, cut_high + npc)
    drawing.box("li", gate_x[0] - LICON // 2, cut_low - tech.rule("li.5"),
                gate_x[-1] + LICON // 2, cut_high + tech.rule("li.5"))
    strap_low, strap_high = strap_at(top + GATE_CUT)
    for x in gate_x:
        drawing.box("licon", x - LICON // 2, cut_low, x + LICON // 2, cut_high)
        drawing.box("mcon", x - MCON // 2, cut_low, x + MCON // 2, cut_high)
        column(drawing, x, strap_low, strap_high)
        via(drawing, x, top + GATE_CUT)
    return gate_x


def draw_straps(drawing, straps):
    """The straps of every row. With more than one row they reach out to the met1 columns that
    join them beside the rows."""
    columns = {}
    if len(straps) > 1:
        left = min(boxes["left"] for boxes in straps)
        right = max(boxes["right"] for boxes in straps)
        columns = {"S": left - JOINER, "G": left - 2 * JOINER}
        devices = sorted({key for boxes in straps for key in boxes if isinstance(key, int)})
        columns.update({device: right + JOINER * (place + 1) for place, device in enumerate(devices)})
    for key in {key for boxes in straps for key in boxes} - {"left", "right"}:
        layer = "met1" if key == "S" else "met2"
        found = [boxes[key] for boxes in straps if key in boxes]
        x = columns.get(key)
        for x0, y0, x1, y1 in found:
            if x is None:
                drawing.box(layer, x0, y0, x1, y1)
                continue
            drawing.box(layer, min(x0, x - COLUMN // 2), y0, max(x1, x + COLUMN // 2), y1)
            if key != "S":
                via(drawing, x, (y0 + y1) // 2)
        if x is not None:
            column(drawing, x, min(box[1] for box in found), max(box[3] for box in found))
