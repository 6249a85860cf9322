"""Run an ngspice deck on the kit's models and read the "name = number" lines it prints."""

import os
import re
import shutil
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SimulationError(RuntimeError):
    pass


def header(process="tt", vdd=1.8, temp=27, netlists=()):
    lines = [f".lib {MODELS} {process}", f".param vdd={vdd}", f".temp {temp}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(lines) + "\n"


def with_header(deck_text, head):
    """Put the header after the deck's title line."""
    title, _, body = deck_text.partition("\n")
    return f"{title}\n{head}{body}"


def run(deck_text, folder, names, timeout=300):
    """Run the deck in its own folder; every name in names must be printed, as a number."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if not MODELS.is_file():
        raise SimulationError(f"kit models not found at {MODELS}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}; see {folder / 'run.out'}")
    return parse(output, names)


def parse(output, names):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue

        # ngspice prints "name = " for a vector it could not evaluate, and a dropped
        # line would move every later value of that name up by one place
        name, text = match.group(1), match.group(2).strip()
        if not NUMBER.fullmatch(text):
            raise SimulationError(f"{name} is not a number: {line.strip()!r}")
        figures.setdefault(name, []).append(float(text))

    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return figures
