import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The whole sweep, built once into a folder of its own."""
    from hiblip_flow.build import generate

    outdir = tmp_path_factory.mktemp("build")
    cells = [cell for _, cell in generate(ROOT / "cells/sweep.toml")]
    for cell in cells:
        cell.write(outdir)
    return outdir, cells


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """The schematics netlisted by xschem, as make schematics writes them."""
    folder = tmp_path_factory.mktemp("netlists")
    command = ["make", "-s", "--no-print-directory", "schematics", f"BUILD={folder}"]
    subprocess.run(command, cwd=ROOT, check=True)
    return folder / "netlists"
