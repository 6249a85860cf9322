"""Guard rings as cells: alone, around a cell that a generator builds, or shared by several such cells."""

import klayout.db as kdb

from hiblip import tech
from hiblip.cascode import cascode
from hiblip.cell import Generated
from hiblip.draw import Drawing
from hiblip.errors import ParameterError
from hiblip.mirror import mirror
from hiblip.pair import diff_pair
from hiblip.rings import CLEARANCE, DEFAULT_WIDTH, draw_ring, fmt, ring_width, standalone
from hiblip.sizes import check_parameters

ENCLOSED = {"mirror": mirror, "diff_pair": diff_pair, "cascode": cascode}


def resolve(around):
    """A generated cell, or a table naming one generator and its parameters as in the sweep."""
    if around is None or hasattr(around, "drawing"):
        return around
    if not isinstance(around, dict) or len(around) != 1:
        raise ParameterError("around", f"a generated cell or a table of one generator expected, got {around!r}")
    (kind, parameters), = around.items()
    if kind not in ENCLOSED:
        raise ParameterError("around", f"one of {', '.join(ENCLOSED)} expected, got {kind!r}")
    if not isinstance(parameters, dict):
        raise ParameterError("around", f"a table of {kind} parameters expected, got {parameters!r}")
    check_parameters(ENCLOSED[kind], parameters)
    return ENCLOSED[kind](**parameters)


def ptap_ring(width=None, height=None, ring=DEFAULT_WIDTH / 1000, around=None):
    """A p-tap ring with an opening of width x height um, alone or around a generated cell."""
    return standalone("ptap", width, height, ring, resolve(around), False)


def nwell_ring(width=None, height=None, ring=DEFAULT_WIDTH / 1000, around=None, filled=None):
    """An n-tap ring in an n-well with an opening of width x height um.

    The well fills the opening when the ring stands alone and follows the ring as a loop
    around another cell, unless filled says otherwise."""
    around = resolve(around)
    if filled is None:
        filled = around is None
    return standalone("nwell", width, height, ring, around, filled)


# Groups of one kind in one shared ring
SHARED = {"ptap": "nfet_01v8", "nwell": "pfet_01v8"}
PORT = "B"
LAYER_NAMES = {value: name for name, value in tech.LAYERS.items()}


def least_spacing():
    """Two groups may stand this close: their implants keep nsd.2 apart, and every other layer at
    their edges needs less."""
    return tech.rule("nsd.2")


def ringless(entry, index):
    """One group of a shared ring as a generated cell without its own ring."""
    if hasattr(entry, "drawing"):
        if entry.rows.get("generator") not in ENCLOSED:
            raise ParameterError("cells", f"group {index} ({entry.name}) is not a cell of "
                                 f"{', '.join(ENCLOSED)}")
        if entry.rows.get("rings"):
            raise ParameterError("cells", f"group {index} ({entry.name}) has a ring of its own; draw it with ring=0")
        return entry
    if not isinstance(entry, dict) or len(entry) != 1:
        raise ParameterError("cells", f"group {index}: a generated cell or a table of one generator expected, "
                             f"got {entry!r}")
    (kind, parameters), = entry.items()
    if kind not in ENCLOSED:
        raise ParameterError("cells", f"group {index}: one of {', '.join(ENCLOSED)} expected, got {kind!r}")
    if not isinstance(parameters, dict):
        raise ParameterError("cells", f"group {index}: a table of {kind} parameters expected, got {parameters!r}")
    check_parameters(ENCLOSED[kind], parameters)
    ring = parameters.get("ring", 0)
    if isinstance(ring, bool) or ring != 0:
        raise ParameterError("cells", f"group {index}: the shared ring is the only ring, so ring must be 0 or "
                             f"left out, got {ring!r}")
    return ENCLOSED[kind](**dict(parameters, ring=0))


def shared_ring(kind, cells, spacing=None, ring=DEFAULT_WIDTH / 1000):
    """Groups of one kind side by side in one ring: NMOS groups in a p-tap ring (kind "ptap") or
    PMOS groups in one n-well with its n-tap ring (kind "nwell"). Each group is a generated cell
    drawn with ring=0, or a table of one generator as `around` takes it, and `spacing` (um) is
    the gap between the drawn boxes of neighbouring groups."""
    if kind not in SHARED:
        raise ParameterError("kind", f"one of {', '.join(SHARED)} expected, got {kind!r}")
    ring_nm = ring_width(ring)
    least = least_spacing()
    gap = least if spacing is None else tech.to_nm(spacing, "spacing")
    if gap < least:
        raise ParameterError("spacing", f"groups must stand at least {least / 1000} um apart, so that their "
                             f"implants keep their spacing (nsd.2), got {spacing} um")
    if not isinstance(cells, (list, tuple)) or len(cells) < 2:
        raise ParameterError("cells", f"a list of two or more groups expected, got {cells!r}")
    groups = [ringless(entry, index) for index, entry in enumerate(cells)]

    devices = [group.rows["device"] for group in groups]
    if len(set(devices)) > 1:
        raise ParameterError("cells", f"the groups mix {' and '.join(sorted(set(devices)))}; one ring holds "
                             "groups of one kind")
    if devices[0] != SHARED[kind]:
        other = next(ring for ring, device in SHARED.items() if device == devices[0])
        raise ParameterError("cells", f"a {kind} ring holds {SHARED[kind]} groups, got {devices[0]}, "
                             f"which take kind {other!r}")

    offsets = side_by_side(groups, gap)
    reach = offsets[-1][0] + groups[-1].drawing.bbox().right + CLEARANCE + ring_nm + tech.rule("difftap.10")
    if reach > tech.LARGEST:
        raise ParameterError("spacing", f"the ring would reach beyond the {tech.LARGEST / 1e6:g} mm that a layout "
                             "coordinate can hold")

    name = f"{kind}_shared_" + "_".join(group.name.removesuffix("_noring") for group in groups)
    if gap != least:
        name += f"_s{fmt(gap / 1000)}"
    if ring_nm != DEFAULT_WIDTH:
        name += f"_w{fmt(ring_nm / 1000)}"
    return enclose(name, kind, groups, offsets, ring_nm)


def side_by_side(groups, gap):
    """Groups left to right in the order given, `gap` nm apart, with the bottoms of their drawn boxes
    on y = 0. A mirror's row and a cascode's lower row start at the same height above the bottom of
    their box, so rows of one W line up."""
    offsets = []
    x = 0
    for group in groups:
        box = group.drawing.bbox()
        offsets.append((x - box.left, -box.bottom))
        x += box.width() + gap
    return offsets


def copy_group(drawing, group, dx, dy, prefix):
    """The shapes of a generated cell moved by (dx, dy), with its port labels renamed PREFIX + port."""
    layout = group.layout
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = LAYER_NAMES[(info.layer, info.datatype)]
        region = kdb.Region(group.cell.begin_shapes_rec(index))
        if not region.is_empty():
            drawing.region(name, region.moved(dx, dy))
        for shape in group.cell.shapes(index).each():
            if shape.is_text():
                target = drawing.cell.shapes(drawing.layer(name))
                target.insert(kdb.Text(prefix + shape.text_string, kdb.Trans(shape.text.trans.disp.x + dx,
                                                                              shape.text.trans.disp.y + dy)))


def row_corners(group):
    """The lower left corner of each MOS row of a cell, in the order of its row description."""
    layout = group.layout
    diff = kdb.Region(group.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"]))).merged()
    poly = kdb.Region(group.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    gates = diff & poly
    corners = sorted((island.bbox().bottom, island.bbox().left) for island in diff.each()
                     if not gates.interacting(kdb.Region(island)).is_empty())
    if len(corners) != len(group.rows["rows"]):
        raise ValueError(f"{group.name}: {len(corners)} rows drawn, {len(group.rows['rows'])} described")
    return corners


def enclose(name, kind, groups, offsets, ring_nm):
    """Draw the groups at their offsets and one ring around them all, with the subcircuit and the
    row description. Each group's bulk B becomes the ring's port B, and its other ports and inner
    nets take the prefix G0_, G1_ and so on."""
    drawing = Drawing(name)
    prefixes = [f"G{index}_" for index in range(len(groups))]
    for group, (dx, dy), prefix in zip(groups, offsets, prefixes):
        copy_group(drawing, group, dx, dy, prefix)
    core = drawing.bbox()
    inner = (core.left - CLEARANCE, core.bottom - CLEARANCE, core.right + CLEARANCE, core.top + CLEARANCE)
    outer = draw_ring(drawing, kind, inner, ring_nm)
    drawing.merge()
    drawing.label("met1", PORT, (outer[0] + inner[0]) // 2, (inner[1] + inner[3]) // 2)

    ports = [prefix + port for group, prefix in zip(groups, prefixes) for port in group.ports if port != PORT]
    ports.append(PORT)
    lines = [f".subckt {name} {' '.join(ports)}"]
    for group, prefix in zip(groups, prefixes):
        lines += [renamed(line, prefix) for line in group.spice.splitlines()[1:-1] if line.strip()]
    lines.append(f".ends {name}")

    # rows in the order the layout check reads them, bottom to top and then left to right
    placed = []
    for index, (group, (dx, dy), prefix) in enumerate(zip(groups, offsets, prefixes)):
        for (bottom, left), row in zip(row_corners(group), group.rows["rows"]):
            devices = {letter: prefix + net for letter, net in row.get("devices", {}).items()}
            placed.append(((bottom + dy, left + dx), dict(row, devices=devices, group=index)))
    placed.sort(key=lambda item: item[0])

    own = [dict(entry, inner=moved(entry["inner"], dx, dy), outer=moved(entry["outer"], dx, dy),
                net=prefix + entry["net"])
           for group, (dx, dy), prefix in zip(groups, offsets, prefixes) for entry in group.rows.get("rings", [])]
    rows = {
        "cell": name, "generator": "shared_ring", "kind": kind,
        "groups": [dict({key: value for key, value in group.rows.items() if key not in ("rows", "rings")},
                        prefix=prefix, offset=[dx, dy])
                   for group, (dx, dy), prefix in zip(groups, offsets, prefixes)],
        "rows": [row for _, row in placed],
        "rings": [{"kind": kind, "inner": list(inner), "outer": list(outer), "net": PORT,
                   "groups": list(range(len(groups)))}] + own,
    }
    return Generated(name, drawing, "\n".join(lines) + "\n", rows, ports)


def renamed(line, prefix):
    """A device line of a group's subcircuit with its nets on the shared cell's ports."""
    fields = line.split()
    model = max(index for index, field in enumerate(fields) if "=" not in field)
    nets = [PORT if net == PORT else prefix + net for net in fields[1:model]]
    return " ".join([fields[0][0] + prefix + fields[0][1:], *nets, *fields[model:]])


def moved(box, dx, dy):
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]
