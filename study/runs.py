"""Reading and judging the run folders that signoff sim leaves, for the Monte Carlo and corner studies."""

import math
import re
import statistics
import subprocess
import tomllib
from pathlib import Path
from typing import NamedTuple

from study.input_cell import number as input_cell_number

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = "signoff/zc_cdta.toml"
LOG = "run.log"


class RunError(RuntimeError):
    pass


# configuration

def merge(into, part):
    for key, value in part.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into[key] = value


def load_configuration(path, root=ROOT, within=()):
    """A configuration with its included files added, as signoff reads it, paths from the project's root."""
    path = Path(path)
    full = path if path.is_absolute() else root / path
    if full.resolve() in within:
        raise RunError(f"{path} includes itself")
    try:
        data = tomllib.loads(full.read_text())
    except OSError as error:
        raise RunError(f"cannot read the configuration {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None

    includes = data.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merge(merged, load_configuration(include, root, within + (full.resolve(),)))
    merge(merged, data)
    return merged


def bench_names(configuration):
    names = [bench.get("name") for bench in configuration.get("bench", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise RunError("the configuration has no [[bench]] entries, or one without a name")
    return names


STATISTICS = ("worst", "sigma", "mean")


class Row(NamedTuple):
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    swept: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def kind(self):
        return "stretch" if self.stretch else "binding"

    @property
    def limit(self):
        words = [f"{word} {bound:g}" for word, bound in (("at least", self.minimum), ("at most", self.maximum))
                 if bound is not None]
        return ", ".join(words) + f" {self.unit}" * bool(self.unit)

    def margin(self, value):
        """Distance inside the nearer limit, negative outside, as signoff measures it."""
        return min(sign * (value - bound) for sign, bound in ((1, self.minimum), (-1, self.maximum))
                   if bound is not None)


def bound(entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"row {entry.get('name')}: {key} = {value!r} is not a number")
    return float(value)


def rows(configuration):
    found = []
    for entry in configuration.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        if not name or not isinstance(figure, str) or "." not in figure:
            raise RunError(f"row {name or '(no name)'} names no figure BENCH.NAME")
        row = Row(name, figure, bound(entry, "min"), bound(entry, "max"), entry.get("unit", ""),
                  entry.get("samples", 0), entry.get("statistic", "worst"), bool(entry.get("stretch", False)),
                  bool(entry.get("at")))
        if row.minimum is None and row.maximum is None:
            raise RunError(f"row {name} has neither min nor max")
        if row.minimum is not None and row.maximum is not None and row.minimum > row.maximum:
            raise RunError(f"row {name}: min {row.minimum:g} is above max {row.maximum:g}")
        if row.statistic not in STATISTICS:
            raise RunError(f"row {name}: statistic {row.statistic!r} is not one this study computes")
        if not isinstance(row.samples, int) or row.samples < 0:
            raise RunError(f"row {name}: samples = {row.samples!r}")
        found.append(row)
    if not found:
        raise RunError("the configuration has no [[spec]] rows")
    return found


# run logs

# a vector printed from another plot carries its name (ac1.gain_p, const.x)
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
# ngspice reports a bad netlist or parameter without the word error, so those phrases count too
ERROR = re.compile(r"^\s*(?:(?:error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small"
                   r"|undefined parameter|unknown (?:parameter|device|model|subcircuit)|could not find|can't find"
                   r"|no such vector", re.I)


def parse_log(text):
    """{name in lower case: [values]} of the lines 'name = number'; a value that is no number reads nan.

    A line of an ngspice error raises, because the run's figures can't be trusted after one."""
    values = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            values.setdefault((failed[1] or failed[2]).lower(), []).append(math.nan)
            continue
        if ERROR.search(line):
            raise RunError(f"ngspice error: {line.strip()[:120]}")
        match = VALUE.match(line)
        if match:
            text_value = match[2]
            value = float(text_value) if NUMBER.fullmatch(text_value) else math.nan
            values.setdefault(match[1].lower(), []).append(value)
    return values


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no run folder")
    log = folder / LOG
    if not log.is_file():
        raise RunError(f"{folder}: no {LOG}")
    try:
        return parse_log(log.read_text(errors="replace"))
    except RunError as error:
        raise RunError(f"{log}: {error}") from None


def finite(values):
    return bool(values) and all(math.isfinite(value) for value in values)


# judging

class Judged(NamedTuple):
    row: Row
    worst: float | None
    where: str
    misses: list


def judge_worst(row, runs):
    """Worst value and every miss of a row over runs {label: [values]}. A run without a value is a miss."""
    worst, where, misses = None, "", []
    for label, values in runs.items():
        if not finite(values):
            misses.append((label, None))
            continue
        for value in dict.fromkeys(values):
            if worst is None or row.margin(value) < row.margin(worst):
                worst, where = value, label
            if row.margin(value) < 0:
                misses.append((label, value))
    return Judged(row, worst, where, misses)


def spread(values):
    """Mean and sigma with n - 1, as signoff's sigma statistic takes it."""
    if len(values) < 2:
        raise RunError(f"a sigma needs two values or more, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def judge_statistic(row, runs):
    """A statistic row judged on its statistic over one value a sample."""
    numbers = []
    for label, values in runs.items():
        if not finite(values) or len(set(values)) != 1:
            raise RunError(f"row {row.name}: {label} gave {values}, and a {row.statistic} needs one value a sample")
        numbers.append(values[0])
    mean, sigma = spread(numbers)
    value = sigma if row.statistic == "sigma" else mean
    where = f"{row.statistic} of {len(numbers)} samples"
    return Judged(row, value, where, [(where, value)] if row.margin(value) < 0 else [])


def judge(row, runs):
    return judge_worst(row, runs) if row.statistic == "worst" else judge_statistic(row, runs)


# running and writing

def signoff_sim(configuration, benches, out, jobs, corners, samples=0, seed=None):
    """Runs signoff sim and keeps its output beside the runs. Any exit but 0 raises."""
    command = ["signoff", "sim", str(configuration), *benches, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    if seed is not None:
        command += ["--seed", str(seed)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot start signoff: {error.strerror}") from None
    output = Path(out)
    output.mkdir(parents=True, exist_ok=True)
    (output / "signoff_sim.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise RunError(f"{' '.join(command)} exited with {done.returncode}:\n{tail}")
    return command


def number(value):
    return "none" if value is None or not math.isfinite(value) else input_cell_number(value)


def text_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header, *lines])


def rst_heading(text, mark="="):
    return f"{text}\n{mark * len(text)}\n"


def write_generated(path, command, parts, misses, miss_header, after_misses="", none="No row misses its limits.\n"):
    """Write a generated table file: its parts, then the misses table (or the sentence for none)."""
    from study.input_cell import rst_table

    if misses:
        parts = parts + [rst_table("Misses", miss_header, misses)] + ([after_misses] if after_misses else [])
    else:
        parts = parts + [none]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join([f".. generated by {command}; do not edit\n"] + parts))
