# HIBLIP

HIBLIP (Hand-Instantiated Blocks, Layout and Impedance Primitives) is a Python
library of analog layout primitives for the SkyWater SKY130 process, drawn with
`klayout.db`. Each generator takes device sizes, draws the cell with its dummies
and guard ring, and writes the GDS, a SPICE subcircuit and a small row
description from the same parameters. The primitives are proved by a microwatt
ZC-CDTA current-mode amplifier and a gm-C biquad built from them for the analog
channel of a wearable photodiode front end.

The six generators of release 1 are the interdigitated current mirror
(`mirror`), the common-centroid differential pair (`diff_pair`), the cascode
stack (`cascode`), the guard rings (`ptap_ring`, `nwell_ring`) and the
common-centroid MIM capacitor array (`mim_array`). `shared_ring` places
several mirrors, pairs or cascodes of one kind side by side in one guard ring.
`hiblip.check` reports MOS rows without dummies and devices without their guard
ring. doc/primitives.rst
shows how to call each generator and gives the sign-off figures.

Release 2 draws the ZC-CDTA in xschem under blocks/zc_cdta/: both
positive-feedback input cells, the Z and ZC outputs, the bias and the
transconductor. Every binding row of the amplifier's specification but the P
bandwidth (missed as Iz / Ip with -0.35 uA into P at tt and at every 85 C
corner) is met on the schematic over its 12 corners and 40 mismatch samples,
and waits for the layout of release 3. The first step of release 3 resized
it for DC accuracy (a Z offset near 25 nA sigma and X zero-input currents
under 1 nA), with every device longer than 4 um drawn as series parts, as the
layout will draw it. doc/zc_cdta.rst describes the amplifier and says which
rows are met, waiting or missed, and doc/input_cell.rst describes its input
cell with the cell's own study.

## Commands

Set up the clone and build every layout and netlist into build/:

    make setup && make

`make setup` makes a virtual environment in .venv that sees the system's
`klayout` module (`--system-site-packages`) and installs HIBLIP into it with
pytest, matplotlib, numpy and sympy. It takes its Python from PYTHON_EXE where that is set
and from `python3` otherwise, and either must be able to import `klayout.db`.
Every later `make` uses .venv/bin/python, so two clones never share an install.

`make` builds the sweep's cells into build/gds/ and build/spice/, netlists the
schematics into build/netlists/ and runs `make layout`, which builds the layouts
of the input cell, the bias and the transconductor from their schematic
netlists into build/layout/
(a GDS and a row description for each). `make test` builds all three first.

Run the tests and the sign-off (the CI target):

    make test

`make test` runs three steps, and each prints its own verdict:

| step | what it runs | its last line |
|---|---|---|
| pytest | the generator, check, bench, study and schematic tests, including the input cell's testbench at tt, ss_cold_low and ff_hot_high and the amplifier's benches on stand-in networks | `N passed` (with `N xfailed` for the cases listed as misses in signoff/pending) |
| layout check | `hiblip.check` on every built cell, the sweep and its kept cases, and on the layouts of the input cell, the bias and the transconductor | one line a cell, `clean` or its findings |
| sign-off | `signoff run signoff/primitives.toml` and `signoff run signoff/zc_cdta.toml`, side by side, each printed whole after both end | for each, `SIGNOFF PASS`, `SIGNOFF OPEN` or `SIGNOFF FAIL`, then its wall time |

Only a run whose last line from `signoff` reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending, which CI prints before the tests. A test that fails and is
listed there as a `miss:` row is marked as an expected failure, and it fails
the run again once it passes, so that the row leaves the list.

Other targets, which CI does not run:

| target | what it does |
|---|---|
| `make schematics` | netlists the xschem schematics into build/netlists/ (`python blocks/zc_cdta/draw.py` writes the schematics from their unit tables) |
| `make study-amp` | runs the amplifier study (branch currents, budget, headroom, poles, the hand model of the bandwidth, the transconductor's gm and the Z offset budget by matched group, by hand and simulated) into doc/study/ |
| `make corners` | runs every amplifier bench over the 45 corners the specification allows and writes doc/study/zc_cdta_grid.rst |
| `make crossings` | runs them at the crossing corners (slow cold and fast hot against both rc corners) and writes doc/study/zc_cdta_crossings.rst |
| `make mc RUNS=n SEED=s` | runs n mismatch samples of seed s of the benches with sample rows and prints each figure's mean, sigma and worst sample (`RST=path` writes the table) |
| `make study-extracted` | extracts the layouts of the input cell, the bias and the transconductor with `signoff extract` and runs the input cell's testbench on the extracted cell, then puts the extracted netlists in their places in the amplifier and runs every bench at its 12 corners, each beside the schematic, writing doc/study/input_cell_extracted.rst (`JOBS=n` as for `make study`) |
| `make test-gm` | the transconductor's gm against its pair at tt, the own test of the swapped-output fault |
| `make study` | runs the input-cell study, with the small-signal model of the cell beside every .ac run of the cell and of the P and N cells in the amplifier, and writes its tables and figures into doc/study/ (`JOBS=n` sets the workers, by default the cores this process may use, at most 4) |
| `make bench` | writes the primitives' and the input cell's decks in benches/ from the sweep and the cell; the amplifier's decks (zin, gain, zout, gm, supply) are written by hand |
| `make docs` | renders every sweep cell to a PNG in doc/pictures/ |
| `make sweep SEED=n COUNT=m` | scores random legal sizes of every generator by DRC and LVS |
| `make bench-speed` | times the sweep against Magic's own device generator, the least of five runs of each |

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| Python 3.11 with `klayout` (PYTHON_EXE, or `python3`) | the generators, in the clone's .venv |
| xschem 3.4 with the kit's xschemrc | schematics and their netlists |
| matplotlib | the study's figures (`make study` only) |
| sympy and numpy | the input cell's small-signal model (study/nodal.py, study/zin_model.py): sympy writes the nodal matrix of a network and solves the reduced model into the closed form of rin; numpy solves the full netlist's matrix at each frequency |
| ngspice 45 with the kit's sky130.lib.spice | benches and the tests' own simulations |
| Magic 8.3, netgen, KLayout | called by `signoff` for DRC, LVS and extraction, and Magic by `make bench-speed` |
| the sky130A kit under $PDK_ROOT | models, layers and rule decks |
| pytest | tests |

ngspice needs `set ngbehavior=hsa` in a .spiceinit beside the deck for the
sky130 models, and the tests write one into each run folder. Every package that
the specification names is served here, so none is replaced.

## Layout of the repository

| path | contents |
|---|---|
| hiblip/ | the generators, each writing its cell's SPICE subcircuit, the guard-ring wrapper around a generated cell (ringed.py), the block assembly that places cells and wires their ports (assembly.py), a small SPICE netlist reader for the layout script and the studies (netlist.py), and the layout check; it imports nothing from the flow |
| hiblip_flow/ | the flow around them: the sweep builder, the bench writer, the ngspice runner, the random sweep, the speed benchmark and the picture renderer |
| cells/sweep.toml | the fixed list of sizes that CI builds and signs off |
| blocks/zc_cdta/ | xschem schematics and symbols of the ZC-CDTA, its input cell, the cell's plain common-gate version, the bias and the transconductor, draw.py, which writes them, and layout.py, which lays out the input cell, the bias and the transconductor from their netlists by a placement table for each |
| study/ | Eqs. 6 and 7 as code, the small-signal nodal model of the input cell, the input-cell study, the amplifier study, the corner, crossing and mismatch runs and the run with the extracted input cell |
| benches/ | ngspice decks of the primitives, the input cell and the amplifier |
| signoff/ | the sign-off configurations, copies of the locked limits and the pending list |
| tests/ | pytest tests, tests/cases/ for own inputs (kept sweep sizes, layout-check cases, faults; `python tests/cases/faults/draw_faults.py` writes the schematic fault patches from draw.py), tests/fixtures/ for files from elsewhere |
| doc/ | the primitives guide, its pictures, the amplifier, the input cell, their studies, and the design review table |
