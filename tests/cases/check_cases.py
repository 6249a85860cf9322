"""Small clean and faulty layouts for the layout check, written into a folder that the test gives."""

import json
import random
from pathlib import Path

import klayout.db as kdb

from hiblip import mirror, nwell_ring, ptap_ring, shared_ring, tech
from hiblip.copies import copies
from hiblip.device import device
from hiblip.draw import Drawing
from hiblip.mirror import draw_mirror
from hiblip.mos import COLUMN, GATE_CUT, HEAD_POLY, LICON, SOURCE_STRAP, draw_core, draw_row
from hiblip.moscap import moscap_array
from hiblip.ringed import copy_group, enclose, least_spacing, moved, side_by_side
from hiblip.rings import CLEARANCE, DEFAULT_WIDTH, draw_ring

NMOS = dict(device="nfet_01v8", ratio=[1, 1], w=1, l=0.5, fingers=2)
PMOS = dict(NMOS, device="pfet_01v8")


def write(drawing, rows, folder, name):
    """Write NAME.gds and NAME.rows.json into the folder, with the top cell renamed to NAME."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawing.cell.name = name
    drawing.write(folder / f"{name}.gds")
    (folder / f"{name}.rows.json").write_text(json.dumps(dict(rows, cell=name), indent=1) + "\n")
    return folder / f"{name}.gds"


def shapes(drawing, layer):
    return kdb.Region(drawing.cell.shapes(drawing.layer(layer))).merged()


def replace(drawing, layer, region):
    drawing.cell.shapes(drawing.layer(layer)).clear()
    drawing.region(layer, region)


def rows_of(drawing):
    """Diffusion islands bottom to top, each with its gates left to right."""
    diff = shapes(drawing, "diff")
    gates = (diff & shapes(drawing, "poly")).merged()
    islands = sorted(diff.each(), key=lambda island: (island.bbox().bottom, island.bbox().left))
    return [(island, sorted(gates.inside(kdb.Region(island)).each(), key=lambda gate: gate.bbox().left))
            for island in islands]


def drop_dummy(drawing, rows, row_index, side, how="removed"):
    """Remove the end dummy of a row with its head, join it to the next gate so that it
    becomes a real gate, or only take the contact off its head so that it floats; returns
    the row description with the order to match."""
    island, gates = rows_of(drawing)[row_index]
    end, neighbour = (gates[0], gates[1]) if side == "left" else (gates[-1], gates[-2])
    poly = shapes(drawing, "poly")
    dummy = poly.interacting(kdb.Region(end))
    replace(drawing, "licon", shapes(drawing, "licon") - shapes(drawing, "licon").interacting(dummy))

    order = rows["rows"][row_index]["order"]
    if how == "floating":
        return rows
    if how == "removed":
        replace(drawing, "poly", poly - dummy)
        replace(drawing, "npc", shapes(drawing, "npc") - shapes(drawing, "npc").interacting(dummy))
        order = order[1:] if side == "left" else order[:-1]
    else:
        # a poly bridge just beyond the diffusion, from the dummy's end cap to the next gate
        top = island.bbox().top
        x0, x1 = sorted((end.bbox().center().x, neighbour.bbox().center().x))
        drawing.box("poly", x0, top + 20, x1, top + tech.rule("poly.8"))
        replace(drawing, "poly", shapes(drawing, "poly"))
        order = ("A" + order[1:]) if side == "left" else (order[:-1] + "A")
    entries = [dict(entry) for entry in rows["rows"]]
    entries[row_index]["order"] = order
    return dict(rows, rows=entries)


def clean(folder, parameters=NMOS):
    cell = mirror(**parameters)
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_clean")


def clean_ring(folder):
    cell = nwell_ring(2, 3)
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_clean")


def ring_gap(folder, parameters=NMOS):
    """A cut of one grid step through the right side of the ring's tap."""
    cell = mirror(**parameters)
    inner, outer = cell.rows["rings"][0]["inner"], cell.rows["rings"][0]["outer"]
    middle = (inner[1] + inner[3]) // 2
    cut = kdb.Region(kdb.Box(inner[2] - 10, middle, outer[2] + 10, middle + tech.GRID))
    replace(cell.drawing, "tap", shapes(cell.drawing, "tap") - cut)
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_gap")


def standalone_ring_gap(folder):
    """A cut of one grid step through the top side of a ring that stands alone."""
    cell = nwell_ring(2, 3)
    inner, outer = cell.rows["rings"][0]["inner"], cell.rows["rings"][0]["outer"]
    middle = (inner[0] + inner[2]) // 2
    cut = kdb.Region(kdb.Box(middle, inner[3] - 10, middle + tech.GRID, outer[3] + 10))
    replace(cell.drawing, "tap", shapes(cell.drawing, "tap") - cut)
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_gap")


def swapped_ring_implant(folder, parameters=NMOS):
    """The ring keeps its closed loop but takes the implant of the other tap type."""
    cell = mirror(**parameters)
    ring, other = ("psdm", "nsdm") if parameters["device"] == "nfet_01v8" else ("nsdm", "psdm")
    implant = shapes(cell.drawing, ring)
    moved = implant.interacting(shapes(cell.drawing, "tap"))
    replace(cell.drawing, ring, implant - moved)
    replace(cell.drawing, other, shapes(cell.drawing, other) + moved)
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_swapped")


def without_inner_ring(cell, implant, kind):
    """Strip the inner ring of a ring-around cell, so that only the outer ring of the other
    tap type is left around the row."""
    tap = shapes(cell.drawing, "tap")
    inner = tap.interacting(shapes(cell.drawing, implant))
    replace(cell.drawing, "tap", tap - inner)
    replace(cell.drawing, implant, shapes(cell.drawing, implant) - shapes(cell.drawing, implant).interacting(inner))
    return dict(cell.rows, rings=[ring for ring in cell.rows["rings"] if ring["kind"] != kind])


def nmos_in_ntap_ring(folder):
    """An NMOS row outside n-well, closed in by an n-tap ring whose well follows the ring."""
    cell = nwell_ring(around=mirror(**NMOS))
    rows = without_inner_ring(cell, "psdm", "ptap")
    return write(cell.drawing, rows, folder, "nmos_in_ntap_ring")


def pmos_in_ptap_ring(folder):
    """A PMOS row in its n-well, closed in by a p-tap ring only."""
    cell = ptap_ring(around=mirror(**PMOS))
    rows = without_inner_ring(cell, "nsdm", "nwell")
    return write(cell.drawing, rows, folder, "pmos_in_ptap_ring")


def one_dummy(folder, side, how="removed", parameters=NMOS):
    cell = mirror(**parameters)
    rows = drop_dummy(cell.drawing, cell.rows, 0, side, how)
    return write(cell.drawing, rows, folder, f"{cell.name}_{how}_{side}")


def two_rows(folder, lacking=None, side="right", parameters=NMOS):
    """Two mirrors stacked, each in its own ring; row `lacking` (0 is the lower) loses a dummy."""
    cell = mirror(**parameters)
    source = cell.layout
    drawing = Drawing("two_rows")
    pitch = cell.drawing.bbox().height() + 1000
    for index in source.layer_indexes():
        info = source.get_info(index)
        region = kdb.Region(cell.cell.shapes(index))
        if region.is_empty():
            continue
        target = drawing.cell.shapes(drawing.layout.layer(info))
        target.insert(region)
        target.insert(region.moved(0, pitch))

    entries = cell.rows["rows"] * 2
    rows = {"generator": "case", "rows": entries, "rings": cell.rows["rings"] * 2}
    name = "two_rows" if lacking is None else f"two_rows_{lacking}_{side}"
    if lacking is not None:
        rows = drop_dummy(drawing, rows, lacking, side)
    return write(drawing, rows, folder, name)


def nested(folder, faulty=False):
    """A mirror placed as an instance, moved off the origin, under a top cell of its own."""
    cell = mirror(**NMOS)
    rows = cell.rows
    if faulty:
        rows = drop_dummy(cell.drawing, rows, 0, "left")
    name = "nested_faulty" if faulty else "nested"
    top = cell.layout.create_cell(name)
    top.insert(kdb.CellInstArray(cell.cell.cell_index(), kdb.Trans(kdb.Trans.R180, 3000, -2000)))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.rows.json").write_text(json.dumps(dict(rows, cell=name), indent=1) + "\n")
    return folder / f"{name}.gds"


def without(folder, layer):
    """A clean mirror with every shape of one layer taken away."""
    cell = mirror(**NMOS)
    cell.drawing.cell.shapes(cell.drawing.layer(layer)).clear()
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_no_{layer}")


def truncated(folder):
    """A clean mirror whose GDS stream is cut off halfway."""
    path = clean(folder)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def garbled(folder, text):
    """A clean layout with the given text as its row description."""
    path = clean(folder)
    path.with_suffix(".rows.json").write_text(text)
    return path


def described(folder, change):
    """A clean layout whose row description is edited by change."""
    path = clean(folder)
    description = path.with_suffix(".rows.json")
    rows = json.loads(description.read_text())
    change(rows)
    description.write_text(json.dumps(rows))
    return path


def noise(folder):
    """Random bytes in place of a GDS, with a valid row description beside them."""
    path = Path(folder) / "noise.gds"
    path.write_bytes(random.Random(0).randbytes(4096))
    path.with_suffix(".rows.json").write_text(json.dumps({"cell": "noise", "generator": "case",
                                                          "rows": [], "rings": []}))
    return path


def metal_only(folder):
    """A layout of met1 alone with a description that lists a MOS row."""
    drawing = Drawing("metal_only")
    drawing.box("met1", 0, 0, 1000, 1000)
    rows = {"generator": "case", "rows": [{"device": "nfet_01v8", "order": "dAAd"}], "rings": []}
    return write(drawing, rows, folder, "metal_only")



def end_gates(drawing, side, row_index=0):
    """The island box, the end gate box and the box of the gate next to it."""
    island, gates = rows_of(drawing)[row_index]
    end, neighbour = (gates[0], gates[1]) if side == "left" else (gates[-1], gates[-2])
    return island.bbox(), end.bbox(), neighbour.bbox()


def outer_band(gate, side, inside, outside, y0, y1):
    """A band across the outer edge of a gate box, from `outside` nm beyond it to `inside` nm within."""
    if side == "left":
        return kdb.Box(gate.left - outside, y0, gate.left + inside, y1)
    return kdb.Box(gate.right - inside, y0, gate.right + outside, y1)


def edited(folder, name, parameters=NMOS):
    """A clean mirror for a case to edit, and a function that writes it as NAME."""
    cell = mirror(**parameters)
    return cell, lambda: write(cell.drawing, cell.rows, folder, f"{cell.name}_{name}")


def dummy_off_in_l(folder, side, longer, parameters=NMOS):
    """The end gate one grid step longer or shorter than the next gate, on its outer edge."""
    cell, save = edited(folder, f"l_{'longer' if longer else 'shorter'}_{side}", parameters)
    island, end, _ = end_gates(cell.drawing, side)
    y0, y1 = island.bottom - tech.rule("poly.8"), island.top + tech.rule("poly.8")
    poly = shapes(cell.drawing, "poly")
    if longer:
        poly += kdb.Region(outer_band(end, side, 0, tech.GRID, y0, y1))
    else:
        poly -= kdb.Region(outer_band(end, side, tech.GRID, 0, y0, y1))
    replace(cell.drawing, "poly", poly)
    return save()


def dummy_off_in_w(folder, side, narrower, parameters=NMOS):
    """The diffusion one grid step lower at the top, under the end gate and its outer
    terminal (narrower = "end") or under the gate next to it (narrower = "neighbour")."""
    cell, save = edited(folder, f"w_{narrower}_{side}", parameters)
    island, end, neighbour = end_gates(cell.drawing, side)
    top = island.top
    if narrower == "end":
        notch = (kdb.Box(island.left, top - tech.GRID, end.right, top) if side == "left"
                 else kdb.Box(end.left, top - tech.GRID, island.right, top))
    else:
        notch = kdb.Box(neighbour.left, top - tech.GRID, neighbour.right, top)
    replace(cell.drawing, "diff", shapes(cell.drawing, "diff") - kdb.Region(notch))
    return save()


def dummy_notched(folder, side, parameters=NMOS):
    """The end poly loses one grid step at its outer top corner over all of its L but one
    grid step, so the gate box still spans the diffusion while the gate does not."""
    cell, save = edited(folder, f"notched_{side}", parameters)
    island, end, _ = end_gates(cell.drawing, side)
    notch = outer_band(end, side, end.width() - tech.GRID, 0, island.top - tech.GRID, island.top)
    replace(cell.drawing, "poly", shapes(cell.drawing, "poly") - kdb.Region(notch))
    return save()


def dummies_bridged(folder, parameters=NMOS):
    """A poly bar under the two dummy heads joins them."""
    cell, save = edited(folder, "bridged", parameters)
    _, left, _ = end_gates(cell.drawing, "left")
    _, right, _ = end_gates(cell.drawing, "right")
    cell.drawing.box("poly", left.center().x, HEAD_POLY[0] - 200, right.center().x, HEAD_POLY[0] + tech.GRID)
    replace(cell.drawing, "poly", shapes(cell.drawing, "poly"))
    return save()


def dummy_without_outer_terminal(folder, side, parameters=NMOS):
    """The diffusion ends at the outer edge of the end gate."""
    cell, save = edited(folder, f"bare_{side}", parameters)
    island, end, _ = end_gates(cell.drawing, side)
    beyond = (kdb.Box(island.left, island.bottom, end.left, island.top) if side == "left"
              else kdb.Box(end.right, island.bottom, island.right, island.top))
    replace(cell.drawing, "diff", shapes(cell.drawing, "diff") - kdb.Region(beyond))
    return save()


def source_on_gate(folder, parameters=NMOS):
    """A met1 link from the first inner source column up to the gate strap above it,
    which puts the source and the gates on one net."""
    cell, save = edited(folder, "source_on_gate", parameters)
    island = rows_of(cell.drawing)[0][0].bbox()
    cut = island.top + GATE_CUT
    contacts = [box for box in (polygon.bbox() for polygon in shapes(cell.drawing, "licon").each())
                if box.center().y == cut]
    x = min(box.center().x for box in contacts)
    cell.drawing.box("met1", x - COLUMN // 2, island.center().y, x + COLUMN // 2, cut)
    replace(cell.drawing, "met1", shapes(cell.drawing, "met1"))
    return save()


def source_split(folder, side):
    """A PMOS mirror whose met1 source strap is cut at the first drain from one end, so
    the end dummy and its two terminals are left on a piece of source of their own."""
    cell, save = edited(folder, f"source_split_{side}", PMOS)
    _, gates = rows_of(cell.drawing)[0]
    first, second = (gates[1], gates[2]) if side == "left" else (gates[-3], gates[-2])
    drain = (first.bbox().right + second.bbox().left) // 2
    gap = tech.rule("m1.2")
    cut = kdb.Box(drain - gap, SOURCE_STRAP[0] - 10, drain + gap, SOURCE_STRAP[1] + 10)
    replace(cell.drawing, "met1", shapes(cell.drawing, "met1") - kdb.Region(cut))
    return save()


def nwell_into_nmos(folder, side):
    """An n-well box that reaches one grid step into the end gate of an NMOS mirror."""
    cell, save = edited(folder, f"nwell_{side}")
    island, end, _ = end_gates(cell.drawing, side)
    cell.drawing.region("nwell", kdb.Region(outer_band(end, side, tech.GRID, 200, island.bottom, island.top)))
    return save()


def pmos_out_of_nwell(folder, side):
    """The n-well of a PMOS mirror pulled back by one grid step from the outer edge of the end gate."""
    cell, save = edited(folder, f"out_of_nwell_{side}", PMOS)
    island, end, _ = end_gates(cell.drawing, side)
    band = outer_band(end, side, tech.GRID, 200, island.bottom, island.top)
    replace(cell.drawing, "nwell", shapes(cell.drawing, "nwell") - kdb.Region(band))
    return save()


def drains_outside(folder):
    """One NMOS pair of gates around a shared source, with both drains outside and the
    dummies tied to the drain, labelled S and D on met1 like a generated cell."""
    drawing = Drawing("drains_outside")
    w, l = 1000, 500
    row = draw_core(drawing, "n", w, l, [0])
    xs = row.terminals

    # source down to a strap, drains and dummies up to another
    drawing.box("met1", xs[2] - COLUMN // 2, SOURCE_STRAP[0], xs[2] + COLUMN // 2, row.mcons[2][1])
    drawing.box("met1", xs[2] - COLUMN, SOURCE_STRAP[0], xs[2] + COLUMN, SOURCE_STRAP[1])
    top = w + 400
    for index in (1, 3):
        drawing.box("met1", xs[index] - COLUMN // 2, row.mcons[index][0], xs[index] + COLUMN // 2, top + 300)
    drawing.box("met1", xs[1] - COLUMN // 2, top, xs[3] + COLUMN // 2, top + 300)
    drawing.label("met1", "S", xs[2], (SOURCE_STRAP[0] + SOURCE_STRAP[1]) // 2)
    drawing.label("met1", "D", xs[2], top + 150)

    core = drawing.bbox()
    draw_ring(drawing, "ptap", (core.left - CLEARANCE, core.bottom - CLEARANCE,
                                core.right + CLEARANCE, core.top + CLEARANCE))
    drawing.merge()
    rows = {"generator": "case", "rows": [{"device": "nfet_01v8", "order": "".join(row.order)}],
            "rings": [{"kind": "ptap"}]}
    return write(drawing, rows, folder, "drains_outside")


def drain_end(folder, floating=False):
    """One NMOS gate between a source and a drain, so that the right dummy ends on the drain
    and is tied to it, labelled S and D on met1; floating takes the contact off that dummy's
    head, so that its gate floats."""
    drawing = Drawing("drain_end")
    w, l = 1000, 500
    row = draw_row(drawing, "n", w, l, ["S", "S", ("D", 0), ("D", 0)], ["d", "A", "d"])
    xs = row.terminals
    for index in (0, 1):
        drawing.box("met1", xs[index] - COLUMN // 2, SOURCE_STRAP[0], xs[index] + COLUMN // 2, row.mcons[index][1])
    drawing.box("met1", xs[0] - COLUMN // 2, SOURCE_STRAP[0], xs[1] + COLUMN // 2, SOURCE_STRAP[1])
    top = w + 400
    for index in (2, 3):
        drawing.box("met1", xs[index] - COLUMN // 2, row.mcons[index][0], xs[index] + COLUMN // 2, top + 300)
    drawing.box("met1", xs[2] - COLUMN // 2, top, xs[3] + COLUMN // 2, top + 300)
    drawing.label("met1", "S", xs[0], (SOURCE_STRAP[0] + SOURCE_STRAP[1]) // 2)
    drawing.label("met1", "D", xs[2], top + 150)

    core = drawing.bbox()
    draw_ring(drawing, "ptap", (core.left - CLEARANCE, core.bottom - CLEARANCE,
                                core.right + CLEARANCE, core.top + CLEARANCE))
    drawing.merge()
    rows = {"generator": "case", "rows": [{"device": "nfet_01v8", "order": "".join(row.order), "ends": ["S", "D"]}],
            "rings": [{"kind": "ptap"}]}
    if floating:
        rows = drop_dummy(drawing, rows, 0, "right", "floating")
    return write(drawing, rows, folder, "drain_end_floating" if floating else "drain_end")


def turned(folder, rotation):
    """A clean mirror placed as an instance under a top cell, turned by a multiple of 90 degrees."""
    cell = mirror(**NMOS)
    name = f"turned_r{rotation}"
    top = cell.layout.create_cell(name)
    top.insert(kdb.CellInstArray(cell.cell.cell_index(), kdb.Trans(rotation // 90, False, 3000, -2000)))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.rows.json").write_text(json.dumps(dict(cell.rows, cell=name), indent=1) + "\n")
    return folder / f"{name}.gds"


# rings tied to a named net, and devices that keep their own sources

PMOS_DEVICE = dict(device="pfet_01v8", w=1, l=0.5, fingers=3, body="S")
NMOS_DEVICE = dict(PMOS_DEVICE, device="nfet_01v8")


# devices of series parts: MR of the transconductor, MCB of the bias, two fingers of two parts
# on the source, and three fingers of three parts with a ring port of their own
SERIES_DEVICES = [dict(device="pfet_01v8", w=0.42, l=0.5, series=13), dict(device="nfet_01v8", w=0.5, l=4, series=8),
                  dict(device="pfet_01v8", w=0.5, l=4, fingers=2, series=2, body="S"),
                  dict(device="nfet_01v8", w=1, l=1, fingers=3, series=3)]


def untied_ring(folder, parameters=PMOS_DEVICE):
    """A device whose ring is tied to its source, with the met1 link from the source strap to
    the ring cut just inside the ring, so that the ring and its well are left on a net of their own."""
    cell = device(**parameters)
    inner = cell.rows["rings"][0]["inner"]
    y0, y1 = SOURCE_STRAP
    cut = kdb.Box(inner[0], y0 - tech.GRID, inner[0] + 200, y1 + tech.GRID)
    replace(cell.drawing, "met1", shapes(cell.drawing, "met1") - kdb.Region(cut))
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_untied")


def tied_ring_unlabelled(folder, parameters=PMOS_DEVICE):
    """A clean device whose description ties the ring to a net that no label names."""
    cell = device(**parameters)
    rings = [dict(cell.rows["rings"][0], tied="X")]
    return write(cell.drawing, dict(cell.rows, rings=rings), folder, f"{cell.name}_unlabelled")


def clean_copies(folder, fingers=(1, 1), kind="nfet_01v8"):
    cell = copies(kind, 1, 0.5, list(fingers))
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_clean")


def shared_island(folder, parameters=NMOS, swapped=False):
    """A mirror described as two devices with sources of their own: both devices sit in one
    island around shared source terminals, labelled S0 and S1 on the one source strap."""
    cell = mirror(**parameters)
    source = next(shape for shape in cell.cell.shapes(cell.drawing.layer("met1_label")).each()
                  if shape.text_string == "S").text
    for name in ("S0", "S1"):
        cell.drawing.label("met1", name, source.x, source.y)
    sources = {"A": "S1", "B": "S0"} if swapped else {"A": "S0", "B": "S1"}
    rows = dict(cell.rows, rows=[dict(cell.rows["rows"][0], sources=sources)])
    return write(cell.drawing, rows, folder, f"{cell.name}_shared{'_swapped' if swapped else ''}")

# NMOS capacitor arrays

MOSCAP = dict(w=1, l=0.5, rows=2, columns=4, assignment=["ABBA", "ABBA"])


def moscap_clean(folder):
    cell = moscap_array(**MOSCAP)
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_clean")


def moscap_terminal_off_body(folder):
    """The middle terminal of the lower row of units loses one grid step of its met1 column
    between its contacts and the B strap below, so that it floats."""
    cell = moscap_array(**MOSCAP)
    island, gates = rows_of(cell.drawing)[1]
    x = (gates[2].bbox().right + gates[3].bbox().left) // 2
    y = island.bbox().bottom - 200
    cut = kdb.Box(x - COLUMN, y, x + COLUMN, y + tech.GRID)
    replace(cell.drawing, "met1", shapes(cell.drawing, "met1") - kdb.Region(cut))
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_terminal_off_body")


def moscap_dummy_gate_open(folder):
    """The li1 that ties the gates of the lower dummy row is cut one grid step wide on both
    sides of the pad of one inner gate, so that this gate floats."""
    cell = moscap_array(**MOSCAP)
    island, gates = rows_of(cell.drawing)[0]
    x = gates[2].bbox().center().x
    top = island.bbox().top
    li = shapes(cell.drawing, "li")
    for edge in (x - LICON // 2 - tech.GRID, x + LICON // 2):
        li -= kdb.Region(kdb.Box(edge, top + 200, edge + tech.GRID, top + 800))
    replace(cell.drawing, "li", li)
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_dummy_gate_open")


def moscap_dummy_row_end_floating(folder):
    """The contact of the left end dummy of the lower dummy row taken off its head."""
    cell = moscap_array(**MOSCAP)
    rows = drop_dummy(cell.drawing, cell.rows, 0, "left", "floating")
    return write(cell.drawing, rows, folder, f"{cell.name}_dummy_row_end_floating")


def moscap_without_ring(folder):
    """The closed p-tap ring taken away, with the tap stripes under the rows left in place."""
    cell = moscap_array(**MOSCAP)
    tap = shapes(cell.drawing, "tap")
    replace(cell.drawing, "tap", tap - kdb.Region([polygon for polygon in tap.each() if polygon.holes()]))
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_without_ring")

def moscap_units_swapped(folder, labels=True):
    """A one-row array drawn ABAABA and described AABBAA: both are centroid-symmetric with every
    column one capacitor's, so only the order read back tells them apart. labels=False takes
    every label off."""
    parameters = dict(MOSCAP, rows=1, columns=6)
    drawn = moscap_array(**dict(parameters, assignment=["ABAABA"]))
    described = moscap_array(**dict(parameters, assignment=["AABBAA"]))
    if not labels:
        for layer in ("li_label", "met1_label", "met2_label", "met3_label"):
            drawn.drawing.cell.shapes(drawn.drawing.layer(layer)).clear()
    name = f"{described.name}_swapped" + ("" if labels else "_unlabelled")
    return write(drawn.drawing, described.rows, folder, name)

# shared rings

SECOND = dict(NMOS, ratio=[1, 2])


def clean_shared(folder, kind="ptap"):
    device = "nfet_01v8" if kind == "ptap" else "pfet_01v8"
    cell = shared_ring(kind, [{"mirror": dict(NMOS, device=device)}, {"mirror": dict(SECOND, device=device)}])
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_clean")


def shared_other_kind(folder):
    """An NMOS mirror and a PMOS mirror side by side in one p-tap ring, the PMOS mirror in its own
    n-well and n-tap ring, so that every gate has a closed ring of its type."""
    groups = [mirror(**dict(NMOS, ring=0)), mirror(**PMOS)]
    cell = enclose("shared_other_kind", "ptap", groups, side_by_side(groups, least_spacing()), DEFAULT_WIDTH)
    return write(cell.drawing, cell.rows, folder, "shared_other_kind")


def beside_shared(cell, folder, name):
    """A third NMOS mirror in a p-tap ring of its own placed 1 um right of a shared ring, whose
    description lists it as group 2."""
    beside = mirror(**NMOS)
    outer = cell.rows["rings"][0]["outer"]
    dx = outer[2] + 1000 - beside.drawing.bbox().left
    dy = cell.rows["groups"][0]["offset"][1]
    copy_group(cell.drawing, beside, dx, dy, "G2_")
    own = beside.rows["rings"][0]
    rings = [dict(cell.rows["rings"][0], groups=[0, 1, 2]),
             dict(own, inner=moved(own["inner"], dx, dy), outer=moved(own["outer"], dx, dy), net="G2_S")]
    rows = dict(cell.rows, rows=cell.rows["rows"] + [dict(beside.rows["rows"][0], group=2)], rings=rings)
    return write(cell.drawing, rows, folder, name)


def shared_group_outside(folder):
    cell = shared_ring("ptap", [{"mirror": NMOS}, {"mirror": SECOND}])
    return beside_shared(cell, folder, "shared_group_outside")


def shared_inside_another(folder):
    """The case above inside one more p-tap ring around everything, which holds all three groups
    but is not the innermost ring around the described opening."""
    cell = shared_ring("ptap", [{"mirror": NMOS}, {"mirror": SECOND}])
    path = beside_shared(cell, folder, "shared_inside_another")
    rows = json.loads(path.with_suffix(".rows.json").read_text())
    core = cell.drawing.bbox()
    draw_ring(cell.drawing, "ptap", (core.left - CLEARANCE, core.bottom - CLEARANCE,
                                     core.right + CLEARANCE, core.top + CLEARANCE))
    rows["rings"].append({"kind": "ptap"})
    return write(cell.drawing, rows, folder, "shared_inside_another")


def shared_ring_narrowed(folder, side):
    """A clean shared p-tap ring whose tap grows into the opening by one grid step on one side."""
    cell = shared_ring("ptap", [{"mirror": NMOS}, {"mirror": SECOND}])
    x0, y0, x1, y1 = cell.rows["rings"][0]["inner"]
    if side == "left":
        cell.drawing.box("tap", x0, y0, x0 + tech.GRID, y1)
    else:
        cell.drawing.box("tap", x1 - tech.GRID, y0, x1, y1)
    return write(cell.drawing, cell.rows, folder, f"shared_ring_narrowed_{side}")

# Arrays of whole units for the gate order rule: two rows of 7:5 NMOS units of two parts.

ARRAY = dict(device="nfet_01v8", ratio=[7, 5], w=1, l=0.5, fingers=1, pattern="ABBAAB/AABBAA", series=2)

# the rows of the pattern from the bottom up, with two units swapped: the units alone at the
# ends of the upper row, or the first pair of A with the pair of B in the lower row
SWAPPED = {"ends": [["AABBAA"], ["BBBAAA"]], "pairs": [["BBAAAA"], ["ABBAAB"]]}


def array(folder, device="nfet_01v8"):
    cell = mirror(**dict(ARRAY, device=device))
    return write(cell.drawing, cell.rows, folder, f"{cell.name}_clean")


def units_swapped(folder, swap, device="nfet_01v8", labels=True):
    """An array drawn with two units swapped and described as drawn without the swap;
    labels=False takes every label off, so that only the drain nets tell the devices apart."""
    parameters = dict(ARRAY, device=device)
    described = mirror(**parameters)
    drawn = draw_mirror(**dict(parameters, grid=SWAPPED[swap]))
    if not labels:
        for layer in ("li_label", "met1_label", "met2_label"):
            drawn.drawing.cell.shapes(drawn.drawing.layer(layer)).clear()
    name = f"{described.name}_{swap}_swapped" + ("" if labels else "_unlabelled")
    return write(drawn.drawing, described.rows, folder, name)


def array_placed(folder, rotation, mirrored, swap=None):
    """The array, or one with units swapped, placed as an instance turned by a multiple of 90
    degrees and mirrored or not, under a top cell of its own."""
    parameters = dict(ARRAY)
    described = mirror(**parameters)
    cell = described if swap is None else draw_mirror(**dict(parameters, grid=SWAPPED[swap]))
    name = f"array_r{rotation}{'_m' if mirrored else ''}{'_' + swap if swap else ''}"
    top = cell.layout.create_cell(name)
    top.insert(kdb.CellInstArray(cell.cell.cell_index(), kdb.Trans(rotation // 90, mirrored, 4000, -3000)))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.rows.json").write_text(json.dumps(dict(described.rows, cell=name), indent=1) + "\n")
    return folder / f"{name}.gds"
