"""Current mirror: an interdigitated row of unit devices, or a common-centroid array of them,
inside its guard ring."""

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing
from hiblip.errors import ParameterError
from hiblip.sizes import check_count, check_row, device_size, split_fits, splits
from hiblip.mos import (ISLAND_GAP, TERMINAL, draw_core, draw_units, parse_units, route_common_gate,
                        unit_row_pitch)
from hiblip.rings import CLEARANCE, DEFAULT_WIDTH, draw_ring, fmt, ring_width

PATTERNS = ("ABAB", "ABBA")


def check_ratio(ratio):
    if not isinstance(ratio, (list, tuple)) or len(ratio) < 2:
        raise ParameterError("ratio", f"a list of two or more whole numbers expected, got {ratio!r}")
    for value in ratio:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ParameterError("ratio", f"every entry must be a whole number of at least 1, got {value!r}")


def interleave(counts):
    """Spread slots so that each device's share grows evenly along the row."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for step in range(total):
        deficit = [count * (step + 1) / total - done for count, done in zip(counts, placed)]
        device = max(range(len(counts)), key=lambda index: (deficit[index], -index))
        placed[device] += 1
        order.append(device)
    return order


def symmetric(counts):
    """A slot order that reads the same from both ends, so every device shares one centroid."""
    odd = [device for device, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ParameterError("pattern", "ABBA needs an even number of gate pairs in every device but one, "
                             f"got pairs {counts}; use more fingers or ABAB")
    half = interleave([count // 2 for count in counts]) if any(count // 2 for count in counts) else []
    return half + odd + half[::-1]


def slot_order(counts, pattern):
    if pattern == "ABAB":
        return interleave(counts)
    return symmetric(counts)


def interleaved(slots):
    """No device lies wholly to one side of another."""
    spans = {}
    for place, device in enumerate(slots):
        spans[device] = (spans.get(device, (place,))[0], place)
    ends = list(spans.values())
    return all(first[1] > second[0] and second[1] > first[0]
               for index, first in enumerate(ends) for second in ends[index + 1:])


def mirror(device, ratio, w, l, fingers=1, pattern="ABAB", series=1, kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """A mirror of len(ratio) devices; device k has ratio[k] unit devices of `fingers` fingers W x L (um),
    and every finger is drawn as `series` gates of L in series. ring=0 draws no ring and makes the
    bulk a port B of its own."""
    info, w_nm, l_nm = device_size(device, w, l, kit)
    check_count("fingers", fingers)
    check_count("series", series)
    check_ratio(ratio)
    counts = [value * fingers for value in ratio]
    grid = None
    if isinstance(pattern, str) and "/" in pattern:
        grid = array_rows(pattern, counts)
    elif pattern not in PATTERNS:
        raise ParameterError("pattern", f"one of {', '.join(PATTERNS)}, or one string a row joined by /, "
                             f"expected, got {pattern!r}")
    ring_nm = ring_width(ring, optional=True)
    if grid is None and series == 1:
        split = split_row(info, counts, l_nm, w_nm, ring_nm, pattern)
        if split:
            return split_mirror(device, info, ratio, w, l, fingers, pattern, ring_nm, w_nm, l_nm, split)

    # whole units: one row of islands, or the rows of the pattern from the bottom up
    devices = len(ratio)
    if grid is None:
        islands = max(1, -(-sum(count % 2 for count in counts) // 2))
        check_row(sum(counts) * series + 4 * islands, l_nm, w_nm, ring_nm)
        grid = [arrange(counts, pattern, series, l_nm + TERMINAL)]
    else:
        check_row(len(grid[0]) * series + 2, l_nm, len(grid) * unit_row_pitch(w_nm, devices), ring_nm)
        grid = [[row] for row in reversed(grid)]
    return draw_mirror(device, ratio, w, l, fingers, pattern, series, grid, kit, ring)


def split_row(info, gates, l_nm, w_nm, ring_nm, pattern):
    """The number of gates a finger is drawn as and the slot order of the row, or None where no
    split that the width allows interleaves the devices.

    Gates sit in pairs around a shared drain, so a device of one pair cannot be spread. We draw
    every finger as two or four narrower gates until the devices interleave."""
    for split in splits(gates):
        if not split_fits(info, w_nm, split):
            return None
        check_row(sum(gates) * split + 2, l_nm, w_nm, ring_nm)
        pairs = [count * split // 2 for count in gates]
        slots = slot_order(pairs, pattern)
        if interleaved(slots):
            return split, slots
    return None


def split_mirror(device, info, ratio, w, l, fingers, pattern, ring_nm, w_nm, l_nm, split):
    split, slots = split
    drawn_w = w_nm // split

    kind = info["type"]
    name = (f"mirror_{kind}_w{fmt(w)}_l{fmt(l)}_f{fingers}_r{'_'.join(str(value) for value in ratio)}"
            f"_{pattern.lower()}")
    if not ring_nm:
        name += "_noring"
    drawing = Drawing(name)
    row = draw_core(drawing, kind, drawn_w, l_nm, slots)
    route_common_gate(drawing, row, len(ratio))
    inner, outer, rings = enclose(drawing, kind, row.source_strap, ring_nm)
    ports = label(drawing, kind, row, len(ratio), inner, outer)

    spice = subcircuit(name, ports, info["model"], kind, row.order, drawn_w, l_nm)
    rows = {
        "cell": name,
        "generator": "mirror",
        "device": device,
        "w_um": w, "l_um": l, "fingers": fingers, "ratio": list(ratio), "pattern": pattern,
        "drawn_w_um": drawn_w / 1000,
        "rows": [{"device": device, "order": "".join(row.order),
                  "devices": {chr(ord("A") + index): f"D{index}" for index in range(len(ratio))},
                  "dummies": "both ends, gate, source and drain on S"}],
        "rings": rings,
    }
    return Generated(name, drawing, spice, rows, ports)


def enclose(drawing, kind, strap, ring_nm):
    """The guard ring around everything drawn so far, where ring_nm is not 0; returns its inner
    and outer box (None without a ring) and the rings for the description."""
    core = drawing.bbox()
    ring_kind = "ptap" if kind == "n" else "nwell"
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    outer, rings = None, []
    if ring_nm:
        outer = draw_ring(drawing, ring_kind, inner, ring_nm)
        rings.append({"kind": ring_kind, "inner": list(inner), "outer": list(outer),
                      "net": "S" if kind == "n" else "B"})

        # the p-tap ring of an NMOS mirror is its source rail
        if kind == "n":
            drawing.box("met1", inner[0], strap[1], inner[2], strap[3])
    drawing.merge()
    return inner, outer, rings


def label(drawing, kind, row, devices, inner, outer):
    """Port labels on the straps that the drawn rows report; returns the ports. Without a ring
    (outer None) the bulk is a port B of its own, labelled by the ring that the cell will share."""
    tied = kind == "n" and outer is not None
    ports = [f"D{index}" for index in range(devices)] + ["G", "S"] + ([] if tied else ["B"])
    for index, box in row.drain_straps.items():
        drawing.label("met2", f"D{index}", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    box = row.gate_straps[None]
    drawing.label("met2", "G", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    strap = row.source_strap
    drawing.label("met1", "S", (strap[0] + strap[2]) // 2, (strap[1] + strap[3]) // 2)
    if kind == "p" and outer is not None:
        drawing.label("met1", "B", (outer[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)
    return ports


def subcircuit(name, ports, model, kind, order, w_nm, l_nm):
    lines = [f".subckt {name} {' '.join(ports)}"]
    bulk = "B" if "B" in ports else "S"
    count = {}
    for letter in order:
        if letter == "d":
            continue
        device = ord(letter) - ord("A")
        count[device] = count.get(device, 0) + 1
        lines.append(f"XM{device}_{count[device]} D{device} G S {bulk} {model} "
                     f"W={w_nm / 1000:g} L={l_nm / 1000:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# Whole units

def letter_of(device):
    return chr(ord("A") + device)


def arrange(counts, pattern, series, pitch):
    """One row of whole units as islands of unit strings.

    A device of an odd count ends an island with one unit, so every two such devices take an
    island of their own. The pairs start in the ABAB order, cut into islands of near equal
    length, and are then moved one swap at a time while that helps: ABAB until every device
    interleaves with every other, ABBA until no device's centroid can come closer to the
    centre of the row."""
    odd = [device for device, count in enumerate(counts) if count % 2]
    islands = max(1, -(-len(odd) // 2))
    ends = odd + [None] * (2 * islands - len(odd))
    pairs = interleave([count // 2 for count in counts])
    lengths = [(ends[2 * index] is not None) + (ends[2 * index + 1] is not None) for index in range(islands)]
    shares = [0] * islands
    for _ in pairs:
        island = min(range(islands), key=lambda index: (lengths[index], index))
        shares[island] += 1
        lengths[island] += 2
    state, start = [], 0
    for island, share in enumerate(shares):
        state.append((ends[2 * island], tuple(pairs[start:start + share]), ends[2 * island + 1]))
        start += share

    def score(candidate):
        places = unit_places(candidate, series, pitch)
        apart = separated([device for island in candidate for device in units_of(island)])
        if pattern == "ABAB":
            return (apart,)
        centre = sum(places.pop(None)) / 2
        offsets = [abs(sum(xs) / len(xs) - centre) for xs in places.values()]
        return (round(max(offsets), 3), round(sum(offset * offset for offset in offsets), 3), apart)

    state = settle(tuple(state), score)
    return ["".join(letter_of(device) for device in units_of(island)) for island in state]


def units_of(island):
    left, pairs, right = island
    return ([left] if left is not None else []) + [device for device in pairs for _ in range(2)] + (
        [right] if right is not None else [])


def unit_places(state, series, pitch):
    """The centre of every unit in nm, by device, and under None the two ends of the row."""
    places = {}
    x = 0
    for island in state:
        units = units_of(island)
        for unit, device in enumerate(units):
            places.setdefault(device, []).append(x + (1 + unit * series + series / 2) * pitch)
        x += (len(units) * series + 2) * pitch + ISLAND_GAP
    places[None] = (0, x - ISLAND_GAP)
    return places


def separated(units):
    """The number of device pairs of which one lies wholly to one side of the other."""
    spans = {}
    for place, device in enumerate(units):
        spans[device] = (spans.get(device, (place,))[0], place)
    ends = list(spans.values())
    return sum(1 for index, first in enumerate(ends) for second in ends[index + 1:]
               if first[1] < second[0] or second[1] < first[0])


def settle(state, score, limit=2000):
    """Take the first move that lowers the score until none does."""
    best = score(state)
    for _ in range(limit):
        for candidate in moves(state):
            value = score(candidate)
            if value < best:
                state, best = candidate, value
                break
        else:
            break
    return state


def moves(state):
    """Every island of the state with two pairs swapped, two island ends swapped, or one pair
    opened into a unit at each end of an island whose ends are on the source."""
    slots = [(island, place) for island, (_, pairs, _) in enumerate(state) for place in range(len(pairs))]
    for first, (island_a, place_a) in enumerate(slots):
        for island_b, place_b in slots[first + 1:]:
            if state[island_a][1][place_a] != state[island_b][1][place_b]:
                yield swapped_pairs(state, island_a, place_a, island_b, place_b)
    ends = [(island, side) for island in range(len(state)) for side in (0, 2)]
    for first, (island_a, side_a) in enumerate(ends):
        for island_b, side_b in ends[first + 1:]:
            if state[island_a][side_a] != state[island_b][side_b]:
                changed = [list(island) for island in state]
                changed[island_a][side_a], changed[island_b][side_b] = state[island_b][side_b], state[island_a][side_a]
                yield tuple(tuple(island) for island in changed)
    for island, (left, pairs, right) in enumerate(state):
        if left is None and right is None:
            for device in sorted(set(pairs)):
                rest = list(pairs)
                rest.remove(device)
                yield state[:island] + ((device, tuple(rest), device),) + state[island + 1:]


def swapped_pairs(state, island_a, place_a, island_b, place_b):
    changed = [list(island[1]) for island in state]
    changed[island_a][place_a], changed[island_b][place_b] = changed[island_b][place_b], changed[island_a][place_a]
    return tuple((island[0], tuple(pairs), island[2]) for island, pairs in zip(state, changed))


def array_rows(pattern, counts):
    """The rows of a two-dimensional pattern, top row first, each letter one unit.

    Every device must have ratio times fingers units, every row must be drawable as pairs with
    at most one unit alone at either end, and the devices must share one centroid: along each
    axis, the sum of every device's unit positions, counted in half pitches from the centre of
    the array, must be zero. Where that sum is odd by parity (an odd count over an even number of
    columns or rows), it may be one, so such a device lies half a pitch over its count from the
    centre."""
    rows = pattern.split("/")
    letters = "".join(letter_of(device) for device in range(len(counts)))
    for row in rows:
        if not row or set(row) - set(letters):
            raise ParameterError("pattern", f"every row must be a string of the letters {letters[0]} to {letters[-1]}, "
                                 f"one a unit, got {row!r} in {pattern!r}")
    if len({len(row) for row in rows}) > 1:
        raise ParameterError("pattern", "every row must hold the same number of units, got "
                             f"{' / '.join(str(len(row)) for row in rows)}")
    found = [pattern.count(name) for name in letters]
    if found != counts:
        raise ParameterError("pattern", f"the pattern holds {':'.join(map(str, found))} units of {letters}, "
                             f"where ratio times fingers gives {':'.join(map(str, counts))}")
    for number, row in enumerate(rows, 1):
        if parse_units(row) is None:
            raise ParameterError("pattern", f"row {number} ({row}) cannot be drawn: units share their drains in "
                                 "pairs, so a row must read as pairs of one letter with at most one unit alone at "
                                 "either end")
    for name in letters:
        offset = centroid_offset(rows, name)
        if offset:
            raise ParameterError("pattern", f"{name} is not common-centroid with the others: its centroid lies "
                                 f"{offset[0]:+.3g} units across and {offset[1]:+.3g} rows up from the centre of "
                                 f"the array, where its count allows at most {offset[2]:.3g} and {offset[3]:.3g}")
    return rows


def centroid_offset(rows, name):
    """The centroid of one device from the centre of the array in unit and row pitches, with
    the least its count allows on each axis, or None when it is within that least."""
    columns, height = len(rows[0]), len(rows)
    across = sum(2 * column - (columns - 1) for row in rows for column, item in enumerate(row) if item == name)
    up = sum((height - 1) - 2 * number for number, row in enumerate(rows) for item in row if item == name)
    count = sum(row.count(name) for row in rows)
    least = [count % 2 and columns % 2 == 0, count % 2 and height % 2 == 0]
    if abs(across) <= least[0] and abs(up) <= least[1]:
        return None
    return across / (2 * count), up / (2 * count), least[0] / (2 * count), least[1] / (2 * count)


def draw_mirror(device, ratio, w, l, fingers, pattern, series, grid, kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """A mirror of whole units from its rows, bottom row first, each a list of islands of unit
    strings; mirror() checks the rows before it calls this."""
    info, w_nm, l_nm = device_size(device, w, l, kit)
    ring_nm = ring_width(ring, optional=True)
    kind = info["type"]
    name = (f"mirror_{kind}_w{fmt(w)}_l{fmt(l)}_f{fingers}_r{'_'.join(str(value) for value in ratio)}"
            f"_{pattern.lower().replace('/', '_')}" + (f"_s{series}" if series > 1 else ""))
    if not ring_nm:
        name += "_noring"
    drawing = Drawing(name)
    units = draw_units(drawing, kind, w_nm, l_nm, series, grid, len(ratio))
    inner, outer, rings = enclose(drawing, kind, units.source_strap, ring_nm)
    ports = label(drawing, kind, units, len(ratio), inner, outer)

    ports_of = {letter_of(index): f"D{index}" for index in range(len(ratio))}
    islands = []
    for letters, kinds, order in units.islands:
        ends = ["S" if end == "S" else f"D{end[1]}" for end in (kinds[0], kinds[-1])]
        islands.append({"device": device, "order": "".join(order), "units": letters,
                        "devices": {item: port for item, port in ports_of.items() if item in letters},
                        "ends": ends,
                        "dummies": "both ends, gate, source and drain on the net of the end terminal"})
    spice = unit_subcircuit(name, ports, info["model"], kind, [letters for letters, _, _ in units.islands],
                            series, w_nm, l_nm)
    rows = {
        "cell": name,
        "generator": "mirror",
        "device": device,
        "w_um": w, "l_um": l, "fingers": fingers, "ratio": list(ratio), "pattern": pattern, "series": series,
        "gates": "whole", "drawn_w_um": w_nm / 1000,
        "rows": islands,
        "rings": rings,
    }
    return Generated(name, drawing, spice, rows, ports)


def unit_subcircuit(name, ports, model, kind, islands, series, w_nm, l_nm):
    """One device a gate. The parts of a unit run from its drain to the source through middle
    nets of its own, as the schematic draws a long device."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    bulk = "B" if "B" in ports else "S"
    count = {}
    for letters in islands:
        for item in letters:
            device = ord(item) - ord("A")
            count[device] = count.get(device, 0) + 1
            unit = f"{device}_{count[device]}"
            nets = [f"D{device}"] + [f"M{unit}_n{part}" for part in range(1, series)] + ["S"]
            for part in range(series):
                suffix = f"_s{part}" if part else ""
                lines.append(f"XM{unit}{suffix} {nets[part]} G {nets[part + 1]} {bulk} {model} "
                             f"W={w_nm / 1000:g} L={l_nm / 1000:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
