import csv
import io
import math
import shutil
import statistics
import tomllib

import pytest

from conftest import ROOT
from study import mc
from study.runs import Row, RunError, judge, judge_statistic, judge_worst, load_configuration, parse_log, rows, spread

CASES = ROOT / "tests/cases/mc"
CONFIG = CASES / "config.toml"


def case(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def lay_out(data, folder):
    """Run folders as signoff sim leaves them, from a case's runs table. A run without log gets no run.log."""
    for run, entry in data["runs"].items():
        path = folder / "spec" / run
        path.mkdir(parents=True)
        if "log" in entry:
            (path / "run.log").write_text(entry["log"])
    return folder


@pytest.fixture
def samples(tmp_path):
    return lay_out(case("samples.toml"), tmp_path / "mc_1")


def read(folder, seed=1, runs=3):
    chosen, benches = mc.sample_rows(load_configuration(CONFIG))
    return mc.read_all(folder, benches, chosen, seed, runs), chosen


# reading logs

def test_meas_and_echo_lines_are_read_in_lower_case():
    values = parse_log(case("logs.toml")["meas_and_echo"])
    assert values == {"iz_1k": [3.108217e-09], "peak_db": [2.070526], "rout_z_mohm": [321.728], "iz_dc_na": [-14.4113],
                      "gain_p": [0.999]}


@pytest.mark.parametrize("name", ["empty", "nan"])
def test_value_that_is_no_number_reads_nan(name):
    values = parse_log(case("logs.toml")[name])
    assert math.isnan(values["gain_p"][0])
    assert values["bw_p_mhz"] == [3.5]


def test_failed_measure_reads_nan():
    assert math.isnan(parse_log(case("logs.toml")["failed_measure"])["bandwidth_hz"][0])


@pytest.mark.parametrize("name", ["ngspice_error", "aborted"])
def test_ngspice_error_fails_the_run(name):
    with pytest.raises(RunError, match="ngspice error"):
        parse_log(case("logs.toml")[name])


def test_undefined_parameter_fails_the_run():
    # signoff voids a run on more messages than error lines, and the study must not read its figures
    with pytest.raises(RunError):
        parse_log(case("logs.toml")["undefined_parameter"])


@pytest.mark.parametrize("line", ["Unknown parameter wx", "Could not find include file cells.spice",
                                  "Error: no such vector i(vxp)", "Unknown subcircuit zc_cdta"])
def test_netlist_complaints_fail_the_run(line):
    with pytest.raises(RunError):
        parse_log(f"{line}\ngain_p = 1.0\n")


def test_figure_names_that_hold_the_phrases_are_read():
    # only whole phrases count, so a figure such as unknown_count = 1 is still read
    assert parse_log("unknown_count = 1\n") == {"unknown_count": [1.0]}


def test_sample_folders_are_read(samples):
    figures, _ = read(samples)
    assert list(figures["amp.gain"]) == ["tt_sample_10001", "tt_sample_10002", "tt_sample_10003"]
    assert figures["amp.gain_1k"]["tt_sample_10003"] == [0.99, 0.992]


# a broken run folder fails

def test_missing_sample_folder_fails(samples):
    shutil.rmtree(samples / "spec/amp/tt_sample_10002")
    with pytest.raises(RunError, match="missing tt_sample_10002"):
        read(samples)


def test_missing_bench_folder_fails(samples):
    shutil.rmtree(samples / "spec/amp")
    with pytest.raises(RunError, match="no bench folder"):
        read(samples)


def test_missing_log_fails(samples):
    (samples / "spec/amp/tt_sample_10003/run.log").unlink()
    with pytest.raises(RunError, match="no run.log"):
        read(samples)


def test_missing_figure_fails(samples):
    log = samples / "spec/amp/tt_sample_10001/run.log"
    log.write_text(log.read_text().replace("bw_mhz = 3.5\n", ""))
    with pytest.raises(RunError, match="amp.bw_mhz absent from tt_sample_10001"):
        read(samples)


def test_figure_of_a_row_printed_by_no_sample_fails(samples):
    for index in (1, 2, 3):
        log = samples / f"spec/amp/tt_sample_1000{index}/run.log"
        log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "offset_na" not in line))
    with pytest.raises(RunError, match="amp.offset_na absent"):
        read(samples)


@pytest.mark.parametrize("garbled", ["nan", "", "failed", "1.0.2"])
def test_garbled_value_fails(samples, garbled):
    log = samples / "spec/amp/tt_sample_10002/run.log"
    log.write_text(log.read_text().replace("gain = 1.01", f"gain = {garbled}"))
    with pytest.raises(RunError, match="amp.gain is not a number in tt_sample_10002"):
        read(samples)


def test_fewer_samples_than_asked_fails(samples):
    with pytest.raises(RunError, match="3 sample folders, not 4"):
        read(samples, runs=4)


def test_more_samples_than_asked_fails(samples):
    with pytest.raises(RunError, match="3 sample folders, not 2"):
        read(samples, runs=2)


def test_samples_of_another_seed_fail(samples):
    with pytest.raises(RunError, match="missing tt_sample_20001"):
        read(samples, seed=2)


def test_garbled_configuration_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text(CONFIG.read_text().replace("min = 0.95", "min = 0.95 0.96"))
    with pytest.raises(RunError):
        load_configuration(broken)
    with pytest.raises(RunError, match="cannot read"):
        load_configuration(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new, message", [("min = 0.001", 'min = "0.001"', "not a number"),
                                                ('statistic = "sigma"', 'statistic = "sigmas"', "statistic"),
                                                ('figure = "amp.gain"', 'figure = "gain"', "names no figure"),
                                                ("max = 1.05", "max = 0.9", "above max")])
def test_garbled_row_fails(tmp_path, old, new, message):
    broken = tmp_path / "broken.toml"
    broken.write_text(CONFIG.read_text().replace(old, new))
    with pytest.raises(RunError, match=message):
        rows(load_configuration(broken))


# limits and the worst pick

TWO_SIDED = Row("gain_mc", "amp.gain", 0.95, 1.05)
LEAST = Row("re_min_mc", "amp.re_min_ohm", 0.001, None)
MOST = Row("rin_mc", "amp.rin_kohm", None, 10.0)


@pytest.mark.parametrize("row, value, missed", [
    (TWO_SIDED, math.nextafter(0.95, 0), True), (TWO_SIDED, math.nextafter(0.95, 1), False),
    (TWO_SIDED, math.nextafter(1.05, 2), True), (TWO_SIDED, math.nextafter(1.05, 1), False),
    (TWO_SIDED, 0.95, False), (TWO_SIDED, 1.05, False),
    (LEAST, 0.000999, True), (LEAST, 0.001001, False),
    (MOST, 10.001, True), (MOST, 9.999, False)])
def test_value_just_past_a_limit_is_a_miss(row, value, missed):
    judged = judge_worst(row, {"tt_sample_10001": [value]})
    assert bool(judged.misses) == missed
    assert judged.worst == value


@pytest.mark.parametrize("row, values, worst", [
    (LEAST, [3.0, 2.0], 2.0), (MOST, [8.0, 9.0], 9.0),
    (TWO_SIDED, [0.97, 1.04], 1.04), (TWO_SIDED, [1.02, 0.96], 0.96)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_both_orders(row, values, worst, order):
    labels = ["tt_sample_10001", "tt_sample_10002"]
    ordered = values[::order]
    judged = judge_worst(row, {label: [value] for label, value in zip(labels, ordered)})
    assert judged.worst == worst
    assert judged.where == labels[ordered.index(worst)]
    assert not judged.misses


def test_every_sample_past_a_limit_is_listed():
    judged = judge_worst(MOST, {"tt_sample_10001": [11.0], "tt_sample_10002": [9.0], "tt_sample_10003": [12.0]})
    assert judged.misses == [("tt_sample_10001", 11.0), ("tt_sample_10003", 12.0)]
    assert judged.where == "tt_sample_10003"


# mean and sigma

SIGMA = Row("offset_sigma", "amp.offset_na", None, 10.0, statistic="sigma")


def test_mean_and_sigma_by_hand():
    # 1, 2, 3, 4: mean 2.5, squares about it sum to 5, and 5 / (4 - 1) gives sigma 1.2910
    assert spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx((2.5, 1.2909944), rel=1e-7)
    assert spread([4.0, 3.0, 2.0, 1.0]) == pytest.approx((2.5, 1.2909944), rel=1e-7)


def test_sigma_of_one_value_fails():
    with pytest.raises(RunError, match="two values"):
        spread([1.0])


@pytest.mark.parametrize("values, missed", [([0.0, 10.0, 20.0], False), ([0.0, 30.0, -30.0], True)])
@pytest.mark.parametrize("order", [1, -1])
def test_sigma_row_judges_the_sigma_not_the_samples(values, missed, order):
    # a sample of 20 nA is past the 10 nA max, and yet their sigma of exactly 10 is not
    runs = {f"tt_sample_{10001 + index}": [value] for index, value in enumerate(values[::order])}
    judged = judge(SIGMA, runs)
    assert judged.worst == pytest.approx(statistics.stdev(values))
    assert bool(judged.misses) == missed
    assert judged.where == "sigma of 3 samples"


def test_sigma_row_needs_one_value_a_sample():
    with pytest.raises(RunError, match="one value a sample"):
        judge_statistic(SIGMA, {"tt_sample_10001": [1.0, 2.0], "tt_sample_10002": [3.0]})


def test_sigma_is_the_one_of_signoff_values_csv(tmp_path):
    # a saved comparison: the sigma that signoff sim wrote for z_offset_sigma over 3 real samples
    saved = case("sigma_seed5.toml")
    folder = lay_out(saved, tmp_path / "mc_5")
    samples = mc.read_samples(folder / "spec/zout", saved["seed"], saved["samples"])
    row = next(row for row in rows(load_configuration("signoff/zc_cdta.limits.toml")) if row.name == "z_offset_sigma")
    judged = judge(row, {label: values[row.quantity] for label, values in samples.items()})
    written = next(line for line in csv.DictReader(io.StringIO(saved["values_csv"].strip()))
                   if line["row"] == "z_offset_sigma")
    assert judged.worst == pytest.approx(float(written["value"]), rel=1e-12)
    numbers = [values[row.quantity][0] for values in samples.values()]
    assert judged.worst != pytest.approx(statistics.pstdev(numbers), rel=1e-3)


# the whole study on the fake runs

def test_study_without_misses_exits_0(samples, capsys):
    assert mc.main(["--config", str(CONFIG), "--runs", "3", "--seed", "1", "--out", str(samples), "--read-only"]) == 0
    assert "no misses" in capsys.readouterr().out


def test_study_with_a_miss_exits_1_and_prints_it(samples, capsys):
    log = samples / "spec/amp/tt_sample_10002/run.log"
    log.write_text(log.read_text().replace("rin_kohm = 9.0", "rin_kohm = 10.5"))
    assert mc.main(["--config", str(CONFIG), "--runs", "3", "--seed", "1", "--out", str(samples), "--read-only"]) == 1
    printed = capsys.readouterr().out.split("misses:")[1]
    assert "rin_mc" in printed and "tt_sample_10002" in printed and "10.50" in printed


def test_study_of_a_broken_folder_exits_2(samples, capsys):
    shutil.rmtree(samples / "spec/amp/tt_sample_10001")
    assert mc.main(["--config", str(CONFIG), "--runs", "3", "--seed", "1", "--out", str(samples), "--read-only"]) == 2
    assert "missing tt_sample_10001" in capsys.readouterr().err


def test_rst_names_the_command_and_the_worst_sample(samples, tmp_path):
    written = tmp_path / "mc.rst"
    mc.main(["--config", str(CONFIG), "--runs", "3", "--seed", "1", "--out", str(samples), "--read-only",
             "--rst", str(written)])
    text = written.read_text()
    assert text.startswith(".. generated by python -m study.mc --config")
    assert "commit" in text
    assert "tt_sample_10003 (re_min_mc)" not in text
    assert "tt_sample_10001 (re_min_mc)" in text
