import tomllib

from conftest import ROOT
from hiblip_flow.build import generate

CASES = sorted((ROOT / "tests/cases/sweep").glob("*.toml"))


def listed_cells():
    with open(ROOT / "signoff/primitives.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def test_every_built_cell_is_signed_off():
    # the sweep and every kept case are built by make cells, and the sign-off must judge each
    built = [cell.name for path in [ROOT / "cells/sweep.toml", *CASES] for _, cell in generate(path)]
    assert CASES
    assert sorted(listed_cells()) == sorted(built)
    assert len(set(built)) == len(built)
