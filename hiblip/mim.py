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

    # bottom plate under every unit, dummies included
    width = 2 * GAP + (columns + 2) * unit_nm + (columns + 1) * GAP
    height = 2 * GAP + (rows + 2) * unit_nm + (rows + 1) * GAP
    drawing.box("met3", 0, 0, width, height)

    for row in range(rows + 2):
        for column in range(columns + 2):
            x0, y0 = corner(column, row)
            drawing.box("capm", x0, y0, x0 + unit_nm, y0 + unit_nm)
            dummy = row in (0, rows + 1) or column in (0, columns + 1)
            if dummy:
                draw_tie(drawing, x0, y0, unit_nm)
            else:
                cut_column(drawing, "via3", VIA3, VIA3_SPACE, x0 + half, y0, y0 + unit_nm, VIA3_INSIDE)

    # Buses alternate below and above the array, so that two capacitors need no crossing.
    # Each bus is as long as its capacitor's share, the same length for every column it
    # serves, so that the wiring of each capacitor grows with its unit count.
    letters = sorted(set(pattern))
    centres = {letter: [corner(column, 0)[0] + half for column, held in enumerate(pattern, start=1) if held == letter]
               for letter in letters}
    step = 2 * tech.GRID
    share = max(-(-(max(xs) - min(xs) + 2 * PAD) // (len(xs) * step)) * step for xs in centres.values())
    middle = (corner(1, 0)[0] + corner(columns, 0)[0] + 2 * half) // 2 // tech.GRID * tech.GRID
    first_via = corner(0, 1)[1] + VIA3_INSIDE - 100
    last_via = corner(0, rows)[1] + unit_nm - VIA3_INSIDE + 100
    buses = {}
    for index, letter in enumerate(letters):
        level = index // 2
        if index % 2 == 0:
            y = -BUS_CLEARANCE - BUS // 2 - level * BUS_PITCH
        else:
            y = height + BUS_CLEARANCE + BUS // 2 + level * BUS_PITCH
        length = share * len(centres[letter])
        buses[letter] = (middle - length // 2, y, middle + length // 2)
        for x in centres[letter]:
            if index % 2 == 0:
                drawing.box("met4", x - TRACK // 2, y - PAD // 2, x + TRACK // 2, last_via)
            else:
                drawing.box("met4", x - TRACK // 2, first_via, x + TRACK // 2, y + PAD // 2)
            drawing.box("met4", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
            drawing.box("via4", x - VIA4 // 2, y - VIA4 // 2, x + VIA4 // 2, y + VIA4 // 2)
        left, _, right = buses[letter]
        drawing.box("met5", left, y - BUS // 2, right, y + BUS // 2)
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
