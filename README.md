# Veralo

Veralo is a Python library of SKY130 layout primitives and the low-noise analog blocks drawn with them. Its first customer is the front end of a fourth-order continuous-time sigma-delta modulator clocked at 125 MHz with an oversampling ratio of 25: a gain-boosted telescopic OTA at 1.4 V, its first integrator and a capless LDO.

Three parts are built today. The layout primitives are via stacks between li and met4, multi-finger nfet_01v8_lvt and pfet_01v8_lvt devices with one to three licon columns on each source and drain, their straps and body tap, the closed p-tap guard ring, matched rows with row-end dummies and one to three licon columns per net (NMOS common-centroid pairs in one or more rows, PMOS pairs in one row, the OTA's split PMOS load, NMOS and PMOS cascode mirrors with their own mirror and cascode finger counts, and plain mirrors), cap_mim_m3_1 unit arrays with a ring of dummy units, and res_xhigh_po segments in series with end dummies (described in `doc/primitives.rst`). A structure check (`veralo.checks.structure`) finds open guard rings or rings of the wrong tap, matched rows without end dummies, pairs and groups named by gate and drain net (a split load, a mirror) whose halves differ, leave their ratio or lost their common centroid, and MIM arrays and resistor rows without their dummies. The loop model (`veralo.loop`, described in `doc/loop_model.rst`) simulates the single-bit continuous-time loop, chooses the loop filter and derives the OTA figures. Its integrator chain (`veralo.chain`) sizes every integrator around a single-stage OTA from kit figures that it reads with short ngspice runs: R1, VFS, R2 and the later stages, one MIM unit with a shared 5-bit trim and its drift allowance, the noise budget and the DAC reference, all written to `design/loop.toml`. `veralo.restc` writes a res_xhigh_po model with the card's temperature coefficient restored, for the project's own benches. The OTA's sizing (`veralo.sizing`, described in `doc/ota.rst`) builds gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt with ngspice, sizes every device of the gain-boosted OTA from its role and writes `design/ota_sizes.toml`, writes the whole OTA as a SPICE subcircuit of kit devices, predicts its figures at the 27 combinations and runs its benches there. Everything that is not built yet is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | Creates `.venv`, installs the package, builds every layout and netlist, and signs off the primitives (`signoff run signoff/primitives.toml`) |
| `make test` | Runs pytest, the structure check, `signoff run` on every configuration in `signoff/` and the junction comparison, then prints `signoff/pending`. It fails when any of them fails. CI runs this command. |
| `make check-structure` | Checks every built layout for closed guard rings, row-end dummies, pair and group centroids and dummy rings, one line per cell |
| `make check-junctions` | Compares the source and drain junctions of each transistor test cell's schematic with the netlist that `signoff run signoff/primitives.toml` extracted |
| `make check-sizes` | Builds the gm/ID tables and fails when `design/ota_sizes.toml` differs from what `veralo/sizing/design.py` generates. CI runs it before `make test`. |
| `make sizes` | Rewrites `design/ota_sizes.toml` and `build/ota/ota_sizing.spice` from the sizing code |
| `make ota-runs` | Runs every OTA bench on the sizing netlist at the 27 combinations, the booster branches over 40 mismatch samples and the booster bias cut, under `build/ota_runs`, `build/ota_mismatch` and `build/ota_cut` (about 10 minutes on eight cores with `JOBS=7`). `python -m veralo.sizing doc --run-name NAME` then rewrites `doc/ota_results.rst`. |
| `make doc` | Reruns the loop model and rewrites `design/loop.toml`, `doc/loop_results.rst` and the plots in `doc/loop/` |
| `make contact-study` | Signs off the MOS test cells with one to three licon columns on each source and drain, and rewrites the table in `doc/contact_study.rst` |
| `python -m veralo.junctions` | Writes the drawn source and drain area and perimeter of each transistor test cell into its schematic, and fails when the schematic's devices differ from the drawn fingers (`--check` only reports drift) |

`make views` regenerates the OTA sizes and rebuilds every layout (`build/gds/CELL.gds`) and every netlist (`build/netlist/CELL.spice`) from source, and does nothing else. Every planted fault uses it as its build step, so a fault planted in the sizing code reaches the sizes without the comparison of `make check-sizes`.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

## Tools

You need these on `PATH`, with the SKY130 kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A`):

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice 45 | simulation |
| xschem 3.4 | schematics, netlisted in batch with the kit's xschemrc |
| Magic 8.3 and Netgen | extraction and LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff`, and the `klayout` Python module that draws the layouts |
| Python 3.11 or newer | numpy, scipy, spicelib, klayout, pydsm and pytest, all from PyPI, and matplotlib for `make doc` |

pydsm (the delta-sigma toolbox) is built from source when it is installed and needs the `libopenblas-dev` package from Debian.

`.ci/run` installs the Debian packages and the Python packages it needs, checks that every tool above is on `PATH`, and calls `make test`. It works with an empty `HOME`.

## Layout

| Folder | Contents |
|---|---|
| `veralo/` | the kit reader (`tech.py`), the primitives (`layout.py`), the test cells (`cells.py`), the build scripts, the junction writer (`junctions.py`), the contact study (`contact_study.py`), the structure check (`checks/structure.py`), the loop model (`loop.py`), the integrator chain (`chain.py`) and their report (`loop_report.py`, `chain_report.py`), short kit runs (`spice.py`), the corrected resistor model (`restc.py`) and the OTA sizing (`sizing/`: gm/ID tables, sizes, netlist, predictions, benches, runs and the results tables) |
| `design/` | design values generated from code (`loop.toml`, `ota_sizes.toml`), committed with their generators |
| `xschem/` | one schematic per test cell, drawn apart from the layout |
| `benches/` | ngspice decks, one folder per block |
| `signoff/` | sign-off configurations, the locked limits files and `pending` |
| `tests/` | pytest, with `cases/` (inputs the project writes), `fixtures/` (files taken from elsewhere), `faults/` (planted bugs) and `misses.toml` (listed misses: cases that fail today, each with its reason, which pytest prints and CI does not fail on) |
| `doc/` | the design review table, the primitives guide, the loop model report, the OTA guide and its results tables, and the CI time |

Built files go under `build/`, which is never committed.
