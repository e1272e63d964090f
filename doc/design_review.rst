Design review
=============

The design review of the plan (Design review of the architecture) reports
that the plan for ``dac_stage`` was examined once, before any cell was
designed, by three reviewers who had only the requirements and the plan: one
on ordinary operation, one on limits, errors and mode changes, and one on the
budgets. It gives each finding with a concrete case worked with the kit's
models and hand calculations, and states that the plan was corrected for each
without easing any requirement. The table below carries those findings into
the project.

The MiM arrays, the ABBA pairs and single devices, the trim mirror and the
resistor array are built as laid-out primitive cells, each with its own
geometry checks (``make check-geometry``), a plain Magic read compared with
the schematic (``make check-magic``), an OpenROAD placement of its LEF
(``make check-openroad``), and DRC, LVS, PEX and LEF in the sign-off. The
OTA is built as a schematic of those cells, and its rows are held on the
schematic until its tile plan exists. A row whose part is not built yet
names that part and the testbench that will carry its test.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Identifier
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - ``ota_ac`` tied each output to its input through a plain inductor, so
       VG sat at the output CM of 0.9 V. The PMOS pair would then need a
       common source of 2.04 V at tt and 2.15 V at ss and -40 C. It carries
       1.4 uA instead of 60 uA, the UGF falls to about 2 MHz and the trim
       search ends at code 15 in every testbench.
     - serious
     - The DC path from each output to its VG contains a source of
       VCMI - VCMO (-0.70 V) in series, so VG sits at VCMI (0.20 V).
     - The operating-point guard of DR2 in ``ota_ac``, which prints VG at
       0.200 V beside outputs at 0.9 V and at 0.55 and 1.25 V in the
       schematic runs of every corner. Built.
   * - DR2
     - ``ota_loop`` and ``dac_noise`` had only capacitive feedback and left
       the differential and CM loops open at DC. The differential output
       then settles at the gain times the input offset. At a gain of 2000,
       0.4 mV of offset (about what 2 Ohm of unequal sink and source wiring
       gives) drives an output to the rail. A fixed CMC source leaves the CM
       loop open with a gain of several hundred. Phase margin and noise would
       be taken at a wrong operating point and no error would be raised.
     - serious
     - Every AC and noise testbench closes the differential loop from each
       output to its VG through 1 TOhm (``noisy=0``) in series with the
       VCMI - VCMO source, and drives CMC from an ideal CM servo through
       1 TOhm.
     - The operating-point guard in every AC and noise testbench. It prints
       OUTP, OUTN, VGP, VGN and CMC and voids the run unless the output CM is
       within 20 mV of VCMO, the differential output within 10 mV of zero and
       the VG CM within 20 mV of VCMI. Built in ``ota_ac``, ``ota_trim`` and
       ``ota_noise``, which close both loops at DC. The CM servo drives CMC
       through a 1e12 H inductor, because at ff and 125 C the switches'
       leakage into CMC outweighed a 1 TOhm feed and left the output CM at
       1.02 V. ``ota_loop`` closes both loops the same way through 1e12 H
       inductors (the switches' leakage into VG at 125 C) and prints the
       guard in each static phase. ``dac_noise`` comes with the stage.
   * - DR3
     - VREFP at 1.30 V equalled the top of the output range then stated. At
       125 C and code 15, two-device stacks reach only 1.25 to 1.28 V at the
       top and 0.54 to 0.58 V at the bottom. The gain at codes 0 and 14 fell
       about 20 dB below its value at 0.9 V, which gives a code error of
       0.055 LSB against the 0.05 LSB limit. Nothing measured it, because
       ``code_match`` ran at 27 C only and ``ota_dc_gain`` at 0.9 V only.
       Plain diode stacks could not bias the cascodes (a PMOS stack carries
       2.6 uA of its 60 uA).
     - serious
     - VREFP and VREFN are 1.25 V and 0.55 V (1.4 V differential full scale).
       M5 to M10 are sized for a VDS,sat of at most 0.2 V at 125 C and
       code 15, and the cascode gates come from a low-voltage cascode bias.
       ``dc_gain_db`` is the lowest of the gains at zero differential output
       and at the two full-scale outputs, and ``code_match`` is taken at -40,
       27 and 125 C.
     - Spec rows ``ota_dc_gain`` from ``ota_ac`` and ``code_match`` from
       ``dac_codes``, each at the three temperatures. ``ota_dc_gain`` is met
       on the schematic (66.1 dB at least, at ff and 125 C and a full-scale
       output, in the sign-off run of 8965e68) and ``make ota-op`` shows every
       VDS,sat of M0 to M10 at or under 0.182 V at ss, 125 C and code 15.
       ``code_match`` comes with the DAC stage.
   * - DR4
     - With 1 um long fold sinks at 120 uA, their in-band flicker noise is
       25.6 to 28.3 uV per side referred to the input, and ``inband_noise``
       reads 40.1 to 45.2 uV against its 40 uV limit. Wider sinks barely
       help.
     - serious
     - M3 and M4 are 4 um long (about 7 uV per side) and M9 and M10 are 2 um
       long. The CMFB part of the sinks is a separate device, sized with C_s
       so that its gate load stays below C_s / 2. The OTA budget is now 12 to
       14 uV and the total 14 to 18 uV.
     - Spec row ``inband_noise`` from ``dac_noise``, which prints each
       device's share of the noise, comes with ``dac_core``. The stretch row
       ``ota_input_noise`` of ``ota_noise`` prints the OTA's own figure
       (9.6 to 11.7 uV on the schematic in the sign-off run of 8965e68) and
       each instance's share. The CMFB devices at a quarter of the sink current
       gave 17.2 uV, so they carry an eighth.
   * - DR5
     - The replica ``ota`` of the trim search shared VDD with the DUT.
       ``dac_supply`` then read 589 uA at ss and 125 C for a stage that draws
       309 uA, and up to 671 uA with the replica left at code 15, against the
       600 uA limit.
     - serious
     - The replica has its own VDD and IBIAS sources, which no supply figure
       counts. A failed measurement is counted apart from a low one, and a
       failed measurement at the chosen code voids the run. The binding row
       ``trim_found`` catches a search that found no code.
     - ``dac_supply`` run with and without the trim replica, and the two
       currents must agree within 1 uA, comes with the DAC stage. The trim
       search counts failed codes apart from low ones and voids a run whose
       pick failed (Python tests of the search on a stand-in OTA), and the
       spec row ``trim_found`` is met on the schematic. ``ota_noise`` runs the
       search on a replica with its own supply and IBIAS.
   * - DR6
     - No check caught an open CMFB sense capacitor. The DC level of CMC
       comes from the refresh charge balance, so with one C_s removed the
       settled outputs at every code stay the same (a behavioural deck agreed
       to five digits), and ``dac_step`` sees only the first transfer. Only
       the output CM moves, by up to 231 mV during a full-scale step. With
       both C_s removed, a differential step moves nothing.
     - serious
     - An own CMFB step test with two measures. The peak output-CM excursion
       during a code 0 to 14 step must stay within 20 mV, and the output-CM
       deviation 50 ns after a 100 fC CM charge kick in PHI1 must stay within
       20 mV. The planted fault ``cmfb_sense_open`` has one patch that opens
       one capacitor and one that opens both.
     - Built on the schematic as ``cmfb_step`` (the OTA's note, section
       CMFB). ``cmfb_kick_recovery`` is met at the nine points (at most
       0.41 mV) and ``cmfb_step_excursion`` is unmet (up to 34.5 mV at ff
       and 125 C, from the switches' charge after each PHI2 edge). The CM
       where the phases end (stretch row ``cmfb_step_phase_end``, at most
       12.5 mV, and the own check ``make cmfb-phase-end`` at tt and 27 C)
       catches ``cmfb_sense_open`` at 198 to 216 mV, and
       ``cmfb_kick_recovery`` catches ``cmfb_sense_open_both`` at 68 to
       88 mV, in the faults check of the ``.ci/run`` of 7390e4e.
   * - DR7
     - ``cm_error`` is a 3-sigma figure about the mean, so it cannot see a
       systematic offset. The settled CM error contains terms that loop gain
       does not divide (the CMC offset from VBN and q / (2 C_r) for a charge
       q per cycle), and 1 fC per cycle gives 10 mV. A short transient also
       reads part of the initial condition, because the refresh corrects by a
       factor of 0.8 per cycle.
     - minor
     - Stretch row ``cm_error_nominal`` without mismatch, a transient of at
       least 30 cycles, VBN from a replica of the CMFB device and C_r sized
       for under 5 mV of injection error.
     - Built on the schematic as ``ota_cm``, 4 cycles from a computed state
       with Aitken's fixed point of the last three, 0.05 mV from a 60-cycle
       run (``make cm-long``). ``cm_error_nominal`` is -3.5 to 10.2 mV. The
       injection term is 0.05 mV against a hand bound of 3.0 mV. ``cm_error``
       misses at 3 sigma (-17.9 to 26.7 mV over 40 samples), because the
       mismatch offset of CMC from VBN (sigma 7.4 mV) is not divided by
       loop gain. Both rows are stretch rows.
   * - DR8
     - The extracted netlist gives each MiM unit only its w and l, and the
       kit's mismatch exists only when ngspice evaluates the model under the
       run's seed. A script that reads capacitances from the netlist gets
       equal weights in all 40 THD samples, so DWA on and off agree.
     - minor
     - Each sample measures every unit's capacitance in ngspice under its
       seed and feeds those weights to the behavioural loop.
     - ``dac_thd`` prints ``weight_spread_pct`` and fails when it is zero.
       The extracted ``dac_caparray`` it reads is built. The behavioural DWA
       loop and ``dac_thd`` are not built yet.
   * - DR9
     - At ss and -40 C, an OUT transmission gate of 1 um and 2 um devices has
       1.5 kOhm at 0.5 V but 63.5 kOhm at 0.9 V and 121 kOhm at 1.0 V, so R_s
       no longer dominates. R_s itself reaches 20.4 kOhm there. A minimum
       gate would need 195 ns to settle, more than T/2 (177.2 ns).
     - minor
     - The gate is sized at ss and -40 C for at most R_s / 4 between 0.55 V
       and 1.25 V, and low-threshold devices are allowed for it. ``dac_step``
       adds a 6 to 8 step.
     - Spec row ``dac_settling`` from ``dac_step`` (error at T/2 of at most
       0.1 % of full scale) with the code 0 to 14 step and the 6 to 8 step.
       Built so far: ``dac_out_gate`` of low-threshold devices (two 1.5 um
       nfet and four pfet fingers, 0.35 um), and the own row
       ``out_gate_ron`` (at most 3.75 kOhm) from ``out_gate``, which gives
       2.21 kOhm at worst (ss, -40 C, extracted) in the sign-off run of
       4a903e0. ``dac_step`` comes with the stage.
   * - DR10
     - The VSG figures for headroom came from the L = 0.5 um rows, and the
       load and feedback factor in the plan contradicted each other (1.3 pF
       of series load implies a beta of 0.886, not 0.93).
     - minor
     - Headroom is taken at L = 1 um and the real current density, which
       leaves the tail 0.33 V at ss and -40 C and code 15 once VCMI moved to
       0.20 V. C_p is stated once as about 0.6 pF, which gives a beta of 0.95
       in PHI2 and 0.93 in PHI1.
     - ``ota_loop`` prints ``crossover_mhz`` and ``beta``. At tt and 27 C beta
       is 0.944 in PHI1 and 0.960 in PHI2 (C_p 0.44 pF), and both crossovers
       come within 3 % of beta times ``ota_ac``'s UGF with the loads of
       ``make loop-load`` (the dac_core note, section Second checks). The input pair is
       1 um long, and ``make ota-op`` gives the tail 0.338 V across it at ss,
       -40 C and code 15 against a vdsat of 0.125 V.
   * - DR11
     - The settling and kT/C lines of the budget lacked the passive corners.
       At ss and -40 C, R_s = 20.2 kOhm and C_u = 295 fF give a time constant
       of 6.0 ns and 41 ns for 6.9 time constants. At ff and 125 C,
       C_u = 227.5 fF gives 9.9 uV of kT/C noise. Both budgets still close.
     - minor
     - The budget table carries both corners, and the kT/C script takes C_u
       from each corner's extracted netlist.
     - The kT/C script in ``dac_noise``, run at every corner. The PEX of
       ``dac_caparray`` that it reads is built. The script is not written
       yet.
   * - DR12
     - The sign-off run was part of both ``make`` and ``make test``, so CI
       would have run it twice.
     - minor
     - ``.ci/run`` calls ``make test`` alone, which runs the sign-off once.
     - The CI job, since ``.ci/run`` makes no other call to ``make``. Built.

Second review
-------------

A second review of the plan was filed as an issue. Its cases were found by
reading the plan and the specification, and nothing was simulated for them.

Case 1 concerns the trim. The plan takes every row at the code that the trim
search picks for that corner, temperature and sample (the plan, section
Verification). TRIM[3:0] is a static input, however, and the codec sets it
once. A die trimmed at 27 C to a UGF of 34 MHz would have about 28 MHz at
125 C, below the 30 MHz limit of ``ota_ugf``. Every row still passes, because
the testbench searches again at 125 C and picks a higher code. The case as
filed gave 26 MHz. The figure here follows from the input device's gm at a
fixed current, which falls by 17 % from 27 C to 125 C in the kit's models.

The rule first decided here took one TRIM code for every corner, temperature
and sample. Finding L1 below replaced it: the trim search runs once per die at
27 C, as production test would, and the code it picks is held at -40 and
125 C. The OTA and its trim search now hold the rows that way on the
schematic, so the pending row ``miss:trim_code_per_corner`` is gone.

Later findings
--------------

The design review of the plan (Design review of the architecture, section
Later findings) adds ten findings: L1 from the second review of the plan, L2
to L5 from one further review, whose cases were worked from the plan's rules
and the kit's Magic tech file, and L6 to L10 on the solver, the CPU budget
and the testbenches of the loop. The project carries them with their tests
below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Identifier
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - TRIM is a static input, yet every testbench searched again at its own
       temperature. A die whose lowest passing code gives 34 MHz at 27 C
       keeps that code in the codec, and its input pair's gm at the same
       current is 17 % lower at 125 C, so the part would run near 28 MHz
       against the 30 MHz limit while every row passed.
     - serious
     - The trim search runs at 27 C on each die (each process corner and
       Monte Carlo sample) with a 38 MHz target, and the rows at -40 and
       125 C are taken at that code without a new search. If the code still
       misses at 125 C, the bias is made to track gm.
     - ``ota_ac`` prints ``trim_code`` and the UGF at the run's temperature,
       and its log shows the search at 27 C. Built: the codes found at 27 C
       (4, 7 and 2 at tt, ss and ff) give 31.2 to 32.3 MHz at 125 C on the
       schematic in the sign-off run of 8965e68. The bias has not had to track
       gm.
   * - L2
     - M5 and M6 (and M7 and M8) share only their gate, so an A B B A row on
       one diffusion would join FOLDP to FOLDN or OUTP to OUTN at each A|B
       boundary.
     - serious
     - The finger row shares diffusion only between terminals of one net and
       refuses anything else. The cascodes take a diffusion break with
       dummies at each A|B boundary or are stacked with the device below.
     - Built with the finger row. The cargo tests
       ``a_row_that_joins_two_nets_is_refused`` (cascodes that share only
       their gate, refused on one diffusion and accepted with a break and a
       dummy on each side) and ``a_cascode_pair_parts_its_sources_with_breaks``
       (a pair with sources of its own through ``tumbl build``). The cascodes
       ``ota_ncasc_pair`` and ``ota_pcasc_pair`` are built with a break at
       every A|B boundary and pass DRC and LVS in the sign-off. LVS of the
       whole OTA comes with its tile plan.
   * - L3
     - Via3 over capm is the MiM top-plate contact, yet met3 lies under it as
       the bottom plate. A tracer driven by a plain via table joins each
       bottom plate to its strap, so the centroid check can no longer form
       groups.
     - serious
     - The via table in ``tech`` carries a landing: via3 over capm joins
       capm to met4 and never met3. Elsewhere via3 joins met3 to met4.
     - Built. The cargo tests ``via3_over_capm_joins_capm_and_met4_but_never_met3``
       (the tracer) and ``swapped_dac_units_fail_the_pair_centroid`` (a check
       case that swaps P0 with P1 and must fail the pair centroid), and the
       planted faults ``centroid_pair_swapped`` and ``dwa_indices_swapped``,
       still caught after the move.
   * - L4
     - One continuous diffusion joins every source and drain strip of a
       common-source row, so VSS, FOLDP and FOLDN become one net and an
       A B A B order would pass or every run would fail.
     - serious
     - ``tech`` names diff under poly as a channel that carries no net, so a
       source or drain is diff outside poly and the gate is the poly.
     - Built. The tracer's cargo test
       ``diff_under_poly_splits_source_from_drain``, the check test
       ``swapped_drain_straps_fail`` (the rail vias of one drain strap of
       each device exchanged in the written input pair and sink pair, both
       refused), and the planted fault ``abba_order_broken`` (A B A B, caught
       by ``make check-geometry``).
   * - L5
     - In ``ota_loop`` and ``ota_cm`` the OTA is closed around ``dac_core``
       or the PHI2 loop, so the open-loop measurement of the trim search
       does not exist there, and with ideal load capacitors ``ota_ac`` would
       leave 30.3 MHz at ss and 125 C.
     - serious
     - The search runs on the DUT only in ``ota_ac`` and on a replica
       elsewhere. The ``ota_ac`` load is made of kit MiM capacitors, so the
       cap corner moves it.
     - ``ota_loop`` and ``ota_cm`` print the replica's code, which must equal
       that of ``ota_ac`` at the same corner. Built in ``ota_loop``: its
       replica finds 4, 7 and 2 at tt, ss and ff, as ``ota_ac`` does (stretch
       rows ``loop_trim_code`` and ``ota_trim_code``, sign-off run of
       4a903e0), and ``tests/python/test_ota_loop.py`` holds the replica's
       search to ``ota_ac``'s phase. ``ota_noise`` also finds those codes,
       and so do the bisecting replicas of ``ota_cm`` and ``cmfb_step``
       (stretch rows ``ota_cm_trim_code`` and ``cmfb_step_trim_code``, the
       ``.ci/run`` of 7390e4e). No check compares the codes; the stretch rows
       print them side by side.
   * - L6
     - ngspice's KLU solver refuses ``.noise``. It prints an error, makes no
       noise plot and exits with code 0, so the noise rows would get no
       figure.
     - serious
     - Every noise testbench switches to ``option sparse`` in its control
       script and marks the current plot in ``plot_before_noise`` before the
       analysis, and includes ``benches/noise_plot_guard.inc`` right after
       it, which prints a line beginning ``Error:`` (voiding the run) when
       the current plot has not changed or the mark is missing.
     - Built with KLU in the configuration's ``[spice] options``.
       ``tests/python/test_noise_guard.py`` runs an RC deck under KLU without
       the switch (the guard fires and no figure is printed), with it (the
       figure of the sparse solver to five decimals, and kT/C in the band
       within 1 %), two analyses in one run and a missing mark, and checks
       that ``ota_noise`` switches and guards. ``ota_noise`` gives the same
       9.59 to 11.65 uVrms under KLU as without it (README, section
       Sign-off). With its ``option sparse`` line removed, ``signoff sim
       signoff/dac.toml ota_noise --corner tt --schematic`` gave no value in
       any of its 3 runs. ``dac_noise`` is not built yet.
   * - L7
     - At 2.3 s a clock cycle the transient testbenches would take about 90
       of the 100 CPU minutes before the replica searches and the stage's
       DRC, LVS and PEX.
     - serious
     - KLU for every simulation, and a budget in clock cycles for each
       transient testbench, each from a computed ``.ic``, with ``ota_cm``
       reading its CM error by Aitken's extrapolation.
     - Partly built. KLU cuts the sign-off as it stands (README, section
       Sign-off). ``ota_cm`` runs 4 cycles and ``cmfb_step`` 5.4, each at
       about 6.8 CPU s a cycle rather than 2.3, and every replica bisects its
       code. The ``.ci/run`` of f1537b9 took 89.0 CPU minutes, so the stage's
       testbenches do not fit until a cycle costs less.
   * - L8
     - The -40 C stand-in for the resistor temperature coefficients replaced
       R_s alone and left the VCMI divider at its 27 C value.
     - minor
     - The stand-in replaces every res_xhigh_po segment with its hand value.
     - Open. The pending row ``miss:xhigh_po_tempco`` lists it.
   * - L9
     - With a CM time constant near 7 ns, the kick recovery at 50 ns leaves
       about 0.05 mV, too little for a hand check to tell a factor of 2.
     - minor
     - The deviation at 5, 10 and 15 ns gives a fitted time constant, which
       is compared with the hand figure.
     - Built. ``cmfb_step`` fits 8.07 ns at tt and 27 C against 9.96 ns from
       ``make cm-loop`` (C_held, k, C_s and gm_c) and 9.04 ns from the free
       loop's admittance (the OTA's note, section CMFB).
   * - L10
     - An operating-point guard that held the differential output within
       10 mV of zero voided every testbench at a full-scale code.
     - serious
     - The guard holds the differential output within 10 mV of the value
       that the testbench holds it at, (2k/14 - 1) x 0.7 V for code k.
     - Built in ``ota_ac`` at its 0 and +/-0.7 V points
       (``tests/python/test_ota_ac.py``), and in ``benches/loop_probe.inc``,
       which ``ota_loop`` holds at the zero of code 7
       (``tests/python/test_loop_probe.py`` puts each term just past and
       just inside its bound). ``cmfb_step`` holds -0.7 V at code 0 and
       ``ota_cm`` -0.2 V at code 5 (``tests/python/test_cm_benches.py``).
       ``dac_step`` is not built yet.

Review of dac_caparray
----------------------

The first built cell, the MiM array with its compiler, checks, sign-off
configuration and documents, went through one fresh review that had only the
two issue texts, the specification and the change. The review built the
views, ran the cargo tests, the geometry check, DRC, LVS and LEF and the
capacitance testbench, and probed the geometry check with three altered
layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Identifier
     - Finding
     - Severity
     - State
   * - A1
     - Seven of the 35 LEF pins could not be reached: the spines stopped 1 um
       short of the outline, the VSS pin lay inside the ring and met5 was
       blocked everywhere. lef21 also wrote ``MACRO name ;``, which LEF
       readers refuse.
     - must fix
     - Fixed. Spines run edge to edge, VSS reaches two corners, blockages
       leave every pin open and the MACRO line is mended. The cargo test
       ``every_pin_reaches_the_outline_unblocked`` reads the LEF back.
   * - A2
     - The two sides coupled through the straps and plates of neighbouring
       rows (TN to VGP 16.1 fF, TP to VGN 12.1 fF, VGP to VGN 12.2 fF), and
       DAC units right of centre left on the other side's edge.
     - should fix
     - Fixed. Each side's bottom plates leave on its own edge, and met4 and
       met5 shields on VSS run between rows of different sides. The row
       ``side_cross_coupling`` reads 3e-8 fF. The N rows are still shifted
       copies of the P rows rather than rotated ones.
   * - A3
     - The testbench drove both sides together, so the other side's coupling
       entered each figure, and the spread over the 14 units was not shown.
     - should fix
     - Fixed. One side is driven at a time, and the row ``unit_spread``
       gives the systematic spread (0.046 % at tt).
   * - A4
     - The geometry check passed two DWA indices that trade places, an
       undersized dummy and a dummy inside the array.
     - should fix
     - Fixed. Every inner position is compared with the pattern, which the
       check reads apart from the tiler, and every plate with the described
       size, each with a test. The planted fault ``dwa_indices_swapped``
       shows the comparison on the real array. The DWA spread is printed
       without a limit, because no requirement gives one.
   * - A5
     - The tests did not cover the pair limit alone, the worst pair in both
       orders, exit code 1, an empty ring position or a dummy with one plate
       off VSS.
     - should fix
     - Fixed, each with a test.
   * - A6
     - The trim rule of the second review's case 1 was left open.
     - should fix
     - Decided, as the second review section states.
   * - A7
     - Reasons of locked pending rows were reworded.
     - note
     - Every kept row now begins with its locked reason.
   * - A8
     - The documents stated the capacitor model without naming it, the built
       array area was missing and the README called the compiler proved.
     - note
     - Fixed.
   * - A9
     - A failed rename could leave one view replaced and others behind.
     - note
     - Fixed. Views already placed are taken back, with a test.
   * - A10
     - Module comments at the top of source files.
     - note
     - Kept as one-line labels.

Review of the layered compiler
------------------------------

The change that laid the crate out in layers and mended the array's hand-over
views went through one fresh review that had only the issue text, the plan's
Layout compiler section, its later findings and the change. The review built
both ends of the change and compared their views with ``cmp``, ran
``.ci/run`` in a clone, and probed the reader, the tracer, the layering test
and the pin grid with altered inputs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Identifier
     - Finding
     - Severity
     - State
   * - B1
     - The GDS reader dropped pin and label rectangles, which Magic reads as
       metal. A met3 pin rectangle (70/16) between the bottom plates of N0
       and its hold neighbour passed ``tumbl check`` while the plain Magic
       read found 58 of 88 units.
     - should fix
     - Fixed. Every rectangle of a conductor is read as metal, whatever its
       purpose. The cargo test ``a_pin_rectangle_that_joins_two_plates_fails``
       holds it.
   * - B2
     - The tracer took via3 over capm as the MiM contact even where the two
       lay in different cells, so ``tumbl check`` passed the layout of
       a2525b9, of which the plain Magic read found no unit.
     - should fix
     - Fixed. A landing or a channel is derived only from shapes of one
       placed cell, and ``tumbl check`` now refuses that layout. The tests
       ``via3_from_another_cell_is_a_plain_via_over_a_floating_capm`` and
       ``a_contact_in_a_cell_apart_from_its_capm_fails`` hold it, and the
       planted fault ``unit_contact_in_own_cell``, caught by
       ``make check-magic``, guards the unit cell.
   * - B3
     - The layering test did not see grouped imports (``crate::{a, b}``),
       ``super::`` paths or two files of one module that import each other,
       and ``prim`` and ``prim::mim_array`` did.
     - should fix
     - Fixed. The test expands use trees, resolves ``self``, ``super`` and
       child paths, and refuses any module that reaches itself. ``Built``
       moved to ``prim::built``. The test
       ``the_rule_sees_grouped_relative_and_circular_imports`` holds it.
   * - B4
     - The cell note said that the largest coupling between the sides was
       0.09 fF. The netlist holds 21.1 fF between OUTP and OUTN and up to
       0.73 fF from a DAC bottom plate to the other output. The note also
       said that the "c" netlist lacks these couplings, which it holds.
     - should fix
     - Fixed in the note, with the sums from the tt netlist. The couplings
       lie on the driven bottom plates, and no view changes for them here.
   * - B5
     - Each VSS stub was centred off the met4 tracks, and only the centre of
       the two together was tested. The note counted 32 signal pins where
       the LEF has 34.
     - should fix
     - Fixed. The stubs are centred on met4 tracks, the test takes each
       shape on its own as well, and the note gives 32 on met2 and met4 and
       two on met3.
   * - B6
     - The second review's paragraph gave 26 MHz at 125 C and row L1 gives
       28 MHz for the same case.
     - note
     - Fixed. The paragraph gives 28 MHz and says how it follows.
   * - B7
     - The change carried no rows of its own review.
     - note
     - This table.

Review of the ABBA pair and the guard rings
-------------------------------------------

The change that added the MOS finger row, the tap ring, the ABBA pair, the
two pair cells, their checks and their testbenches went through one fresh
review that had only the issue text, the plan's Layout compiler and
Verification sections, its later findings and the change. The review ran
the sign-off once, the cargo tests and the Magic and OpenROAD checks,
probed the geometry checks with altered GDS files, and took nine other
descriptions through DRC, LVS and LEF on a scratch configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Identifier
     - Finding
     - Severity
     - State
   * - C1
     - A diode-connected device (gate and drain on BIAS) came out with BIAS
       shorted to VSS: each rail of a net took vias at the gate strap's
       places as well as at its own, and nothing joined a net's gate rail
       to its rail above the row. Sign-off LVS refused it, and DRC found
       via.4a, m1.6 and via.5a errors.
     - serious
     - Fixed. A rail above the row lands only on sources, drains and rings
       of its net, a gate rail only on its strap, and a gate net that also
       has a rail above the row is joined to it by a met3 jumper near the
       right edge. The cargo test
       ``a_diode_and_a_mirror_build_and_pass_their_own_check`` takes a diode
       and a mirror through ``tumbl build`` and ``tumbl check``. Both pass
       DRC, LVS and LEF on a scratch configuration (one run, not in CI).
   * - C2
     - The generator measured the latch-up reach from the inner edge of the
       tap contacts, and Magic grows it from their centre, so sink fingers
       of 24.7 um passed the generator and failed LU.2.
     - should fix
     - Fixed. The reach is taken from the contact centre. The unit test
       ``the_latchup_reach_holds_up_to_15_um`` moved with it, 24.6 um builds
       and passes DRC (one scratch run) and 24.7 um is refused.
   * - C3
     - The dummies' gate net came from the description alone, so end
       dummies on VDD passed ``tumbl check``, the Magic match and LVS.
     - should fix
     - Fixed. A description must put the dummy gate on the bulk, and the
       check judges the dummies against the net of the innermost ring. The
       cargo tests ``end_dummies_on_a_live_net_are_refused`` and
       ``an_end_without_a_dummy_fails`` hold it.
   * - C4
     - The row ``pair_gm_sink`` said 0.6 V where the testbench holds the
       sink drains at 0.25 V.
     - should fix
     - Fixed.
   * - C5
     - Both pairs put their extra drain strip and their dummy drains on
       FOLDP (input pair 15.95 against 12.76 um2, sinks 48.7 against
       41.8 um2 of extracted drain area), which lowers the non-dominant
       pole of one fold node only.
     - note
     - Fixed. M4 takes the A places of the sink pair, so the fold nodes
       carry 57.7 and 61.5 um2. The sink pair's port order is now VBN,
       FOLDN, FOLDP, VSS.
   * - C6
     - The input pair's note gave the lowest n-well voltage as an upper one.
     - note
     - Fixed.
   * - C7
     - Seven rule constants in ``tech`` were used nowhere, and the drawing
       sizes were typed-in numbers with their rules named in comments only.
     - note
     - Fixed. The unit test ``drawing_sizes_hold_the_rules`` asserts each
       drawing size against the rules that it must hold, and the n-well
       width is asserted on the smallest ring.

The review found no failing case in the finger order and dummies of both
cells, the figures of both cell notes against its own sign-off run, the
Pelgrom figure against the kit's model files, the sign and gain of the
offset servo, the factor of the gm measurements, and six further sizes
(pfet and nfet, L from 0.15 to 8 um, both gate ends, a cascode pair with
breaks and a single device) through DRC, LVS and LEF.

Review of the trim mirror and the resistor array
------------------------------------------------

The change that added the trim mirror, the res_xhigh_po array, the VCMI
divider and decap, their checks, their testbenches and the two trim-leg
faults (commit fb67378) went through one fresh review that had only the
issue text, the plan's Circuits, Layout compiler and Verification sections
and the change. The review ran the cargo, Python and geometry tests in a
scratch clone, the schematic testbenches of both cells at tt, 40 schematic
mismatch samples of the mirror and the fault ``trim_leg_dropped`` on the
schematic. It did not run DRC, LVS, PEX or the extracted corners.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Identifier
     - Finding
     - Severity
     - State
   * - M1
     - The cascodes stood in leg blocks from left to right, so they were not
       common-centroid, and the check took the centroids of the units
       alone. In the self-cascode the unit runs in triode and a 1 mV gate
       offset on a cascode moves its leg by 0.26 %.
     - serious
     - Fixed. Each leg's cascodes are split into two groups placed
       symmetrically about the cascode row centre, with the single cascode
       of the 1 leg in the middle, and every row is centred on one axis.
       The check also judges each leg's cascode centroid against the
       reference cascodes'. The cargo test
       ``the_cascodes_of_a_leg_off_the_reference_cascodes_fail`` holds it.
   * - M2
     - The mirror note called the unit's state the edge of saturation where
       it is a self-cascode with the unit in triode, and no testbench drove
       the mirror into a pfet diode, the load that the OTA gives it.
     - minor
     - Fixed. The note describes the composite device and its output
       resistance, and ``mirror_load`` drives a pfet_01v8 diode of
       4 x 10 / 1 um at code 8 (stretch rows ``trim_diode_current`` and
       ``trim_diode_vout``).
   * - M3
     - No row held the absolute current, since ``trim_step_dnl`` is taken
       against the code 0 current, so a wrong count of reference units
       scaled every code and passed.
     - minor
     - Fixed. The project's own binding row ``trim_mid_current`` holds the
       code 8 current between 28.5 and 31.5 uA, which 7 reference units
       (34.3 uA) fail.
   * - M4
     - The centroid case past the 5 nm limit was at 10 nm.
     - minor
     - Fixed. The cargo test
       ``two_of_sixteen_units_moved_by_80_nm_pass_and_by_85_nm_fail`` takes
       5.0 nm and 5.3125 nm.
   * - M5
     - The resistor check took the width of a body from the bounding box of
       its poly under the marker, so a body with a neck or a gap passed.
     - minor
     - Fixed. A body must be one rectangle of poly. The cargo test
       ``a_body_with_a_neck_is_no_segment_of_one_width`` holds it.
   * - M6
     - The series_res rows at -40 and 125 C pass on figures that the note
       says are wrong, because ngspice leaves out the temperature
       coefficients of the res_xhigh_po body.
     - minor
     - Open. The pending row ``miss:xhigh_po_tempco`` lists it, the rows are
       stretch rows, and the note gives the hand figures with the
       coefficients.
   * - M7
     - The decap was sized from the divider's Thevenin resistance alone. In
       PHI1 it shares charge with about 7 pF of top plates and recovers in
       about 1 us, longer than a clock period.
     - note
     - Open. The decap note says so, and the effect is to be judged with
       the switches and the OTA in ``dac_core``.
   * - M8
     - The patch of ``trim_leg_dropped`` said that code 3 to 4 adds no
       current, where it adds about a tenth of a step.
     - note
     - Fixed.
   * - M9
     - Several figures named no run, two sign-off claims rested on
       configurations that are not committed, and the notes named files and
       told the history of a case.
     - note
     - Fixed. The figures name the sign-off run of the commit that made
       them, the scratch runs are said to be scratch runs outside CI, and
       the file names and history are gone.

The review found no failing case in the point symmetry and end dummies of
the mirror rows, the switch drop, the schematic figures of both notes at tt,
the 40 schematic mismatch samples, the hand calculations of R_s, its head
and body terms, the temperature coefficients, the Thevenin resistance and
the 30.0 uA at code 8, the failure paths of the three testbenches, the
guard of the two MiM faults on the array width, and the refactored pair,
ring check and device matcher, whose old cells build to the same GDS,
netlists and LEF.

Review of the OTA at schematic level
------------------------------------

The change that built the OTA as a schematic of primitive cells, with the
compose layer, the trim search, ``ota_ac``, ``ota_trim`` and ``ota_noise``
and the fault ``cascode_l_cut`` (commit 9dc766d), went through one fresh
review that had only the issue text, the plan's Circuits, Budgets and
Verification sections, the plan's review and the change. The review ran the
cargo and Python tests, the three testbenches at every corner on the
schematic, ``make ota-op`` at codes 5 and 15, and the fault on the schematic.
It did not run the full sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Identifier
     - Finding
     - Severity
     - State
   * - O1
     - The trim and figures tables of the OTA's note matched no run: the
       UGFs differed by up to 0.25 MHz from a run of the commit, and no run
       was named.
     - minor
     - Fixed. Both tables are taken from one named sign-off run.
   * - O2
     - Several ranges in the note (the M3c gate, the fold node and top-source
       drain voltages) did not match ``make ota-op``, and the runs behind
       the changes from the plan were not named.
     - minor
     - Fixed. The ranges are those of ``make ota-op``, which now also prints
       the tail ratio, the fold node, the top-source drop and the margin of
       M3c, and every change names the testbench run on a variant of the
       description. Running the cascode change that way showed that 0.5 um
       cascodes meet every row with the final bias network, so the cascodes
       went back to the plan's 0.5 um.
   * - O3
     - The sink pair's description comment and its note still gave 12
       fingers, 120 uA and 155 uA.
     - minor
     - Fixed. Both give 14 fingers, 105 uA and 135.6 uA, and the note's
       table is taken from a named sign-off run.
   * - O4
     - The guard was tested only at 30 mV of output CM error, and the
       ``ota_trim`` logic had no test.
     - minor
     - Fixed. ``test_ota_ac.py`` puts each of the three guard terms just past
       and just inside its bound (21 and 19 mV, 21 and 19 mV, 11 and 9 mV),
       and ``test_ota_trim.py`` tests a rising current, a falling step in
       either half of the codes, a flat step and the guard.
   * - O5
     - The pick had no garbled-measurement case, and the compose limit of
       10,000 instances and a port listed twice had no test.
     - minor
     - Fixed. ngspice hands the script no non-finite or non-positive UGF
       (nan and inf are refused when the deck is read), so the case is a
       crossing outside the sweep, which voids the run below the pick. The
       compose tests hold 10,001 instances (refused), 10,000 (built) and a
       port listed twice.
   * - O6
     - The operating points of the search are not guarded, and the replica
       of ``ota_noise`` never printed its own.
     - note
     - Partly fixed. ``ota_noise`` prints and guards the replica at its
       chosen code. The 16 points of the search at 27 C stay unguarded.
   * - O7
     - No ``[spice] options`` sets KLU, so the switch to the sparse solver
       before ``.noise`` is not exercised.
     - note
     - Fixed. Every simulation runs on KLU through ``[spice] options``, and
       ``ota_noise`` switches to the sparse solver and guards its noise plot
       (row L6).
   * - O8
     - At ss, 125 C and code 15 the output range in saturation is narrower
       than the plan's 0.45 to 1.35 V.
     - note
     - Stated in the OTA's note with the range from ``make ota-op``.
   * - O9
     - ``make ota-op`` keeps the nominal cap corner, so its load figure is
       the tt one at every corner.
     - note
     - Stated in the note and beside the target.
   * - O10
     - The fault ``cascode_l_cut`` patches the cascode primitives, where
       their lengths live, and is caught by the gain row.
     - note
     - No change.
   * - O11
     - The review rows of DR7 and DR10 were not brought up to date.
     - note
     - Fixed, with the VBN replica's offset and the tail's headroom.
   * - O12
     - A case written after the review showed that the trim search measured
       the previous code's plot when a code's ac analysis stopped, so the
       code took the previous code's UGF.
     - minor
     - Fixed. The search destroys the old plots before each ac analysis, so
       a stopped analysis leaves no gain to measure and the code counts as
       failed. ``test_a_stalled_code_below_the_pick_voids_the_run`` holds it.
   * - O13
     - The composite's check for two instances of one name compared each
       instance with every earlier one, so 10,000 instances took about 1 s.
     - note
     - Fixed. The names go into a set.

Repairs from the review of the primitives
-----------------------------------------

A review of the five primitives tried 46 bad descriptions derived from the
committed ones and 40 random layout mutations of the transistor and
resistor cells (seed 20261222). Three descriptions built a wrong cell that
the check passed, three aborted on a failed allocation, and a resistor head
short of one contact passed every check. The rows below give each repair
with its test.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Identifier
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - ``[a] drain = "TAIL"`` in ``ota_input_pair`` built eight fingers
       shorted drain to source and dropped the FOLDP port.
     - serious
     - A device whose drain is its own or the common source is refused,
       with the key of that drain.
     - ``a_device_with_its_drain_on_its_source_is_refused``
       (``tests/cases/pair_drain_on_source.toml`` through ``tumbl build``)
       and ``either_device_with_its_drain_on_its_source_is_refused``.
   * - P2
     - The substrate ring of ``ota_input_pair`` on FOLDP tied the fold node
       to the substrate, and the LEF marked FOLDP as a ground pin.
     - serious
     - Every primitive names its ``ground`` net. The substrate ring, and the
       bulk of an nfet row, must be on it, and the LEF's ground pin is that
       net. The ground may be no device's drain or gate, nor a pfet's source
       or n-well, and a composite's every instance must take its ground from
       the composite's ``ground`` port (review row Q1).
     - ``a_substrate_ring_on_a_signal_net_is_refused``
       (``pair_ring_on_signal.toml``),
       ``every_tap_and_substrate_bulk_is_on_the_ground_net`` and
       ``an_instance_ground_on_a_signal_net_is_refused``.
   * - P3
     - ``substrate = "VCMI"`` in ``dac_series_res`` shorted the divider's
       tap to the substrate.
     - serious
     - The resistor array's ``substrate`` must be its ``ground`` net.
     - ``a_resistor_substrate_off_the_ground_net_is_refused``
       (``res_substrate_on_vcmi.toml``).
   * - P4
     - ``w_um = 1e9`` and ``fingers = 1000000000`` in ``ota_sink_pair`` and
       ``l_um = 1e9`` in ``dac_series_res`` made ``tumbl build`` abort on a
       failed allocation, and ``pitch_um = 1e9`` in ``dac_vcmi_decap`` was
       refused without its key.
     - serious
     - Every size and count is bounded in ``desc::bounds`` before anything is
       drawn, and refused past its bound with the file and the key. The MiM
       array's capm with its ring is held to 0.1 mm2 as well, because the
       geometry check's memory follows the top-plate cuts (review row Q3).
       At the bounds a build took at most 0.6 s and 195 MB and a check at
       most 1.4 s and 166 MB (a pair of 200 fingers of 14 by 100 um, a
       mirror of 399 places, 2000 resistor segments of 500 um, and 100 MiM
       units of 31 um with their ring), in one run of each under
       ``/usr/bin/time`` with the compiler of commit 808274a.
     - ``absurd_sizes_and_counts_are_refused_before_drawing`` (the four
       cases, each exiting 2 with no view written), and the tests of
       ``tests/bounds.rs``, which parse a valid description at every bound
       and refuse one just past it.
   * - P5
     - A missing key was reported at line 1, column 1 with the file's
       opening comment, and the trim mirror's ``output = "IBIAS"`` gave
       "'IBIAS' names two ports" without a key.
     - minor
     - A missing key names the table that lacks it (the top-level table, a
       header with its line, or an inline table). Two ports on one net name
       both keys.
     - ``a_missing_top_level_key_names_the_table`` and
       ``a_port_named_twice_names_both_keys``.
   * - P6
     - One of the two licons on a head of a divider segment of
       ``dac_series_res`` deleted passed every check, DRC and LVS, and moved
       that segment by about 1.5 %.
     - serious
     - The resistor check counts each head's licon cuts against the full row
       of the segment's width in the table ``XHIGH_HEAD_CONTACTS`` of
       ``tech`` (1, 1, 2, 4 and 8 across the kit's widths of 0.35 to
       5.73 um), fails a head with fewer or more, and fails a cut other than
       the kit's 0.19 by 2.0 um head contact.
     - ``a_divider_head_one_licon_short_fails``,
       ``a_head_is_held_to_its_full_row_of_licons``,
       ``a_wider_array_is_held_to_its_own_row`` and
       ``the_full_row_of_licons_grows_with_the_kit_width`` in
       ``tests/check_res.rs``, with a cut shortened to 0.4 um in the second.
       The generator computes its count from the rules, and its test
       ``heads_take_the_kit_contact_counts`` holds it to the same table.
   * - P7
     - The sign-off spent most of its CPU time in the trim mirror's R+C
       netlist on ngspice's default solver.
     - minor
     - Every simulation runs on KLU through ``[spice] options``, and the
       noise analysis switches to the sparse solver (L6).
     - The two sign-off runs in the README, section Sign-off.

Review of the repairs
---------------------

The repairs above (commit 71be7e2) went through one fresh review that had
only the issue text, the plan's Layout compiler and Budgets sections, the
plan's review rows L6 and L7 and the change. The review built the views,
ran the cargo and Python tests, the seven descriptions and about 30 further
mutations of the committed ones, builds and checks at every bound, and two
ngspice decks, and compared the README's figures with the run files. It ran
no DRC, LVS or sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Identifier
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The ground rule compared two keys of one description, so a consistent
       edit built a wrong cell: ``ground`` and the substrate ring of
       ``ota_input_pair`` on FOLDP, every VSS key of ``ota_sink_pair`` on
       FOLDN, and ``VSS = "FOLDP"`` on the input instance of ``ota``.
     - serious
     - The ground may be no device's drain or gate, nor a pfet's source or
       n-well. A composite names its ``ground`` port, and every instance's
       ground port must go to it.
     - ``every_tap_and_substrate_bulk_is_on_the_ground_net``,
       ``an_instance_ground_on_a_signal_net_is_refused`` and
       ``a_ground_that_is_no_port_is_refused``. A resistor array whose
       ``ground`` and ``substrate`` both name VCMI still builds alone, since
       it states VCMI as its ground. Any composite that holds it refuses it
       unless VCMI is that composite's ground.
   * - Q2
     - The resistor array's ``ground`` must equal its ``substrate``, so VSS is
       written twice.
     - minor
     - No change. The second key is what refuses the single slip that the
       issue names (``substrate = "VCMI"``), and it is the net that a
       composite checks (Q1).
     - ``a_resistor_substrate_off_the_ground_net_is_refused``.
   * - Q3
     - The cases "at the bound" passed on any error other than a bound
       error, and two of them were refused for other reasons. ``tumbl check``
       of a 32 by 32 MiM array of 100 um plates took 48 s and 4.2 GB.
     - minor
     - The cases at a bound must parse. The MiM array's capm with its ring
       is bounded at 0.1 mm2.
     - ``tests/bounds.rs``, and row P4.
   * - Q4
     - The noise guard compared the current plot with ``noise2``, which a
       second noise analysis in one run names ``noise4``.
     - minor
     - The guard compares the plot with the one marked before the analysis.
     - ``test_a_second_noise_analysis_passes_the_guard``.
   * - Q5
     - The licon count used the generator's formula, and a cut shortened to
       0.4 um passed.
     - note
     - The check takes the count from a table in ``tech`` and checks each
       cut's size.
     - Row P6.
   * - Q6
     - Two tests claimed more than they showed. One case of the ground test
       was refused by the older innermost-ring rule, and the KLU test's name
       said that the run was voided where it shows the Error line.
     - note
     - The ground test now puts the ground on a drain with every other key
       consistent, and the KLU test is named for the Error line. The
       sign-off's voiding is shown by the run in row L6.
     - ``every_tap_and_substrate_bulk_is_on_the_ground_net``,
       ``test_klu_without_the_switch_prints_an_error_line``.
   * - Q7
     - ``w_um = 1e300`` printed 300 digits, ``inf`` was called not positive
       rather than too large, and the count messages read badly.
     - note
     - Sizes from 1e6 are printed in exponent form, an infinite size is
       past its bound, and a count reads "N is more than the M fingers a
       device that a description may give".
     - The unit tests of ``desc::bounds``.
   * - Q8
     - The README's two runs were of a35e408 with the change's solver option
       and noise switch, not of the commit itself, and the make targets'
       check decks still run on the default solver.
     - note
     - The README says so and gives the CPU minutes of ``.ci/run`` on the
       commit.
     - README, section Sign-off.

Review of the switches, drivers and dac_core
--------------------------------------------

The change that built the switch cells with the ``tgate`` primitive and
low-threshold devices, the drivers, ``dac_core`` at schematic level, the
``out_gate``, ``driver_edge`` and ``ota_loop`` testbenches and their
includes (commits b02ef2a to d29d628) went through one fresh review that had
only the issue text, the plan's Operation, Ports, Switches, Drivers, Budgets
and Verification sections, DR2, DR5, DR9, DR10, L5, L6 and L10 and the
change. The review ran the cargo and Python tests, ``signoff sim`` of
``ota_loop`` at tt and of ``driver_edge`` and ``out_gate`` at ss, the probe
placed at the OTA inputs instead of its outputs (the same margin and
crossover to six digits), mutations of the two includes against their
tests, kit-model decks of the switches and dummies, and KLayout DRC of the
switch cells. It did not run the full sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Identifier
     - Finding
     - Severity
     - State
   * - S1
     - The switch cells and drivers take about 30,000 um2 from their LEF
       sizes (12,300 for the 28 unit switch sets and the top switches,
       17,800 for the drivers), five times the plan's 6,000 um2. Most of the
       drivers' area is guard ring around single devices. With the OTA's
       cells the parts come to about 93,000 um2 before routing, against the
       80,000 um2 of ``block_area``.
     - minor
     - Open. The dac_core note gives the areas. The drivers are to be drawn
       as rows of devices inside shared rings before the stage's tile plan
       fixes the cells. ``block_area`` stands in the pending list with the
       stage.
   * - S2
     - The VREFP switch's end dummies ran from VDD to VREFP, and the 56 of
       them put 1.85 uA into the VREFP buffer at ff and 125 C.
     - minor
     - Fixed. The ABBA pair takes ``shorted_dummies``, which puts each
       dummy's outer diffusion on its inner net, and its check then fails a
       dummy that joins two nets (``tests/check_pair.rs``). The VREFP switch
       and the pfet driver devices use it.
   * - S3
     - The PHI2 crossover agreed with beta times ``ota_ac``'s UGF only
       because the switch nodes' capacitance, about 38 fF a unit, fills the
       allowance for wiring in ``ota_ac``'s load, which the note did not
       show. The PHI2 crossover is already 30.2 MHz at tt and 125 C.
     - minor
     - Fixed. The note gives the PHI2 load term by term and the PHI2
       crossovers, and says that ``ota_ac``'s load must be revisited once
       dac_core is extracted.
   * - S4
     - The design review table still called DR9, DR10 and L5 not built, and
       DR2 and L10 named only ``ota_ac``.
     - minor
     - Fixed in the rows above.
   * - S5
     - Nothing held the replica's code to ``ota_ac``'s, so the fault fixed
       in 4a903e0 (a search with both phases off, code 1 at ff against 2)
       could come back unseen.
     - minor
     - Fixed. ``tests/python/test_ota_loop.py`` holds the phase sources at
       the search to ``ota_ac``'s.
   * - S6
     - The gate-edge tests used equal ramps and listed the slower gate last,
       so a measure that kept only one edge or only the last gate passed.
     - minor
     - Fixed. ``tests/python/test_gate_edges.py`` has gates slow on one edge
       only and the last gate off listed first and last.
   * - S7
     - The transmission gate's check judged the diffusions of the end
       dummies only, and no test removed the dummies' gate jumper.
     - note
     - Fixed. Every dummy must have both diffusions on one net, and
       ``a_dummy_gate_rail_without_its_jumper_fails`` removes the jumpers.
   * - S8
     - ``driver_edge`` steps at 0.1 ns, which leaves its breaks about 20 ps
       from a 10 ps run at ss and -40 C, and ``driver_nonoverlap`` had no
       real margin in its limit of 0 ns.
     - note
     - The note gives the 20 ps. ``driver_nonoverlap`` now takes at least
       1.5 ns of the 2 ns at the ports.
   * - S9
     - D must be held a little after PHI1 falls, because P1 lags PHI1, and
       the top-plate switches open before the reference switches only by
       path length.
     - note
     - The note's ports table gives D's window, and the note says that the
       order at the end of PHI1 is not designed in and why its error is
       linear in the code.
   * - S10
     - The note's switch resistances, dummy leakages and finger
       conductances, a stand-in run before the gate was laid out and the
       subcircuit expansion times came from no named run.
     - minor
     - Fixed. ``make switch-op`` gives the resistances, leakages and finger
       conductances at every corner, and the stand-in figures and
       expansion times are gone.
   * - S11
     - DEVELOPERS.md left ``tests/check_tgate.rs`` out of its list and gave
       Magic's lvtn.3a without saying whose rule it is. The includes begin
       with an interface summary.
     - note
     - Fixed in DEVELOPERS.md. The interface comments of the includes stay,
       as ``trim_search.inc`` has them, because a testbench must set their
       variables.

Checked without a failing case
------------------------------

The output recursion, the 172 kHz cutoff and the kT/C derivation were worked
through and gave no failing case. The same holds for the supply current of
about 310 uA at mid-code and 390 uA at code 15, and for the settling of a
code 0 to 14 transfer in a macromodel (within 0.001 % of full scale by 170 ns
at four corners). The phase margin of 83 to 84 degrees with R_s in the unit
branches, the array area of 0.022 mm2 and the transient cost of 2.3 s per
clock cycle for a 3,600-node deck also gave none. The built array measures
0.0252 mm2 with its side channels (figure ``dac_caparray.area_um2`` of
``signoff run signoff/dac.toml``).

Review of the CM testbenches
----------------------------

One fresh reviewer read the change from d906414 to 7390e4e against the
issue, the architecture's sections CMFB, Budgets and Verification and the
items DR6, DR7, L5, L7, L9 and L10, with a draft of the OTA's CMFB section.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Identifier
     - Finding
     - Severity
     - State
   * - C1
     - The binding row ``cmfb_step_excursion`` read the output CM only where
       the phases end, which is nearly the static CM error, while the
       requirement asks for the peak during the step. The peak at any
       instant stood in a stretch row, unmet at four points.
     - serious
     - Fixed. ``cmfb_step_excursion`` takes the peak at any instant and is
       unmet in the pending list with its best figure and three recorded
       attempts. The phase-end reading is the stretch row
       ``cmfb_step_phase_end``, and the own check ``make cmfb-phase-end``
       (``scripts/figure_limit.py`` and its tests) catches
       ``cmfb_sense_open`` with it at tt and 27 C.
   * - C2
     - Steps under 0.1 mV gave the last value, not the fixed point, so the
       tt figure was 4.34 mV against 4.06 mV settled, and a drift of
       0.09 mV a cycle passed as settled.
     - minor
     - Fixed in e114ab3 for the first part. Aitken's fixed point is taken
       wherever the step ratio is within 0.95. The drift still passes, as
       the expected failure in ``tests/python/test_cm_extrapolate.py`` and
       the pending row ``miss:cm_extrapolate_drift`` list.
   * - C3
     - ``ota_cm`` runs 4 cycles, not the budget's 10, and ``vcmi_droop``
       still grows with the run's length.
     - minor
     - Kept at 4 cycles for the CPU budget, with the 60-cycle comparison
       and the 4-to-6 cycle comparison in the OTA's note. The note says
       that the droop grows (1.79 mV at 4 cycles, 1.97 mV at 5).
   * - C4
     - A cycle costs about twice the plan's 2.3 s, so the stage's
       testbenches will not fit the CPU budget.
     - minor
     - Open. The README gives 89.0 CPU minutes for the ``.ci/run`` of
       f1537b9 and L7 says that the stage's testbenches do not fit yet.
   * - C5
     - The ``dac_core`` note still gave the old gate edges, and the
       cross-coupled inverters draw current at every PHI2 edge.
     - minor
     - Fixed in the note (0.25 to 0.32 ns). The current is not measured yet
       and comes with ``dac_supply``.
   * - C6
     - The time constant came from the 5 and 15 ns readings only.
     - note
     - Fixed. ``cmfb_step`` also prints the time constant of each half.
   * - C7
     - ``cmfb_step`` did not print OUTP, OUTN, VGP and VGN at its guard, and
       ``ota_cm`` left out VGP and VGN.
     - note
     - Fixed.
   * - C8
     - No row prints the trim code of ``cmfb_step``'s replica.
     - note
     - Fixed with the stretch row ``cmfb_step_trim_code``.
   * - C9
     - Testbenches began with long summaries, and the draft strung facts
       with semicolons.
     - minor
     - Fixed in the testbench headers and the note.
   * - C10
     - DR6, DR7 and L9 still said that nothing was built, and the OTA's
       note had no CMFB section.
     - note
     - Fixed.
   * - C11
     - The VCMI window began after the VCMI switch closed.
     - note
     - Fixed. It begins 0.5 ns before PHI1 rises.

The review found no failing case in the phase sources, the kick, the read
instants, the initial states, the guards' values, the hand figure's
arithmetic, the trim bisection and its tests, the fault patches or the
pending edits.

Finding filed as an issue
-------------------------

Its runs are not repeated in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Identifier
     - Finding
     - Severity
     - State
   * - E1
     - With the primitives' extracted netlists, the UGF falls under 30 MHz
       (``ota_ugf``) and ``trim_found`` fails at tt and ss. The schematic
       netlists leave out junction capacitance.
     - serious
     - Open in the pending list and the OTA's note.
