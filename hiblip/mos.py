"""A row of MOS fingers with shared diffusion, dummies at both ends and a gate bar."""

from dataclasses import dataclass, field

from hiblip import tech
from hiblip.draw import cut_column

LICON = tech.rule("licon.1")
MCON = tech.rule("ct.1")
VIA = tech.rule("via.1a")

# a terminal column is a licon with licon.11 on either side
TERMINAL = LICON + 2 * 60
COLUMN = 260

# gate bar above the diffusion, in offsets from the top of the diffusion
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

# source strap below the row
SOURCE_STRAP = (-700, -400)


@dataclass
class Row:
    """Geometry of a drawn row, for the generator that places it."""

    pitch: int
    terminals: list
    kinds: list
    order: list
    source_x: list = field(default_factory=list)
    drain_x: dict = field(default_factory=dict)
    gate_strap: tuple = ()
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


def draw_row(drawing, kind, w, l, slots, devices):
    """Draw the row at the origin: diffusion from y = 0 to w, first terminal at x = 0."""
    pitch = l + TERMINAL
    kinds = terminal_kinds(slots)
    xs = [index * pitch for index in range(len(kinds))]
    row = Row(pitch=pitch, terminals=xs, kinds=kinds, order=gate_order(slots))
    implant = "nsdm" if kind == "n" else "psdm"
    half = TERMINAL // 2

    # diffusion and implant
    x_left, x_right = xs[0] - half, xs[-1] + half
    drawing.box("diff", x_left, 0, x_right, w)
    enclosure = tech.rule("nsd.5a")
    drawing.box(implant, x_left - enclosure, -enclosure, x_right + enclosure, w + enclosure)

    # gates
    last = len(xs) - 1
    for index in range(1, len(xs)):
        g0, g1 = xs[index - 1] + half, xs[index] - half
        dummy = index in (1, last)
        if dummy:
            centre = (g0 + g1) // 2
            head = max(l, 270) // 2
            drawing.box("poly", g0, HEAD_POLY[1], g1, w + tech.rule("poly.8"))
            drawing.box("poly", centre - head, HEAD_POLY[0], centre + head, HEAD_POLY[1])
            drawing.box("licon", centre - LICON // 2, HEAD_CUT_BOTTOM, centre + LICON // 2, HEAD_CUT_TOP)
            npc = LICON // 2 + tech.rule("licon.15")
            drawing.box("npc", centre - npc, HEAD_CUT_BOTTOM - tech.rule("licon.15"),
                        centre + npc, HEAD_CUT_TOP + tech.rule("licon.15"))
            left, right = xs[index - 1], xs[index]
            drawing.box("li", left - LICON // 2, HEAD_LI[0], right + LICON // 2, HEAD_LI[1])
        else:
            drawing.box("poly", g0, -tech.rule("poly.8"), g1, w + BAR_LOW)

    # terminal contacts
    met1_half = COLUMN // 2
    for index, (x, terminal) in enumerate(zip(xs, kinds)):
        cuts = cut_column(drawing, "licon", LICON, tech.rule("licon.2"), x, 0, w, margin=60)
        low = cuts[0] - LICON // 2 - tech.rule("li.5")
        high = cuts[-1] + LICON // 2 + tech.rule("li.5")
        if index in (0, 1, last - 1, last):
            low = HEAD_LI[0]
        drawing.box("li", x - LICON // 2, low, x + LICON // 2, high)
        mcons = cut_column(drawing, "mcon", MCON, tech.rule("ct.2"), x, low, high)
        top = mcons[-1] + MCON // 2 + tech.rule("m1.5")
        bottom = mcons[0] - MCON // 2 - tech.rule("m1.5")
        if terminal == "S":
            row.source_x.append(x)
            drawing.box("met1", x - met1_half, SOURCE_STRAP[0], x + met1_half, top)
        else:
            device = terminal[1]
            row.drain_x.setdefault(device, []).append(x)
            strap = drain_strap(w, device)
            drawing.box("met1", x - met1_half, bottom, x + met1_half, strap[1])
            via(drawing, x, (strap[0] + strap[1]) // 2)

    # source strap
    drawing.box("met1", xs[0] - met1_half, SOURCE_STRAP[0], xs[-1] + met1_half, SOURCE_STRAP[1])
    row.source_strap = (xs[0] - met1_half, SOURCE_STRAP[0], xs[-1] + met1_half, SOURCE_STRAP[1])

    # gate bar on poly, contacted at every inner source position
    gate_x = [x for index, x in enumerate(xs) if kinds[index] == "S" and 0 < index < last]
    bar_left = gate_x[0] - LICON // 2 - tech.rule("licon.8")
    bar_right = gate_x[-1] + LICON // 2 + tech.rule("licon.8")
    drawing.box("poly", min(bar_left, xs[1] + half), w + BAR_LOW,
                max(bar_right, xs[last - 1] - half), w + BAR_HIGH)
    cut_low, cut_high = w + GATE_CUT - LICON // 2, w + GATE_CUT + LICON // 2
    npc = tech.rule("licon.15")
    drawing.box("npc", gate_x[0] - LICON // 2 - npc, cut_low - npc, gate_x[-1] + LICON // 2 + npc, cut_high + npc)
    drawing.box("li", gate_x[0] - LICON // 2, cut_low - tech.rule("li.5"),
                gate_x[-1] + LICON // 2, cut_high + tech.rule("li.5"))
    strap_low, strap_high = w + GATE_CUT - STRAP // 2, w + GATE_CUT + STRAP // 2
    for x in gate_x:
        drawing.box("licon", x - LICON // 2, cut_low, x + LICON // 2, cut_high)
        drawing.box("mcon", x - MCON // 2, cut_low, x + MCON // 2, cut_high)
        drawing.box("met1", x - met1_half, strap_low, x + met1_half, strap_high)
        via(drawing, x, w + GATE_CUT)
    row.gate_strap = (gate_x[0] - met1_half, strap_low, gate_x[-1] + met1_half, strap_high)
    drawing.box("met2", *row.gate_strap)

    # drain straps on met2, one per device
    for device in range(devices):
        columns = row.drain_x[device]
        low, high = drain_strap(w, device)
        row.drain_straps[device] = (columns[0] - met1_half, low, columns[-1] + met1_half, high)
        drawing.box("met2", *row.drain_straps[device])

    return row


def drain_strap(w, device):
    centre = w + GATE_CUT + STRAP_PITCH * (device + 1)
    return centre - STRAP // 2, centre + STRAP // 2


def via(drawing, x, y):
    drawing.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
