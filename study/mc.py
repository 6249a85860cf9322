"""Mismatch samples at tt of every bench that a sample row names, judged against the sample rows."""

import argparse
import re
import sys
import time
from pathlib import Path

from study.input_cell import rst_table, worker_count
from study.runs import (CONFIGURATION, ROOT, RunError, finite, judge, load_configuration, bench_names, number,
                        read_run, rows, rst_heading, signoff_sim, spread, text_table, write_generated)
from study.zc_cdta import commit

CORNER = "tt"
SAMPLE = re.compile(rf"{CORNER}_sample_(\d+)")


def sample_label(seed, index):
    """The folder signoff sim gives sample index (from 1) of a seed."""
    return f"{CORNER}_sample_{seed * 10000 + index}"


def sample_rows(configuration):
    chosen = [row for row in rows(configuration) if row.samples]
    if not chosen:
        raise RunError("the configuration has no rows with samples")
    benches = bench_names(configuration)
    missing = sorted({row.bench for row in chosen} - set(benches))
    if missing:
        raise RunError(f"sample rows name benches that the configuration lacks: {', '.join(missing)}")
    return chosen, [bench for bench in benches if any(row.bench == bench for row in chosen)]


def read_samples(folder, seed, runs):
    """{label: {figure: [values]}} of one bench's samples. Exactly runs samples of this seed must be there."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no bench folder")
    expected = [sample_label(seed, index) for index in range(1, runs + 1)]
    found = {path.name for path in folder.iterdir() if SAMPLE.fullmatch(path.name)}
    problems = []
    if len(found) != runs:
        problems.append(f"{len(found)} sample folders, not {runs}")
    if absent := [label for label in expected if label not in found]:
        problems.append(f"missing {', '.join(absent[:5])}" + " ..." * (len(absent) > 5))
    if extra := sorted(found - set(expected)):
        problems.append(f"not of seed {seed} with {runs} samples: {', '.join(extra[:5])}" + " ..." * (len(extra) > 5))
    if problems:
        raise RunError(f"{folder}: " + "; ".join(problems))
    return {label: read_run(folder / label) for label in expected}


def figure_runs(bench, samples, wanted=()):
    """{BENCH.NAME: {label: [values]}} for every figure that any sample printed or a row names.

    Every sample must give every one of them as numbers, so a sigma never covers fewer samples than asked."""
    names = list(dict.fromkeys([name for values in samples.values() for name in values] + list(wanted)))
    problems = []
    for name in names:
        for label, values in samples.items():
            if name not in values:
                problems.append(f"{bench}.{name} absent from {label}")
            elif not finite(values[name]):
                problems.append(f"{bench}.{name} is not a number in {label}")
    if problems:
        more = f" and {len(problems) - 8} more" if len(problems) > 8 else ""
        raise RunError("; ".join(problems[:8]) + more)
    return {f"{bench}.{name}": {label: values[name] for label, values in samples.items()} for name in names}


def read_all(out, benches, chosen, seed, runs):
    figures = {}
    for bench in benches:
        samples = read_samples(Path(out) / "spec" / bench, seed, runs)
        wanted = [row.quantity for row in chosen if row.bench == bench]
        figures.update(figure_runs(bench, samples, wanted))
    return figures


def study(figures, chosen):
    """Per-figure statistics, each row judged, and every miss."""
    judged = [judge(row, figures[f"{row.bench}.{row.quantity}"]) for row in chosen]
    table = []
    for figure, runs in figures.items():
        values = [value for values in runs.values() for value in values]
        mean, sigma = spread(values)
        worst = "; ".join(f"{result.where} ({result.row.name})" for result in judged
                          if f"{result.row.bench}.{result.row.quantity}" == figure)
        table.append([figure, len(values), number(mean), number(sigma), number(min(values)), number(max(values)),
                      worst])
    row_table = [[result.row.name, result.row.kind, result.row.figure, result.row.limit, number(result.worst),
                  result.where, len(result.misses)] for result in judged]
    misses = [[result.row.name, result.row.kind, label, number(value), result.row.limit]
              for result in judged for label, value in result.misses]
    return table, row_table, misses


FIGURE_HEADER = ["figure", "count", "mean", "sigma", "least", "greatest", "worst sample (row)"]
ROW_HEADER = ["row", "kind", "figure", "limit", "worst", "at", "misses"]
MISS_HEADER = ["row", "kind", "sample", "value", "limit"]


def write_rst(path, command, made, table, row_table, misses, runs, seed):
    intro = (f"Each bench that a sample row of the specification names was run by signoff sim at {CORNER} with "
             f"{runs} mismatch samples of seed {seed}. Made by ``{command}`` at {made}. Sigma is taken with "
             f"n - 1, as in the specification's sigma rows. A figure printed several times in a run counts "
             f"each value.\n")
    parts = [rst_heading("ZC-CDTA mismatch samples"), intro,
             rst_table("Figures over the samples", FIGURE_HEADER, [list(map(str, line)) for line in table]),
             rst_table("Sample rows", ROW_HEADER, [list(map(str, line)) for line in row_table])]
    write_generated(path, command, parts, misses, MISS_HEADER, none="No sample misses its row.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.mc")
    parser.add_argument("--config", default=CONFIGURATION)
    parser.add_argument("--runs", type=int, default=40)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--out", help="run folder, by default build/mc_SEED")
    parser.add_argument("--rst", help="also write the tables as reStructuredText")
    parser.add_argument("--read-only", action="store_true", help="judge the runs already in --out")
    args = parser.parse_args(argv)
    if args.runs < 2:
        parser.error("--runs must be 2 or more for a sigma")
    if args.seed < 1:
        parser.error("--seed must be 1 or more")
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    out = Path(args.out or ROOT / f"build/mc_{args.seed}")
    jobs = args.jobs or worker_count()
    command = "python -m study.mc " + " ".join(argv if argv is not None else sys.argv[1:])
    started = time.perf_counter()

    try:
        configuration = load_configuration(args.config)
        chosen, benches = sample_rows(configuration)
        if not args.read_only:
            print(f"mc: {', '.join(benches)} at {CORNER}, {args.runs} samples of seed {args.seed}, {jobs} cores")
            signoff_sim(args.config, benches, out, jobs, [CORNER], args.runs, args.seed)
        figures = read_all(out, benches, chosen, args.seed, args.runs)
        table, row_table, misses = study(figures, chosen)
    except RunError as error:
        print(f"mc failed: {error}", file=sys.stderr)
        return 2

    print(text_table(FIGURE_HEADER, table))
    print()
    print(text_table(ROW_HEADER, row_table))
    if args.rst:
        write_rst(args.rst, command.strip(), commit(), table, row_table, misses, args.runs, args.seed)
    print(f"wall time {time.perf_counter() - started:.0f} s")
    if misses:
        print(f"\n{len(misses)} misses:")
        print(text_table(MISS_HEADER, misses))
        return 1
    print("no misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
