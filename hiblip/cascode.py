"""Cascode stack: a lower and an upper device in two rows inside one ring."""

import klayout.db as kdb

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing
from hiblip.mirror import interleave
from hiblip.mos import COLUMN, GATE_CUT, SOURCE_STRAP, STRAP_PITCH, draw_core, route_common_gate, strap_at
from hiblip.rings import CLEARANCE, DEFAULT_WIDTH, draw_ring, fmt, ring_width
from hiblip.sizes import check_count, check_row, device_size, split_fingers


def cascode(device, w_lower, l_lower, fingers_lower, w_upper, l_upper, fingers_upper,
            kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """The lower device (source S, gate G_LOWER) feeds the source of the upper device
    (gate G_UPPER, drain D); sizes in um, W per finger. ring=0 draws no ring."""
    info, lower_w, lower_l = device_size(device, w_lower, l_lower, kit, "w_lower", "l_lower")
    _, upper_w, upper_l = device_size(device, w_upper, l_upper, kit, "w_upper", "l_upper")
    check_count("fingers_lower", fingers_lower)
    check_count("fingers_upper", fingers_upper)
    ring_nm = ring_width(ring, optional=True)
    lower_split, lower_drawn = split_fingers(info, w_lower, lower_w, [fingers_lower], w_name="w_lower")
    upper_split, upper_drawn = split_fingers(info, w_upper, upper_w, [fingers_upper], w_name="w_upper")
    check_row(fingers_lower * lower_split + 2, lower_l, lower_w + upper_w, ring_nm, "l_lower", "w_lower")
    check_row(fingers_upper * upper_split + 2, upper_l, lower_w + upper_w, ring_nm, "l_upper", "w_upper")

    kind = info["type"]
    name = (f"cascode_{kind}_w{fmt(w_lower)}_l{fmt(l_lower)}_f{fingers_lower}"
            f"_w{fmt(w_upper)}_l{fmt(l_upper)}_f{fingers_upper}")
    if not ring_nm:
        name += "_noring"
    drawing = Drawing(name)

    lower = Drawing(f"{name}_lower", drawing.layout)
    lower_row = draw_core(lower, kind, lower_drawn, lower_l, interleave([fingers_lower * lower_split // 2]))
    route_common_gate(lower, lower_row, 1)
    upper = Drawing(f"{name}_upper", drawing.layout)
    upper_row = draw_core(upper, kind, upper_drawn, upper_l, interleave([fingers_upper * upper_split // 2]))
    route_common_gate(upper, upper_row, 1)

    # the upper row's source strap lies on the lower row's drain strap
    middle = lower_drawn + GATE_CUT + STRAP_PITCH
    shift_y = middle - (SOURCE_STRAP[0] + SOURCE_STRAP[1]) // 2
    lower_span = lower_row.terminals[-1]
    upper_span = upper_row.terminals[-1]
    shift_x = (lower_span - upper_span) // 2
    shift_x -= shift_x % tech.GRID
    drawing.place(lower, kdb.Trans())
    drawing.place(upper, kdb.Trans(shift_x, shift_y))
    low, high = strap_at(middle)
    left = min(lower_row.terminals[0], upper_row.terminals[0] + shift_x) - COLUMN // 2
    right = max(lower_row.terminals[-1], upper_row.terminals[-1] + shift_x) + COLUMN // 2
    drawing.box("met1", left, low, right, high)

    core = drawing.bbox()
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    ring_kind = "ptap" if kind == "n" else "nwell"
    rings = []
    if ring_nm:
        outer = draw_ring(drawing, ring_kind, inner, ring_nm)
        rings.append({"kind": ring_kind, "inner": list(inner), "outer": list(outer), "net": "B"})
    drawing.merge()

    def centre(box, dx=0, dy=0):
        return (box[0] + box[2]) // 2 + dx, (box[1] + box[3]) // 2 + dy

    ports = ["D", "G_UPPER", "G_LOWER", "S", "B"]
    drawing.label("met2", "D", *centre(upper_row.drain_straps[0], shift_x, shift_y))
    drawing.label("met2", "G_UPPER", *centre(upper_row.gate_straps[None], shift_x, shift_y))
    drawing.label("met2", "G_LOWER", *centre(lower_row.gate_straps[None]))
    drawing.label("met1", "S", *centre(lower_row.source_strap))
    if ring_nm:
        drawing.label("met1", "B", (outer[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)

    lines = [f".subckt {name} {' '.join(ports)}"]
    for index in range(fingers_lower * lower_split):
        lines.append(f"XL_{index + 1} X G_LOWER S B {info['model']} W={lower_drawn / 1000:g} L={lower_l / 1000:g}")
    for index in range(fingers_upper * upper_split):
        lines.append(f"XU_{index + 1} D G_UPPER X B {info['model']} W={upper_drawn / 1000:g} L={upper_l / 1000:g}")
    lines.append(f".ends {name}")

    rows = {
        "cell": name, "generator": "cascode", "device": device,
        "lower": {"w_um": w_lower, "l_um": l_lower, "fingers": fingers_lower, "drawn_w_um": lower_drawn / 1000},
        "upper": {"w_um": w_upper, "l_um": l_upper, "fingers": fingers_upper, "drawn_w_um": upper_drawn / 1000},
        "rows": [{"device": device, "order": "".join(row.order), "devices": {"A": net},
                  "dummies": "both ends, gate, source and drain on the row's source"}
                 for row, net in ((lower_row, "X"), (upper_row, "D"))],
        "rings": rings,
    }
    return Generated(name, drawing, "\n".join(lines) + "\n", rows, ports)
