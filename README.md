# comseg

comseg is a Python library of SKY130 layout primitives and of the segmented transmit blocks that are built from them. Its first block is a 16-unit power-mixer array for 915 MHz with 1.8 V devices only, after the segmented power-mixer-array architecture of Kousai and Hajimiri (IEEE Journal of Solid-State Circuits, December 2009).

Every cell is drawn by comseg itself. Magic's sky130 device generators draw the transistors, klayout.db places and wires them, and xschem holds the schematic that each layout is checked against.

## Getting started

These must already be on the machine, because no Python registry serves them:

| Tool | Used for |
|---|---|
| the sky130A PDK, in the folder that `$PDK_ROOT` names | models, device generators, DRC and extraction rules |
| xschem | schematics and their netlists |
| Magic 8.3 | device generation, extraction |
| netgen | LVS |
| ngspice | benches and studies |
| signoff | the project's sign-off: DRC, LVS, extraction and the specification benches |
| Python 3.11 or newer as `python3`, with its `venv` module | the interpreter that the project's environment is made from |
| make, git and patch | the build, the fresh-clone test and the fault patches |

Two commands do all set-up on a fresh machine:

```
make        # builds every layout, netlist and study into build/
make test   # runs pytest, the layout checks and every signoff configuration, then prints signoff/pending
```

The first Python step of either command makes the project's environment, `.venv` in the repository (ignored by git), from the `python3` on `PATH`, and installs into it the packages of `requirements.txt`: numpy, matplotlib, klayout and pytest, and the packages that they pull in, each at a pinned version. Nothing is installed anywhere else; a virtual environment that is active when you call `make` is left as it is. The output of the set-up goes to `.venv.log`. `make` makes `.venv` again whenever `requirements.txt` changes, and `make venv` makes only the environment.

Where the set-up can't be done, `make` stops with one line that names what is missing and leaves no half-made environment behind:

- `make: no python3 on PATH to make .venv from`
- `make: /usr/bin/python3 is older than Python 3.11, which comseg needs`
- `make: /usr/bin/python3 has no venv module with ensurepip, so .venv can't be made` (on Debian, install python3-venv)
- `make: the registry did not serve numpy==2.4.6, so .venv was removed`

After that line, make adds its own `make: *** [...] Error 1`.

Every Python step of the Makefile runs `.venv/bin/python`, and `make` puts `.venv/bin` first on `PATH`, so the post scripts that `signoff` starts run in the same environment. To run a module, pytest or `signoff run` yourself, activate it first with `. .venv/bin/activate`. `make distclean` removes the environment as well as build/.

`signoff` is a required tool. A configuration is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is still on the list of open items in `signoff/pending`, which `make test` prints at the end.

`make studies` runs the segmented-generation model and the common-mode study's design point at every corner, `make sweep` runs the common-mode study with its fixed common-mode sweep, and `make plots` makes the committed plots of the segmented-generation model and the layout plots of the unit and the bias cell again. The common-mode study needs the layouts, because it simulates the unit's stack with the extracted primitives. `make rings` runs the guard-ring check on every built layout, `make tap-lvs` matches the rings and strips to their schematics, and `make hierarchy` checks that the power-mixer unit's netlist and layout hold primitive cells only. `make test` runs all three. `make unit-study` runs the common-mode study's design point with the extracted unit in place of its schematic stack at all seven corners, once with the LO switch terminals as Magic extracts them and once with each set to its contacts in parallel, and fails when either view misses a unit budget. `make datasheet` writes the unit's datasheet table, `doc/mixer_unit_datasheet.rst`, from the last `signoff run signoff/mixer_unit.toml`; give it the run's name as `RUN="..."`. `make unbalanced-pair` applies `tests/faults/unbalanced_pair.patch` to a copy of the project, which gives side A of the unit's pair XP1 one finger fewer in layout and schematic, draws and extracts the copy, and runs the LO feedthrough bench on it at tt and ss_hot (design review, R1). The same patch is the unit's unbalanced_pair fault in `signoff/mixer_unit.toml`.

CI runs `.ci/run`, which installs make, git and patch (and python3 with its venv module) from Debian's packages when they are missing, checks that the other tools and the PDK are present, and calls `make test`, which makes the environment as above.

## What is in the library

| Cell | Sizes | Status |
|---|---|---|
| diff_pair | diff_pair_s, diff_pair_u (the unit's pair), diff_pair_l, diff_pair_r (the bias cell's replica pair, 2 x 2 um / 0.5 um a side) | DRC, LVS and extraction pass in `signoff/primitives.toml`, and the bench of the first three; diff_pair_r has no bench row, because both its sides are tied in its only use |
| current_mirror | current_mirror_1, current_mirror_4, current_mirror_8 (NMOS, 1:1, 1:4 and 1:8 in common centroid, 2 um / 8 um fingers) and current_mirror_p8 (PMOS, 1:8, 6 um / 5.5 um fingers, for the bias cell) | DRC, LVS, extraction and its bench pass in `signoff/primitives.toml` |
| switch_column | switch_column_n1 (the LO switch), switch_column_p2 (the NOR pull-up, two PMOS in series), switch_column_n2 (two NMOS in series, inner node brought out), switch_column_nc (the cascode), switch_column_nd (the NOR and enable pull-down) and switch_column_pi (the enable pull-up) | DRC, LVS, extraction and its bench pass in `signoff/primitives.toml` |
| guard_ring | guard_ring_sub_s, _m, _l (p+ substrate ring) and guard_ring_well_s, _m, _l (n+ ring in n-well) | DRC and extraction in `signoff/primitives.toml`; LVS by `make tap-lvs`, open in `signoff/pending` because signoff's lvs refuses a cell without devices |
| tap_strip | tap_strip_p_s, _m, _l and tap_strip_n_s, _m, _l | as guard_ring |
| unit_array | unit_array_2x2, unit_array_4x4 (no dummy ring) and unit_array_2x8 (inside a ring of dummy units), each tiling a small NMOS unit in common-centroid order | DRC, LVS and extraction pass in `signoff/primitives.toml` |

Blocks built from the primitives:

| Block | What it is | Status |
|---|---|---|
| mixer_unit | one power-mixer unit: two LO switches, two pairs, two cascodes and two gated NOR drivers, from primitive cells only (`xschem/mixer_unit.sch`), drawn by `comseg/blocks/mixer_unit.py` inside guard_ring_sub_l, with its 2 x 2 tile mixer_unit_2x2 | signed off: `signoff run signoff/mixer_unit.toml` ends in SIGNOFF PASS, with every row met at all seven corners on the unit and the bias cell extracted with wire resistance, and the unbalanced_pair fault fails the leak_zero row |
| mixer_bias | the replica bias: current_mirror_p8 into a copy of one unit at zero baseband, five switch_column_n1 cells in series under diff_pair_r, giving VCM (`xschem/mixer_bias.sch`), drawn by `comseg/blocks/mixer_bias.py` | signed off with the unit in `signoff/mixer_unit.toml` (rows bias_idd, bias_area and the stretch row vcm) |

The array configuration, `signoff/mixer_array.toml`, lists every row of the specification from the start, and `signoff/mixer_unit.toml` every unit budget. Rows that cannot be met yet are printed and stay open.

## Where to look next

| Path | Contents |
|---|---|
| `comseg/primitives/` | one generator for each primitive, runnable with `python3 -m comseg.primitives.NAME` in the activated environment |
| `comseg/sizing.py` | the sizes of the unit and its bias cell, which the primitives draw and the common-mode study settles |
| `comseg/blocks/` | the layout generators of the unit and the bias cell (`python3 -m comseg.blocks.mixer_unit`, `python3 -m comseg.blocks.mixer_bias`) |
| `comseg/datasheet.py` | writes a datasheet table from a sign-off run's `spec/values.csv` |
| `comseg/run_comparison.py` | pairs every figure of two sign-off runs' `spec/values.csv` and holds each move to the tolerances of a change that must keep the figures (`python3 -m comseg.run_comparison`) |
| `comseg/checks/` | the guard-ring check, the layout-against-schematic match for cells without devices, the unit's hierarchy check and its balance check |
| `comseg/plot_layout.py` | draws a cell of a GDS into a PNG with the kit's layer colours (`python3 -m comseg.plot_layout GDS PNG`) |
| `comseg/symbols.py` | writes the xschem symbol of a primitive from its schematic's ports (`python3 -m comseg.symbols CELL`) |
| `comseg/studies/` | the segmented-generation model and the common-mode study |
| `comseg/spectrum.py` | the coherent DFT that every post script and study uses |
| `comseg/bench.py` | how a post script finds and reads its waveform file and prints its figures |
| `xschem/` | schematics |
| `benches/` | ngspice testbenches; `benches/long/` keeps the long form of each deck whose step or windows were shortened, which `tests/test_long_forms.py` runs beside it |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `doc/studies/` | the segmented-generation model and the common-mode study, which sets the unit's sizes |
| `doc/primitives.rst` | how each primitive is drawn, its ports, sizes and bench figures |
| `doc/mixer_unit.rst` | the power-mixer unit, its layout and balance, its bias cell, its four benches and their figures |
| `doc/design_review.rst` | every review finding with its fix and the test or run that covers it |
| `doc/verification.rst` | what each step of `make test` costs and the budget that CI must fit |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/`; `tests/test_environment.py` checks the pinned list and the set-up, and builds the layouts of a fresh clone |
| `requirements.txt` | the pinned Python packages that `make` installs into `.venv` |

The package is layered from the bottom up: the modules directly under `comseg/` (the kit, the drawing helpers, the sizes), then `comseg/primitives/` and `comseg/checks/`, then `comseg/blocks/`, then `comseg/studies/`. A module imports only its own layer and the layers below it, and `tests/test_layers.py` fails on an import of a higher layer, also one made inside a function.
