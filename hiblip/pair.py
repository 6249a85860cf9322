"""Common-centroid differential pair in one row or in two facing rows."""

import klayout.db as kdb

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing
from hiblip.errors import ParameterError
from hiblip.mirror import symmetric
from hiblip.mos import COLUMN, column, draw_core, route_split_gate, via
from hiblip.rings import CLEARANCE, DEFAULT_WIDTH, draw_ring, fmt, ring_width
from hiblip.sizes import check_count, check_row, device_size, split_fingers

PATTERNS = ("ABBA", "ABBA/BAAB")
A, B = 0, 1


def row_slots(pairs, first):
    """Slots of one row with `pairs` gate pairs a side, symmetric where the count allows."""
    if pairs % 2 == 0:
        half = symmetric([pairs, pairs])
    else:
        half = [A, B] * pairs
    return half if first == A else [B if slot == A else A for slot in half]


def diff_pair(device, w, l, fingers=4, pattern="ABBA", kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """Two matched devices A and B of `fingers` fingers W x L (um) each, sources joined; ring=0
    draws no ring."""
    info, w_nm, l_nm = device_size(device, w, l, kit)
    check_count("fingers", fingers)
    if pattern not in PATTERNS:
        raise ParameterError("pattern", f"one of {', '.join(PATTERNS)} expected, got {pattern!r}")
    ring_nm = ring_width(ring, optional=True)

    # one row needs an even number of gate pairs a side to read the same from both ends,
    # and two rows take half of them each
    rows = 1 if pattern == "ABBA" else 2
    split, drawn_w = split_fingers(info, w, w_nm, [fingers], multiple=4)
    pairs = fingers * split // 2
    if rows == 2:
        pairs //= 2
    check_row(4 * pairs + 2, l_nm, rows * w_nm, ring_nm)

    kind = info["type"]
    name = f"pair_{kind}_w{fmt(w)}_l{fmt(l)}_f{fingers}_{'abba' if rows == 1 else 'abba_baab'}"
    if not ring_nm:
        name += "_noring"
    drawing = Drawing(name)
    top = Drawing(f"{name}_top", drawing.layout)
    top_row = draw_core(top, kind, drawn_w, l_nm, row_slots(pairs, A))
    route_split_gate(top, top_row, [A, B], [A, B])
    drawing.place(top, kdb.Trans())
    described = [top_row]
    straps = {"G": top_row.gate_straps, "D": top_row.drain_straps}
    source = top_row.source_strap

    if rows == 2:
        # the lower row faces the upper one, shifted by one terminal so that no drain
        # column meets a drain column of the other row, and shares its drain straps
        bottom = Drawing(f"{name}_bottom", drawing.layout)
        bottom_row = draw_core(bottom, kind, drawn_w, l_nm, row_slots(pairs, B))
        route_split_gate(bottom, bottom_row, [B, A], [B, A])
        near = top_row.drain_straps[A]
        offset_y = near[3] + bottom_row.drain_straps[A][1]
        shift = top_row.pitch
        drawing.place(bottom, kdb.Trans(kdb.Trans.M0, shift, offset_y))
        described.insert(0, bottom_row)
        join_rows(drawing, top_row, bottom_row, shift, offset_y)

    core = drawing.bbox()
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    ring_kind = "ptap" if kind == "n" else "nwell"
    rings = []
    if ring_nm:
        outer = draw_ring(drawing, ring_kind, inner, ring_nm)
        rings.append({"kind": ring_kind, "inner": list(inner), "outer": list(outer), "net": "B"})
    drawing.merge()

    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    for letter, device_index in (("A", A), ("B", B)):
        box = straps["D"][device_index]
        drawing.label("met2", f"D{letter}", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        box = straps["G"][device_index]
        drawing.label("met2", f"G{letter}", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    drawing.label("met1", "S", (source[0] + source[2]) // 2, (source[1] + source[3]) // 2)
    if ring_nm:
        drawing.label("met1", "B", (outer[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)

    order = [row.order for row in described]
    spice = subcircuit(name, ports, info["model"], order, drawn_w, l_nm)
    description = {
        "cell": name, "generator": "diff_pair", "device": device,
        "w_um": w, "l_um": l, "fingers": fingers, "pattern": pattern, "drawn_w_um": drawn_w / 1000,
        "rows": [{"device": device, "order": "".join(letters), "devices": {"A": "DA", "B": "DB"},
                  "dummies": "both ends, gate, source and drain on S"} for letters in order],
        "rings": rings,
    }
    return Generated(name, drawing, spice, description, ports)


def join_rows(drawing, top_row, bottom_row, shift, offset_y):
    """Tie the gate straps and source straps of the lower row to those of the upper row with
    met1 columns outside the rows: GA on the left, GB on the right, S outermost on both sides."""
    def moved(box):
        x0, y0, x1, y1 = box
        return (x0 + shift, offset_y - y1, x1 + shift, offset_y - y0)

    left = min(top_row.gate_straps[A][0], moved(bottom_row.gate_straps[A])[0])
    right = max(top_row.gate_straps[B][2], moved(bottom_row.gate_straps[B])[2])
    pitch = COLUMN + tech.rule("m1.2")
    sides = {A: left - pitch, B: right + pitch}
    for device, x in sides.items():
        upper = top_row.gate_straps[device]
        lower = moved(bottom_row.gate_straps[device])
        for box in (upper, lower):
            drawing.box("met2", min(box[0], x - COLUMN // 2), box[1], max(box[2], x + COLUMN // 2), box[3])
            via(drawing, x, (box[1] + box[3]) // 2)
        column(drawing, x, lower[1], upper[3])

    upper = top_row.source_strap
    lower = moved(bottom_row.source_strap)
    for x in (sides[A] - pitch, sides[B] + pitch):
        drawing.box("met1", min(upper[0], x - COLUMN // 2), upper[1], max(upper[2], x + COLUMN // 2), upper[3])
        drawing.box("met1", min(lower[0], x - COLUMN // 2), lower[1], max(lower[2], x + COLUMN // 2), lower[3])
        column(drawing, x, lower[1], upper[3])


def subcircuit(name, ports, model, rows, w_nm, l_nm):
    lines = [f".subckt {name} {' '.join(ports)}"]
    bulk = "B"
    count = {"A": 0, "B": 0}
    for order in rows:
        for letter in order:
            if letter == "d":
                continue
            count[letter] += 1
            lines.append(f"XM{letter}_{count[letter]} D{letter} G{letter} S {bulk} {model} "
                         f"W={w_nm / 1000:g} L={l_nm / 1000:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
