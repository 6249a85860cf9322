"""Common-centroid array of cap_mim_m3_1 units on one met3 bottom plate."""

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing, cut_column
from hiblip.errors import ParameterError
from hiblip.rings import fmt
from hiblip.sizes import check_count

MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIN_UNIT = 2000
MAX_UNIT = 30000

GAP = 1200          # between units, and from the outer units to the met3 edge
VIA3 = tech.rule("via3.1")
VIA3_SPACE = tech.rule("via3.2")
VIA3_INSIDE = 200   # capm.4 asks 0.14 um
TRACK = 400
TIE_DROP = 500      # from a dummy's capm edge to its tie via3
BUS = tech.rule("m5.1")
BUS_PITCH = BUS + 4000    # m5.2 asks 1.6 um; more keeps the buses of one side apart
BUS_CLEARANCE = 2000
VIA4 = tech.rule("via4.1")
PAD = 1200          # met4 under a via4, via4.4 asks 0.19 um a side
SHIELD = 400
TRACK_END = 300     # m4.2, between a column's own track and the BOT track beyond it
BUS_GAP = tech.rule("m5.2")
VIA4_END = VIA4 // 2 + tech.rule("m5.3")


def check_unit(unit):
    unit_nm = tech.to_nm(unit, "unit")
    if unit_nm < MIN_UNIT:
        raise ParameterError("unit", f"{unit} um is below the minimum of {MIN_UNIT / 1000:g} um of the kit's "
                             f"cap_mim_m3_1 generator")
    if unit_nm > MAX_UNIT:
        raise ParameterError("unit", f"{unit} um is above the largest cap_mim_m3_1 of the kit's generator, "
                             f"{MAX_UNIT / 1000:g} um")
    return unit_nm


def check_assignment(assignment, rows, columns):
    """The column pattern of a legal assignment, such as 'ABBA'."""
    check_count("rows", rows)
    check_count("columns", columns)
    if (not isinstance(assignment, (list, tuple)) or len(assignment) != rows
            or any(not isinstance(line, str) or len(line) != columns for line in assignment)):
        raise ParameterError("assignment", f"{rows} strings of {columns} letters are needed to fill the "
                             f"{rows} x {columns} grid, got {assignment!r}")
    letters = sorted(set("".join(assignment)))
    expected = [chr(ord("A") + index) for index in range(len(letters))]
    if letters != expected or len(letters) < 2:
        raise ParameterError("assignment", f"two or more capacitors named A, B, C ... without a gap are needed, "
                             f"got {''.join(letters)!r}")

    # each column belongs to one capacitor, so its top track crosses no other capacitor
    pattern = assignment[0]
    for column in range(columns):
        held = {line[column] for line in assignment}
        if len(held) > 1:
            raise ParameterError("assignment", f"column {column} holds {''.join(sorted(held))}; every column must "
                                 f"belong to one capacitor")

    for letter in letters:
        offset = sum(2 * column - (columns - 1) for column, held in enumerate(pattern) if held == letter)
        if offset:
            centroid = (offset / pattern.count(letter) + columns - 1) / 2
            raise ParameterError("assignment", f"capacitor {letter} has its centroid at column {centroid:g}, "
                                 f"not at the centre {(columns - 1) / 2:g}; the pattern {pattern} is not "
                                 f"centroid-symmetric")
    return pattern


def mim_array(unit, rows, columns, assignment, kit=tech.KIT):
    """Units of unit x unit um on a rows x columns grid inside one ring of dummy units.

    assignment holds one string a row; capacitor A is TOP_0, B is TOP_1 and so on."""
    if kit != tech.KIT:
        raise ParameterError("kit", f"only {tech.KIT} is supported, got {kit!r}")
    unit_nm = check_unit(unit)
    pattern = check_assignment(assignment, rows, columns)
    count = len(set(pattern))

    name = f"mim_u{fmt(unit)}_r{rows}_c{columns}_{pattern.lower()}"
    drawing = Drawing(name)
    pitch = unit_nm + GAP
    half = unit_nm // 2 // tech.GRID * tech.GRID

    def corner(column, row):
        return GAP + column * pitch, GAP + row * pitch

    height = 2 * GAP + (rows + 2) * unit_nm + (rows + 1) * GAP
    for row in range(rows + 2):
        for column in range(columns + 2):
            x0, y0 = corner(column, row)
            drawing.box("capm", x0, y0, x0 + unit_nm, y0 + unit_nm)
            dummy = row in (0, rows + 1) or column in (0, columns + 1)
            if dummy:
                draw_tie(drawing, x0, y0, unit_nm)
            else:
                cut_column(drawing, "via3", VIA3, VIA3_SPACE, x0 + half, y0, y0 + unit_nm, VIA3_INSIDE)

    # Buses alternate below and above the array, A below, B above, C below A and so on.
    # Every capacitor gets the same number of track positions of bus for each column it
    # owns. A bus ends a quarter pitch past the outer positions it covers, so it crosses one
    # shield fewer than it covers positions. In the extraction that nearly cancels the
    # fringe of its two ends, which a single-column capacitor would otherwise pay double.
    letters = sorted(set(pattern))
    owned = {letter: [column for column, held in enumerate(pattern, start=1) if held == letter]
             for letter in letters}
    per_column = max(-(-(max(held) - min(held) + 1) // len(held)) for held in owned.values())
    quarter = pitch // 4 // tech.GRID * tech.GRID

    def track_x(position):
        return corner(position, 0)[0] + half

    def shield_x(index):
        return index * pitch + GAP // 2

    def level_y(level, below):
        offset = BUS_CLEARANCE + BUS // 2 + level * BUS_PITCH
        return -offset if below else height + offset

    covered = {}
    for letter in letters:
        positions = per_column * len(owned[letter])
        first = (columns + 2 - positions) // 2
        covered[letter] = (first, first + positions - 1)

    # Every level on both sides is a full bar: a capacitor's bus with BOT on either side of
    # it, or BOT alone. With three or more capacitors a BOT guard follows the deepest level,
    # so the deepest buses have a neighbour on both sides as the others do.
    levels = (count + 1) // 2 + (1 if count > 2 else 0)
    lowest = min(first for first, _ in covered.values()) - 2
    highest = max(last for _, last in covered.values()) + 2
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
                drawing.box("met5", left, y - BUS // 2, right, y + BUS // 2)
                bars += [(outer[0], y, left - BUS_GAP), (right + BUS_GAP, y, outer[1])]
            else:
                bars.append((outer[0], y, outer[1]))
    for left, y, right in bars:
        drawing.box("met5", left, y - BUS // 2, right, y + BUS // 2)

    # Every track runs to the depth of the deepest level. A column's own track leaves the
    # array on its capacitor's side, and a track on BOT takes its place on the other side.
    reach = BUS_CLEARANCE + BUS // 2 + (levels - 1) * BUS_PITCH + PAD // 2
    first_via = corner(0, 1)[1] + VIA3_INSIDE - 100
    last_via = corner(0, rows)[1] + unit_nm - VIA3_INSIDE + 100
    for position in range(lowest, highest + 1):
        x = track_x(position)
        if not 1 <= position <= columns:
            draw_track(drawing, x, -reach, height + reach, height)
            continue
        letter = pattern[position - 1]
        _, y, _ = buses[letter]
        if y < 0:
            drawing.box("met4", x - TRACK // 2, -reach, x + TRACK // 2, last_via)
            draw_track(drawing, x, last_via + TRACK_END, height + reach, height)
        else:
            drawing.box("met4", x - TRACK // 2, first_via, x + TRACK // 2, height + reach)
            draw_track(drawing, x, -reach, first_via - TRACK_END, height)
        drawing.box("met4", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        drawing.box("via4", x - VIA4 // 2, y - VIA4 // 2, x + VIA4 // 2, y + VIA4 // 2)

    # The bottom plate reaches past the dummies to hold a BOT shield between every two
    # track positions. Each shield is tied to every BOT bar above it.
    drawing.box("met3", shield_x(lowest) - GAP // 2, 0, shield_x(highest + 1) + GAP // 2, height)
    for index in range(lowest, highest + 2):
        x = shield_x(index)
        drawing.box("met4", x - SHIELD // 2, -reach, x + SHIELD // 2, height + reach)
        for level in range(rows + 3):
            y = level * pitch + GAP // 2
            drawing.box("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
        for left, y, right in bars:
            if left + VIA4_END <= x <= right - VIA4_END:
                drawing.box("met4", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
                drawing.box("via4", x - VIA4 // 2, y - VIA4 // 2, x + VIA4 // 2, y + VIA4 // 2)
    drawing.merge()

    ports = [f"TOP_{index}" for index in range(count)] + ["BOT"]
    for index, letter in enumerate(letters):
        left, y, _ = buses[letter]
        drawing.label("met5", f"TOP_{index}", left + BUS // 2, y)
    drawing.label("met3", "BOT", GAP // 2, GAP // 2)

    spice = subcircuit(name, ports, assignment, unit_nm)
    units = {letter: rows * pattern.count(letter) for letter in sorted(set(pattern))}
    description = {
        "cell": name,
        "generator": "mim_array",
        "unit_um": unit, "grid": [rows, columns], "assignment": list(assignment),
        "capacitors": {letter: f"TOP_{ord(letter) - ord('A')}" for letter in units},
        "units": units,
        "dummies": "one ring of units, top plate on BOT",
        "rows": [],
        "rings": [],
    }
    return Generated(name, drawing, spice, description, ports)


def draw_track(drawing, x, y0, y1, height):
    """A track on BOT, tied to the met3 margin below or above the array."""
    drawing.box("met4", x - TRACK // 2, y0, x + TRACK // 2, y1)
    for y in (GAP // 2, height - GAP // 2):
        if y0 < y < y1:
            drawing.box("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)


def draw_tie(drawing, x0, y0, unit_nm):
    """A dummy's top plate to the met3 below it, along the unit's left edge, clear of any track."""
    x = x0 + VIA3_INSIDE + VIA3 // 2
    cut_column(drawing, "via3", VIA3, VIA3_SPACE, x, y0, y0 + unit_nm, VIA3_INSIDE)
    tie = y0 - TIE_DROP - VIA3 // 2
    drawing.box("via3", x - VIA3 // 2, tie - VIA3 // 2, x + VIA3 // 2, tie + VIA3 // 2)
    drawing.box("met4", x - TRACK // 2, tie - VIA3 // 2 - 100, x + TRACK // 2, y0 + unit_nm - VIA3_INSIDE + 100)


def subcircuit(name, ports, assignment, unit_nm):
    lines = [f".subckt {name} {' '.join(ports)}"]
    side = f"{unit_nm / 1000:g}"
    for row, line in enumerate(assignment):
        for column, letter in enumerate(line):
            top = f"TOP_{ord(letter) - ord('A')}"
            lines.append(f"XC{row}_{column} {top} BOT {MODEL} W={side} L={side}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
