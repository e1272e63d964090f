# TUMBL

TUMBL compiles matched SKY130 layout from tiled unit cells. One TOML description of a cell gives its SPICE netlist, its GDS and its LEF abstract, through the Rust compiler `tumbl`. Its first product is the analog half of a 15-level third-order delta-sigma audio DAC: a fully differential DCT-SRC stage (`dac_stage`) at 2.8224 MHz with 14 MiM units per side driven by DWA, a folded-cascode OTA with switched-capacitor CMFB and a 4-bit bias trim.

Twenty-nine primitive cells are built and pass the DRC, LVS, PEX and LEF checks of the sign-off: the MiM unit array `dac_caparray`, the series resistors and VCMI divider `dac_series_res`, the VCMI decoupling `dac_vcmi_decap`, the OTA's trim mirror `ota_trim_mirror`, the OTA's devices (`ota_input_pair`, `ota_sink_pair`, `ota_cmfb_pair`, the cascodes, sources, bias diodes and legs, switches and CMFB capacitors), the DAC unit's switches (`dac_vrefp_switch`, `dac_vrefn_switch` and the low-threshold transmission gate `dac_out_gate`), the top-plate switches `dac_top_switch` and the driver devices, each an ABBA pair, a single device, a transmission gate or a MiM array inside its guard rings. The OTA itself, `ota`, and the DAC core, `dac_core` (the array, resistors, switches and drivers), are built as schematics of those cells (composite descriptions without a tile plan). The OTA's gain, UGF and trim rows, the loop's phase margin and the CMFB's kick row are met on the schematic at every corner and temperature, and the OUT gate's on-resistance on its extracted layout. The UGF and trim rows are not met with the primitive cells' extracted netlists in place of their schematics, and the CMFB's step excursion is not met on the schematic. The sign-off as a whole is open. The layouts of the OTA and the DAC core and the stage itself are not built yet. [signoff/pending](signoff/pending) lists every row, cell and fault that is not built or not met yet, with its reason. [DEVELOPERS.md](DEVELOPERS.md) describes how cells, checks and planted faults are added.

## Set-up

    make        # builds the compiler and every cell's views, then runs the sign-off
    make test   # cargo and Python tests, the own checks and one full sign-off run (what CI runs)

Other targets:

| target | does |
|---|---|
| `make views` | writes `build/netlist`, `build/gds` and `build/lef` for every description in `cells/`, and the netlist alone of a composite without a tile plan |
| `make update-views` | copies the built netlists and LEF into `netlist/` and `lef/`, which are committed |
| `make check-geometry` | the geometry checks of every written GDS: centroids and dummies of the MiM array and of each pair, leg counts, leg centroids and row dummies of the trim mirror, dummies, widths and resistors of the resistor array, and guard-ring closure |
| `make check-magic` | a plain Magic read and flat extraction of each GDS, with every device compared with the schematic |
| `make check-openroad` | OpenROAD's macro placer on each LEF with the kit's technology LEF, which fails on pins off the track grid |
| `make check-python` | the tests of the Python scripts |
| `make bench-compile` | median of 5 whole-process runs of `tumbl build cells/dac_caparray.toml` |
| `make sink-vdsat` | the fold sink's BSIM vdsat beside 2 Id / gm at 135.6 uA, ss, 125 C, on the schematic |
| `make mirror-op` | the trim mirror's unit, cascode and switch at code 15 on the schematic, at every corner and temperature |
| `make ota-op CODE=5` | one finger of each OTA signal-path device (current, gm, gds, VDS and vdsat) and the `ota_ac` load at a trim code, on the schematic, at every corner and temperature |
| `make switch-op` | each switch cell's on-resistance at its own voltage, the leakage of dummies from a supply to a terminal and one OUT gate finger's conductance at 0.9 V, on the schematic, at every corner and temperature |
| `make loop-load CODE=4` | the OTA's output capacitance in each phase, dac_core's load at OUTP with VG held and the MiM loads, at tt and 27 C, for the hand check of the loop's crossover |
| `make cm-loop CODE=4` | the CM loop of the OTA with dac_core in static PHI1 at tt and 27 C: the CMFB device's gm, the sense capacitor, the share of an output CM step at CMC and the loads, for the hand check of the time constant that `cmfb_step` fits |
| `make cm-long` | `ota_cm` over 60 cycles at tt and 27 C, with the extrapolation of its first 4 cycles beside the settled CM error |
| `make cmfb-phase-end` | `cmfb_step` at tt and 27 C, which fails when the output CM where the phases end is over 20 mV; the own check that catches the planted fault `cmfb_sense_open` |
| `make lock` | copies the locked specification from the shared folder |

## Tools

| tool | used for |
|---|---|
| `signoff` (the machine's sign-off command) | DRC, LVS, PEX, LEF, specification rows, rebuilt views and planted faults, configured in `signoff/dac.toml` |
| Rust (cargo), with gds21 and lef21 from crates.io | the compiler `tumbl` |
| Magic, Netgen, KLayout, ngspice | called by `signoff`; Magic also by `make check-magic` |
| OpenROAD | `make check-openroad` |
| the sky130A PDK under `$PDK_ROOT` | devices, rules, models and the technology LEF |
| Python 3 (standard library) | measurement and check scripts |


## Sign-off

`signoff run signoff/dac.toml` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in the pending list. `.ci/run` prints the CPU minutes of the whole run, which CI allows up to 100.

Every simulation of the sign-off runs on ngspice's KLU solver (`[spice] options = "klu"`). KLU makes no `.noise` analysis, so `ota_noise` switches to the sparse solver before its analysis and voids its run when no noise plot is made (`benches/noise_plot_guard.inc`). Two full sign-off runs of commit a35e408, one as committed and one with the KLU option and `ota_noise`'s switch to the sparse solver added, were made at the same time on one 8-core machine:

| run | CPU minutes (user plus system) | wall minutes | spec check | faults check |
|---|---|---|---|---|
| default solver | 60.9 | 16.4 | 601 s | 381 s |
| KLU | 25.7 | 9.4 | 292 s | 269 s |

Both ended SIGNOFF OPEN with the same checks passing and 9 of 9 faults caught. Of the 250 values in `spec/values.csv` and the 73 figures of `report.json`, 211 values and 71 figures are identical. The others are the trim mirror's step DNL (`trim_step_dnl` at 8 of 9 corner points and `trim_step_dnl_mismatch` in 30 of 40 samples), which move in the sixth significant digit, and the 3-sigma input offset of `pair_offset`, which moves in the seventh. The largest relative difference is 1.5e-5 (`trim_step_dnl` at tt and 125 C, 0.0200662 against 0.0200659). The DNL is a difference of nearly equal step currents, so the solvers' different Newton residuals show in its last printed digit. The datasheet table (`spec/table.md`, five significant digits) is the same for both runs. A second run with the default solver gave every value of the CI run of a35e408 exactly. The check decks of `make sink-vdsat`, `make mirror-op` and `make ota-op` run outside the sign-off, on ngspice's default solver. On a clean clone of commit b427a4a, `.ci/run` took 26.9 CPU minutes in all (60.8 for a35e408), and its sign-off gave every value of the KLU run above exactly. With the switch cells, `dac_core` and the `ota_loop`, `driver_edge` and `out_gate` testbenches, `.ci/run` on a clean clone of 03aa351 took 45.2 CPU minutes (39.4 for cf80dec), of which the nine `ota_loop` runs take about 6.3 (the dac_core note, section Run time). Its sign-off gave every value of the run of 4a903e0 again except the 18 of `driver_edge` and `driver_nonoverlap`, which the shorted driver dummies moved (the slowest edge at ss and 125 C from 0.347 to 0.235 ns), and the trim mirror's step DNL, which moved in the sixth digit as above. The CM testbenches `ota_cm` (49 runs of 4 clock cycles) and `cmfb_step` (9 runs, 9 more for the planted fault `cmfb_sense_open_both` and two for `make cmfb-phase-end` under `cmfb_sense_open`) took the `.ci/run` of a clean clone from 36.4 CPU minutes (d906414) to 89.0 (f1537b9, 331 tests passed, 11 of 11 faults caught). A cycle of these decks costs about 6.8 CPU seconds, which leaves no room in the 100 minutes for the stage's testbenches yet (the design review, item L7).

## Layout

| path | holds |
|---|---|
| `src/` | the compiler |
| `cells/` | descriptions, one cell per file |
| `netlist/`, `lef/` | generated views, committed and compared with fresh ones by the sign-off |
| `benches/` | ngspice testbenches, the shared trim search `trim_search.inc` and trim replica `trim_replica.inc`, the generated DWA pattern `dwa_code5.inc`, and `checks/` decks that make targets run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | Python and Tcl scripts of the own checks |
| `tests/cases/`, `tests/faults/`, `tests/python/` | test inputs written here, planted fault patches, tests of the scripts |
| `doc/` | cell notes and the design review table |
