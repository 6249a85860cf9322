"""One MOS device of whole gates in one row inside its guard ring."""

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing
from hiblip.errors import ParameterError
from hiblip.mos import Island, draw_row, draw_units, route_islands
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


def device(device, w, l, fingers=1, body="B", series=1, kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """A device of `fingers` fingers of W x L (um) each, every finger drawn as `series` gates of L
    in series. body="B" gives the ring a port of its own; body="S" ties the ring, and for PMOS the
    n-well, to the source inside the cell."""
    info, w_nm, l_nm = device_size(device, w, l, kit)
    check_count("fingers", fingers)
    check_count("series", series)
    if not isinstance(body, str) or body not in BODIES:
        raise ParameterError("body", f"one of {', '.join(BODIES)} expected, got {body!r}")
    ring_nm = ring_width(ring)
    check_row(fingers + 2, l_nm, w_nm, ring_nm)
    check_row(fingers * series + 2, l_nm, w_nm, ring_nm, l_name="series")

    kind = info["type"]
    name = (f"device_{kind}_w{fmt(w)}_l{fmt(l)}_f{fingers}" + (f"_s{series}" if series > 1 else "")
            + ("_body_s" if body == "S" else ""))
    drawing = Drawing(name)
    order = ["d"] + ["A"] * (fingers * series) + ["d"]
    if series == 1:
        row = draw_row(drawing, kind, w_nm, l_nm, terminals(fingers), order)
        routes = route_islands(drawing, [Island(row, 0, 0)], 1, own_sources=False)
        gate, drain, strap = routes.gate, routes.drains[0], routes.sources[None]
    else:
        # the unit row of the mirror, one device of `fingers` units
        units = draw_units(drawing, kind, w_nm, l_nm, series, [["A" * fingers]], 1)
        gate, drain, strap = units.gate_straps[None], units.drain_straps[0], units.source_strap
    core = drawing.bbox()
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    ring_kind = "ptap" if kind == "n" else "nwell"
    outer = draw_ring(drawing, ring_kind, inner, ring_nm)

    # The source strap reaches the ring on the left only, because an odd row ends on its drain.
    if body == "S":
        drawing.box("met1", inner[0], strap[1], strap[2], strap[3])
    drawing.merge()

    ports = ["D", "G", "S"] + (["B"] if body == "B" else [])
    for port, box, layer in (("D", drain, "met2"), ("G", gate, "met2"), ("S", strap, "met1")):
        drawing.label(layer, port, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    if body == "B":
        drawing.label("met1", "B", (outer[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)

    # each finger a chain from D to S through middle nets of its own, as the schematic draws it
    lines = [f".subckt {name} {' '.join(ports)}"]
    for finger in range(1, fingers + 1):
        nets = ["D"] + [f"M_{finger}_n{part}" for part in range(1, series)] + ["S"]
        for part in range(series):
            instance = f"XM_{finger}" + (f"_s{part}" if part else "")
            lines.append(f"{instance} {nets[part]} G {nets[part + 1]} {body} {info['model']} "
                         f"W={w_nm / 1000:g} L={l_nm / 1000:g}")
    lines.append(f".ends {name}")

    rows = {
        "cell": name, "generator": "device", "device": device,
        "w_um": w, "l_um": l, "fingers": fingers, "body": body,
        "rows": [{"device": device, "order": "".join(order), "devices": {"A": "D"}, "ends": ends(fingers),
                  "dummies": "both ends, gate, source and drain on the terminal beyond"}],
        "rings": [{"kind": ring_kind, "inner": list(inner), "outer": list(outer), "net": body, "tied": body}],
    }
    if series > 1:
        rows["series"] = series
    return Generated(name, drawing, "\n".join(lines) + "\n", rows, ports)
