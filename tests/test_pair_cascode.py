import klayout.db as kdb
import pytest

from hiblip import ParameterError, tech
from hiblip.cascode import cascode
from hiblip.pair import diff_pair

from test_layout import centroid, device_widths
from test_parameters import raises

PAIR = dict(device="nfet_01v8", w=1, l=0.5, fingers=4)
STACK = dict(device="nfet_01v8", w_lower=1, l_lower=1, fingers_lower=2, w_upper=1, l_upper=0.5, fingers_upper=2)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_pair_size_limits(device):
    assert diff_pair(**dict(PAIR, device=device, w=0.42, l=0.15)).name
    raises("w", diff_pair, **dict(PAIR, device=device, w=0.415))
    raises("l", diff_pair, **dict(PAIR, device=device, l=0.145))


def test_pair_fingers_and_pattern():
    raises("fingers", diff_pair, **dict(PAIR, fingers=0))
    raises("fingers", diff_pair, **dict(PAIR, fingers=2.0))
    raises("pattern", diff_pair, **dict(PAIR, pattern="ABAB"))
    raises("kit", diff_pair, **PAIR, kit="nokit")
    raises("device", diff_pair, **dict(PAIR, device="nokit_nfet"))
    # two fingers a side are drawn as four half gates, which must stay at the kit's minimum
    assert diff_pair(**dict(PAIR, fingers=2, w=0.84)).rows["drawn_w_um"] == 0.42
    message = raises("w", diff_pair, **dict(PAIR, fingers=2, w=0.83))
    assert "0.84" in message
    # one finger a side is drawn as four quarter gates
    assert diff_pair(**dict(PAIR, fingers=1, w=1.68)).rows["drawn_w_um"] == 0.42
    raises("w", diff_pair, **dict(PAIR, fingers=1, w=1.66))


@pytest.mark.parametrize("pattern", ["ABBA", "ABBA/BAAB"])
@pytest.mark.parametrize("fingers", [1, 2, 3, 4, 8])
def test_pair_is_common_centroid(pattern, fingers):
    cell = diff_pair("pfet_01v8", 2, 0.5, fingers, pattern)
    rows = [row["order"] for row in cell.rows["rows"]]
    assert len(rows) == (1 if pattern == "ABBA" else 2)
    widths = device_widths(cell.spice)
    assert widths["DA"] == pytest.approx(widths["DB"]) == pytest.approx(2 * fingers)

    # the lower row sits one terminal to the right, half a gate pair
    shift = [0.0, 1.0] if len(rows) == 2 else [0.0]
    for letter in "AB":
        places = [(centroid(order, letter) + offset, index) for index, (order, offset) in
                  enumerate(zip(rows, shift))]
        x = sum(place for place, _ in places) / len(places)
        y = sum(index for _, index in places) / len(places)
        if letter == "A":
            first = (x, y)
        else:
            assert (x, y) == pytest.approx(first)
    for order in rows:
        assert order[0] == order[-1] == "d" and "d" not in order[1:-1]


def net_wiring(cell, label):
    """met1 and met2 area and via count of the net under a port label."""
    layout = cell.layout
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell.cell, []))
    names = ["li", "mcon", "met1", "via", "met2"]
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in names}
    for lower, cut, upper in (("li", "mcon", "met1"), ("met1", "via", "met2")):
        l2n.connect(layers[lower])
        l2n.connect(layers[cut])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    text_layer = layout.layer(*tech.LAYERS["met2_label"])
    point = next(shape.text.trans.disp for shape in cell.cell.shapes(text_layer).each() if shape.text_string == label)
    net = l2n.probe_net(layers["met2"], kdb.DPoint(point.x * layout.dbu, point.y * layout.dbu))
    assert net is not None, label

    def shapes(name):
        return l2n.shapes_of_net(net, layers[name], True)

    return shapes("met1").area(), shapes("met2").area(), shapes("via").count(), shapes("mcon").count()


@pytest.mark.parametrize("pattern", ["ABBA", "ABBA/BAAB"])
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_pair_routing_is_equal_for_both_sides(device, pattern):
    cell = diff_pair(device, 1, 0.5, 4, pattern)
    assert net_wiring(cell, "DA") == net_wiring(cell, "DB")
    assert net_wiring(cell, "GA") == net_wiring(cell, "GB")


def test_pair_ports():
    cell = diff_pair(**PAIR)
    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    assert all(line.split()[4] == "B" for line in cell.spice.splitlines() if line.startswith("X"))
    assert cell.rows["rings"][0]["kind"] == "ptap"
    assert diff_pair(**dict(PAIR, device="pfet_01v8")).rows["rings"][0]["kind"] == "nwell"


@pytest.mark.parametrize("part", ["lower", "upper"])
def test_cascode_size_limits(part):
    assert cascode(**dict(STACK, **{f"w_{part}": 0.42, f"l_{part}": 0.15})).name
    raises(f"w_{part}", cascode, **dict(STACK, **{f"w_{part}": 0.415}))
    raises(f"l_{part}", cascode, **dict(STACK, **{f"l_{part}": 0.145}))
    raises(f"fingers_{part}", cascode, **dict(STACK, **{f"fingers_{part}": 0}))
    assert cascode(**dict(STACK, **{f"fingers_{part}": 1, f"w_{part}": 0.84})).name
    raises(f"w_{part}", cascode, **dict(STACK, **{f"fingers_{part}": 1, f"w_{part}": 0.83}))


def test_cascode_kit_and_device():
    raises("kit", cascode, **STACK, kit="nokit")
    raises("device", cascode, **dict(STACK, device="nokit_pfet"))


def test_cascode_netlist():
    cell = cascode(**dict(STACK, fingers_lower=3, w_lower=2))
    assert cell.ports == ["D", "G_UPPER", "G_LOWER", "S", "B"]
    lines = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    lower = [line for line in lines if line[2] == "G_LOWER"]
    upper = [line for line in lines if line[2] == "G_UPPER"]
    assert all(line[1] == "X" and line[3] == "S" for line in lower)
    assert all(line[1] == "D" and line[3] == "X" for line in upper)
    assert sum(float(line[6][2:]) for line in lower) == pytest.approx(6)
    assert sum(float(line[6][2:]) for line in upper) == pytest.approx(2)
    assert [row["order"].count("A") for row in cell.rows["rows"]] == [6, 2]


def test_parameter_error_names_the_parameter():
    with pytest.raises(ParameterError) as error:
        diff_pair(**dict(PAIR, l=0.1))
    assert str(error.value).startswith("l: ")
