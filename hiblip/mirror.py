"""Interdigitated current mirror in one MOS row inside its guard ring."""

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing
from hiblip.errors import ParameterError
from hiblip.sizes import check_count, check_row, device_size, drawn_width, splits
from hiblip.mos import draw_core, route_common_gate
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


def mirror(device, ratio, w, l, fingers=1, pattern="ABAB", kit=tech.KIT, ring=DEFAULT_WIDTH / 1000):
    """A mirror of len(ratio) devices; device k has ratio[k] unit devices of `fingers` fingers W x L (um).
    ring=0 draws no ring and makes the bulk a port B of its own."""
    info, w_nm, l_nm = device_size(device, w, l, kit)
    check_count("fingers", fingers)
    check_ratio(ratio)
    if pattern not in PATTERNS:
        raise ParameterError("pattern", f"one of {', '.join(PATTERNS)} expected, got {pattern!r}")
    ring_nm = ring_width(ring, optional=True)

    # Gates sit in pairs around a shared drain, so a device of one pair cannot be spread. We draw
    # every finger as two or four narrower gates until the devices interleave.
    gates = [value * fingers for value in ratio]
    choices = splits(gates)
    for split in choices:
        check_row(sum(gates) * split + 2, l_nm, w_nm, ring_nm)
        pairs = [count * split // 2 for count in gates]
        slots = slot_order(pairs, pattern)
        if interleaved(slots):
            break
    else:
        raise ParameterError("pattern", f"{pattern} cannot interleave the devices of ratio {ratio}")
    why = "these finger counts are drawn"
    if split != choices[0]:
        why = "the devices interleave only when the fingers are drawn"
    drawn_w = drawn_width(info, w, w_nm, split, why=why)

    kind = info["type"]
    name = (f"mirror_{kind}_w{fmt(w)}_l{fmt(l)}_f{fingers}_r{'_'.join(str(value) for value in ratio)}"
            f"_{pattern.lower()}")
    if not ring_nm:
        name += "_noring"
    drawing = Drawing(name)
    row = draw_core(drawing, kind, drawn_w, l_nm, slots)
    route_common_gate(drawing, row, len(ratio))
    core = drawing.bbox()
    ring_kind = "ptap" if kind == "n" else "nwell"
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    strap = row.source_strap
    rings = []
    if ring_nm:
        outer = draw_ring(drawing, ring_kind, inner, ring_nm)
        rings.append({"kind": ring_kind, "inner": list(inner), "outer": list(outer), "net": "S" if kind == "n" else "B"})

        # the p-tap ring of an NMOS mirror is its source rail
        if kind == "n":
            drawing.box("met1", inner[0], strap[1], inner[2], strap[3])
    drawing.merge()

    tied = kind == "n" and ring_nm
    ports = [f"D{index}" for index in range(len(ratio))] + ["G", "S"] + ([] if tied else ["B"])
    for index, box in row.drain_straps.items():
        drawing.label("met2", f"D{index}", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    box = row.gate_straps[None]
    drawing.label("met2", "G", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    drawing.label("met1", "S", (strap[0] + strap[2]) // 2, (strap[1] + strap[3]) // 2)
    if kind == "p" and ring_nm:
        drawing.label("met1", "B", (outer[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)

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
