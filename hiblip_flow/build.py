"""Build every cell of one or more sweep files: python -m hiblip_flow.build cells/sweep.toml build"""

import sys
import tomllib
from pathlib import Path

from hiblip.cascode import cascode
from hiblip.copies import copies
from hiblip.device import device
from hiblip.errors import ParameterError
from hiblip.mim import mim_array
from hiblip.mirror import mirror
from hiblip.moscap import moscap_array
from hiblip.pair import diff_pair
from hiblip.ringed import nwell_ring, ptap_ring, shared_ring
from hiblip.sizes import check_parameters

GENERATORS = {"mirror": mirror, "diff_pair": diff_pair, "cascode": cascode, "ptap_ring": ptap_ring, "nwell_ring": nwell_ring,
              "mim_array": mim_array,
              "device": device, "copies": copies, "moscap_array": moscap_array, "shared_ring": shared_ring}


def load(path):
    with open(path, "rb") as handle:
        sweep = tomllib.load(handle)
    unknown = set(sweep) - set(GENERATORS)
    if unknown:
        raise SystemExit(f"{path}: unknown generator {', '.join(sorted(unknown))}")
    for kind, entries in sweep.items():
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise SystemExit(f"{path}: {kind} must be a list of tables, written [[{kind}]]")
    return [(kind, entry) for kind in GENERATORS for entry in sweep.get(kind, [])]


def labels(items):
    """Each entry as generator and index, such as mirror 2."""
    counts = {}
    for kind, _ in items:
        counts[kind] = counts.get(kind, 0) + 1
        yield f"{kind} {counts[kind]}"


def generate(path):
    """Every cell of the sweep, or a ParameterError that names the entry."""
    entries = load(path)
    cells = []
    for (kind, entry), label in zip(entries, labels(entries)):
        try:
            check_parameters(GENERATORS[kind], entry)
            cells.append((kind, GENERATORS[kind](**entry)))
        except ParameterError as error:
            raise ParameterError(error.parameter, error.message, label) from None
    return cells


def read(sweep):
    try:
        return generate(sweep)
    except FileNotFoundError:
        raise SystemExit(f"{sweep}: no such sweep file") from None
    except OSError as error:
        raise SystemExit(f"{sweep}: cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SystemExit(f"{sweep}: not valid TOML ({error})") from None
    except ParameterError as error:
        raise SystemExit(f"{sweep}: {error}") from None


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python -m hiblip_flow.build SWEEP [SWEEP ...] OUTDIR")
    *sweeps, outdir = argv
    cells = []
    seen = {}
    for sweep in sweeps:
        found = read(sweep)
        for (_, cell), label in zip(found, labels(found)):
            if cell.name in seen:
                raise SystemExit(f"{sweep}: {seen[cell.name]} and {label} both give the cell {cell.name}")
            seen[cell.name] = f"{label} of {sweep}" if len(sweeps) > 1 else label
        cells += found

    for _, cell in cells:
        cell.write(outdir)
    Path(outdir, "cells.txt").write_text("\n".join(seen) + "\n")
    print(f"{len(cells)} cells written to {outdir}")


if __name__ == "__main__":
    main(sys.argv[1:])
