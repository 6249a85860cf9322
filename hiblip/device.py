"""One MOS device of whole gates in one row inside its guard ring."""

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing
from hiblip.errors import ParameterError
from hiblip.mos import Island, draw_row, route_islands
from hiblip.rings import CLEARANCE, DEFAULT_WIDTH, draw_ring, fmt, ring_width
from hiblip.sizes import check_count, check_row, device_size

BODIES = ("B", "S")


def terminals(gates):
    """Terminals of a row of whole gates with a dummy at each end, a source first. An odd count
    ends on a drain, which the right dummy then sits on."""
    inner = ["S" if index % 2 == 0 else ("D", 0) for index in range(gates + 1)]
    return [inner[0]] + inner + [inner[-1]]


def ends(gates):
    return ["S", "S"] if gates % 2 == 0 else ["S", "D"]


def device(device, w, l, fingers=1, body="B", kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """A device of `fingers` gates of W x L (um) each. body="B" gives the ring a port of its own;
    body="S" ties the ring, and for PMOS the n-well, to the source inside the cell."""
    info, w_nm, l_nm = device_size(device, w, l, kit)
    check_count("fingers", fingers)
    if not isinstance(body, str) or body not in BODIES:
        raise ParameterError("body", f"one of {', '.join(BODIES)} expected, got {body!r}")
    ring_nm = ring_width(ring)
    check_row(fingers + 2, l_nm, w_nm, ring_nm)

    kind = info["type"]
    name = f"device_{kind}_w{fmt(w)}_l{fmt(l)}_f{fingers}" + ("_body_s" if body == "S" else "")
    drawing = Drawing(name)
    order = ["d"] + ["A"] * fingers + ["d"]
    row = draw_row(drawing, kind, w_nm, l_nm, terminals(fingers), order)
    routes = route_islands(drawing, [Island(row, 0, 0)], 1, own_sources=False)
    core = drawing.bbox()
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    ring_kind = "ptap" if kind == "n" else "nwell"
    outer = draw_ring(drawing, ring_kind, inner, ring_nm)

    # The source strap reaches the ring on the left only, because an odd row ends on its drain.
    strap = routes.sources[None]
    if body == "S":
        drawing.box("met1", inner[0], strap[1], strap[2], strap[3])
    drawing.merge()

    ports = ["D", "G", "S"] + (["B"] if body == "B" else [])
    for port, box, layer in (("D", routes.drains[0], "met2"), ("G", routes.gate, "met2"), ("S", strap, "met1")):
        drawing.label(layer, port, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    if body == "B":
        drawing.label("met1", "B", (outer[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)

    lines = [f".subckt {name} {' '.join(ports)}"]
    for index in range(fingers):
        lines.append(f"XM_{index + 1} D G S {body} {info['model']} W={w_nm / 1000:g} L={l_nm / 1000:g}")
    lines.append(f".ends {name}")

    rows = {
        "cell": name, "generator": "device", "device": device,
        "w_um": w, "l_um": l, "fingers": fingers, "body": body,
        "rows": [{"device": device, "order": "".join(order), "devices": {"A": "D"}, "ends": ends(fingers),
                  "dummies": "both ends, gate, source and drain on the terminal beyond"}],
        "rings": [{"kind": ring_kind, "inner": list(inner), "outer": list(outer), "net": body, "tied": body}],
    }
    return Generated(name, drawing, "\n".join(lines) + "\n", rows, ports)
