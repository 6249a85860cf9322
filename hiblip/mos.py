"""A row of MOS fingers with shared diffusion, dummies at both ends, and its routing."""

from dataclasses import dataclass, field

from hiblip import tech
from hiblip.draw import cut_column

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
