# nargen

nargen is a library of IHP SG13G2 layout primitives and the 5.15 to 5.825 GHz receiver input block built from them: an inductively degenerated cascode LNA with on-chip spirals and its trimmed constant-gm bias. Every primitive gives its schematic (an Hdl21 module) and its layout (a KLayout cell placing SG13_dev PCells) from one parameter set.

## 1. Commands

On a fresh machine, from a clone of the repository, two commands are needed:

| Command | What it does |
| --- | --- |
| `make` | sets up the project venv, builds every netlist, layout and own extraction from source under build/, then runs `signoff run signoff/lna.toml` |
| `make test` | sets up the project venv and runs the pytest suites |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which lists what is still open and why.

## 2. Tools

The project needs the tools below on the PATH, and the kit under PDK_ROOT (default /opt/pdk).

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC on the kit's deck, LVS, extraction and every row of the specification at every corner |
| python3.11 with venv, make | the project venv and the build |
| ngspice, Magic, Netgen, KLayout | called by `signoff` |
| IHP SG13G2 (ihp-sg13g2) | models, PCells, DRC deck |

The venv (.venv) holds the pinned packages of requirements.txt: hdl21 and ihp-hdl21 7.0.0, klayout 0.30.12, numpy, pytest, and matplotlib for the study plots. `make test` includes a sizing test that runs the trim sweep at nine corners (about a minute on two cores; NARGEN_JOBS sets how many ngspice runs go at once, default 2). ihp-hdl21 writes a device size as the number it is given, so nargen gives sizes with the micro prefix and the netlists read w='5u'.

## 3. Layout of the repository

The table below lists where each kind of file lives.

| Path | Contents |
| --- | --- |
| nargen/primitives/ | rf_transistor, mirror, diff_pair, rppd_array, cmim_array, guard_ring, spiral, switch_stack (series switches on shared diffusion), the channel router that wires a block, and metal bars and kit via stacks by layer name |
| nargen/blocks/ | bias_mirror, lna_bias with its floorplan, lna_top with its core and floorplan, and the small cells that hold each primitive to DRC and LVS |
| nargen/sizing/ | design equations (1) to (12), Miller factor measurement, input sizing (`python -m nargen.sizing.design`) and device study (`python -m nargen.sizing.device`) |
| nargen/study/ | ngspice runs at the specification's corners, the trim sizing of lna_bias (`python -m nargen.study.trim size` or `report`), the replica ratio (`python -m nargen.study.replica`), the output network and figures of lna_top (`python -m nargen.study.lna design`, `report` or `stability`), its held-code drift (`python -m nargen.study.held`), its Touchstone views and plots (`python -m nargen.study.views touchstone` or `plots`), its floorplan, leads, ground returns and coil coupling (`python -m nargen.study.floorplan parts`, `leads`, `returns`, `effect` or `picture`), and the RC-extracted resistance of its bias paths with the shift of the replica's copy (`python -m nargen.study.bias_paths`) |
| nargen/build.py | writes netlists (`make views` renews cells/ and models/) and GDS |
| nargen/models/ | the inductor2 pi model (`python -m nargen.models.inductor`), the partial-inductance sum over drawn coils that checks it (`python -m nargen.models.drawn report`, or `fit` for the model's coefficients), and the coupling of the coils of a layout (`python -m nargen.models.coupling GDS CELL`) |
| nargen/extract.py | own extraction of cells with coils (`make extract`), which Magic cannot extract |
| nargen/checks/ | the spiral layout check with the guard rings of every MOS gate and the loops round each coil through every conductor (`make spiral-check`), and the wiring in series with R_T in an RC extraction of lna_bias (`python -m nargen.checks.trim_wiring NETLIST`, with `--taps` for each joint of the string) |
| cells/, models/ | generated schematic netlists and inductor model, committed |
| views/ | hand-over views: S-parameters of lna_top at tt, 27 C as Touchstone |
| benches/ | ngspice decks of the specification's benches; those of lna_top, with the trim calibration, are written by `python -m nargen.benches` (`make benches`) |
| signoff/ | lna.toml, the locked lna.limits.toml, pending |
| tests/ | pytest suites, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table, datasheets and studies |

GDS, extraction output and waveforms are built under build/ and never committed.
