"""Devices on one gate that keep their own sources and drains, in islands along one row."""

import klayout.db as kdb

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing
from hiblip.errors import ParameterError
from hiblip.mos import HALF, TERMINAL, Island, draw_row, route_islands
from hiblip.rings import CLEARANCE, DEFAULT_WIDTH, draw_ring, fmt, ring_width
from hiblip.sizes import check_row, device_size

# one letter a device in the row description
MOST_DEVICES = 26


def check_fingers(fingers):
    if not isinstance(fingers, (list, tuple)) or not 2 <= len(fingers) <= MOST_DEVICES:
        raise ParameterError("fingers", f"a list of 2 to {MOST_DEVICES} whole numbers expected, got {fingers!r}")
    for value in fingers:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ParameterError("fingers", f"every entry must be a whole number of at least 1, got {value!r}")


def plan(fingers):
    """(device, gates, mirrored) of every island from left to right.

    One device sits whole in the centre: the odd count with the fewest gates, or with no odd
    count the fewest gates. Every other device is halved into two islands at equal distances
    on either side, odd counts nearest the centre, and the extra gate of each odd count goes to
    the right and the left in turn, so that the sides stay equally long. Islands left of the
    centre are drawn mirrored, so that a drain end faces outward on both sides."""
    count = len(fingers)
    odd = [device for device in range(count) if fingers[device] % 2]
    centre = min(odd or range(count), key=lambda device: (fingers[device], device))
    others = sorted((device for device in range(count) if device != centre),
                    key=lambda device: (fingers[device] % 2 == 0, fingers[device], device))
    left, right = [], []
    larger_right = True
    for device in others:
        half, extra = divmod(fingers[device], 2)
        sides = (half, half)
        if extra:
            sides = (half, half + 1) if larger_right else (half + 1, half)
            larger_right = not larger_right
        left.append((device, sides[0], True))
        right.append((device, sides[1], False))
    islands = left[::-1] + [(centre, fingers[centre], False)] + right
    return [island for island in islands if island[1]]


def island_kinds(gates, device, mirrored):
    inner = ["S" if index % 2 == 0 else ("D", device) for index in range(gates + 1)]
    kinds = [inner[0]] + inner + [inner[-1]]
    return kinds[::-1] if mirrored else kinds


def island_ends(gates, mirrored):
    if gates % 2 == 0:
        return ["S", "S"]
    return ["D", "S"] if mirrored else ["S", "D"]


def centroids(islands, count):
    """Each device's gate centroid from the middle of the row, in nm."""
    places = {device: [] for device in range(count)}
    for island in islands:
        xs = island.xs()
        places[island.device] += [(xs[index] + xs[index + 1]) / 2 for index in range(1, len(xs) - 2)]
    middle = (islands[0].xs()[0] + islands[-1].xs()[-1]) / 2
    return [sum(places[device]) / len(places[device]) - middle for device in range(count)]


def copies(device, w, l, fingers, kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """Devices of fingers[k] gates of W x L (um) each, one gate G, device k with drain Dk and source Sk."""
    info, w_nm, l_nm = device_size(device, w, l, kit)
    check_fingers(fingers)
    ring_nm = ring_width(ring)
    layout = plan(fingers)
    check_row(sum(fingers) + 3 * len(layout), l_nm, w_nm, ring_nm)

    kind = info["type"]
    name = f"copies_{kind}_w{fmt(w)}_l{fmt(l)}_f{'_'.join(str(value) for value in fingers)}"
    drawing = Drawing(name)

    # islands a diffusion spacing apart
    islands = []
    dx = 0
    for number, (index, gates, mirrored) in enumerate(layout):
        letter = chr(ord("A") + index)
        part = Drawing(f"{name}_island{number}", drawing.layout)
        row = draw_row(part, kind, w_nm, l_nm, island_kinds(gates, index, mirrored), ["d"] + [letter] * gates + ["d"])
        drawing.place(part, kdb.Trans(dx, 0))
        islands.append(Island(row, dx, index))
        dx += row.terminals[-1] + TERMINAL + tech.rule("difftap.3")

    # one implant over the gaps, which are narrower than the implant spacing
    implant = "nsdm" if kind == "n" else "psdm"
    enclosure = tech.rule("nsd.5a")
    drawing.box(implant, islands[0].xs()[0] - HALF - enclosure, -enclosure,
                islands[-1].xs()[-1] + HALF + enclosure, w_nm + enclosure)

    routes = route_islands(drawing, islands, len(fingers))
    core = drawing.bbox()
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    ring_kind = "ptap" if kind == "n" else "nwell"
    outer = draw_ring(drawing, ring_kind, inner, ring_nm)
    drawing.merge()

    # labels of device k at k + 1 parts of the row's length in count + 1, so they stand apart
    ports = [port for index in range(len(fingers)) for port in (f"D{index}", f"S{index}")] + ["G", "B"]
    span = routes.gate[2] - routes.gate[0]
    for index in range(len(fingers)):
        x = routes.gate[0] + span * (index + 1) // (len(fingers) + 1)
        for port, box in ((f"D{index}", routes.drains[index]), (f"S{index}", routes.sources[index])):
            drawing.label("met2", port, x, (box[1] + box[3]) // 2)
    box = routes.gate
    drawing.label("met2", "G", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    drawing.label("met1", "B", (outer[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)

    lines = [f".subckt {name} {' '.join(ports)}"]
    for index, gates in enumerate(fingers):
        for number in range(gates):
            lines.append(f"XM{index}_{number + 1} D{index} G S{index} B {info['model']} "
                         f"W={w_nm / 1000:g} L={l_nm / 1000:g}")
    lines.append(f".ends {name}")

    offsets = centroids(islands, len(fingers))
    rows = {
        "cell": name, "generator": "copies", "device": device,
        "w_um": w, "l_um": l, "fingers": list(fingers),
        "centroids_um": {f"D{index}": round(offset / 1000, 3) for index, offset in enumerate(offsets)},
        "rows": [{"device": device, "order": "".join(island.row.order),
                  "devices": {chr(ord("A") + island.device): f"D{island.device}"},
                  "sources": {chr(ord("A") + island.device): f"S{island.device}"},
                  "ends": island_ends(gates, mirrored),
                  "dummies": "both ends, gate, source and drain on the terminal beyond"}
                 for island, (_, gates, mirrored) in zip(islands, layout)],
        "rings": [{"kind": ring_kind, "inner": list(inner), "outer": list(outer), "net": "B", "tied": "B"}],
    }
    return Generated(name, drawing, "\n".join(lines) + "\n", rows, ports)
