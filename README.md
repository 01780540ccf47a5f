# gauge-quad

gauge-quad is a Python library of weak-inversion layout primitives for the IHP SG13G2 kit (sg13_lv_nmos and sg13_lv_pmos, 1.2 V): ratioed mirrors, up-down translinear quads, common-centroid pairs, dummies and guard rings. The primitives place the kit's SG13_dev PCells with `klayout.db`. They are proven on a current-mode four-quadrant multiplier built from three squarers (IB = 200 nA, inputs of +-200 nA) and a 200 nA reference on rppd.

Each cell has an xschem schematic, drawn apart from the layout code, a generator in `layout/`, and ngspice testbenches in `xschem/tb/`. The cells are judged by the sign-off configurations in `signoff/`.

## Set-up

The build needs these on the machine:

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) | PCells, models, DRC deck, xschem symbols |
| Python 3.11 with the `klayout` module (`PYTHON_EXE`) | the library and the layout generators |
| xschem | netlists of cells and testbenches |
| ngspice 45 | benches |
| Magic, Netgen and KLayout | extraction, LVS and DRC, run by `signoff` |
| `signoff` | the project's sign-off command |

`signoff` is a tool that the project needs and does not contain. It runs DRC, LVS, extraction and every bench of a configuration at the specification's corners, and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

ngspice runs on the kit's models with `PDK=ihp-sg13g2` (the Makefile sets it, because the machine's default kit is another) and the kit's `.spiceinit`, which `signoff` provides for its own runs.

## Commands

| Command | Does |
|---|---|
| `make` | netlists from xschem into `build/netlist/`, layouts into `build/gds/`, the own layout checks, then `signoff run` on every configuration |
| `make rules` | the own layout checks (`python -m gauge_quad.rules GDS...`) on every built layout |
| `make test` | the Python tests (pytest), the own layout checks, then the same sign-off runs |
| `python -m gauge_quad.sizing class_a` | the sizing figures of a candidate in `gauge_quad/candidates`, each beside its row |
| `python -m gauge_quad.characterise` | writes the device table `gauge_quad/devices.csv` from the kit's models |

CI (`.ci/run`) installs what it uses, runs `make test` from a clean clone and prints `signoff/pending`. It fails when a test or a sign-off run fails.

## Cells

| Cell | Contains | Signed off in |
|---|---|---|
| `mirror12` | 1:2 PMOS mirror at 200 nA, common-centroid, dummies, n-well and substrate tie rings | `signoff/primitives.toml` |
| `tlquad` | up-down PMOS translinear quad, each device in a well tied to its source, M1 and M4 split about a two-row cross of M2 and M3 | `signoff/primitives.toml` |
| `cascode12` | 1:2 cascoded NMOS copy at 200 nA, drawn as two stacked diodes, substrate tie ring | `signoff/primitives.toml` |
| `multiplier` | class-A four-quadrant multiplier from three squarers with gate-offset trims, loops at a quarter of the class-A currents and the gain of 4 applied once at the difference (attempt 3 of the squarer study); schematic only, written by `xschem/generator/multiplier.py`; every row is still missed at some corner (`signoff/pending`) | `signoff/multiplier.toml` |

The design notes are in `doc/`: `primitives.rst` for the test cells, `layout_checks.rst` for the own layout checks, `sizing.rst` for the sizing module and its comparison squarer, `multiplier.rst` for the multiplier, its benches and its figures, `squarer_study.rst` for the study that chose its squarer, `design_review.rst` for the project's review table, and `records/` for the recorded attempts behind a row that is out of reach. Open items, with their reasons, are in `signoff/pending`.

## Repository

| Path | Holds |
|---|---|
| `gauge_quad/` | the library |
| `layout/` | one generator script for each cell |
| `xschem/` | cell schematics and symbols, `xschemrc`; `xschem/tb/` holds the testbenches |
| `signoff/` | configurations, the locked limits files, `pending` |
| `tests/` | pytest tests, `cases/` (inputs written here), `fixtures/` (files from elsewhere), `faults/` (patches) |
| `doc/` | design notes |
| `build/` | everything generated, never committed |
