# Developers

## Cells

A cell is one description in `cells/NAME.toml` that names its primitive. `tumbl build` reads it, builds the cell library, the circuit and the abstract in memory, and writes the three views only when all of them are made. A description with a missing or unknown key, an unknown primitive, a size off the 5 nm grid or under a rule, or a pattern that the router cannot draw stops with the file and the key in the message, and writes nothing. A missing key is reported with the table that lacks it.

Every primitive names its `ground` net (the MiM array, which has no tap, takes its dummy net), and the LEF marks that pin USE GROUND. Every p+ substrate tap and every bulk that reaches the p-substrate must be on it: the substrate ring of a pair and its bulk when it is an nfet row, the resistor array's `substrate`, and the trim mirror's ring and sources. The ground may be no device's drain or gate, nor a pfet's source or n-well, and an n-well ring may sit on any other net. A device whose drain is its source is refused. A composite names its `ground` among its ports, and every instance's ground port must go to it.

Sizes and counts are bounded in `desc::bounds` before anything is drawn, and a description past a bound is refused with its key:

| quantity | bound |
|---|---|
| finger width and gate length | 100 um |
| fingers of one device of a pair | 200 |
| fingers of each group of a transmission gate | 200 |
| places of the trim mirror's rows | 400 |
| res_xhigh_po body length | 500 um |
| segments of a resistor array, and rows | 2000, and 50 |
| MiM plate and pitch | 100 um and 200 um |
| rows of a MiM pattern, and places in a row | 32 |
| capm of a MiM array with its dummy ring | 0.1 mm2 |

A composite holds at most 10,000 instances (`desc::composite`). At these bounds the largest cell stays under 50 mm on a side, well inside the range of a GDS coordinate, and neither `tumbl build` nor `tumbl check` needs more than about 200 MB.

A composite description has no `primitive` key. It lists `[[instance]]` tables, each naming a cell described in `cells/` and a `nets` table from that cell's ports to the composite's nets, and `ports` in their order. Without a tile plan it is the cell's schematic: `tumbl build` writes its netlist alone, one X instance line for each instance (never a multiplier), and says that the layout views come with its tile plan. It refuses an instance port left unconnected, a port that the cell lacks, a composite port that reaches no instance, an inner net on one terminal alone, and a cell that contains itself.

The netlist comes from the instances and nets of the description, and the GDS from the tiler's geometry, so LVS compares two separate paths. After a change that moves a view, run `make update-views` and commit `netlist/` and `lef/` with it. The sign-off's rebuilt check fails on a committed view that differs from a fresh one.

## The crate

The compiler is layered, and a module imports only from the layers below it. The cargo test `modules_import_only_from_lower_layers` holds this.

| layer | modules |
|---|---|
| base | `geom`, `tech` (layers, vias with their landings, rules and drawing sizes, track grids) |
| data | `desc` (one file per primitive), `layout`, `netlist` |
| output | `io` (GDS writer, GDS reader, LEF writer) |
| drawing and placement | `draw` (cut arrays, the MOS finger row, the tap ring, the MiM unit, the xhigh_po segment), `place` (pattern slots, finger orders, channel tracks, spines) |
| primitives | `prim`, one file per generator, and `prim::row_block` (one finger row with its rails and rings) that the pair and the trim mirror share |
| composites | `compose`: the schematic of a composite from its instances and nets |
| checks | `check`: the net tracer and one file per primitive check |

The checks import only `geom`, `tech`, `desc` and `io::gds_read`, so they cannot share a mistake with a generator. A rule value or drawing size is a named constant in `tech`, never a number in a generator.

Every transistor comes from the one finger row in `draw::mos`. It shares diffusion between two neighbouring fingers only where their adjoining terminals are one net and refuses any other row, so devices that meet on different nets are parted by a diffusion break with a dummy on each side. Every guard ring is the one ring in `draw::ring` around a finished core. The row block refuses fingers so wide that a diffusion would lie 15 um or more from the contacts of its innermost ring (LU.2 and LU.3). The trim mirror stacks one block for each of its rows and joins the rails of every net that appears in more than one row with a met3 spine. Its inner nets, such as the tail node of each leg, carry text labels on the label datatype and never pins, so that an extraction names them and the abstract leaves them out.

The finger row draws nfet_01v8 and pfet_01v8 and their low-threshold forms nfet_01v8_lvt and pfet_01v8_lvt. A low-threshold row is covered by one LVTN rectangle that encloses every gate of the row, the dummies included, by 0.18 um (lvtn.4b). The kit's KLayout deck applies poly.1b to every gate under LVTN, so a description refuses a low-threshold device shorter than 0.35 um. Every device of a row has the same threshold, and the rings between two rows keep a standard gate further than the 0.36 um of Magic's lvtn.3a from the LVTN of its neighbour. The transmission gate (`tgate`) places its nfet group and its pfet group between A and B in two row blocks side by side, with the source and drain rails across both and each gate rail across its own block. Its end dummies are gated by the row's bulk and have the diffusion beside them on both sides, so that no dummy joins a supply to A or B: a pfet_01v8_lvt dummy of 3 um from VDD to the output would leak 1.4 uA at ff and 125 C (`make switch-op`). An ABBA pair can do the same with `shorted_dummies = true`, and its check then fails any dummy that joins two nets. The transmission gate's check, tested in `tests/check_tgate.rs`, tells the two rows apart by implant and n-well and reports the least LVTN enclosure of a low-threshold row and the nearest LVTN to a standard one.

## Checks of our own

The geometry checks (`tumbl check`, run by `make check-geometry`) read the written GDS and never the compiler's memory. They are product code with tests in `tests/check.rs` (the MiM array), `tests/check_pair.rs` (the pairs and rings), `tests/check_tgate.rs` (the transmission gate), `tests/check_mirror.rs` (the trim mirror) and `tests/check_res.rs` (the resistor array): a case just past each limit and one just inside it, the worst case found in either order, missing, empty and garbled input, and one case compared with a hand calculation. A check that cannot run exits with 2, a check that fails with 1.

Two more checks read the views as the codec team will. `make check-magic` reads each GDS into Magic with the kit's rc file alone, extracts it flat and compares every device with the schematic (`scripts/match_devices.py`). `make check-openroad` places each LEF with OpenROAD's macro placer and fails on its warning MPL-0002, a pin off the track grid (`scripts/place_macro.py`). Their tests are in `tests/python/` and run with the standard library's unittest (`make check-python`).

## Testbenches

A testbench in `benches/` is a plain ngspice deck that the sign-off runs at every corner and temperature of its rows. OTA testbenches close both loops at DC as the plan's Verification section says, print the operating point and stop with a line beginning `Error:`, which voids the run, when it is off. The trim search `benches/trim_search.inc` is shared by every testbench that needs a code and is pulled in with `.include $ROOT/benches/trim_search.inc`. It measures the UGF at 27 C for the 16 codes of the OTA whose trim bits follow the source `vsearch` and leaves the code in the variable `trim_code`, so a testbench whose DUT is not that OTA applies the code to its DUT. A testbench that includes it lists `trim_ugf` in its `may_fail`. With the variable `trim_bisect` set it bisects the codes instead (4 or 5 sweeps from 10 to 300 MHz), which holds where the UGF rises with the code, and every failed code on its path voids the run. Every testbench but `ota_ac` searches a replica OTA on its own supply and phases, `benches/trim_replica.inc`, and applies the code to its DUT. Its tests (`tests/python/test_trim_search.py`) and those of the `ota_ac` logic (`tests/python/test_ota_ac.py`) run the decks on behavioural stand-ins in plain ngspice. `scripts/noise_share.py`, the post script of `ota_noise`, sums each instance's share of the noise. `scripts/cm_extrapolate.py`, the post script of `ota_cm`, takes the fixed point of the last three end-of-PHI2 CM values (Aitken's extrapolation), and `scripts/dwa_pattern.py` writes the D sources of a DWA code pattern (`benches/dwa_code5.inc`, whose first line gives the command). `scripts/figure_limit.py` holds one figure of a log to a largest value for the own check `make cmfb-phase-end`. Their tests are `tests/python/test_cm_extrapolate.py`, `tests/python/test_dwa_pattern.py` and `tests/python/test_figure_limit.py`, and `tests/python/test_cm_benches.py` holds the clocks, kick and read instants of `ota_cm` and `cmfb_step`.

Two more includes serve the loop and the switches. `benches/loop_probe.inc` prints the operating-point guard, then takes Tian's two injections (voltage and current) at one break of a differential loop and leaves the phase margin, crossover and feedback factor in nutmeg variables, together with the state of the lowest margin probed so far. A testbench puts the four sources `vprobep`, `vproben`, `iprobep` and `iproben` at the break and names its nodes in `probe_*` variables. `benches/gate_edges.inc` reads a two-phase transient and gives the slowest 10 to 90 % edge of the listed switch gates and the break left between the phases at those gates. Their tests (`tests/python/test_loop_probe.py`, `tests/python/test_gate_edges.py`) run them on stand-ins whose figures are known: the probe against the same loop opened where no current flows and against a two-pole hand figure, the edges against linear ramps.

## Sign-off

`signoff run signoff/dac.toml` is the project's sign-off, and only its last line SIGNOFF PASS signs off. `signoff/dac.limits.toml` and the pending list are copies of the locked specification (`make lock`). The limits are never edited. The pending list holds every row, cell, check and fault not built or not met yet, each with its reason, and rows are dropped only when nothing fails under them.

A planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. It is applied to a copy of the project by the faults check and named in a `[[fault]]` entry of `signoff/dac.toml` together with the check that must catch it. When the patched file changes, the patch is made again against the new file.

## Tests

`make test` runs the cargo tests, the Python tests, the geometry, Magic and OpenROAD checks and one full sign-off run; `.ci/run` calls it and nothing else and prints the CPU time of the whole run. Test inputs written here live in `tests/cases/`, inputs taken from elsewhere in `tests/fixtures/`.
