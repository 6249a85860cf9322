"""Closed guard rings of tap, licon, li1, mcon and met1."""

import klayout.db as kdb

from hiblip import tech
from hiblip.cell import Generated
from hiblip.draw import Drawing, cut_column, cut_row
from hiblip.errors import ParameterError

LICON = tech.rule("licon.1")
MCON = tech.rule("ct.1")
DEFAULT_WIDTH = 290
CLEARANCE = 500


def loop(x0, y0, x1, y1, width):
    """A closed loop of the given width around the inner box."""
    outer = kdb.Region(kdb.Box(x0 - width, y0 - width, x1 + width, y1 + width))
    return outer - kdb.Region(kdb.Box(x0, y0, x1, y1))


def check_width(width):
    least = LICON + 2 * 60
    if width < least:
        raise ParameterError("ring", f"a ring must be at least {least / 1000} um wide to hold its "
                             f"licons (licon.7), got {width / 1000} um")


def ring_width(ring_um, optional=False):
    """The ring width in nm, checked before anything is drawn. Where the ring is optional, 0 leaves
    it out, for a cell that will share the ring drawn around it and its neighbours."""
    if optional and not isinstance(ring_um, bool) and ring_um == 0:
        return 0
    ring = tech.to_nm(ring_um, "ring")
    check_width(ring)
    return ring


def least_opening():
    """The implant grown from the tap by nsd.5a must leave nsd.2 across the opening, and the li
    loop its own spacing."""
    implant = tech.rule("nsd.2") + 2 * tech.rule("nsd.5a")
    li = LICON + 2 * tech.rule("li.3")
    return max(implant, li)


def draw_ring(drawing, kind, inner, width=DEFAULT_WIDTH, filled=True):
    """Draw a ring whose tap lies just outside the inner box; returns the outer box.

    An n-tap ring sits in an n-well that either fills the ring or follows it as a loop."""
    check_width(width)
    x0, y0, x1, y1 = inner
    tap = loop(x0, y0, x1, y1, width)
    drawing.region("tap", tap)
    implant = "psdm" if kind == "ptap" else "nsdm"
    drawing.region(implant, tap.sized(tech.rule("nsd.5a")))

    # cuts along the centre line; corners are kept clear of the side columns
    centre = width // 2 // tech.GRID * tech.GRID
    cx0, cy0, cx1, cy1 = x0 - centre, y0 - centre, x1 + centre, y1 + centre
    # corner cuts keep li.5 along the row, which also leaves licon.7 in the tap
    end = tech.rule("li.5")
    for y in (cy0, cy1):
        cut_row(drawing, "licon", LICON, tech.rule("licon.2"), cx0 - LICON // 2, cx1 + LICON // 2, y, margin=end)
        cut_row(drawing, "mcon", MCON, tech.rule("ct.2"), cx0 - LICON // 2, cx1 + LICON // 2, y, margin=end)
    for x in (cx0, cx1):
        cut_column(drawing, "licon", LICON, tech.rule("licon.2"), x, cy0 + LICON // 2 + tech.rule("licon.2"),
                   cy1 - LICON // 2 - tech.rule("licon.2"))
        cut_column(drawing, "mcon", MCON, tech.rule("ct.2"), x, cy0 + MCON // 2 + tech.rule("ct.2"),
                   cy1 - MCON // 2 - tech.rule("ct.2"))

    # li centred on the cuts, met1 over the whole tap
    li_half = LICON // 2
    drawing.region("li", loop(x0 - centre + li_half, y0 - centre + li_half,
                              x1 + centre - li_half, y1 + centre - li_half, LICON))
    drawing.region("met1", tap)

    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    if kind == "nwell":
        well = tech.rule("difftap.10")
        if filled:
            drawing.box("nwell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
        else:
            inside = max(well, tech.rule("nwell.1") - width - well)
            drawing.region("nwell", loop(x0 + inside, y0 + inside, x1 - inside, y1 - inside, width + well + inside))
    return outer


def ring_around(drawing, kind, box, clearance=CLEARANCE, width=DEFAULT_WIDTH):
    """A ring at the given clearance around a drawn box."""
    x0, y0, x1, y1 = box
    return draw_ring(drawing, kind, (x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance), width)


def check_pairing(kind, around):
    """A p-tap ring goes around PMOS cells and an n-well ring around NMOS cells only."""
    devices = {row.get("device") for row in around.rows.get("rows", [])}
    if kind == "ptap" and "nfet_01v8" in devices:
        raise ParameterError("around", f"{around.name} holds NMOS devices, whose own p-tap ring already ties the "
                             "substrate to their source; a second p-tap ring would short RING to it")
    if kind == "nwell" and "pfet_01v8" in devices:
        raise ParameterError("around", f"{around.name} holds PMOS devices in their own n-well, which an n-well "
                             "ring around them would meet closer than the n-well spacing (nwell.2a)")


def standalone(kind, width_um, height_um, ring_um, around, filled):
    ring = ring_width(ring_um)
    if not isinstance(filled, bool):
        raise ParameterError("filled", f"true or false expected, got {filled!r}")
    fit = None
    if around is not None:
        box = around.drawing.bbox()
        fit = (fitted(box.width()), fitted(box.height()))
        width_um = fit[0] if width_um is None else width_um
        height_um = fit[1] if height_um is None else height_um
    width = tech.to_nm(width_um, "width")
    height = tech.to_nm(height_um, "height")
    least = least_opening()
    for name, value in (("width", width), ("height", height)):
        if value < least:
            raise ParameterError(name, f"the opening must be at least {least / 1000} um, so that the implant "
                                 f"around it keeps its spacing (nsd.2), got {value / 1000} um")

    inside = None
    if around is not None:
        check_pairing(kind, around)
        inside = around.drawing.bbox()
        for name, value, need in (("width", width, inside.width()), ("height", height, inside.height())):
            need += 2 * CLEARANCE
            if value < need:
                raise ParameterError(name, f"the opening of {value / 1000} um is smaller than the enclosed "
                                     f"cell ({need / 1000} um with {CLEARANCE / 1000} um clearance)")

    if around is None:
        name = f"{kind}_ring_{fmt(width_um)}x{fmt(height_um)}_w{fmt(ring_um)}"
    else:
        name = f"{around.name}_{kind}" + variant(width, height, ring, fit)
    x0, y0 = 0, 0
    if inside is not None:
        x0 = inside.center().x - width // 2
        y0 = inside.center().y - height // 2
        x0 -= x0 % tech.GRID
        y0 -= y0 % tech.GRID
    reach = ring + tech.rule("difftap.10")
    for side, low, size in (("width", x0, width), ("height", y0, height)):
        if max(reach - low, low + size + reach) > tech.LARGEST:
            raise ParameterError(side, f"the ring would reach beyond the {tech.LARGEST / 1e6:g} mm that a layout "
                                 "coordinate can hold")

    drawing = Drawing(name)
    if inside is not None:
        drawing.cell.copy_tree(around.drawing.cell)
    outer = draw_ring(drawing, kind, (x0, y0, x0 + width, y0 + height), ring, filled)
    drawing.merge()
    drawing.label("met1", "RING", (outer[0] + x0) // 2, y0 + height // 2)

    ring_row = {"kind": kind, "inner": [x0, y0, x0 + width, y0 + height], "outer": list(outer), "net": "RING"}
    if around is None:
        spice = f".subckt {name} RING\n.ends {name}\n"
        rows = {"cell": name, "generator": f"{kind}_ring", "rows": [], "rings": [ring_row]}
        return Generated(name, drawing, spice, rows, ["RING"])
    ports = list(around.ports) + ["RING"]
    body = around.spice.split("\n", 1)[1]
    spice = f".subckt {name} {' '.join(ports)}\n" + body.replace(f".ends {around.name}", f".ends {name}")
    rows = dict(around.rows, cell=name)
    rows["rings"] = list(around.rows.get("rings", [])) + [ring_row]
    return Generated(name, drawing, spice, rows, ports)


def variant(width, height, ring, fit):
    """The name suffix of a ring around a cell: the opening unless it is the fitted one, and the
    ring width unless it is the default, so that no two drawings share a name."""
    suffix = ""
    if (width, height) != tuple(tech.to_nm(value, "width") for value in fit):
        suffix += f"_{fmt(width / 1000)}x{fmt(height / 1000)}"
    if ring != DEFAULT_WIDTH:
        suffix += f"_w{fmt(ring / 1000)}"
    return suffix


def fitted(size_nm):
    """The smallest opening on a 10 nm step that holds size_nm with the clearance."""
    step = 2 * tech.GRID
    return -(-(size_nm + 2 * CLEARANCE) // step) * step / 1000


def fmt(value):
    """A size in um for a cell name, exact to the nanometre."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")
