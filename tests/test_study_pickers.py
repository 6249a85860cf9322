import math
import os

import pytest

from study import input_cell
from study.input_cell import (Miss, StudyError, count_negative, count_short, distinct, figure_values, greatest,
                              judge_offset, judge_runs, largest_sigma, number, read_runs, spread, worker_count,
                              worst_corners, worst_misses, zin_peak)

CORNERS = {corner["name"]: corner for corner in input_cell.corners()}


# spread

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 3.0, 1.0]])
def test_spread_in_any_order(values):
    least, most, mean, sigma = spread(values)
    assert (least, most, mean) == (1.0, 3.0, 2.0)
    assert sigma == pytest.approx(math.sqrt(2 / 3))


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf], [1.0, None]])
def test_spread_refuses_missing_values(values):
    with pytest.raises(StudyError):
        spread(values)


# counts

@pytest.mark.parametrize("values", [[-309.0, 29.9, 0.0], [0.0, 29.9, -309.0]])
def test_count_negative_takes_zero_as_negative(values):
    assert count_negative(values) == 2


def test_count_negative_just_past_zero():
    assert count_negative([1e-3, 2.0]) == 0
    assert count_negative([2.0, -1e-3]) == 1


@pytest.mark.parametrize("values", [[], [math.nan]])
def test_count_negative_refuses_missing_values(values):
    with pytest.raises(StudyError):
        count_negative(values)


def test_count_short_just_past_the_need():
    need = 0.1104
    assert count_short([need, 0.157], need) == 0
    assert count_short([need - 1e-4, 0.157], need) == 1
    assert count_short([0.157, need - 1e-4], need) == 1


@pytest.mark.parametrize("values", [[], [0.12, math.nan]])
def test_count_short_refuses_missing_values(values):
    with pytest.raises(StudyError):
        count_short(values, 0.11)


# greatest and the Zin peak

def test_greatest_in_both_orders_and_first_of_equals():
    assert greatest([("a", 1), ("b", 3)], lambda item: item[1]) == ("b", 3)
    assert greatest([("b", 3), ("a", 1)], lambda item: item[1]) == ("b", 3)
    assert greatest([("a", 3), ("b", 3)], lambda item: item[1]) == ("a", 3)
    with pytest.raises(StudyError):
        greatest([], lambda item: item)


def test_zin_peak_in_both_orders():
    low, peak, high = (1e6, 3e3, -4e3), (6e6, 1e5, 2e4), (9e6, 4e4, -6e4)
    for rows in ([low, peak, high], [high, peak, low]):
        frequency, magnitude = zin_peak(rows)
        assert frequency == 6.0
        assert magnitude == pytest.approx(math.hypot(1e5, 2e4) / 1e3)
    with pytest.raises(StudyError):
        zin_peak([])


# worst corners

def zero_runs(figures):
    return {f"{name}_zero": {"rin_kohm": rin, "loop_gain": gain} for name, (rin, gain) in figures.items()}


def test_worst_corners_leave_out_tt_in_both_orders():
    figures = {"tt": (9.0, 0.9), "ss_hot_low": (5.2, 0.857), "ff_cold_high": (7.4, 0.757)}
    selected = [CORNERS[name] for name in ("tt", "ss_hot_low", "ff_cold_high")]
    assert worst_corners(selected, zero_runs(figures)) == ["ff_cold_high", "ss_hot_low"]
    assert worst_corners(list(reversed(selected)), zero_runs(figures)) == ["ff_cold_high", "ss_hot_low"]


def test_worst_corners_one_corner_for_both():
    figures = {"tt": (7.7, 0.78), "ss_hot_low": (5.2, 0.857), "ff_cold_high": (7.4, 0.9)}
    selected = [CORNERS[name] for name in figures]
    assert worst_corners(selected, zero_runs(figures)) == ["ff_cold_high"]


def test_worst_corners_refuse_a_missing_run():
    selected = [CORNERS[name] for name in ("tt", "ss_hot_low", "ff_cold_high")]
    with pytest.raises(StudyError, match="ff_cold_high_zero"):
        worst_corners(selected, zero_runs({"tt": (7.7, 0.78), "ss_hot_low": (5.2, 0.857)}))


# figures of a set of runs

def test_figure_values_refuse_missing_and_garbled_runs():
    results = {"a": {"loop_gain": 0.8}, "b": {"loop_gain": 0.7}, "c": {"rin_kohm": 7.0}, "d": {"loop_gain": math.nan}}
    assert figure_values(results, ["a", "b"], "loop_gain") == [0.8, 0.7]
    for labels in (["a", "e"], ["a", "c"], ["d"], []):
        with pytest.raises(StudyError):
            figure_values(results, labels, "loop_gain")


def test_largest_sigma_in_both_orders():
    results = {"a0": {"loop_gain": 0.78}, "a1": {"loop_gain": 0.80}, "b0": {"loop_gain": 0.70}, "b1": {"loop_gain": 0.80}}
    narrow = ("narrow", CORNERS["tt"], 0.0, ["a0", "a1"])
    wide = ("wide", CORNERS["tt"], 0.0, ["b0", "b1"])
    assert largest_sigma(results, [narrow, wide]) == pytest.approx(0.05)
    assert largest_sigma(results, [wide, narrow]) == pytest.approx(0.05)
    assert largest_sigma(results, []) is None
    with pytest.raises(StudyError):
        largest_sigma(results, [narrow, ("gone", CORNERS["tt"], 0.0, ["c0"])])


# misses

def test_worst_misses_in_both_orders():
    small = ("tt_minus350n", Miss("loss", 1.002, "under", 1.0, "%"))
    large = ("fs_cold_low_minus350n", Miss("loss", 1.592, "under", 1.0, "%"))
    floor = ("mc05_zero", Miss("t_window_bottom", 0.740, "at least", 0.746))
    lower = ("mc20_zero", Miss("t_window_bottom", 0.730, "at least", 0.746))
    for misses in ([small, floor, large, lower], [lower, large, floor, small]):
        worst = {limit: (count, label) for limit, count, label, _ in worst_misses(misses)}
        assert worst == {"loss": (2, "fs_cold_low_minus350n"), "t_window_bottom": (2, "mc20_zero")}


def test_worst_misses_put_an_unjudged_limit_first():
    judged = ("tt_plus350n", Miss("t_window_top", 0.971, "at most", 0.928))
    unjudged = ("tt_zero", Miss("t_window_top", 0.78, "not judged, no mismatch samples", math.nan))
    for misses in ([judged, unjudged], [unjudged, judged]):
        assert worst_misses(misses)[0][2] == "tt_zero"
    assert worst_misses([]) == []


def test_judge_offset_just_past_the_limit():
    # two values a and -a have a sigma of exactly a
    assert judge_offset([10.0, -10.0]) == []
    assert judge_offset([-10.01, 10.01])[0].limit == "dc_error_sigma"
    with pytest.raises(StudyError):
        judge_offset([])


def test_judge_runs_without_samples_fails_the_offset():
    result = {"rin_kohm": 7.7, "loop_gain": 0.78, "loop_gain_floor": 0.7, "eq6_agrees": True,
              "eq6_difference_pct": 7.0, "re_min_ohm": 7722.0, "vdd_vx_v": 0.196, "loss_pct": 0.24}
    jobs = [("tt_zero", CORNERS["tt"], 0.0, "input_cell", None, None)]
    misses = judge_runs(jobs, {"tt_zero": result}, None, [])
    assert sorted(miss.limit for _, miss in misses) == ["dc_error_sigma", "t_window_top"]
    assert all(miss.excess() == math.inf for _, miss in misses)


# printing

@pytest.mark.parametrize("value, text", [(1.002, "1.002"), (1.0, "1.000"), (0.097098, "0.09710"), (37089.9, "37090"),
                                         (-309.2, "-309.2"), (0.0, "0.000"), (1.2e-5, "1.200e-05")])
def test_number_keeps_four_digits(value, text):
    assert number(value) == text


def test_distinct_never_prints_a_miss_as_its_bound():
    assert distinct(1.00004, 1.0) != ("1", "1")
    value, bound = distinct(1.00004, 1.0)
    assert value != bound
    assert distinct(0.99996, 1.0)[0] != distinct(0.99996, 1.0)[1]
    assert distinct(1.0, 1.0) == ("1", "1")


# the runs file

def test_read_runs(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("# generated\nrun,loop_gain,rin_kohm\ntt_zero,0.782,7.72\ntt_cg,,37.1\n")
    assert read_runs(path) == {"tt_zero": {"loop_gain": 0.782, "rin_kohm": 7.72}, "tt_cg": {"rin_kohm": 37.1}}


@pytest.mark.parametrize("text", ["", "# generated\n", "tt_zero,0.782\n", "run,loop_gain\ntt_zero,0.78x\n",
                                  "run,loop_gain\ntt_zero,0.782,7.72\n", "run,loop_gain\n"])
def test_read_runs_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "runs.csv"
    path.write_text(text)
    with pytest.raises(StudyError):
        read_runs(path)


def test_read_runs_refuses_a_missing_file(tmp_path):
    with pytest.raises(StudyError):
        read_runs(tmp_path / "runs.csv")


# workers

def test_worker_count_follows_the_cores_up_to_the_cap():
    assert worker_count(2) == 2
    assert worker_count(16) == input_cell.WORKER_CAP
    assert worker_count(16, cap=6) == 6
    for cores, cap in ((0, 4), (2, 0)):
        with pytest.raises(ValueError):
            worker_count(cores, cap)


def test_worker_count_reads_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 5}, raising=False)
    assert worker_count() == 3
    monkeypatch.delattr(os, "sched_getaffinity")
    monkeypatch.setattr(os, "cpu_count", lambda: 2)
    assert worker_count() == 2


@pytest.mark.parametrize("jobs", ["0", "-2", "two"])
def test_jobs_must_be_a_positive_count(jobs):
    with pytest.raises(SystemExit):
        input_cell.main(["--jobs", jobs])


# the feedback fault and the overload runs

def fault_runs(first, second):
    return {"tt_fault": {"loop_gain": first}, "ss_hot_low_fault": {"loop_gain": second}}


def test_fault_short_just_past_its_floor_in_both_orders():
    selected = [CORNERS["tt"], CORNERS["ss_hot_low"]]
    assert input_cell.fault_short(selected, fault_runs(1.05, 1.3)) == []
    assert input_cell.fault_short(selected, fault_runs(1.0499, 1.3)) == ["tt"]
    assert input_cell.fault_short(selected, fault_runs(1.3, 1.0499)) == ["ss_hot_low"]


def test_fault_short_refuses_missing_runs():
    with pytest.raises(StudyError):
        input_cell.fault_short([CORNERS["tt"], CORNERS["ff_cold_high"]], fault_runs(1.2, 1.3))
    with pytest.raises(StudyError):
        input_cell.fault_short([CORNERS["tt"]], {"tt_fault": {"loop_gain": math.nan}})
    with pytest.raises(StudyError):
        input_cell.fault_short([], fault_runs(1.2, 1.3))


def test_overload_runs_are_not_judged():
    bad = {"rin_kohm": 30.0, "loop_gain": 1.2, "loop_gain_floor": 0.7, "eq6_agrees": False,
           "eq6_difference_pct": 70.0, "re_min_ohm": -900.0, "vdd_vx_v": 0.05, "loss_pct": 3.0}
    tt = CORNERS["tt"]
    jobs = [("tt_plus350n", tt, input_cell.INPUT_RANGE, "input_cell", None, None),
            ("tt_plus750n", tt, input_cell.OVERLOAD, "input_cell", None, None),
            ("tt_minus750n", tt, -input_cell.OVERLOAD, "input_cell", None, None)]
    results = {label: bad for label, *_ in jobs}
    judged = {label for label, _ in judge_runs(jobs, results, 0.01, [])}
    assert judged == {"tt_plus350n", "no sample set"}


def test_range_rows_refuse_a_missing_run():
    runs = {f"tt_{name}": {"rin_kohm": 8.0, "re_min_ohm": 8000.0, "loop_gain": 0.7}
            for name in ("minus750n", "minus350n", "zero", "plus350n", "plus750n")}
    assert input_cell.range_rows([CORNERS["tt"]], runs)[0][0] == "tt"
    del runs["tt_plus750n"]
    with pytest.raises(StudyError, match="tt_plus750n"):
        input_cell.range_rows([CORNERS["tt"]], runs)


@pytest.mark.parametrize("names,picked", [("tt,ss_cold_low", ["tt", "ss_cold_low"]),
                                          ("ss_cold_low,tt", ["tt", "ss_cold_low"])])
def test_corners_are_picked_in_the_table_order(names, picked):
    assert [corner["name"] for corner in input_cell.pick_corners(input_cell.corners(), names)] == picked


@pytest.mark.parametrize("names", ["nokit_corner", "tt,", ""])
def test_unknown_or_empty_corner_names_are_refused(names):
    with pytest.raises(ValueError, match="unknown corner"):
        input_cell.pick_corners(input_cell.corners(), names)
