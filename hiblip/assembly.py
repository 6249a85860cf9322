"""Placing generated cells in a block and wiring their ports: met1 horizontal, met2 vertical."""

from typing import NamedTuple

import klayout.db as kdb

from hiblip import tech
from hiblip.draw import Drawing

WIRE = 300
PITCH = 2 * WIRE
# group metal may come as close as the kit's spacing, with a grid step to spare
NEAR = tech.rule("m1.2") + tech.GRID
VIA = tech.rule("via.1a")
# via pads keep via.5a and m2.5 across and via.4a and m2.4 along, so they fit between straps
PAD = VIA + 2 * tech.rule("via.5a")
PAD_HEIGHT = VIA + 2 * tech.rule("via.4a")
LABELS = {"met1": "met1_label", "met2": "met2_label"}


class AssemblyError(Exception):
    """A placement or a wire that would overlap, short or leave a port unreached."""


class Port(NamedTuple):
    name: str
    layer: str
    shape: kdb.Region  # the whole connected piece of metal under the label
    at: kdb.Point  # the label


def find_ports(generated):
    """Every labelled port of a generated cell, with the piece of metal under its label."""
    cell, layout = generated.cell, generated.layout
    found = {}
    for layer, label_layer in LABELS.items():
        label_index = layout.find_layer(*tech.LAYERS[label_layer])
        metal_index = layout.find_layer(*tech.LAYERS[layer])
        if label_index is None:
            continue
        metal = kdb.Region(cell.begin_shapes_rec(metal_index)).merged() if metal_index is not None else kdb.Region()
        texts = kdb.Texts(cell.begin_shapes_rec(label_index))
        for text in texts.each():
            point = kdb.Point(text.x, text.y)
            piece = metal.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if piece.is_empty():
                raise AssemblyError(f"{generated.name}: label {text.string} on {layer} lies on no metal")
            found.setdefault(text.string, []).append(Port(text.string, layer, piece, point))
    missing = [port for port in generated.ports if port not in found]
    if missing:
        raise AssemblyError(f"{generated.name}: no label for port {', '.join(missing)}")
    return found


def strap_end(port, side):
    """The end of a port's strap on one side, and the band of y over which the strap covers a
    via pad's width there, or all of a shorter strap, and its length: (x, low, high, length) in nm."""
    far = 10 ** 9
    line = port.shape & kdb.Region(kdb.Box(-far, port.at.y - 1, far, port.at.y + 1))
    runs = [piece.bbox() for piece in line.each() if piece.bbox().left <= port.at.x <= piece.bbox().right]
    if not runs:
        raise AssemblyError(f"{port.name}: no metal along the label")
    run = runs[0]
    end = run.left if side == "left" else run.right
    width = min(PAD, run.width())
    probe = (end, end + width) if side == "left" else (end - width, end)
    reach = 5000
    column = kdb.Region(kdb.Box(probe[0], port.at.y - reach, probe[1], port.at.y + reach))
    open_parts = [piece.bbox() for piece in (column - port.shape).each()]
    if any(box.bottom <= port.at.y <= box.top for box in open_parts):
        raise AssemblyError(f"{port.name}: the strap is uneven at its {side} end")
    low = max([box.top for box in open_parts if box.top <= port.at.y], default=port.at.y - reach)
    high = min([box.bottom for box in open_parts if box.bottom >= port.at.y], default=port.at.y + reach)
    return end, low, high, run.width()


class Group(NamedTuple):
    key: str
    generated: object
    trans: kdb.Trans
    box: kdb.Box  # the placed cell's bounding box
    ports: dict


class Block:
    """A top cell that holds placed groups and the wires between them. Every wire is checked
    against every shape of another net already on its layer before it is drawn."""

    def __init__(self, name):
        self.drawing = Drawing(name)
        self.layout = self.drawing.layout
        self.groups = {}
        self.foreign = {layer: kdb.Region() for layer in LABELS}  # group metal not yet claimed by a net
        self.nets = {layer: {} for layer in LABELS}  # layer -> net -> region

    # placement

    def place(self, key, generated, x, y, mirror=False):
        """Place a generated cell with the lower left corner of its bounding box at (x, y) um,
        mirrored about the y axis if asked."""
        if key in self.groups:
            raise AssemblyError(f"group {key} placed twice")
        source = generated.cell.bbox()
        x_nm, y_nm = tech.to_nm(x, "x"), tech.to_nm(y, "y")
        if mirror:
            trans = kdb.Trans(kdb.Trans.M90, x_nm + source.right, y_nm - source.bottom)
        else:
            trans = kdb.Trans(x_nm - source.left, y_nm - source.bottom)
        box = source.transformed(trans)
        for other in self.groups.values():
            if box.overlaps(other.box):
                raise AssemblyError(f"group {key} overlaps group {other.key}")

        target = self.layout.create_cell(generated.name)
        target.copy_tree(generated.cell)
        self.drawing.cell.insert(kdb.CellInstArray(target.cell_index(), trans))
        for layer in LABELS:
            index = generated.layout.find_layer(*tech.LAYERS[layer])
            if index is not None:
                self.foreign[layer] += kdb.Region(generated.cell.begin_shapes_rec(index)).transformed(trans)
        ports = {name: [Port(port.name, port.layer, port.shape.transformed(trans), trans * port.at)
                        for port in pieces] for name, pieces in find_ports(generated).items()}
        group = Group(key, generated, trans, box, ports)
        self.groups[key] = group
        return group

    def port(self, key, name):
        """The one piece of metal of a placed group's port."""
        pieces = self.groups[key].ports.get(name)
        if not pieces:
            raise AssemblyError(f"group {key} has no port {name}")
        if len(pieces) > 1:
            raise AssemblyError(f"group {key} labels port {name} {len(pieces)} times")
        return pieces[0]

    def claim(self, net, port):
        """Give the metal of a port to a net, so that wires of that net may touch it."""
        region = self.foreign[port.layer] & port.shape
        self.foreign[port.layer] -= port.shape
        self.nets[port.layer].setdefault(net, kdb.Region())
        self.nets[port.layer][net] += region

    # wires

    def clash(self, net, layer, box):
        """What a box of a net would come too near, or None."""
        near = kdb.Region(box).sized(NEAR - 1)
        if not (near & self.foreign[layer]).is_empty():
            return "a group's metal"
        for other, region in self.nets[layer].items():
            if other != net and not (near & region).is_empty():
                return f"net {other}"
        return None

    def add(self, net, layer, box):
        """Draw one box of a net after checking its spacing to everything of other nets."""
        shape = kdb.Region(box)
        found = self.clash(net, layer, box)
        if found:
            raise AssemblyError(f"{net}: {layer} at {self.um(box)} comes too near {found}")
        self.nets[layer].setdefault(net, kdb.Region())
        self.nets[layer][net] += shape
        self.drawing.box(layer, box.left, box.bottom, box.right, box.top)

    def um(self, box):
        return f"({box.left / 1000:g}, {box.bottom / 1000:g}; {box.right / 1000:g}, {box.top / 1000:g}) um"

    def horizontal(self, net, y, x0, x1):
        """A met1 wire along y from x0 to x1, in nm."""
        x0, x1 = sorted((x0, x1))
        self.add(net, "met1", kdb.Box(x0 - WIRE // 2, y - WIRE // 2, x1 + WIRE // 2, y + WIRE // 2))

    def vertical(self, net, x, y0, y1):
        """A met2 wire along x from y0 to y1, in nm."""
        y0, y1 = sorted((y0, y1))
        self.add(net, "met2", kdb.Box(x - WIRE // 2, y0 - WIRE // 2, x + WIRE // 2, y1 + WIRE // 2))

    def via(self, net, x, y):
        """A via with pads on met1 and met2."""
        for layer in LABELS:
            self.add(net, layer, kdb.Box(x - PAD // 2, y - PAD_HEIGHT // 2, x + PAD // 2, y + PAD_HEIGHT // 2))
        self.drawing.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def extend(self, net, port, side, x):
        """Carry a port's strap on its own layer along its length out to x, past the group's
        ring, and drop a via there; returns the point of the via. A strap runs along the row
        it serves, so its extension is the one horizontal piece of met2 that a block draws."""
        self.claim(net, port)
        end, low, high, length = strap_end(port, side)
        need = PAD_HEIGHT if port.layer == "met1" else WIRE
        if port.layer == "met1" and length < PAD:
            raise AssemblyError(f"{net}: the met1 strap of {port.name} is too short for a via pad")
        if high - low < need:
            raise AssemblyError(f"{net}: the strap of {port.name} is {(high - low) / 1000:g} um high at its end, "
                                f"under the {need / 1000:g} um a wire needs")
        y = (low + high) // 2
        y -= y % tech.GRID
        if (side == "left" and x >= end) or (side == "right" and x <= end):
            raise AssemblyError(f"{net}: x {x / 1000:g} um is not {side} of the strap")
        if port.layer == "met1":
            # A met1 strap cannot leave through the ring's met1, so it steps up to met2 at its
            # end. Where the met2 pad there would crowd a neighbouring strap, the strap is first
            # carried out past its end on met1 and steps up beyond it.
            inner = end + PAD // 2 if side == "left" else end - PAD // 2
            pad = kdb.Box(inner - PAD // 2, y - PAD_HEIGHT // 2, inner + PAD // 2, y + PAD_HEIGHT // 2)
            wire = kdb.Box(min(inner, x), y - WIRE // 2, max(inner, x), y + WIRE // 2)
            if self.clash(net, "met2", pad) or self.clash(net, "met2", wire):
                inner = end - NEAR - PAD // 2 if side == "left" else end + NEAR + PAD // 2
                self.add(net, "met1", kdb.Box(min(inner, end), y - WIRE // 2, max(inner, end), y + WIRE // 2))
            self.drawing.box("via", inner - VIA // 2, y - VIA // 2, inner + VIA // 2, y + VIA // 2)
            for layer in LABELS:
                self.add(net, layer, kdb.Box(inner - PAD // 2, y - PAD_HEIGHT // 2, inner + PAD // 2, y + PAD_HEIGHT // 2))
            start = inner
        else:
            start = end + WIRE if side == "left" else end - WIRE
        self.add(net, "met2", kdb.Box(min(start, x), y - WIRE // 2, max(start, x), y + WIRE // 2))
        self.via(net, x, y)
        return x, y

    def touch(self, net, port):
        """Claim a port whose metal a wire of its net meets directly, such as a ring."""
        self.claim(net, port)

    def label(self, net, layer, x, y, text=None):
        """A port label of the block on metal of that net, reading text if given."""
        point = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        if (self.nets[layer].get(net, kdb.Region()) & point).is_empty():
            raise AssemblyError(f"label {net} at ({x / 1000:g}, {y / 1000:g}) um is not on its {layer}")
        self.drawing.label(layer, text or net, x, y)
