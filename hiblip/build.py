"""Build every cell of a sweep file: python -m hiblip.build cells/sweep.toml build"""

import sys
import tomllib
from pathlib import Path

from hiblip.cascode import cascode
from hiblip.mim import mim_array
from hiblip.mirror import mirror
from hiblip.pair import diff_pair
from hiblip.rings import nwell_ring, ptap_ring

GENERATORS = {"mirror": mirror, "diff_pair": diff_pair, "cascode": cascode, "ptap_ring": ptap_ring, "nwell_ring": nwell_ring,
              "mim_array": mim_array}


def load(path):
    with open(path, "rb") as handle:
        sweep = tomllib.load(handle)
    unknown = set(sweep) - set(GENERATORS)
    if unknown:
        raise SystemExit(f"{path}: unknown generator {', '.join(sorted(unknown))}")
    return [(kind, entry) for kind in GENERATORS for entry in sweep.get(kind, [])]


def generate(path):
    return [(kind, GENERATORS[kind](**entry)) for kind, entry in load(path)]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m hiblip.build SWEEP OUTDIR")
    sweep, outdir = argv
    cells = generate(sweep)
    names = [cell.name for _, cell in cells]
    if len(set(names)) != len(names):
        raise SystemExit(f"{sweep}: two entries give the same cell name")
    for _, cell in cells:
        cell.write(outdir)
    Path(outdir, "cells.txt").write_text("\n".join(names) + "\n")
    print(f"{len(cells)} cells written to {outdir}")


if __name__ == "__main__":
    main(sys.argv[1:])
