# opcorner

opcorner characterises sky130_fd_sc_hd cells with ngspice at operating corners for which the PDK ships no Liberty. It drives libngspice through its shared API, fits the logical-effort model of "Lecture 12: Logical Effort" to what it measures, and writes one Liberty file per corner that OpenSTA and Yosys read. Every timing and capacitance figure comes from the project's own ngspice runs. The PDK's shipped Liberty files are read for their headers only.

## Quick start

On a fresh machine with the PDK in `$PDK_ROOT`, build the tool and characterise the configured corners:

```sh
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build build/cmake -j && build/cmake/opcorner run
```

The Liberty files are written to `build/lib/` and the logical-effort models to `build/model/`. `build/cmake/opcorner chains` then times the chains of the chain job with OpenSTA against ngspice, `build/cmake/opcorner rings` holds the predicted ring periods to the ring job, `build/cmake/opcorner map` maps the small design in `synth/` onto each library and proves it equal to the RTL, and `build/cmake/opcorner path paths/inv2_fo4.toml --corner tt_025C_1v80` times a path of cells stage by stage. The test command, which installs the packages, builds, runs the unit tests, characterises from an empty cache and signs off, is:

```sh
bash .ci/run
```

A netlist whose side inputs are tied to `1'b0` or `1'b1` in the netlist is timed in OpenSTA with its own side states' tables only after `source sta/false_when.tcl` and `disable_false_when`, called after `link_design`. Without them OpenSTA 3.1.0 takes the slews of the conditional groups that the ties turn off (see "Model" in the user guide). Side inputs held with `set_case_analysis` are not covered, because OpenSTA 3.1.0 then also takes the output slews of the held pins' arcs, and a chain tied that way fails the 10% bound.

## Tools and packages

| what | where it comes from |
|---|---|
| ngspice 45 with libngspice (`sharedspice.h`) | installed on the machine |
| OpenSTA (`sta`), Yosys | installed on the machine |
| `signoff` | installed on the machine; the project's sign-off |
| Eigen 3 | Debian `libeigen3-dev` |
| GoogleTest | Debian `libgtest-dev` |
| TOML | Debian `libtomlplusplus-dev` (toml++) |
| JSON | Debian `nlohmann-json3-dev` |
| command line | Debian `libcli11-dev` (CLI11) |
| SHA-256 | Debian `libssl-dev` (OpenSSL's EVP interface) |
| plots | Debian `python3-matplotlib` |
| compiler cache for CI and the fault builds | Debian `ccache` |

`signoff` is a tool that the project needs. `signoff run signoff/opcorner.toml` reads every written library, compares its tables with fresh ngspice runs and with the kit's shipped tables, and runs the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists every cell, corner and part of the specification that is not built yet.

## Commands

| command | does |
|---|---|
| `opcorner corners` | lists the kit's shipped corners and the configured ones, each marked shipped or new |
| `opcorner characterise --corner C` | runs the reference, pins, capacitor, fanout, chain and ring jobs of a corner, one worker process per job, and prints the cost of each |
| `opcorner fit --corner C` | fits every arc and the logical-effort model of every input, and writes `build/model/C.json` |
| `opcorner validate --corner C` | compares the models and the written tables with runs the fit never saw |
| `opcorner liberty --corner C` | writes `build/lib/opcorner_sky130_fd_sc_hd__C.lib`, leaving out cells that miss |
| `opcorner run [-j N] [--no-pending]` | all of the above for every configured corner; `-j` defaults to the cores the process may run on. `--no-pending` still prints every miss and leaves its arcs out, but does not compare the misses with `signoff/pending` (the netlist fault's build uses it) |
| `opcorner steps --corner C [--corner C2 ...] --cell X [--cell X2 ...]` | reruns the cells at a fine maximum step of 3 ps at each corner and compares s_ref, every pin capacitance, delay and slew, and the driver waveform with the runs at the configured step; `opcorner --max-step-ps N --edge-spacing-ps S steps ...` tries other settings |
| `opcorner shape --corner C` | prints the driver waveform that the corner's reference job measured, its moves against the configured one, and the configured one in signoff's form |
| `opcorner drivers --corner C --cell X --pin P [--pin P2 ...]` | measures the pins' capacitance with each study driver and the pin's own 20-80% time; outside CI |
| `opcorner study [--corner C ...]` | runs the study points of every cell and the study efforts of every fanout pin, and chooses the simplest table basis and the simplest bend of the logical-effort model that meet 5% or 2 ps on them; outside CI |
| `opcorner path FILE [--corner C [--input-slew-ps S]]` | applies the lecture's method of logical effort to a path file of lecture gates or cells (see `paths/`) in units of tau, and with `--corner` also gives each stage's delay and slew in ps for a rising and a falling input from that corner's model file |
| `opcorner ring --corner C --cell X --stages N` | predicts the period of an odd ring of N stages of one cell from that corner's model file, each stage entered at the configured ring pin and driving one copy of itself (h = 1). It prints both edges at the fixed point of the output slews in ps and in units of tau beside g + p, and the period N (d_rise + d_fall) in ps and in tau. A pin of several side states, a left-out model and a cell that does not invert are refused |
| `opcorner rings [--corner C ...]` | holds the period that `opcorner ring` predicts for every ring of the ring job to the simulated one within 10%, and writes `build/rings/C.json`; every configured corner by default |
| `opcorner chains [--corner C ...]` | times the chain job's chains with OpenSTA and the written library (`sta/chain.tcl`), holds each chain to ngspice within 10% and each stage's delay and input slew to the written tables of the tied states within 0.1 ps, and writes `build/chains/C/`; every configured corner by default |
| `opcorner map [--corner C ...]` | maps `synth/design.v` onto each written library with Yosys, checks that every cell used is a cell of that library, proves the mapped netlist equal to the RTL, and writes `build/map/C/` (netlist, logs and `report.json`); every configured corner by default |
| `scripts/plot_reference.py` | draws signoff's comparison with the kit's tables as histograms per arc class |
| `scripts/compare_runs.py BEFORE AFTER --corner C` | tables the worst unseen error per written table kind and every pin capacitance of two build folders |
| `scripts/le_table.py --corner C [--corner C2 ...]` | prints the logical-effort tables of the model and validation files, corners side by side |
| `scripts/side_spread.py --corner C [--corner C2 ...]` | tables the delay spread between the fastest and slowest side state of every pin at s_ref and h = 4 |
| `scripts/chain_tables.py --corner C [--corner C2 ...]` | prints the user guide's chain tables from `build/chains/C/report.json` and `opcorner path` at each chain's input slews |
| `scripts/compare_libraries.py BEFORE.lib AFTER.lib [...]` | tables the largest change of any table entry, pin capacitance and grid index between two libraries of the same corner |

Corners, cells, grids and simulator settings are in `config/opcorner.toml`. The "opcorner user guide" and "Job costs and CI time", which gives the cost of every job and of CI, are in `doc/`.
