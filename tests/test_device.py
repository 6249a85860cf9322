import re

import pytest

from hiblip import ParameterError
from hiblip.copies import copies, plan
from hiblip.device import device

M1 = dict(device="pfet_01v8", w=10, l=0.5, fingers=16, body="S")
MSYC = dict(device="nfet_01v8", w=2, l=1, fingers=7)
COPIES = dict(device="nfet_01v8", w=0.5, l=0.5, fingers=[11, 2])


def raises(parameter, call, **kwargs):
    with pytest.raises(ParameterError) as error:
        call(**kwargs)
    assert error.value.parameter == parameter
    return str(error.value)


def instances(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


# single device

@pytest.mark.parametrize("fingers,order,ends", [(1, "dAd", ["S", "D"]), (2, "dAAd", ["S", "S"]),
                                                (7, "dAAAAAAAd", ["S", "D"]), (16, "d" + "A" * 16 + "d", ["S", "S"])])
def test_whole_gates_and_the_drain_end_of_an_odd_count(fingers, order, ends):
    cell = device(**dict(MSYC, fingers=fingers))
    row = cell.rows["rows"][0]
    assert row["order"] == order and row["ends"] == ends
    assert len(instances(cell.spice)) == fingers


def test_one_instance_a_finger_without_m():
    cell = device(**M1)
    lines = instances(cell.spice)
    assert len(lines) == 16
    assert all(line[1:5] == ["D", "G", "S", "S"] and line[6:] == ["W=10", "L=0.5"] for line in lines)
    assert "m=" not in cell.spice.lower()


def test_body_on_the_source_drops_the_port_and_ties_the_ring():
    tied = device(**M1)
    assert tied.ports == ["D", "G", "S"] and tied.name == "device_p_w10_l0p5_f16_body_s"
    assert tied.rows["rings"][0] == dict(tied.rows["rings"][0], kind="nwell", net="S", tied="S")
    own = device(**dict(M1, body="B"))
    assert own.ports == ["D", "G", "S", "B"] and own.name == "device_p_w10_l0p5_f16"
    assert instances(own.spice)[0][4] == "B"


@pytest.mark.parametrize("parameter,value", [
    ("device", "nokit_pfet"), ("w", 0.415), ("l", 0.145), ("w", 1.0025), ("fingers", 0), ("fingers", 1.5),
    ("fingers", True), ("body", "D"), ("body", None), ("body", ["S"]), ("ring", 0.28), ("kit", "nokit"),
    ("l", 200_000),
])
def test_device_refuses(parameter, value):
    raises(parameter, device, **dict(M1, **{parameter: value}))


def test_device_at_the_limits():
    assert device(**dict(MSYC, w=0.42, l=0.15, fingers=1, ring=0.29)).name == "device_n_w0p42_l0p15_f1"


# series parts

MR = dict(device="pfet_01v8", w=0.42, l=0.5, series=13)
MCB = dict(device="nfet_01v8", w=0.5, l=4, series=8)


def chained(spice):
    """Each finger of a subcircuit as the instances of its chain, checked to run from D to S
    through middle nets that no other instance touches."""
    lines = instances(spice)
    uses = {}
    for line in lines:
        for net in (line[1], line[3]):
            uses[net] = uses.get(net, 0) + 1
    fingers = {}
    for line in lines:
        named = re.fullmatch(r"XM_(\d+)(?:_s(\d+))?", line[0])
        assert named, line[0]
        fingers.setdefault(int(named.group(1)), {})[int(named.group(2) or 0)] = line
    found = []
    for number in sorted(fingers):
        parts = [fingers[number][part] for part in range(len(fingers[number]))]
        assert parts[0][1] == "D" and parts[-1][3] == "S" and {part[2] for part in parts} == {"G"}
        for first, second in zip(parts, parts[1:]):
            assert first[3] == second[1] and uses[first[3]] == 2, (first, second)
        found.append(parts)
    return found


@pytest.mark.parametrize("parameters,fingers,series", [(MR, 1, 13), (MCB, 1, 8), (dict(MCB, fingers=2, series=2), 2, 2),
                                                       (dict(M1, series=3), 16, 3)])
def test_every_finger_is_a_chain_of_its_series_parts(parameters, fingers, series):
    cell = device(**parameters)
    chains = chained(cell.spice)
    assert len(chains) == fingers and all(len(parts) == series for parts in chains)
    assert len(instances(cell.spice)) == fingers * series
    w, l = f"W={parameters['w']:g}", f"L={parameters['l']:g}"
    assert all(part[6:] == [w, l] for parts in chains for part in parts)
    assert "m=" not in cell.spice.lower()
    assert cell.rows["series"] == series
    assert cell.rows["rows"][0]["order"] == "d" + "A" * (fingers * series) + "d"


def test_series_names_the_cell_and_leaves_one_part_as_it_was():
    assert device(**MR).name == "device_p_w0p42_l0p5_f1_s13"
    assert device(**dict(M1, series=2)).name == "device_p_w10_l0p5_f16_s2_body_s"
    one = device(**dict(MSYC, series=1))
    plain = device(**MSYC)
    assert one.name == plain.name == "device_n_w2_l1_f7"
    assert one.spice == plain.spice and one.rows == plain.rows and "series" not in one.rows


def test_series_chain_keeps_the_bulk():
    own = chained(device(**MCB).spice)
    tied = chained(device(**dict(MR, body="S")).spice)
    assert {part[4] for part in own[0]} == {"B"} and {part[4] for part in tied[0]} == {"S"}


SERIES_BAD = [
    ("series", dict(MR, series=0), "at least 1"),
    ("series", dict(MR, series=-1), "at least 1"),
    ("series", dict(MR, series=1.5), "whole number"),
    ("series", dict(MR, series=True), "whole number"),
    ("series", dict(MR, series="13"), "whole number"),
    ("series", dict(MCB, series=10_000_000), "would reach beyond"),
    ("l", dict(MCB, l=800_000, series=2), "would reach beyond"),
]


@pytest.mark.parametrize("parameter,parameters,words", SERIES_BAD,
                         ids=[f"{parameter}={parameters[parameter]!r}" for parameter, parameters, _ in SERIES_BAD])
def test_series_bad_input_gives_one_clear_error(parameter, parameters, words):
    assert words in raises(parameter, device, **parameters)


# copies

def islands(fingers):
    return ["ABCD"[index] + str(gates) for index, gates, _ in plan(fingers)]


@pytest.mark.parametrize("fingers,expected", [
    ([11, 2], ["B1", "A11", "B1"]),
    ([2, 11], ["A1", "B11", "A1"]),
    ([11, 2, 11, 11], ["B1", "D6", "C5", "A11", "C6", "D5", "B1"]),
    ([2, 2], ["B1", "A2", "B1"]),
    ([4, 6], ["B3", "A4", "B3"]),
    ([6, 4], ["A3", "B4", "A3"]),
    ([3, 5], ["B2", "A3", "B3"]),
    ([5, 3], ["A2", "B3", "A3"]),
    ([1, 1], ["A1", "B1"]),
])
def test_islands_spread_about_the_centre(fingers, expected):
    assert islands(fingers) == expected


@pytest.mark.parametrize("fingers", [[11, 2], [11, 2, 11, 11], [3, 1, 2], [4, 6], [1, 1], [7, 7, 7]])
def test_every_gate_is_drawn_once_in_an_island_of_its_own_device(fingers):
    cell = copies(**dict(COPIES, fingers=fingers))
    counts = [0] * len(fingers)
    for row in cell.rows["rows"]:
        letters = set(row["order"][1:-1])
        assert len(letters) == 1 and row["order"][0] == row["order"][-1] == "d"
        letter = letters.pop()
        index = ord(letter) - ord("A")
        assert row["devices"] == {letter: f"D{index}"} and row["sources"] == {letter: f"S{index}"}
        gates = len(row["order"]) - 2
        assert row["ends"] in (["S", "S"],) if gates % 2 == 0 else row["ends"] in (["S", "D"], ["D", "S"])
        counts[index] += gates
    assert counts == fingers


def test_drain_ends_face_outward():
    cell = copies(**dict(COPIES, fingers=[11, 2, 11, 11]))
    assert [row["ends"] for row in cell.rows["rows"]] == [["D", "S"], ["S", "S"], ["D", "S"], ["S", "D"],
                                                          ["S", "S"], ["S", "D"], ["S", "D"]]


def test_even_counts_and_the_centre_share_the_row_centre():
    cell = copies(**dict(COPIES, fingers=[11, 2, 11, 11]))
    centroids = cell.rows["centroids_um"]
    assert centroids["D0"] == 0 and centroids["D1"] == 0
    # the extra gates of C and D go to opposite sides
    assert centroids["D2"] > 0 > centroids["D3"]
    assert copies(**COPIES).rows["centroids_um"] == {"D0": 0, "D1": 0}


def test_copies_subcircuit_keeps_each_source():
    cell = copies(**dict(COPIES, fingers=[11, 2, 11, 11]))
    assert cell.ports == ["D0", "S0", "D1", "S1", "D2", "S2", "D3", "S3", "G", "B"]
    lines = instances(cell.spice)
    for index, count in enumerate([11, 2, 11, 11]):
        mine = [line for line in lines if line[1] == f"D{index}"]
        assert len(mine) == count
        assert all(line[2:5] == ["G", f"S{index}", "B"] for line in mine)
    assert not re.search(r"\bm=", cell.spice, re.IGNORECASE)


@pytest.mark.parametrize("parameter,value", [
    ("fingers", 11), ("fingers", [11]), ("fingers", []), ("fingers", [11, 0]), ("fingers", [1.5, 2]),
    ("fingers", [True, 2]), ("fingers", [1] * 27), ("fingers", "11, 2"), ("device", "nokit_nfet"), ("w", 0.415),
    ("l", 0.145), ("l", 0.5001), ("ring", 0.1), ("kit", "nokit"), ("l", 200_000),
])
def test_copies_refuse(parameter, value):
    raises(parameter, copies, **dict(COPIES, **{parameter: value}))


def test_copies_at_the_limits():
    assert copies(**dict(COPIES, w=0.42, l=0.15, fingers=[1] * 26)).name.startswith("copies_n_w0p42_l0p15_f1_1")
