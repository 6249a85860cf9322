"""Random-size sweep scored by DRC and LVS: python -m hiblip_flow.sweep --seed N --count M --out build/sweep_N"""

import argparse
import json
import math
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from hiblip import tech
from hiblip.errors import ParameterError
from hiblip.moscap import MIN_L
from hiblip.rings import fitted
from hiblip_flow.build import GENERATORS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sweep"
CHECKS = ("drc", "lvs")
STATUSES = ("pass", "fail", "error")

# a size refused this often in a row means the ranges below are wrong, not the generator
MOST_REDRAWS = 100

# drawn ranges, kept small enough for a few minutes of sign-off at five sizes a generator
DEVICES = ("nfet_01v8", "pfet_01v8")
MOS_W = (min(info["min_w"] for info in tech.DEVICES.values()) / 1000, 5.0)
MOS_L = (min(info["min_l"] for info in tech.DEVICES.values()) / 1000, 8.0)
MOST_FINGERS = 4
RING_WIDTH = (0.29, 1.0)
RING_MARGIN = 2.0
MIM_UNIT = (2.0, 20.0)
MIM_ROWS = 6
MIM_COLUMNS = 8
MIM_LETTERS = 3
SHARED_SPACING = (0.38, 2.0)


class ScoreError(Exception):
    """The sweep could not be scored."""


@dataclass
class Draw:
    generator: str
    index: int
    parameters: dict
    cell: object = None
    crash: str = ""
    redraws: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.generator} {self.index}"


# size draws

def length(rng, low, high):
    """A length in um on the 5 nm grid, spread evenly over the decades from low to high."""
    value = math.exp(rng.uniform(math.log(low), math.log(high)))
    nm = round(value * 1000 / tech.GRID) * tech.GRID
    nm = min(max(nm, round(low * 1000)), round(high * 1000))
    return nm / 1000


def draw_mirror(rng, devices=DEVICES):
    if rng.random() < 0.25:
        ratio = [1, rng.randint(1, 2), rng.randint(1, 2)]
    else:
        ratio = [1, rng.randint(1, 4)]
    return {"device": rng.choice(devices), "ratio": ratio, "w": length(rng, *MOS_W), "l": length(rng, *MOS_L),
            "fingers": rng.randint(1, MOST_FINGERS), "pattern": rng.choice(("ABAB", "ABBA"))}


def draw_pair(rng, devices=DEVICES):
    return {"device": rng.choice(devices), "w": length(rng, *MOS_W), "l": length(rng, *MOS_L),
            "fingers": rng.randint(1, MOST_FINGERS), "pattern": rng.choice(("ABBA", "ABBA/BAAB"))}


def draw_cascode(rng, devices=DEVICES):
    return {"device": rng.choice(devices),
            "w_lower": length(rng, *MOS_W), "l_lower": length(rng, *MOS_L),
            "fingers_lower": rng.randint(1, MOST_FINGERS),
            "w_upper": length(rng, *MOS_W), "l_upper": length(rng, *MOS_L),
            "fingers_upper": rng.randint(1, MOST_FINGERS)}


def draw_ring(rng, devices):
    """A ring around a MOS cell, either fitted to it or with up to RING_MARGIN um more opening.

    We always draw the ring around a cell, because a ring alone has no device and LVS refuses it."""
    kind = rng.choice(tuple(ENCLOSED))
    inside = ENCLOSED[kind](rng, devices)
    ring = length(rng, *RING_WIDTH)
    fitted_ring = {"ring": ring, "around": {kind: inside}}
    if rng.random() < 0.5:
        return fitted_ring
    try:
        box = GENERATORS[kind](**inside).drawing.bbox()
    except ParameterError:
        raise
    except Exception:
        # the ring's own call then crashes the same way, with parameters that can be written down
        return fitted_ring
    width = round(fitted(box.width()) + length(rng, 0.005, RING_MARGIN), 3)
    height = round(fitted(box.height()) + length(rng, 0.005, RING_MARGIN), 3)
    return {"width": width, "height": height, "ring": ring, "around": {kind: inside}}


def draw_ptap_ring(rng):
    # around an NMOS cell the ring would share the substrate with the cell's own p-tap ring
    return draw_ring(rng, ("pfet_01v8",))


def draw_nwell_ring(rng):
    # around a PMOS cell the ring's well would sit closer than nwell.2a to the cell's own well
    return draw_ring(rng, ("nfet_01v8",))


def draw_mim_array(rng):
    """Columns of one capacitor each, in an order that reads the same from both ends."""
    rows = rng.randint(1, MIM_ROWS)
    columns = rng.randint(2, MIM_COLUMNS)
    letters = "ABCDEFGH"[:rng.randint(2, MIM_LETTERS)]
    half = [rng.choice(letters) for _ in range((columns + 1) // 2)]

    # letters in order of first use, so that no name is skipped
    names = {}
    for letter in half:
        names.setdefault(letter, chr(ord("A") + len(names)))
    half = "".join(names[letter] for letter in half)
    pattern = half + half[:columns // 2][::-1]
    return {"unit": length(rng, *MIM_UNIT), "rows": rows, "columns": columns, "assignment": [pattern] * rows}


def draw_shared_ring(rng):
    """Two or three groups of one kind in one ring, at the least spacing or up to SHARED_SPACING."""
    kind = rng.choice(("ptap", "nwell"))
    devices = ("nfet_01v8",) if kind == "ptap" else ("pfet_01v8",)
    cells = []
    for _ in range(rng.randint(2, 3)):
        generator = rng.choice(tuple(ENCLOSED))
        cells.append({generator: ENCLOSED[generator](rng, devices)})
    entry = {"kind": kind, "cells": cells}
    if rng.random() < 0.5:
        entry["spacing"] = length(rng, *SHARED_SPACING)
    if rng.random() < 0.5:
        entry["ring"] = length(rng, *RING_WIDTH)
    return entry


ENCLOSED = {"mirror": draw_mirror, "diff_pair": draw_pair, "cascode": draw_cascode}
DRAWERS = {"mirror": draw_mirror, "diff_pair": draw_pair, "cascode": draw_cascode, "ptap_ring": draw_ptap_ring,
           "nwell_ring": draw_nwell_ring, "mim_array": draw_mim_array,
           "shared_ring": draw_shared_ring}


# single devices and copies, with up to twice the mirror's fingers because their rows hold whole gates
MOST_COPIES = 4


def draw_device(rng):
    return {"device": rng.choice(DEVICES), "w": length(rng, *MOS_W), "l": length(rng, *MOS_L),
            "fingers": rng.randint(1, 2 * MOST_FINGERS), "body": rng.choice(("B", "S"))}


def draw_copies(rng):
    fingers = [rng.randint(1, 2 * MOST_FINGERS) for _ in range(rng.randint(2, MOST_COPIES))]
    return {"device": rng.choice(DEVICES), "w": length(rng, *MOS_W), "l": length(rng, *MOS_L), "fingers": fingers}


DRAWERS.update(device=draw_device, copies=draw_copies)

# NMOS capacitor arrays: nfet_01v8 units of the MOS ranges from the generator's least L, in the
# column patterns of the MIM arrays, up to 4 rows of 6 columns
MOSCAP_ROWS = 4
MOSCAP_COLUMNS = 6


def draw_moscap_array(rng):
    shape = draw_mim_array(rng)
    if shape["rows"] > MOSCAP_ROWS or shape["columns"] > MOSCAP_COLUMNS:
        raise ParameterError("grid", f"{shape['rows']} x {shape['columns']} is beyond the drawn range")
    return {"w": length(rng, *MOS_W), "l": length(rng, MIN_L / 1000, MOS_L[1]), "rows": shape["rows"],
            "columns": shape["columns"], "assignment": shape["assignment"]}


DRAWERS["moscap_array"] = draw_moscap_array


def choose(seed, count, generators=None):
    """count accepted sizes of every generator; each generator has its own random stream."""
    generators = GENERATORS if generators is None else generators
    unknown = set(generators) - set(DRAWERS)
    if unknown:
        raise ScoreError(f"no size ranges for generator {', '.join(sorted(unknown))}")

    draws = []
    names = set()
    for generator, build in generators.items():
        rng = random.Random(f"{seed}/{generator}")
        for index in range(1, count + 1):
            draw = Draw(generator, index, {})
            while True:
                if len(draw.redraws) > MOST_REDRAWS:
                    raise ScoreError(f"{draw.label}: refused {len(draw.redraws)} times in a row, "
                                     f"last: {draw.redraws[-1]}")
                try:
                    draw.parameters = DRAWERS[generator](rng)
                except ParameterError as error:
                    draw.redraws.append(str(error))
                    continue
                try:
                    cell = build(**draw.parameters)
                except ParameterError as error:
                    draw.redraws.append(str(error))
                    continue
                except Exception as error:
                    draw.crash = f"{type(error).__name__}: {error}"
                    break
                if cell.name in names:
                    draw.redraws.append(f"repeats {cell.name}")
                    continue
                names.add(cell.name)
                draw.cell = cell
                break
            draws.append(draw)
    return draws


# sweep and configuration files

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(entry) for entry in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(entry)}" for key, entry in value.items()) + " }"
    raise TypeError(f"no TOML form for {value!r}")


def sweep_entry(generator, parameters):
    lines = [f"[[{generator}]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


def write_sweep(path, draws, seed):
    text = f"# Random sizes of seed {seed}, written by python -m hiblip_flow.sweep\n"
    for draw in draws:
        text += "\n" + sweep_entry(draw.generator, draw.parameters)
    Path(path).write_text(text)


def write_config(path, name, cells, folder):
    lines = [f"name = {toml_value(name)}", 'kind = "analog"', 'kit = "sky130"', "", "[library]", "cells = ["]
    lines += [f"  {toml_value(cell)}," for cell in cells]
    lines += ["]", f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/spice/{{cell}}.spice"']
    Path(path).write_text("\n".join(lines) + "\n")


def project_path(path):
    """A path as the configuration gives it, relative to the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


# report

def read_report(path, name, cells):
    """The drc and lvs items of every cell, as (item, status, text), from signoff's report.json.

    A clean cell has one item named after it, and a failing one may have an item for each
    offence instead, named CELL/RULE."""
    path = Path(path)
    if not path.is_file():
        raise ScoreError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ScoreError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ScoreError(f"{path}: no checks")
    if report.get("name") != name:
        raise ScoreError(f"{path}: report of {report.get('name')!r}, not of {name!r}")

    results = {cell: {check: [] for check in CHECKS} for cell in cells}
    for check in CHECKS:
        entry = report["checks"].get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise ScoreError(f"{path}: no items of {check}")
        for item in entry["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise ScoreError(f"{path}: unreadable {check} item {item!r}")
            label = item["name"]
            cell = label.split("/", 1)[0]
            status = item.get("status")
            if cell not in results:
                raise ScoreError(f"{path}: {check} item {label!r} is of no cell of the sweep")
            if status not in STATUSES:
                raise ScoreError(f"{path}: {check} item {label!r} has status {status!r}")
            results[cell][check].append((label, status, one_line(str(item.get("text", "")))))
        missing = [cell for cell in cells if not results[cell][check]]
        if missing:
            raise ScoreError(f"{path}: no {check} item for {', '.join(missing)}")
    return results


def verdict(items):
    """pass when every item passed, error when any could not be judged, else fail."""
    statuses = {status for _, status, _ in items}
    if statuses == {"pass"}:
        return "pass"
    return "error" if "error" in statuses else "fail"


def failures(draws, results):
    """What failed, by draw label, for every draw that is not clean."""
    found = {}
    for draw in draws:
        if draw.crash:
            found[draw.label] = f"crashed while drawing ({draw.crash})"
            continue
        bad = []
        for check, items in results[draw.cell.name].items():
            status = verdict(items)
            if status != "pass":
                # rules by name, with the text only where the whole cell failed
                offences = [label.partition("/")[2] or shorten(text)
                            for label, state, text in items if state != "pass"]
                bad.append(f"{check} {status} ({', '.join(dict.fromkeys(offences))})")
        if bad:
            found[draw.label] = "; ".join(bad)
    return found


def score(draws, found):
    """(generator, clean, drawn) for every generator in order, then the whole sweep as 'all'."""
    rows = []
    for generator in dict.fromkeys(draw.generator for draw in draws):
        mine = [draw for draw in draws if draw.generator == generator]
        rows.append((generator, sum(draw.label not in found for draw in mine), len(mine)))
    rows.append(("all", sum(row[1] for row in rows), sum(row[2] for row in rows)))
    return rows


def one_line(text):
    return re.sub(r"\s+", " ", text).strip()


def shorten(text, most=120):
    return text if len(text) <= most else text[:most - 3].rstrip() + "..."


def write_case(draw, seed, failure):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{seed}_{draw.generator}_{draw.index}.toml"
    name = f" ({draw.cell.name})" if draw.cell is not None else ""
    path.write_text(f"# seed {seed}, {draw.label}{name}: {failure}\n\n" + sweep_entry(draw.generator, draw.parameters))
    return path


# run

def signoff(arguments):
    try:
        return subprocess.run(["signoff", *arguments], cwd=ROOT).returncode
    except OSError as error:
        raise ScoreError(f"signoff could not be started ({error})") from None


def judge(name, cells, out):
    """Run drc and lvs on the built cells and read back what signoff found."""
    config = out / f"{name}.toml"
    write_config(config, name, cells, project_path(out))
    report = ROOT / "build/signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    if signoff(["validate", project_path(config)]) != 0:
        raise ScoreError(f"signoff validate refused {config}")

    # exit code 1 is a run with failures, which is still scored
    status = signoff(["run", project_path(config), "--only", ",".join(CHECKS), "-j", "2"])
    if status not in (0, 1):
        raise ScoreError(f"signoff run ended with exit code {status}")
    return read_report(report, name, cells)


def run(seed, count, out):
    if count < 1:
        raise ScoreError("a count of at least 1 is needed")
    out = Path(out)
    for generator in sorted(set(DRAWERS) - set(GENERATORS)):
        print(f"note: {generator} is not in hiblip_flow.build.GENERATORS, so it is not drawn")

    # draws
    draws = choose(seed, count)
    for draw in draws:
        for reason in draw.redraws:
            print(f"redraw {draw.label}: {reason}")
    redraws = {generator: sum(len(draw.redraws) for draw in draws if draw.generator == generator)
               for generator in dict.fromkeys(draw.generator for draw in draws)}
    print(f"redraws: {', '.join(f'{generator} {number}' for generator, number in redraws.items())} "
          f"({sum(redraws.values())} in all)")

    # build
    for folder in ("gds", "spice"):
        for old in (out / folder).glob("*"):
            old.unlink()
    out.mkdir(parents=True, exist_ok=True)
    write_sweep(out / "sweep.toml", draws, seed)
    cells = []
    for draw in draws:
        if draw.cell is not None:
            draw.cell.write(out)
            cells.append(draw.cell.name)
    print(f"{len(cells)} cells of seed {seed} written to {out}", flush=True)

    # sign-off
    results = judge(f"sweep_{seed}", cells, out) if cells else {}

    # failing sizes become fixed cases
    found = failures(draws, results)
    for draw in draws:
        if draw.label in found:
            path = write_case(draw, seed, found[draw.label])
            cell = draw.cell.name if draw.cell is not None else "not drawn"
            print(f"failed {draw.label} ({cell}): {found[draw.label]}")
            print(f"  size {toml_value(draw.parameters)}")
            print(f"  case {project_path(path)}")

    for generator, clean, drawn in score(draws, found):
        print(f"score {generator:<10} {clean:>3} of {drawn:<3} clean  {clean / drawn:.2f}")


def read_cases(folder):
    """The fixed cases of a folder as draws, in name order."""
    import tomllib

    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise ScoreError(f"{folder}: no cases")
    draws = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                entries = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ScoreError(f"{path}: not valid TOML ({error})") from None
        if len(entries) != 1 or next(iter(entries)) not in GENERATORS or len(next(iter(entries.values()))) != 1:
            raise ScoreError(f"{path}: one entry of one generator expected")
        (generator, (parameters,)), = entries.items()
        draw = Draw(generator, len(draws) + 1, parameters)
        try:
            draw.cell = GENERATORS[generator](**parameters)
        except Exception as error:
            draw.crash = f"{type(error).__name__}: {error}"
        draws.append((path, draw))
    return draws


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hiblip_flow.sweep")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True, help="sizes a generator")
    parser.add_argument("--out", help="folder of the sweep, default build/sweep_SEED")
    args = parser.parse_args(argv)
    try:
        run(args.seed, args.count, args.out or ROOT / f"build/sweep_{args.seed}")
    except ScoreError as error:
        print(f"sweep not scored: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
