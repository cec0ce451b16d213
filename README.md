# OSRIC

OSRIC (Order-reduced Stage RC Interconnect Checker) tells a timing sign-off engineer, net by net, how far cheaper views of a wire are from a full ngspice run of every extracted resistor and capacitor. We draw each net in Magic, extract it, build its circuit equations and reduce them by Krylov projection in three forms (orthogonal, oblique and generalized inverse) at orders 1 to 12. Every reduced model and the full network are played back in ngspice on the same ramps, and the 50% delay and 20-80% slew of each are compared. The Elmore delay is reported beside them as a baseline.

Release 1 covers wires driven by an ideal ramp on sky130A and ihp-sg13g2. Release 2 adds driver cells characterised into our own Liberty, and stages: each driver into the sample's nets with the kit's inverter at every sink, run in ngspice with every transistor and resistor and timed in OpenSTA under each of its delay calculators. What is not built yet is listed in `signoff/pending`.

## Commands

Two commands do everything on a fresh clone. Each builds the virtual environment `.venv` with the packages pinned in `pyproject.toml` when it is missing or older than that file, and stops with a message naming any tool below that is not on PATH.

The main job runs the wire bench on the sample that ships in the repository (the hand-built tree in `tests/cases/` and the nets in `nets/KIT/`: straight wires of 100 um, 1 mm and 5 mm on three layers, three branched trees that change layer through vias, one of them 95 um long, and a three-way fork of 90 um on one layer, in each kit). It prints a histogram of the bound ratio per method and per order, the chosen order of each net and method, the nets ranked by their worst bound ratio, and the list of misses, and writes PNG plots under `build/wires/KIT/`:

    make report

The tests:

    make test

A bound ratio is |error| / max(5% of the full-network value, 2 ps), so a ratio above 1 is a miss. `.venv/bin/python -m osric bench wires --kit sky130hd` (or `sg13g2`) prints the figures that signoff judges as `name = value` lines. Long runs print their progress (extraction and playback time per net) on standard error. `--jobs N` sets the number of ngspice workers, which defaults to the number of cores.

`make scale` reduces RC lines of 10^3, 10^4 and 10^5 nodes by every method at order 12, each in a process of its own on one core, and prints the time, the peak resident memory and the worst claimed-moment error per size (`make scale NODES=10000` for one size). It fails when a claimed moment misses by more than 1e-6.

`make trees` reduces the 120 random RC trees of `tests/cases/random_trees.toml` (20 to 60 nodes, 10 to 31 sinks) by every method at every order from 1 to 12, and prints how many models break down at each order. It fails when a model that does not break down misses a claimed moment by more than 1e-6.

`make stages` runs every stage of `tests/cases/stages/KIT.toml` (buf_8 of each kit into every net of the sample, and the kit's inverter, NAND2 and a multi-input cell into the 1 mm wires and the branched trees, each side input tied to the level the sample states) in ngspice and in OpenSTA with our Liberty, a Verilog netlist and our SPEF, under every calculator that `sta::delay_calc_names` lists, and beside them the Elmore baseline (the driver's table delay at the total load plus the sink's Elmore delay). It prints, per kit, histograms of the delay and slew error per calculator and sink edge, the worst and median bound ratio of each, which calculators fell back to dmp_ceff_elmore, and the findings ranked by bound ratio, and writes PNG histograms under `build/stages/KIT/`. It needs `make lib` first. `.venv/bin/python -m osric bench stages --kit KIT` prints the figures that signoff reads. `doc/stages.rst` describes the method and the findings.

`make lib` characterises each kit's cells at its typical corner in ngspice (sky130_fd_sc_hd__buf_8, __inv_2, __nand2_1 and __o2bb2ai_2 at tt_025C_1v80, sg13g2_buf_8, sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_a21oi_1 at typ_1p20V_25C) and writes their Liberty to `build/lib/KIT/CORNER.lib`. sky130_fd_sc_hd__mux2i_4 is left out while its median error against the kit's tables is over 25% (see Sign-off). It runs one process for both kits, whose ngspice sessions run side by side on one worker a core (`python -m osric characterise --kit KIT ... --jobs N` sets another count), and it prints each cell's time, sessions, runs, time points and doubled probe windows. `make steps` holds every cell's arcs, in every side state that their grids run, at the corners and the middle of their grids to a run at a ten times smaller step and to windows twice as long (`python -m osric bench steps --kit KIT`). A figure past its bound fails it unless `signoff/pending` lists it as `osric:steps:CELL/KIND_CHECK` with its measured ratio. `make mapping` has Yosys map a small design onto each kit's library and OpenSTA link a netlist of every library cell, and it fails on a mapped cell the library does not define or a library cell left out of the link (`python -m osric bench mapping --kit KIT`). `doc/cells.rst` describes the method, and `lib/` holds a copy of each library as written.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | playback of every full and reduced network |
| Magic 8.3 | drawing and extracting the nets (`magic -dnull -noconsole`) |
| OpenSTA | reading each net's SPEF back in the wire bench, and timing every stage under each delay calculator |
| Yosys | mapping a design onto our Liberty (`make mapping`) |
| signoff | the project's sign-off |

The process kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2). Python 3.11 or newer must be on PATH as `python3` (another one can be named with `make PYTHON=...`). `.ci/run` installs make, git, patch and Python where they are missing, then runs `make test`, prints the BLAS libraries and kernels under NumPy and SciPy (a reduced model's rounding follows them), and runs `make report`, the scale bench at 10^4 nodes, `make trees`, `make lib`, `make steps`, `make mapping`, `make stages`, signoff, the median gate and the pending check.

## Sign-off

`make signoff` runs `make lib` and then `signoff run signoff/sky130hd.toml` and `signoff run signoff/sg13g2.toml` with `.venv/bin` first on PATH, because the bench they call is `python -m osric`. They judge the wire and stage benches and the libraries against the specification's locked limits (`signoff/KIT.limits.toml`, copied from the specification and never edited here) and plant the faults of `tests/faults/`. The last line of a run decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

The median gate (`make median`, or `.venv/bin/python -m osric median --kit KIT` for one kit) runs after signoff. It reads the table that signoff's `reference` check leaves in `build/signoff/NAME/models/reference.CORNER.csv` and fails CI when a cell of a written library has a median error over 25% against the kit's own tables, taken over the cell's delay and transition entries. It is an accuracy gate, so it can never stand in `signoff/pending`. A cell that misses it is left out of the written library instead. It is listed in `signoff/pending` under signoff's key for a missing cell, `NAME:liberty:CELL/CORNER/present`, with its measured median and the run that measured it, and `make lib` leaves out every cell so listed. `python -m osric characterise --kit KIT --cell CELL` still characterises such a cell, to measure it again.

`signoff/pending` lists what is not met or not built yet. An accuracy gate never stands there, so `.venv/bin/python -m osric pending` fails when a row names signoff's `arcs` or `reference` check, our median gate (a row such as `osric:median:KIT/CELL`), a locked row of `signoff/KIT.limits.toml`, or one of our own `[[spec]]` rows whose `max` bounds an error or a bound ratio (a figure whose name ends in `_err`, `_error` or `_ratio`). Rows that bound a count, such as `branched_nets` or `spef_warnings`, may stand. CI runs it last.

## Layout

| path | holds |
|---|---|
| `osric/` | the package, one module per stage (`rctree`, `mna`, `elmore`, `krylov`, `projection`, `spice/`, `compare`, `findings`, `report`, `layout/`, `spef`, `sta/`, `cells/`, `liberty/`, `stages`, `pending`) |
| `osric/benches/` | the benches that signoff and CI call (`wires`, `stages`, `scale`, `trees`, `steps`, `mapping`, and the median gate `median`), each importing the stages it runs and imported by no other module |
| `nets/KIT/` | net specs of the sample |
| `signoff/` | configurations, locked limits, `pending` |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | our own inputs, files from elsewhere, deliberate test bugs |
| `tests/mutants/` | single-site mutants of the product that the suite must kill, and `run_mutants.py`, which runs the whole suite on a scratch copy per mutant (about 30 minutes with `--jobs 3` on 8 cores, not part of CI) |
| `doc/` | method notes and the design review table |
