import pytest

from hiblip import mirror
from hiblip.mirror import interleaved

from test_layout import device_widths


def order_of(cell):
    return cell.rows["rows"][0]["order"]


def spread(order):
    """True when every device has gates on both sides of some gate of every other device."""
    letters = sorted(set(order) - {"d"})
    places = {letter: [index for index, item in enumerate(order) if item == letter] for letter in letters}
    return all(places[first][0] < places[second][-1] and places[second][0] < places[first][-1]
               for first in letters for second in letters if first != second)


@pytest.mark.parametrize("ratio,fingers,w,expected", [
    ([1, 1], 2, 2, "dAABBAABBd"),
    ([1, 1], 1, 2, "dAABBAABBd"),
    ([1, 1, 1, 1], 2, 2, "dAABBCCDDAABBCCDDd"),
    ([1, 1, 1, 1], 1, 1.68, "dAABBCCDDAABBCCDDd"),
    ([1, 4], 2, 2, "dBBBBAABBBBd"),
    ([4, 1], 2, 2, "dAAAABBAAAAd"),
    ([1, 4], 1, 2, "dBBBBAABBBBd"),
    ([1, 1], 4, 1, "dAABBAABBd"),
])
def test_abab_interleaves_every_device(ratio, fingers, w, expected):
    cell = mirror("nfet_01v8", ratio, w, 0.5, fingers)
    order = order_of(cell)
    assert order == expected
    assert spread(order)
    widths = device_widths(cell.spice)
    for index, value in enumerate(ratio):
        assert widths[f"D{index}"] == pytest.approx(value * fingers * w)


def test_sweep_mirror_interleaves(built):
    _, cells = built
    cell = next(cell for cell in cells if cell.name == "mirror_n_w2_l0p5_f2_r1_1_abab")
    assert order_of(cell) == "dAABBAABBd"
    ringed = next(cell for cell in cells if cell.name.startswith("mirror_n_w2_l0p5_f2_r1_1_abab_nwell"))
    assert order_of(ringed) == "dAABBAABBd"


@pytest.mark.parametrize("ratio,fingers,least,step,whole", [
    ([1, 1], 2, 0.84, 0.01, ["dABBAd"]),
    ([1, 1], 1, 1.68, 0.02, ["dABd"]),
    ([1, 1, 1, 1], 1, 1.68, 0.02, ["dABd", "dCDd"]),
    ([1, 2, 1], 1, 1.68, 0.02, ["dABBCd"]),
])
def test_whole_gates_where_the_kit_minimum_prevents_the_split(ratio, fingers, least, step, whole):
    # below the least W of the split, every finger is one gate, and a device of an odd count
    # ends an island with it; only the 1:1 mirror of two fingers can still interleave
    assert spread(order_of(mirror("pfet_01v8", ratio, least, 1, fingers)))
    cell = mirror("pfet_01v8", ratio, round(least - step, 2), 1, fingers)
    assert cell.rows["gates"] == "whole"
    assert [row["order"] for row in cell.rows["rows"]] == whole
    assert spread("".join(whole)) == (ratio == [1, 1] and fingers == 2)


@pytest.mark.parametrize("ratio,fingers", [([1, 1], 4), ([1, 4], 1), ([2, 2], 2), ([1, 2, 2], 2)])
def test_abba_orders_stay_symmetric_and_spread(ratio, fingers):
    order = order_of(mirror("nfet_01v8", ratio, 1, 1, fingers, pattern="ABBA"))
    assert order == order[::-1] and spread(order)


def test_interleaved_in_both_orders():
    assert not interleaved([0, 0, 1, 1]) and not interleaved([1, 1, 0, 0])
    assert interleaved([0, 1, 0, 1]) and interleaved([1, 0, 1, 0])
    assert interleaved([0, 1, 1, 0]) and interleaved([1, 0, 0, 1])
    assert not interleaved([0, 1, 2, 3]) and not interleaved([3, 2, 1, 0])
    assert not interleaved([0, 2, 0, 1, 2, 1])
    assert interleaved([0, 1, 2, 0, 1, 2]) and interleaved([1, 1, 0, 1, 1])
