# urbane

urbane is a Python 3.11 library of SKY130 layout primitives drawn with klayout.db, and the column readout amplifier of a pipelined-row image sensor built from them. The amplifier is a switched-capacitor PGA with two input capacitors that take turns, so that one holds the reset level of the next row while the other transfers the current row. A 16-word by 8-bit via-programmed ROM beside it holds the default gain codes.

Each primitive is one function in `urbane.prims` that returns a cell with its layout, its SPICE subcircuit and its pin list. The command line writes the same three views of one cell under `build/`.

| Primitive | Command | Pins |
|---|---|---|
| mosfet | `python -m urbane prim mosfet --dev nfet_g5v0d10v5 --w 2 --l 0.5 --fingers 2` | D G S B |
| mirror | `python -m urbane prim mirror --dev nfet_g5v0d10v5 --ratio 1:4 --dummies 1` | IN OUT S B |
| diff_pair | `python -m urbane prim pair` | D1 D2 G1 G2 S B |
| switch | `python -m urbane prim switch` | D G S B |
| capcc | `python -m urbane prim capcc --unit 40f --groups a:16,b:16,f:1` | TOP, one per group, DUM |
| ring | `python -m urbane prim ring --kind ptap --around build/pair.gds` | the inner cell's pins |
| abut | `python -m urbane prim abut --around build/pga_array.gds` | L_ and R_ before each of the cell's pins, the shared DUM once |

The devices are nfet_g5v0d10v5, pfet_g5v0d10v5 and nfet_03v3_nvt, and the capacitor unit is cap_mim_m3_1. Bad input (an unknown device, a ratio that is not two positive whole numbers, a size under the device's minimum, zero fingers, a unit capacitor under the capm minimum width, a group of zero units, a repeated group name, a missing, empty or unreadable `--around` file) is refused with a message and a non-zero exit, and no file is written.

The column's capacitor array is the same primitive in its column layout, `python -m urbane prim capcc --unit 40f --layout column --unit-file xschem/pga_sizes.spice --name pga_array --groups a1:1,b1:1,a1p:1,b1p:1,a2:2,b2:2,a4:4,b4:4,a8:8,b8:8,f:1`, which `make prims` draws with the others: paired groups in two mirrored columns with shielded lanes to the pixel edge and Cf on the axis (`doc/capcc.rst`, Column array). The unit's width and length are the `w_cap` and `l_cap` of the column schematic's parameter file. It refuses a missing file, one without those parameters or with a value that is not a number, a length that is not the one the capacitance gives at that width, a unit width or a border strip under the capm minimum and a width at which no length gives the capacitance. `make prims` also draws `pga_array_pair`, two arrays abutted at their 20.10 um pitch with DUM shared, so that DRC sees the joint between columns.

`make check-rings` checks that every diff_pair cell in the ringed layouts sits inside a closed tap ring of its well's kind. `make check-sides`, which `make test` runs after the sign-off, checks that the extracted `pga_array` couples no net of side a to one of side b and that each side's couplings mirror the other's.

The column's OTA is an xschem schematic, `xschem/ota.sch`, whose device sizes come from gm/ID tables of the kit's models. `make gmid` sweeps the tables into `build/gmid/`, `python -m urbane.sizing.ota` writes the sizes into `xschem/ota_sizes.spice`, and `make netlist` writes `build/netlist/ota.spice` with every size as a number. `doc/ota.rst` is its datasheet.

The column amplifier is the schematic `xschem/pga.sch`, built from the OTA, the kit's MIM capacitors and native switches. `python -m urbane.sizing.switches` sizes its switches into `xschem/pga_sizes.spice`, and `make netlist` writes `build/pga.spice`. `python -m urbane.control ROWS.toml -o OUT` turns a list of rows (gain code, reset level, signal level) into the PWL sources of its control lines and PIX, following the operation table and the gain-code rules, and `make control` writes those of the gain, settle, supply, mismatch, range, pixel and noise benches under `build/control/`. The pixel bench drives the column bus through `benches/pixel_standin.spice`, a source follower that stands in for a pixel. `make mc RUNS=500` runs the mismatch bench at tt over RUNS Monte Carlo samples and writes the mean, sigma and 3 sigma at each gain, with a histogram of each, under `build/mc/` (`JOBS=N` runs N samples at a time, 2 by default). It is not part of `make test`. `doc/pga.rst` is its datasheet.

The column's study with its drawn array, `python -m urbane.study.with_array`, writes under `build/with_array/` a copy of the column's netlist whose Cin_a, Cin_b and Cf are the extracted `pga_array` of `signoff run signoff/prims.toml`, with 3 fF of wiring on each group net and 5 fF on SUM, and a copy of the pga configuration that simulates it (`signoff sim build/with_array/pga.toml BENCH --schematic`). Its `float_settle` bench holds S2 off and prints how far OUT moves after the R reading at each code, and `python -m urbane.study.init_margin --netlist NETLIST` prints the OTA's phase margin inside the column with INIT closed and S/H open. `doc/pga.rst` (Drawn array on the summing node) gives the results.

`python -m urbane.noise` computes the read noise after CDS by section 5 of the pipeline row paper ("A pipeline row operation method of CMOS image sensors"), with the paper's own equations, their correction and the exact network, and `python -m urbane.noise check` holds the exact network against ngspice `.noise`. `python -m urbane.noise design` runs it with the OTA's and the switch's simulated noise. The column's transient noise benches, `noise` (trrandom sources, the gating row) and `noise_trnoise` (a stretch row), run the column at x8 through the pixel stand-in with noise sources at the stand-in's gate, at PIX and at VREF; `make noise-sources` sizes them at each corner from ngspice runs, `make noise-agreement` compares the two benches of the last pga run, and `make noise-seeds SEEDS=8 JOBS=N` runs both over seeds 1 to 8 for the datasheet, and `make noise-breakdown SEEDS=8 JOBS=N` runs the gating bench with each source alone (neither is part of `make test`). `python -m urbane.noise.sampled` gives the hand figure of the OTA's noise at the column's three sampling instants, and `python -m urbane.study.extra_sum` writes a copy of the column and its configuration with more capacitance on the summing node, as the layout is expected to add. `python -m urbane taus` recomputes the paper's Table I of control-line time constants. `doc/noise.rst` and `doc/taus.rst` give the results.

## Quick start

On a fresh machine with the tools below, from the project's root, this draws the library's cells and the mirror example:

    python3 -m pip install -e . && make prims && python3 -m urbane prim mirror --dev nfet_g5v0d10v5 --ratio 1:4 --dummies 1

This builds every cell, the gm/ID tables, the netlists and the benches' control sources, runs the unit tests, the ring check, the noise study with its ngspice check and the time constants, and runs the sign-off on each configuration:

    python3 -m pip install -e '.[test]' && make test

## Required tools

The SKY130A kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and xschem, and `signoff`, the project's sign-off command. `signoff run signoff/NAME.toml` judges one configuration: DRC in the kit's KLayout deck and in Magic's full rules, LVS with Magic and Netgen, extraction, and every specification row at every corner on the extracted netlists. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `urbane/` | the package: `tech` (layers, rules, devices), `prims`, `sizing`, `netlist`, `control`, `measure`, `noise`, `taus`, `checks`, `study`, `cli` |
| `xschem/` | schematics, symbols and the generated sizes |
| `benches/` | ngspice decks that signoff runs, and the row files of the column's benches |
| `signoff/` | configurations, copies of the locked limits files, the open list |
| `tests/` | unit tests, `cases/` written here, `faults/` planted bugs |
| `doc/` | datasheets, the design review table, CI timing |
