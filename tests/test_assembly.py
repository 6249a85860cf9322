import klayout.db as kdb
import pytest

from hiblip import mirror, tech
from hiblip.assembly import NEAR, PAD, AssemblyError, Block, find_ports, strap_end
from hiblip.pair import diff_pair
from hiblip.netlist import parameters

NMOS = dict(device="nfet_01v8", ratio=[1, 1], w=2, l=0.5, fingers=2)


@pytest.fixture
def block():
    block = Block("test_block")
    block.place("a", mirror(**NMOS), 0, 0)
    return block


def test_ports_sit_on_their_straps():
    ports = find_ports(mirror(**NMOS))
    assert set(ports) == {"D0", "D1", "G", "S"}
    assert [port.layer for port in ports["D0"]] == ["met2"]
    assert ports["S"][0].layer == "met1"


def test_overlapping_groups_are_refused(block):
    with pytest.raises(AssemblyError, match="overlaps group a"):
        block.place("b", mirror(**NMOS), 1, 1)
    with pytest.raises(AssemblyError, match="placed twice"):
        block.place("a", mirror(**NMOS), 100, 0)


def test_extended_strap_reaches_a_track(block):
    left = block.groups["a"].box.left
    x, y = block.extend("D0", block.port("a", "D0"), "left", left - 1000)
    block.horizontal("D0", y, x, left - 3000)
    block.via("D0", left - 3000, y)
    block.label("D0", "met2", left - 3000, y)
    assert x == left - 1000


def test_wire_of_another_net_too_near_is_refused(block):
    left = block.groups["a"].box.left
    x, y = block.extend("D0", block.port("a", "D0"), "left", left - 1000)
    block.vertical("X", left - 2000, y - 5000, y + 5000)
    # one grid step inside the spacing, and one step clear of it
    edge = left - 2000 - 150
    with pytest.raises(AssemblyError, match="too near net X"):
        block.vertical("D0", edge - NEAR + 5 - 150, y, y + 1000)
    block.vertical("D0", edge - NEAR - 150, y, y + 1000)


def test_wire_into_a_group_is_refused(block):
    box = block.groups["a"].box
    with pytest.raises(AssemblyError, match="group's metal"):
        block.horizontal("X", box.center().y, box.left - 2000, box.center().x)


def test_extension_on_the_wrong_side_is_refused(block):
    right = block.groups["a"].box.right
    with pytest.raises(AssemblyError, match="not left of the strap"):
        block.extend("D0", block.port("a", "D0"), "left", right)


def test_label_off_its_net_is_refused(block):
    with pytest.raises(AssemblyError, match="not on its met2"):
        block.label("D0", "met2", -50000, 0)


def test_missing_port_is_refused(block):
    with pytest.raises(AssemblyError, match="no port B"):
        block.port("a", "B")


def test_port_without_its_label_is_refused():
    cell = mirror(**NMOS)
    cell.ports.append("B")
    with pytest.raises(AssemblyError, match="no label for port B"):
        find_ports(cell)


def test_instance_parameters():
    values = parameters("XM1 d g s b sky130_fd_pr__nfet_01v8 L=3.5 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'")
    assert values["l"] == 3.5 and values["w"] == 0.5 and values["nf"] == 1
    assert isinstance(values["ad"], str)
    assert parameters("XM1 d g s b model") == {}


def test_a_met1_strap_crowded_at_its_end_steps_up_beyond_it():
    # the pair's source strap runs one met2 spacing from GB's strap, which is claimed first
    block = Block("pair_block")
    group = block.place("p", diff_pair("nfet_01v8", 4, 1, fingers=4, pattern="ABBA"), 0, 0)
    x = group.box.left - 700
    block.extend("vcm", block.port("p", "GB"), "left", x)
    end = strap_end(block.port("p", "S"), "left")[0]
    _, y = block.extend("t", block.port("p", "S"), "left", x)

    layout, cell = block.drawing.layout, block.drawing.cell
    vias = [box for box in kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["via"]))).each()
            if box.bbox().center().y == y]
    centres = sorted(box.bbox().center().x for box in vias)
    assert centres == [x, end - NEAR - PAD // 2]


def test_a_met1_strap_with_room_steps_up_inside_its_end(block):
    x = block.groups["a"].box.left - 700
    end = strap_end(block.port("a", "S"), "left")[0]
    _, y = block.extend("S", block.port("a", "S"), "left", x)
    layout, cell = block.drawing.layout, block.drawing.cell
    vias = [box for box in kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["via"]))).each()
            if box.bbox().center().y == y]
    assert sorted(box.bbox().center().x for box in vias) == [x, end + PAD // 2]
