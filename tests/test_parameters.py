import pytest

from hiblip import ParameterError, mirror, nwell_ring, ptap_ring
from hiblip.cascode import cascode
from hiblip.mim import mim_array
from hiblip.pair import diff_pair

NMOS = dict(device="nfet_01v8", ratio=[1, 1], w=1, l=0.5, fingers=4)
PAIR = dict(device="pfet_01v8", w=2, l=0.5, fingers=4)
STACK = dict(device="nfet_01v8", w_lower=1, l_lower=1, fingers_lower=2, w_upper=1, l_upper=0.5, fingers_upper=2)


def raises(parameter, call, *args, **kwargs):
    with pytest.raises(ParameterError) as error:
        call(*args, **kwargs)
    assert error.value.parameter == parameter
    return str(error.value)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_width_at_and_below_minimum(device):
    assert mirror(**dict(NMOS, device=device, w=0.42)).name
    message = raises("w", mirror, **dict(NMOS, device=device, w=0.415))
    assert "0.42" in message


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_length_at_and_below_minimum(device):
    assert mirror(**dict(NMOS, device=device, l=0.15)).name
    message = raises("l", mirror, **dict(NMOS, device=device, l=0.145))
    assert "0.15" in message


def test_off_grid_size():
    raises("w", mirror, **dict(NMOS, w=1.0025))
    raises("l", mirror, **dict(NMOS, l=0.5001))


def test_fingers():
    assert mirror(**dict(NMOS, ratio=[1, 2], fingers=1, w=0.84)).name
    raises("fingers", mirror, **dict(NMOS, fingers=0))
    raises("fingers", mirror, **dict(NMOS, fingers=-1))
    raises("fingers", mirror, **dict(NMOS, fingers=1.5))
    raises("fingers", mirror, **dict(NMOS, fingers=True))


def test_odd_fingers_are_split_where_the_width_allows_and_whole_below():
    # one finger is drawn as two of W / 2 where both keep the kit's minimum and the grid, and as a
    # whole gate alone at the end of the row otherwise
    odd = dict(NMOS, ratio=[1, 2], fingers=1)
    assert mirror(**dict(odd, w=0.84)).rows["drawn_w_um"] == 0.42
    for w in (0.83, 0.845, 0.42):
        rows = mirror(**dict(odd, w=w)).rows
        assert rows["gates"] == "whole" and rows["drawn_w_um"] == w
        assert [row["order"] for row in rows["rows"]] == ["dABBd"]
        assert rows["rows"][0]["ends"] == ["D0", "S"]


@pytest.mark.parametrize("w,legal", [(1.68, True), (1.7, True), (1.66, False), (1.67, False), (1.01, False),
                                     (1.69, False), (1.02, False)])
def test_quarter_fingers_give_one_message_with_the_least_w(w, legal):
    # one finger a side of a pair is drawn as four gates of W / 4
    one = dict(PAIR, fingers=1, w=w)
    if legal:
        assert diff_pair(**one).rows["drawn_w_um"] == pytest.approx(w / 4)
        return
    message = raises("w", diff_pair, **one)
    assert f"W must be a multiple of 0.02 um and at least 1.68 um, got {w} um" in message


@pytest.mark.parametrize("w,legal", [(0.84, True), (0.85, True), (0.83, False), (0.845, False), (0.505, False)])
def test_half_fingers_give_one_message_with_the_least_w(w, legal):
    odd = dict(STACK, fingers_upper=1, w_upper=w)
    if legal:
        assert cascode(**odd).rows["upper"]["drawn_w_um"] == pytest.approx(w / 2)
        return
    message = raises("w_upper", cascode, **odd)
    assert f"W must be a multiple of 0.01 um and at least 0.84 um, got {w} um" in message


def test_ratio_list():
    raises("ratio", mirror, **dict(NMOS, ratio=[]))
    raises("ratio", mirror, **dict(NMOS, ratio=[1]))
    raises("ratio", mirror, **dict(NMOS, ratio=[1, 1.5]))
    raises("ratio", mirror, **dict(NMOS, ratio=[1, 0]))
    raises("ratio", mirror, **dict(NMOS, ratio=[1, "2"]))
    raises("ratio", mirror, **dict(NMOS, ratio="11"))
    assert mirror(**dict(NMOS, ratio=[1, 2, 4])).ports == ["D0", "D1", "D2", "G", "S"]


def test_pattern():
    raises("pattern", mirror, **dict(NMOS, pattern="ABCD"))
    raises("pattern", mirror, **dict(NMOS, pattern="abab"))
    # ABBA needs every device but one to hold an even number of gate pairs
    raises("pattern", mirror, **dict(NMOS, fingers=2, pattern="ABBA"))
    assert mirror(**dict(NMOS, fingers=4, pattern="ABBA")).name


def test_device_and_kit():
    message = raises("kit", mirror, **NMOS, kit="nokit")
    assert "nokit" in message
    raises("device", mirror, **dict(NMOS, device="nfet_nokit"))
    raises("kit", ptap_ring, 2, 2, around={"mirror": dict(NMOS, kit="nokit")})


RINGED = [(ptap_ring, dict(width=2, height=2)), (nwell_ring, dict(width=2, height=2)), (mirror, NMOS),
          (diff_pair, PAIR), (cascode, STACK)]


@pytest.mark.parametrize("generator,parameters", RINGED)
def test_ring_width_is_named_ring(generator, parameters):
    assert generator(**parameters, ring=0.29).name
    message = raises("ring", generator, **parameters, ring=0.285)
    assert "at least 0.29 um" in message
    raises("ring", generator, **parameters, ring=0.2)
    raises("ring", generator, **parameters, ring="0.29")


def test_ring_smaller_than_what_it_encloses():
    inner = mirror(**NMOS)
    box = inner.drawing.bbox()
    width = (box.width() + 1000) / 1000
    height = (box.height() + 1000) / 1000
    assert nwell_ring(width, height, around=inner).name
    message = raises("width", nwell_ring, width - 0.005, height, around=mirror(**NMOS))
    assert "smaller than the enclosed cell" in message
    raises("height", nwell_ring, width, height - 0.005, around=mirror(**NMOS))
    pmos = mirror(**dict(NMOS, device="pfet_01v8"))
    box = pmos.drawing.bbox()
    width, height = (box.width() + 1000) / 1000, (box.height() + 1000) / 1000
    assert ptap_ring(width, height, around=pmos).name
    raises("width", ptap_ring, width - 0.005, height, around=pmos)
    raises("height", ptap_ring, width, height - 0.005, around=pmos)
    raises("around", ptap_ring, width, height, around={"nokit_generator": {}})


def test_ring_type_must_suit_the_cell_inside():
    pmos = dict(NMOS, device="pfet_01v8")
    assert ptap_ring(around={"mirror": pmos}).name.endswith("_ptap")
    assert nwell_ring(around={"mirror": NMOS}).name.endswith("_nwell")
    assert "short RING" in raises("around", ptap_ring, around={"mirror": NMOS})
    assert "nwell.2a" in raises("around", nwell_ring, around={"mirror": pmos})
    raises("around", ptap_ring, around={"cascode": dict(device="nfet_01v8", w_lower=1, l_lower=1, fingers_lower=1,
                                                       w_upper=1, l_upper=1, fingers_upper=1)})


NOT_FINITE = [float("nan"), float("inf"), float("-inf")]
SIZES = [(mirror, NMOS, "w"), (mirror, NMOS, "l"), (mirror, NMOS, "ring"),
         (diff_pair, PAIR, "w"), (diff_pair, PAIR, "l"), (diff_pair, PAIR, "ring"),
         (cascode, STACK, "w_lower"), (cascode, STACK, "l_lower"), (cascode, STACK, "w_upper"),
         (cascode, STACK, "l_upper"), (cascode, STACK, "ring"),
         (ptap_ring, dict(width=2, height=2), "width"), (ptap_ring, dict(width=2, height=2), "height"),
         (ptap_ring, dict(width=2, height=2), "ring"), (nwell_ring, dict(width=2, height=2), "width"),
         (nwell_ring, dict(around={"mirror": NMOS}), "height"), (nwell_ring, dict(width=2, height=2), "ring"),
         (mim_array, dict(unit=5, rows=1, columns=2, assignment=["AB"]), "unit")]


@pytest.mark.parametrize("value", NOT_FINITE, ids=["nan", "inf", "-inf"])
@pytest.mark.parametrize("generator,parameters,name", SIZES)
def test_sizes_that_are_not_finite(generator, parameters, name, value):
    message = raises(name, generator, **dict(parameters, **{name: value}))
    assert "finite" in message


def test_device_that_is_not_a_name():
    raises("device", mirror, **dict(NMOS, device=["nfet_01v8"]))
    raises("device", diff_pair, **dict(PAIR, device={"pfet_01v8": 1}))


def test_filled_must_be_true_or_false():
    assert nwell_ring(2, 2, filled=False).name
    raises("filled", nwell_ring, 2, 2, filled="no")


@pytest.mark.parametrize("generator,parameters,name", SIZES)
def test_sizes_beyond_layout_coordinates(generator, parameters, name):
    message = raises(name, generator, **dict(parameters, **{name: 2147484}))
    assert "2147.48 mm" in message


@pytest.mark.parametrize("generator,parameters,name", [(mirror, NMOS, "l"), (diff_pair, PAIR, "l"),
                                                        (diff_pair, dict(PAIR, pattern="ABBA/BAAB"), "l"),
                                                        (cascode, STACK, "l_lower"), (cascode, STACK, "l_upper")])
def test_rows_beyond_layout_coordinates(generator, parameters, name):
    # each length fits alone, but the row of them does not
    message = raises(name, generator, **dict(parameters, **{name: 1000000}))
    assert "2147.48 mm" in message
