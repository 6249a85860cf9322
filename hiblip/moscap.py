"""Common-centroid array of NMOS capacitors, one nfet_01v8 a unit, inside a ring of dummy units.

Every unit's source, drain and body are the bottom plate B, and its gate is the top plate of
its capacitor. Each column belongs to one capacitor, and a met2 track over the column's gates
runs through every row to that capacitor's met3 bus, as the tracks of the MIM array do."""

import klayout.db as kdb

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing, cut_row
from hiblip.errors import ParameterError
from hiblip.mim import check_assignment
from hiblip.mos import COLUMN, GATE_CUT, LICON, MCON, SOURCE_STRAP, STRAP, TERMINAL, column, contact_each_gate, \
    draw_row, via
from hiblip.rings import CLEARANCE, DEFAULT_WIDTH, draw_ring, fmt, ring_width
from hiblip.sizes import MARGIN, device_size

DEVICE = "nfet_01v8"

TRACK = COLUMN              # holds a via with m2.4 on both sides
SHIELD = tech.rule("m2.1")
VIA2 = 200                  # via2.1a
PAD = (VIA2 + 2 * 40, VIA2 + 2 * 85)    # met2 under a via2, via2.4 and via2.5
BUS = 500
BUS_PITCH = BUS + 1000
BUS_CLEARANCE = 1000
BUS_GAP = 400               # between a bus and the B bars beside it, m3.2 asks 0.3 um
VIA2_END = VIA2 // 2 + 65   # m3.4
TRACK_END = tech.rule("m2.2")
COMB = 320                  # met2 bar that ties the shields beyond the deepest level

# Below every row a p-tap stripe under a wide B strap keeps each unit within the 15 um of
# LU.2, which the ring alone misses once the buses push it out. The stripe's implant keeps
# licon.9 to the dummy heads above it and to the gate contacts of the row below.
BODY = (-1000, SOURCE_STRAP[1])
TAP = (-980, -690)

# A pad on a track and the shield beside it keep m2.2 between them.
MIN_L = 2 * (PAD[0] // 2 + SHIELD // 2 + tech.rule("m2.2")) - TERMINAL


def moscap_array(w, l, rows, columns, assignment, kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """Units of one nfet_01v8 of W x L (um) on a rows x columns grid inside one ring of dummy units.

    assignment holds one string a row, the bottom row first; capacitor A is C0, B is C1 and so on."""
    info, w_nm, l_nm = device_size(DEVICE, w, l, kit)
    if l_nm < MIN_L:
        raise ParameterError("l", f"{l} um is below the {MIN_L / 1000:g} um that a gate track with its via2 pad "
                             f"and a B shield beside it need within one gate pitch (m2.2)")
    ring_nm = ring_width(ring)
    pattern = check_assignment(assignment, rows, columns)
    letters = sorted(set(pattern))
    count = len(letters)

    pitch = l_nm + TERMINAL
    row_pitch = w_nm + GATE_CUT + STRAP // 2 + tech.rule("m1.2") - BODY[0]
    covered = coverage(pattern)
    lowest = min(first for first, _ in covered.values()) - 2
    highest = max(last for _, last in covered.values()) + 2
    levels = (count + 1) // 2 + (1 if count > 2 else 0)
    width = (highest - lowest + 3) * pitch
    height = 2 * ((rows + 3) * row_pitch + BUS_CLEARANCE + (levels + 1) * BUS_PITCH)
    for name, extent in (("columns", width), ("rows", height)):
        if extent + 2 * ring_nm + MARGIN > tech.LARGEST:
            raise ParameterError(name, f"the cell would reach beyond the {tech.LARGEST / 1e6:g} mm that a layout "
                                 "coordinate can hold")

    name = f"moscap_w{fmt(w)}_l{fmt(l)}_r{rows}_c{columns}_{pattern.lower()}"
    if ring_nm != DEFAULT_WIDTH:
        name += f"_w{fmt(ring_nm / 1000)}"
    drawing = Drawing(name)

    # rows bottom to top: a dummy row, the rows of units, a dummy row
    lines = ["d" * columns] + [pattern] * rows + ["d" * columns]
    kinds = ["S"] * (columns + 3)
    straps = []
    for index, line in enumerate(lines):
        part = Drawing(f"{name}_row{index}", drawing.layout)
        dummies = set(line) == {"d"}
        row = draw_row(part, "n", w_nm, l_nm, kinds, ["d", *line, "d"])
        gates = contact_each_gate(part, row, mcon=not dummies)
        for place, x in enumerate(row.terminals):
            column(part, x, BODY[0], row.mcons[place][1])
        draw_stripe(part, row.terminals[0], row.terminals[-1])
        if dummies:
            tie_dummy_row(part, row)
        else:
            for x in gates:
                part.box("met1", x - COLUMN // 2, w_nm + GATE_CUT - STRAP // 2, x + COLUMN // 2,
                         w_nm + GATE_CUT + STRAP // 2)
                via(part, x, w_nm + GATE_CUT)
        y = index * row_pitch
        drawing.place(part, kdb.Trans(0, y))
        straps.append(y + (BODY[0] + BODY[1]) // 2)

    # One more stripe above the top dummy row, so that a track to a bus above crosses as many
    # B straps as a track to a bus below.
    y = len(lines) * row_pitch
    part = Drawing(f"{name}_stripe", drawing.layout)
    draw_stripe(part, 0, (columns + 2) * pitch)
    drawing.place(part, kdb.Trans(0, y))
    straps.append(y + (BODY[0] + BODY[1]) // 2)

    def track_x(position):
        return (2 * position + 1) * pitch // 2 // tech.GRID * tech.GRID

    def shield_x(index):
        return index * pitch

    # Buses as in the MIM array: A below, B above, C below A and so on, each covering the same
    # number of track positions for every column it owns, with B bars beside it on its level.
    first_via = row_pitch + w_nm + GATE_CUT
    last_via = rows * row_pitch + w_nm + GATE_CUT
    middle = (first_via + last_via) // 2 // tech.GRID * tech.GRID
    bottom = BODY[0]
    top = (rows + 2) * row_pitch + BODY[1]
    depth = max(middle - bottom, top - middle) + BUS_CLEARANCE + BUS // 2
    quarter = pitch // 4 // tech.GRID * tech.GRID

    def level_y(level, below):
        offset = depth + level * BUS_PITCH
        return middle - offset if below else middle + offset

    outer = (track_x(lowest) - quarter, track_x(highest) + quarter)
    bars = []
    buses = {}
    for level in range(levels):
        for below in (True, False):
            y = level_y(level, below)
            index = 2 * level + (0 if below else 1)
            if index < count:
                first, last = covered[letters[index]]
                left, right = track_x(first) - quarter, track_x(last) + quarter
                buses[letters[index]] = (left, y, right)
                drawing.box("met3", left, y - BUS // 2, right, y + BUS // 2)
                bars += [(outer[0], y, left - BUS_GAP), (right + BUS_GAP, y, outer[1])]
            else:
                bars.append((outer[0], y, outer[1]))
    for left, y, right in bars:
        drawing.box("met3", left, y - BUS // 2, right, y + BUS // 2)

    # Every track runs to the depth of the deepest level. A column's own track runs from its bus
    # past the last row of units, and a B line continues it to the other side.
    reach = depth + (levels - 1) * BUS_PITCH + PAD[1] // 2
    low_end, high_end = middle - reach, middle + reach
    ties = []
    for position in range(lowest, highest + 1):
        x = track_x(position)
        if not 1 <= position <= columns:
            ties.append((x, low_end, high_end))
            continue
        _, y, _ = buses[pattern[position - 1]]
        if y < middle:
            own = (low_end, last_via + STRAP // 2)
            ties.append((x, own[1] + TRACK_END, high_end))
        else:
            own = (first_via - STRAP // 2, high_end)
            ties.append((x, low_end, own[0] - TRACK_END))
        drawing.box("met2", x - TRACK // 2, own[0], x + TRACK // 2, own[1])
        draw_via2(drawing, x, y)

    # B lines are tied to the B strap of every row they cross and to every B bar over them
    for x, y0, y1 in ties:
        drawing.box("met2", x - TRACK // 2, y0, x + TRACK // 2, y1)
        for y in straps:
            if y0 + STRAP // 2 <= y <= y1 - STRAP // 2:
                via(drawing, x, y)
        for left, y, right in bars:
            if left + VIA2_END <= x <= right - VIA2_END and y0 < y < y1:
                draw_via2(drawing, x, y)

    # a shield between every two track positions, joined beyond the deepest level by a comb at
    # either end, which reaches the ring
    combs = (low_end - TRACK_END - COMB, high_end + TRACK_END)
    for index in range(lowest, highest + 2):
        x = shield_x(index)
        drawing.box("met2", x - SHIELD // 2, combs[0], x + SHIELD // 2, combs[1] + COMB)

    core = drawing.bbox()
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    outer_ring = draw_ring(drawing, "ptap", inner, ring_nm)

    # the source straps of every row and both combs reach the ring, which is B
    half_strap = (BODY[1] - BODY[0]) // 2
    for y in straps:
        drawing.box("met1", inner[0], y - half_strap, inner[2], y + half_strap)
    centre = ring_nm // 2 // tech.GRID * tech.GRID
    for y in combs:
        drawing.box("met2", inner[0] - ring_nm, y, inner[2] + ring_nm, y + COMB)
        for x in (inner[0] - centre, inner[2] + centre):
            via(drawing, x, y + COMB // 2)
    drawing.merge()

    ports = [f"C{index}" for index in range(count)] + ["B"]
    for index, letter in enumerate(letters):
        left, y, _ = buses[letter]
        drawing.label("met3", f"C{index}", left + BUS // 2, y)
    drawing.label("met1", "B", (outer_ring[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)

    spice = subcircuit(name, ports, info["model"], assignment, w_nm, l_nm)
    devices = {letter: f"C{index}" for index, letter in enumerate(letters)}
    description = {
        "cell": name,
        "generator": "moscap_array",
        "device": DEVICE,
        "w_um": w, "l_um": l, "grid": [rows, columns], "assignment": list(assignment),
        "capacitors": devices,
        "units": {letter: rows * pattern.count(letter) for letter in letters},
        "rows": [{"device": DEVICE, "order": "d" + line + "d", "terminals": "body",
                  **({"dummies": "every gate, with its source and drain on B"} if set(line) == {"d"} else
                     {"devices": devices, "dummies": "both ends, gate, source and drain on B"})}
                 for line in lines],
        "rings": [{"kind": "ptap", "inner": list(inner), "outer": list(outer_ring), "net": "B"}],
    }
    return Generated(name, drawing, spice, description, ports)


def coverage(pattern):
    """The first and last track position of each capacitor's bus, position 0 being the left
    dummy column. Every capacitor gets the same number of positions for each column it owns."""
    columns = len(pattern)
    owned = {letter: [column for column, held in enumerate(pattern, start=1) if held == letter]
             for letter in sorted(set(pattern))}
    per_column = max(-(-(max(held) - min(held) + 1) // len(held)) for held in owned.values())
    covered = {}
    for letter, held in owned.items():
        positions = per_column * len(held)
        first = (columns + 2 - positions) // 2
        covered[letter] = (first, first + positions - 1)
    return covered


def draw_via2(drawing, x, y):
    drawing.box("met2", x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2)
    drawing.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def draw_stripe(drawing, left, right):
    """A p-tap stripe under a row's B strap, with its cuts up to met1."""
    drawing.box("tap", left, TAP[0], right, TAP[1])
    enclosure = tech.rule("nsd.5a")
    drawing.box("psdm", left - enclosure, TAP[0] - enclosure, right + enclosure, TAP[1] + enclosure)
    # the cuts keep licon.7 along the stripe, one grid step more for the centring's rounding
    centre = (TAP[0] + TAP[1]) // 2
    margin = tech.rule("licon.7") + tech.GRID
    cut_row(drawing, "licon", LICON, tech.rule("licon.2"), left, right, centre, margin=margin)
    cut_row(drawing, "mcon", MCON, tech.rule("ct.2"), left, right, centre, margin=margin)
    drawing.box("li", left, centre - LICON // 2, right, centre + LICON // 2)
    drawing.box("met1", left - COLUMN // 2, BODY[0], right + COLUMN // 2, BODY[1])


def tie_dummy_row(drawing, row):
    """Every gate of a dummy row tied on li1 to the terminals beside it, which are B."""
    w, xs = row.w, row.terminals
    low = w + GATE_CUT - LICON // 2 - tech.rule("li.5")
    high = w + GATE_CUT + LICON // 2 + tech.rule("li.5")
    drawing.box("li", xs[1] - LICON // 2, low, xs[-2] + LICON // 2, high)
    for x in xs[1:-1]:
        drawing.box("li", x - LICON // 2, w // 2, x + LICON // 2, high)


def subcircuit(name, ports, model, assignment, w_nm, l_nm):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for row, line in enumerate(assignment):
        for place, letter in enumerate(line):
            gate = f"C{ord(letter) - ord('A')}"
            lines.append(f"XC{row}_{place} B {gate} B B {model} W={w_nm / 1000:g} L={l_nm / 1000:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
