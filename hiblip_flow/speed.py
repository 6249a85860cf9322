"""Time the sweep against Magic's own device generator: python -m hiblip_flow.speed cells/sweep.toml build/speed"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db

from hiblip.errors import ParameterError
from hiblip_flow.build import generate, load

MAGIC_DEVICES = ("nfet_01v8", "pfet_01v8")
RUNS = 5

DEVICE_SCRIPT = """\
set outdir {%(outdir)s}
set devices {
%(devices)s
}

if {[catch {
    foreach {name device w l nf} $devices {
        load $name -silent
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device dev w $w l $l nf $nf guard 1
        gds write [file join $outdir $name.gds]
    }
} message]} {
    puts stderr "magic: $message"
    exit 1
}
quit -noprompt
"""


class SpeedError(Exception):
    pass


def stopwatch(label, action):
    start = time.perf_counter()
    action()
    return time.perf_counter() - start


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def magic_command():
    rcfile = Path(pdk_root(), "sky130A/libs.tech/magic/sky130A.magicrc")
    if not rcfile.is_file():
        raise SpeedError(f"no Magic start-up file at {rcfile} (set PDK_ROOT)")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def read_sweep(path):
    try:
        entries = load(path)
    except FileNotFoundError:
        raise SpeedError(f"{path}: no such sweep file")
    except tomllib.TOMLDecodeError as error:
        raise SpeedError(f"{path}: not a valid TOML sweep ({error})")
    except SystemExit as error:
        raise SpeedError(str(error))
    if not entries:
        raise SpeedError(f"{path}: the sweep has no cells")
    return entries


def mos_size(kind, entry):
    """W, L and gate count of one entry as a single device, or None for a cell without MOS devices."""
    try:
        if "around" in entry:
            (inner_kind, inner), = entry["around"].items()
            return mos_size(inner_kind, inner)
        if kind == "shared_ring":
            (inner_kind, inner), = entry["cells"][0].items()
            return mos_size(inner_kind, inner)
        if kind == "mirror":
            return entry["w"], entry["l"], entry.get("fingers", 1) * sum(entry["ratio"])
        if kind == "diff_pair":
            return entry["w"], entry["l"], 2 * entry.get("fingers", 1)
        if kind == "cascode":
            return entry["w_lower"], entry["l_lower"], entry.get("fingers_lower", 1)
        if kind == "device":
            return entry["w"], entry["l"], entry.get("fingers", 1)
        if kind == "copies":
            return entry["w"], entry["l"], sum(entry["fingers"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SpeedError(f"{kind} entry {entry!r} gives no device size ({error!r})")
    return None


def magic_devices(entries):
    # Cells without MOS devices (bare rings, MIM arrays) still count, so they borrow
    # the sizes of the MOS cells in turn.
    own = [mos_size(kind, entry) for kind, entry in entries]
    sizes = [size for size in own if size]
    if not sizes:
        raise SpeedError("the sweep has no MOS cell to take device sizes from")
    devices = []
    for index, size in enumerate(own):
        w, l, nf = size or sizes[index % len(sizes)]
        devices.append((f"speed_{index:02d}", MAGIC_DEVICES[index % 2], w, l, nf))
    return devices


def build_hiblip(sweep, outdir):
    try:
        cells = generate(sweep)
    except ParameterError as error:
        raise SpeedError(f"{sweep}: {error}")
    for _, cell in cells:
        cell.write(outdir)


def run_magic(command, script, workdir):
    # Magic exits 0 when it cannot find the script or the kit, so the script path is absolute
    # and PDK_ROOT is always set for it.
    try:
        result = subprocess.run([*command, str(script.resolve())], cwd=workdir, stdin=subprocess.DEVNULL,
                                env={**os.environ, "PDK_ROOT": pdk_root()},
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SpeedError(f"Magic not found ({command[0]})")
    except subprocess.TimeoutExpired:
        raise SpeedError(f"Magic did not finish {script.name} within 600 s")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise SpeedError(f"Magic exited with {result.returncode} on {script.name}\n{tail}")


def check_magic_output(devices, gdsdir):
    missing = [name for name, *_ in devices if not (gdsdir / f"{name}.gds").is_file()]
    if missing:
        raise SpeedError(f"Magic wrote {len(devices) - len(missing)} of {len(devices)} GDS files, "
                         f"missing {', '.join(missing)}")
    for name, device, *_ in devices:
        path = gdsdir / f"{name}.gds"
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(name)
        if top is None or top.bbox().empty():
            raise SpeedError(f"{path} holds no drawn {device}")


def benchmark(sweep, outdir, runs=RUNS, command=None, timed=stopwatch):
    sweep, outdir = Path(sweep), Path(outdir)
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2:
        raise SpeedError(f"runs must be a whole number of at least 2, not {runs!r}")
    entries = read_sweep(sweep)
    devices = magic_devices(entries)
    command = command or magic_command()
    outdir.mkdir(parents=True, exist_ok=True)

    # Magic scripts
    hiblip_dir, magic_dir = outdir / "hiblip", outdir / "magic"
    startup_script = outdir / "startup.tcl"
    startup_script.write_text("quit -noprompt\n")
    device_script = outdir / "devices.tcl"
    rows = "\n".join(f"    {name} {device} {w} {l} {nf}" for name, device, w, l, nf in devices)
    device_script.write_text(DEVICE_SCRIPT % {"outdir": magic_dir.resolve(), "devices": rows})

    # The sides take turns within every run, so a change of load on the shared
    # machine reaches both sides alike.
    times = {"hiblip": [], "startup": [], "magic": []}
    for _ in range(runs):
        for folder in (hiblip_dir, magic_dir):
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
        times["hiblip"].append(timed("hiblip", lambda: build_hiblip(sweep, hiblip_dir)))
        times["startup"].append(timed("startup", lambda: run_magic(command, startup_script, outdir)))
        times["magic"].append(timed("magic", lambda: run_magic(command, device_script, outdir)))
        check_magic_output(devices, magic_dir)
    return {"cells": len(devices), **times}


def spread(label, times):
    """Least and greatest of a list of measured times."""
    if not isinstance(times, (list, tuple)) or not times:
        raise SpeedError(f"no times for {label}")
    for value in times:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpeedError(f"{label}: {value!r} is not a time")
        if value <= 0:
            raise SpeedError(f"{label}: a measured time is zero or negative ({value!r})")
    return min(times), max(times)


def faster(ratio):
    if ratio >= 1:
        return f"HIBLIP is {ratio:.2f} times as fast as Magic"
    return f"Magic is {1 / ratio:.2f} times as fast as HIBLIP"


def report(sweep, times):
    try:
        cells = times["cells"]
        series = {label: times[label] for label in ("hiblip", "startup", "magic")}
    except (KeyError, TypeError):
        raise SpeedError(f"the times lack a side or the cell count ({times!r})")
    hiblip, startup, magic = (spread(label, values) for label, values in series.items())
    counts = {len(values) for values in series.values()}
    if len(counts) != 1:
        raise SpeedError(f"the sides have different numbers of runs ({counts})")
    runs = counts.pop()
    if runs < 2:
        raise SpeedError(f"{runs} run of each side gives no spread")

    # headline from the least times, spread run by run
    ratio = magic[0] / hiblip[0]
    ratios = spread("ratio", [m / h for m, h in zip(series["magic"], series["hiblip"])])
    lines = [
        f"sweep: {sweep}, {cells} cells, {runs} runs of each side, least and greatest time",
        f"HIBLIP, generate and write {cells} cells (in process): {hiblip[0]:.3f} s to {hiblip[1]:.3f} s",
        f"Magic, start-up alone (empty script): {startup[0]:.3f} s to {startup[1]:.3f} s",
        f"Magic, {cells} devices with guard rings, start-up included: {magic[0]:.3f} s to {magic[1]:.3f} s",
        f"Magic / HIBLIP with start-up, least times: {ratio:.2f} ({faster(ratio)})",
        f"Magic / HIBLIP with start-up, run by run: {ratios[0]:.2f} to {ratios[1]:.2f}",
    ]

    # a drawing time inside the start-up spread gives no ratio
    drawing = magic[0] - startup[0]
    if drawing > 0:
        lines.append(f"Magic / HIBLIP without start-up, least times: {drawing / hiblip[0]:.2f} "
                     f"(Magic drawing {drawing:.3f} s, {faster(drawing / hiblip[0])})")
    else:
        lines.append("Magic / HIBLIP without start-up: not resolved, the least device run was no longer "
                     "than the least start-up")
    lines.append("a ratio above 1 means HIBLIP is faster")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m hiblip_flow.speed")
    parser.add_argument("sweep")
    parser.add_argument("outdir")
    parser.add_argument("--runs", type=int, default=RUNS, help=f"runs of each side (default {RUNS})")
    args = parser.parse_args(argv)
    try:
        lines = report(args.sweep, benchmark(args.sweep, args.outdir, runs=args.runs))
    except SpeedError as error:
        raise SystemExit(f"bench-speed failed: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
