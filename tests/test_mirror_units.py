import json
import re

import klayout.db as kdb
import pytest

from hiblip import mirror, tech
from hiblip.check import check
from hiblip.mirror import arrange, unit_places
from hiblip.mos import TERMINAL, parse_units

from conftest import ROOT
from test_parameters import raises

M3_M4 = dict(device="nfet_01v8", ratio=[11, 2], w=0.5, l=3.5, series=2, pattern="ABBA")
SINKS = dict(device="nfet_01v8", ratio=[7, 5], w=1, l=4, series=4, pattern="AAB/BAA/ABB/BAA")
SMALL = dict(device="pfet_01v8", ratio=[1, 1], w=0.5, l=1, fingers=2, pattern="AB/BA")


@pytest.mark.parametrize("letters,parsed", [
    ("AABB", (None, "AB", None)), ("AAAA", (None, "AA", None)), ("ABBA", ("A", "B", "A")),
    ("ABB", ("A", "B", None)), ("BBA", (None, "B", "A")), ("A", (None, "", "A")), ("AB", ("A", "", "B")),
    ("ABAB", None), ("ABA", None), ("AABAB", None),
])
def test_units_pair_around_drains_with_one_alone_at_either_end(letters, parsed):
    assert parse_units(letters) == parsed


def devices(text, name):
    """The X lines of one subcircuit as (instance, (drain, gate, source), W, L)."""
    body = text.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0].replace("\n+", " ")
    for line in body.splitlines()[1:]:
        if line.startswith("X"):
            fields = line.split()
            w = float(re.search(r"\bW=([\d.]+)", line).group(1))
            l = float(re.search(r"\bL=([\d.]+)", line).group(1))
            yield fields[0], tuple(fields[1:4]), w, l


def chains(text, name):
    """Every unit of a subcircuit, by group, as (drain, gate, source, W, L of each part): the
    parts of XMg_n, XMg_n_s1 and so on must run from the drain to the source through middle
    nets that no other device touches."""
    parts = {}
    uses = {}
    for instance, (drain, gate, source), w, l in devices(text, name):
        named = re.fullmatch(r"XM(\w+?)_(\d+)(?:_s(\d+))?", instance)
        if named is None:
            continue
        group, unit, part = named.groups()
        parts.setdefault((group, unit), {})[int(part or 0)] = (drain, gate, source, w, l)
        for net in (drain, source):
            uses.setdefault(net, set()).add((group, unit))
    found = {}
    for (group, unit), chain in parts.items():
        ordered = [chain[index] for index in range(len(chain))]
        for first, second in zip(ordered, ordered[1:]):
            assert first[2] == second[0] and uses[first[2]] == {(group, unit)}, (group, unit)
        gates = {part[1] for part in ordered}
        assert len(gates) == 1
        found.setdefault(group, []).append((ordered[0][0], gates.pop(), ordered[-1][2],
                                            tuple((part[3], part[4]) for part in ordered)))
    return found


def test_input_cell_groups_are_drawn_as_the_schematic_draws_them(netlists):
    schematic = chains((netlists / "input_cell.spice").read_text(), "input_cell")
    for parameters, groups in ((M3_M4, ("3", "4")), (SINKS, ("SY", "IE"))):
        cell = mirror(**parameters)
        drawn = chains(cell.spice, cell.name)
        gate = {schematic[group][0][1] for group in groups}
        assert len(gate) == 1
        for device, group in enumerate(groups):
            wanted = schematic[group]
            assert {unit[2] for unit in wanted} == {"VSS"}
            assert len({unit[0] for unit in wanted}) == 1
            assert sorted(unit[3] for unit in drawn[str(device)]) == sorted(unit[3] for unit in wanted)
            assert {unit[:3] for unit in drawn[str(device)]} == {(f"D{device}", "G", "S")}
        assert cell.rows["rings"][0]["net"] == "S"


def test_series_parts_have_middle_nets_of_their_own():
    cell = mirror(**SINKS)
    units = chains(cell.spice, cell.name)
    assert {group: len(found) for group, found in units.items()} == {"0": 7, "1": 5}
    assert all(len(unit[3]) == 4 and set(unit[3]) == {(1.0, 4.0)} for found in units.values() for unit in found)
    order = "".join(row["order"] for row in cell.rows["rows"])
    assert order.count("A") == 28 and order.count("B") == 20


def offsets(islands, series, pitch):
    state = [parsed_island(letters) for letters in islands]
    places = unit_places(state, series, pitch)
    centre = sum(places.pop(None)) / 2
    return {device: abs(sum(xs) / len(xs) - centre) / (series * pitch) for device, xs in places.items()}


def parsed_island(letters):
    left, pairs, right = parse_units(letters)
    device = lambda item: None if item is None else ord(item) - ord("A")  # noqa: E731
    return device(left), tuple(device(item) for item in pairs), device(right)


@pytest.mark.parametrize("ratio", [[11, 2], [2, 11]])
def test_one_island_takes_the_best_centroid_the_counts_allow(ratio):
    # a device of 11 units ends the island with one of them, and every other place of the
    # pair of the other device is tried against the choice
    pitch = 3500 + TERMINAL
    chosen = arrange(ratio, "ABBA", 2, pitch)
    odd, even = ("A", "B") if ratio[0] == 11 else ("B", "A")
    tried = []
    for place in range(6):
        pairs = [odd * 2] * 6
        pairs[place] = even * 2
        tried += [odd + "".join(pairs), "".join(pairs) + odd]
    worst = {letters: max(offsets([letters], 2, pitch).values()) for letters in tried}
    assert len(chosen) == 1 and chosen[0] in tried
    assert worst[chosen[0]] == min(worst.values())
    # the pair of the small device lies half a unit from the centre, the other's centroid an
    # eleventh of a unit
    assert sorted(offsets(chosen, 2, pitch).values()) == pytest.approx([1 / 11, 0.5])


def test_odd_devices_share_islands_two_at_a_time():
    cell = mirror("pfet_01v8", [3, 1, 1], 0.5, 0.5, pattern="ABBA")
    rows = cell.rows["rows"]
    assert [row["units"] for row in rows] == ["AB", "CAA"]
    assert [row["ends"] for row in rows] == [["D0", "D1"], ["D2", "S"]]
    assert cell.rows["gates"] == "whole"
    four = mirror("nfet_01v8", [11, 2, 11, 11], 0.5, 3.5, series=2, pattern="ABAB").rows["rows"]
    assert len(four) == 2
    assert sum(1 for row in four for end in row["ends"] if end != "S") == 3


def test_an_even_device_may_take_both_ends_to_interleave():
    cell = mirror("nfet_01v8", [1, 1], 0.5, 1, fingers=2)
    assert [row["order"] for row in cell.rows["rows"]] == ["dABBAd"]
    assert cell.rows["rows"][0]["ends"] == ["D0", "D0"]


def islands_of(path):
    layout = kdb.Layout()
    layout.read(str(path))
    diff = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.LAYERS["diff"]))).merged()
    return sorted((box.bottom, box.left, box.right, box.top) for box in (polygon.bbox() for polygon in diff.each()))


@pytest.mark.parametrize("parameters", [SINKS, SMALL])
def test_array_rows_are_stacked_in_step(tmp_path, parameters):
    cell = mirror(**parameters)
    path = cell.write(tmp_path)
    boxes = islands_of(path)
    rows = parameters["pattern"].split("/")
    assert len(boxes) == len(rows)
    assert len({(box[1], box[2], box[3] - box[0]) for box in boxes}) == 1
    assert len({second[0] - first[0] for first, second in zip(boxes, boxes[1:])}) == 1
    described = json.loads(path.with_suffix(".rows.json").read_text())["rows"]
    assert [row["units"] for row in described] == rows[::-1]
    assert check(path) == []


ACCEPTED = ["AABBAA/ABBAAB", "BAABBA/AABBAA", "ABBAAB/AABBAA"]
# one past the least that seven units on six columns or two rows allow, to either side
OFF_CENTRE = {"ABBAAB/ABBAAA": "+0.214 units across", "BAABBA/AAABBA": "-0.214 units across",
              "BAAAAA/BAABBB": "+0.214 rows up", "BBBAAB/AAAAAB": "-0.214 rows up"}


@pytest.mark.parametrize("pattern", ACCEPTED)
def test_odd_counts_lie_within_half_a_pitch_over_their_count(pattern):
    cell = mirror("nfet_01v8", [7, 5], 1, 4, series=4, pattern=pattern)
    assert [row["units"] for row in cell.rows["rows"]] == pattern.split("/")[::-1]


@pytest.mark.parametrize("pattern", OFF_CENTRE)
def test_one_step_further_is_refused(pattern):
    message = raises("pattern", mirror, "nfet_01v8", [7, 5], 1, 4, series=4, pattern=pattern)
    assert "A is not common-centroid" in message and OFF_CENTRE[pattern] in message
    assert "at most 0.0714 and 0.0714" in message


@pytest.mark.parametrize("pattern,accepted", [("AB/BA", True), ("BA/AB", True), ("AB/AB", False), ("BA/BA", False),
                                              ("AA/BB", False), ("BB/AA", False)])
def test_even_counts_must_share_the_centre_exactly(pattern, accepted):
    if accepted:
        assert mirror(**dict(SMALL, pattern=pattern)).name.endswith(pattern.lower().replace("/", "_"))
    else:
        assert "not common-centroid" in raises("pattern", mirror, **dict(SMALL, pattern=pattern))


BAD = [
    ("series", dict(SINKS, series=0), "at least 1"),
    ("series", dict(SINKS, series=-2), "at least 1"),
    ("series", dict(SINKS, series=1.5), "whole number"),
    ("series", dict(SINKS, series=True), "whole number"),
    ("series", dict(M3_M4, series="2"), "whole number"),
    ("pattern", dict(SINKS, pattern="AAB/BAA/ABB/BBA"), "holds 6:6 units of AB, where ratio times fingers gives 7:5"),
    ("pattern", dict(SINKS, pattern="AAB/BAA/ABB"), "holds 5:4 units"),
    ("pattern", dict(SINKS, pattern="AAB/BAA/AAB/BBA"), "A is not common-centroid"),
    ("pattern", dict(SMALL, ratio=[4, 4], fingers=1, pattern="ABAB/BABA"), "row 1 (ABAB) cannot be drawn"),
    ("pattern", dict(SMALL, ratio=[4, 4], fingers=1, pattern="AB/BA/AABB"), "same number of units, got 2 / 2 / 4"),
    ("pattern", dict(SMALL, pattern="AC/CA"), "letters A to B"),
    ("pattern", dict(SMALL, pattern="ab/ba"), "letters A to B"),
    ("pattern", dict(SMALL, pattern="AB/"), "got ''"),
    ("pattern", dict(SMALL, pattern=["AB", "BA"]), "or one string a row joined by /"),
    ("pattern", dict(SMALL, pattern="AB"), "one of ABAB, ABBA"),
]


@pytest.mark.parametrize("parameter,parameters,words", BAD, ids=[words for _, _, words in BAD])
def test_bad_input_gives_one_clear_error(parameter, parameters, words):
    assert words in raises(parameter, mirror, **parameters)


def test_built_unit_cells_are_clean_and_named_in_signoff(built):
    outdir, cells = built
    names = {cell.name for cell in cells if cell.rows.get("gates") == "whole"}
    assert len(names) == 6
    config = (ROOT / "signoff/primitives.toml").read_text()
    assert all(f'"{name}"' in config for name in names)
    assert all(check(outdir / "gds" / f"{name}.gds") == [] for name in names)

