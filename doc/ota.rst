ota
===

``ota`` is the fully differential folded-cascode OTA of the DAC stage, with a
PMOS input pair and a switched-capacitor CMFB. It is a composite cell: its
description lists instances of primitive cells and the nets between them,
and ``tumbl build cells/ota.toml`` writes the schematic alone, a subcircuit
of one X instance for every primitive instance. The layout views come with
its tile plan, which is not written yet, so every row of the OTA is held on
the schematic through the sign-off's ``ROW/schematic`` item and the row
itself stands in the pending list. Each primitive cell is laid out and
passes DRC, LVS, PEX and LEF in the sign-off on its own.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V and ground. VSS is the substrate.
   * - IBIAS
     - input
     - 10 uA into the pin, the reference of the trim mirror
   * - TRIM0 to TRIM3
     - input
     - bias code, static, set once per die
   * - VGP, VGN
     - input
     - inputs, at VCMI (0.20 V) in the DAC stage
   * - OUTP, OUTN
     - output
     - outputs, CM at VCMO. OUTP falls when VGP rises. The load is up to
       1 pF a side of kit MiM capacitance (sky130_fd_pr__cap_mim_m3_1),
       which moves with the cap corner. A fixed 1 pF at ff and 125 C takes
       the UGF at the chosen trim code under 30 MHz.
   * - CMC
     - inout
     - CMFB control node, brought out so that testbenches can set its DC level
   * - PHI1, PHI2
     - input
     - non-overlapping clock phases. The cell makes PHI1B and PHI2B.
   * - VCMO
     - input
     - output CM reference, 0.9 V

Circuit
-------

The trim mirror (``ota_trim_mirror``) sinks the master current
I_m = (16 + code) / 8 x IBIAS, 20 to 38.75 uA, from the pfet diode
``ota_bias_diode``, which sets VBP. Every pfet on VBP is a unit of 24 / 2 um
carrying I_m / 4: four units in the diode, sixteen in the tail M0, eight in
each top source M9 and M10, and one in each of the three bias legs. The legs
feed the diode of the sink gate bias VBS (``ota_sink_bias``, at the sinks'
current density), the VBN replica of the CMFB device and the VCN diode. The
leg beside the VBS diode draws the VCP current from the pfet VCP diode.

The fold sinks M3 and M4 carry 14 / 16 of the sink current and the CMFB
devices M3c and M4c (gate CMC) the remaining eighth. The cascodes M5 to M8
are held by the low-voltage bias: VCN and VCP come from narrow diodes, the
pfet one of the cascodes' 0.5 um length and the nfet one 1 um long, which
keeps the fold nodes further from the sinks' triode edge at ff and -40 C.
From code 4 to code 15 over every corner and temperature (``make ota-op``)
the fold nodes sit at 0.18 to 0.37 V and the top sources' drains 0.17 to
0.34 V below VDD. Both rise with the current, so at ss, 125 C and code 15
the outputs keep M5 and M7 in saturation from 0.47 to 1.36 V, against the
target of 0.45 to 1.35 V in the TUMBL architecture (section Circuits). CMC
settles within -5 to +9 mV of VBN.

In the CMFB the sense capacitors C_s (``ota_sense_cap``, four MiM units)
join each output to CMC with the bottom plates on the output. The refresh
capacitors C_r (``ota_refresh_cap``, one unit, so C_r = C_s / 4) are charged
between VCMO and VBN in PHI1 and placed across C_s in PHI2, with the top
plate on the CMC side. The switches to VCMO and to the outputs are
transmission gates, those to VBN and CMC single nfets, all of
0.42 / 0.15 um. Two inverters of the same devices make PHI1B and PHI2B.

Devices
-------

Currents are at tt, 27 C and code 4, the code chosen at tt. VDS,sat is the
kit model's vdsat at ss, 125 C and code 15, the worst corner for headroom.
Both come from ``make ota-op`` (one finger of each device, schematic), whose
models keep the nominal cap corner.

.. list-table::
   :header-rows: 1
   :widths: 14 22 20 14 14 16

   * - Device
     - Cell
     - Fingers x W / L (um)
     - Current (uA)
     - VDS,sat (V)
     - Note
   * - M1, M2
     - ota_input_pair
     - 8 x 11 / 1, pfet
     - 49.4
     - 0.182
     - n-well on TAIL
   * - M0
     - ota_tail
     - 16 x 24 / 2, pfet
     - 98.7
     - 0.170
     - 4 I_m
   * - M3, M4
     - ota_sink_pair
     - 14 x 24 / 4, nfet
     - 85.3
     - 0.148
     - gate VBS
   * - M3c, M4c
     - ota_cmfb_pair
     - 4 x 3.5 / 2, nfet
     - 12.6
     - 0.176
     - gate CMC
   * - M5, M6
     - ota_ncasc_pair
     - 8 x 8 / 0.5, nfet
     - 48.6
     - 0.104
     - gate VCN
   * - M7, M8
     - ota_pcasc_pair
     - 10 x 20 / 0.5, pfet
     - 48.6
     - 0.108
     - gate VCP
   * - M9, M10
     - ota_top_pair
     - 8 x 24 / 2, pfet
     - 48.6
     - 0.170
     - 2 I_m
   * - VBP diode
     - ota_bias_diode
     - 4 x 24 / 2, pfet
     - 25.0
     -
     - I_m
   * - bias legs
     - ota_bias_leg (three)
     - 1 x 24 / 2, pfet
     - 6.25
     -
     - I_m / 4
   * - VBS diode, VCP leg
     - ota_sink_bias
     - 2 x 12 / 4 each, nfet
     - 6.25
     -
     -
   * - VBN replica
     - ota_cmfb_replica
     - 2 x 3.5 / 2, nfet
     - 6.25
     -
     - density of M3c
   * - VCN diode
     - ota_vcn_diode
     - 1 x 0.55 / 1, nfet
     - 6.25
     -
     -
   * - VCP diode
     - ota_vcp_diode
     - 1 x 0.7 / 0.5, pfet
     - 6.25
     -
     -

C_s is 480 fF and C_r 120 fF at the nominal cap corner (MiM units of
7.6 um). The gate of M3c (four fingers) is 148 to 162 fF over the corners,
temperatures and codes 4 and 15, under C_s / 2. The tail carries 3.93 to
3.98 times I_m, and at ss, -40 C and code 15 it keeps 0.338 V across it
against a vdsat of 0.125 V.

Trim
----

The trim search (one control script, ``benches/trim_search.inc``) reads the
run's temperature, measures the UGF at 27 C for codes 0 to 15, picks the
lowest code with at least 38 MHz and restores the run's temperature. A code
whose measurement fails is counted apart from a low one, and a failed code
reached before any code meets the target voids the run. ``ota_ac`` runs the
search on its DUT, and ``ota_noise`` on a replica OTA with its own supply and
IBIAS whose code it applies to the DUT. The code found at 27 C is held at
-40 and 125 C.

The figures of this section and the next are from the sign-off run of
8965e68 on the schematic.

.. list-table:: Chosen code and UGF (MHz) with the ota_ac load
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - Code
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 4
     - 45.94
     - 38.07
     - 31.17
   * - ss
     - 7
     - 45.15
     - 38.09
     - 31.21
   * - ff
     - 2
     - 46.95
     - 39.08
     - 32.29

The ss corner needs three codes more than tt, because its cap corner raises
every MiM capacitance of the load and the CMFB by about 11 % (the kit's
sw_cap_mim_ca of 2.0 fF/um2 rises by 0.23), and ff needs two fewer. The
UGF falls by 17 to 18 % from 27 C to 125 C at the held code, which leaves
1.2 to 2.3 MHz over the 30 MHz limit. A code steps the UGF by about 1.5 MHz
at 27 C, so the code chosen gives 38.07 to 39.08 MHz there.

Figures
-------

.. list-table:: Schematic figures at the chosen code
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - dc_gain_db, lowest of 0 and +/-0.7 V (dB)
     - 67.95 to 70.33
     - 68.24 to 70.91
     - 66.07 to 68.28
   * - gain at zero output (dB)
     - 70.31 to 71.58
     - 71.90 to 73.38
     - 67.91 to 69.60
   * - phase at the UGF (deg)
     - 77.9 to 80.6
     - 80.1 to 83.0
     - 74.9 to 77.0
   * - input noise, 20 Hz to 20 kHz (uVrms)
     - 9.68 to 11.61
     - 9.82 to 11.65
     - 9.59 to 11.57
   * - supply current at code 8 with IBIAS (uA)
     - 302.8 to 307.3
     - 302.8 to 307.1
     - 302.6 to 307.6

The ranges run over -40, 27 and 125 C. The gain is lowest at the full-scale
outputs (0.55 and 1.25 V) at 125 C. ``ota_trim`` finds the supply current
rising with every code at each corner (``monotonic = 1``), from 206.7 uA at
code 0 to 391.0 uA at code 15 at tt and 27 C, with the least step
12.3 uA.

Noise
-----

``ota_noise`` runs ``.noise`` on the OTA in static PHI2 with both loops
closed at DC, and ``scripts/noise_share.py`` sums each instance's share of
the integrated output noise power. The OTA's own dominant pole lies near
10 kHz, so the noise is taken through a gain that falls within the band. At
tt and 27 C the input-referred noise is 10.58 uVrms.

.. list-table:: Share of the in-band noise power at tt and 27 C
   :header-rows: 1
   :widths: 40 20

   * - Instance
     - Share (%)
   * - fold sinks M3, M4
     - 41.1
   * - CMFB devices M3c, M4c
     - 26.8
   * - input pair M1, M2
     - 25.6
   * - top sources M9, M10
     - 6.4
   * - NMOS cascodes M5, M6
     - 0.1
   * - every other instance
     - under 0.01

The tail, the bias and the trim mirror add common-mode noise only, which the
differential output rejects. A share is a sum of device powers over the
total. As a second check of the script, one share is recomputed from the
per-device figures of the same run at tt and 27 C: each of the 8 CMFB
fingers gives 6.586 mV at the output and the total is 36.013 mV, so their
share is 8 x 6.586^2 / 36.013^2 = 26.75 %, the script's figure. Shares of
the input-referred noise differ by a tenth of a percent (26.86 % for the
CMFB devices), because the gain falls within the band and the sources differ
in spectrum.

Hand checks
-----------

At tt, 27 C and code 4 the operating point of ``make ota-op`` gives
gm1 = 8 x 78.78 uS = 0.630 mS. The load of each output is 1.954 pF of MiM
load in the testbench, plus C_s and C_r (0.600 pF), 2.554 pF in all, so
gm1 / (2 pi C) = 39.3 MHz. ``ota_ac`` gives 38.07 MHz. The remaining 3 % is
the junction and overlap capacitance of the output devices, which the hand
figure leaves out.

The output resistance from the same operating point is
R_down = ((gm5 + gmb5) / gds5) x (ro1 || ro3 || ro3c) = 8.29 MOhm and
R_up = ((gm7 + gmb7) / gds7) x ro9 = 21.6 MOhm, so R_out = 6.00 MOhm and
gm1 R_out = 71.5 dB, against 71.58 dB from ``ota_ac`` at zero output.

CMFB
----

The CMFB is the switched-capacitor form of the TUMBL architecture (section
CMFB).

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Part
     - Cell
     - Size
   * - C_s, one a side
     - ota_sense_cap
     - four MiM units of 7.6 um, 480.5 fF at tt (``make cm-loop``)
   * - C_r, one a side
     - ota_refresh_cap
     - one MiM unit, C_s / 4, 120 fF
   * - M3c, M4c
     - ota_cmfb_pair
     - 4 x 3.5 / 2 um each, an eighth of the sink current, 183.9 uS a side at
       tt, 27 C and code 4
   * - VBN replica
     - ota_cmfb_replica and one bias leg
     - the CMFB device at its current density
   * - switches
     - ota_nswitch, ota_pswitch
     - 0.42 / 0.15 um, transmission gates to VCMO and the outputs, nfets to
       VBN and CMC

Two testbenches close the OTA around ``dac_core`` with 1 pF of MiM load a
side, clocked at 2.8224 MHz with 2 ns between the phases. Each starts in
PHI1 from a computed state (the outputs at the code's value about VCMO, each
virtual ground at VCMI, CMC at the OTA's VBN), which controlled sources hold
in the operating point alone. A replica OTA on its own supply bisects the
trim code at 27 C and finds ``ota_ac``'s codes (4, 7 and 2 at tt, ss and
ff). The transients take at most 20 ns a step, with breakpoints at every
instant that they read.

``ota_cm`` runs 4 cycles of a DWA pattern at code 5 (``benches/dwa_code5.inc``,
written by ``scripts/dwa_pattern.py``) and prints the output CM less VCMO
0.5 ns before each PHI2 falls. ``scripts/cm_extrapolate.py`` reports
``cm_error_mv`` as the fixed point of the last three values (Aitken's
extrapolation) when their step ratio lies within +/-0.95. Steps under
0.1 mV with another ratio count as settled and give the last value, and
anything else fails the run. The same run prints CMC less VBN at the end of
the last PHI2 and VCMI's deviation from its operating point in PHI1 of the
last cycle (``vcmi_droop_mv`` at the end of PHI1, and the largest). The
divider recovers over about 1 us, so the droop still grows from cycle to
cycle (1.79 mV after 4 cycles and 1.97 mV after 5 at tt and 27 C).

``cmfb_step`` starts at code 0, steps to code 14 for the four transfers of
cycles 1 to 4 and puts 100 fC into each virtual ground 60 ns into PHI1 of
cycle 5. It prints the output CM's largest distance from VCMO over those
transfers at every instant (``excursion_mv``) and where the phases end,
0.5 ns before PHI1 or PHI2 falls (``phase_end_mv``). After the kick it
prints the CM's deviation from its value before the kick 50 ns later
(``kick_mv``), the peak, and time constants from the deviations at 5, 10
and 15 ns.

Both guards hold the differential output at the code's value within 10 mV
and the virtual grounds' CM within 20 mV of VCMI plus the output CM error,
where the top plates' charge balance puts it. Each cycle the top plates
bring C_u (VCMI - 0.9 V) from PHI1 and take C_u (VG - OUT) in PHI2. The
output CM itself is what the rows judge.

Error budget
~~~~~~~~~~~~

The refresh sets the voltage on C_s to VCMO - VBN, so the settled output CM
error is CMC - VBN plus q / (2 C_r) for a charge q that the switches leave
on CMC each cycle. Loop gain divides neither term.

.. list-table:: Terms of the output CM error at tt, 27 C and code 5
   :header-rows: 1
   :widths: 40 30 30

   * - Term
     - Expected
     - Measured
   * - CMC - VBN
     - -5 to +9 mV over the corners (``make ota-op``, static)
     - 4.06 mV at the end of the fourth PHI2
   * - q / (2 C_r)
     - at most 3.0 mV, from half the channel of 0.42 / 0.15 um at 0.67 V
       of overdrive (0.17 fC) and 0.19 fC of overlap for each of the two
       CMC switches, 0.72 fC over 2 x 120 fF
     - 0.05 mV, the rest of ``cm_error_mv`` (4.11 mV), far under the
       bound, which counts no charge drawn back when a switch closes
   * - mismatch, 40 samples at tt
     - 
     - sigma 7.43 mV, of which CMC - VBN has 7.29 mV and the rest 0.17 mV
       (the ``.ci/run`` of f1537b9)

The injection bound is under the 5 mV that the architecture gives C_r. The
mismatch term is not. A current error between the sinks and the top
sources moves CMC by that error over the gm of the CMFB devices, which carry
an eighth of the sink current, and ``cm_error`` misses its 20 mV.

Figures
~~~~~~~

The figures are from the ``.ci/run`` of 7390e4e on a clean clone, on the
schematic of ``ota`` and ``dac_core``. The CM errors are its ``ota_cm`` runs
read again by the extrapolation of e114ab3. The row that 7390e4e called
``cmfb_edge_peak`` is ``cmfb_step_excursion`` now, and its
``cmfb_step_excursion`` is ``cmfb_step_phase_end``, with the same figures.

.. list-table::
   :header-rows: 1
   :widths: 38 38 24

   * - Row
     - Figure
     - Limit
   * - ``cm_error_nominal`` (stretch)
     - -3.48 to 10.17 mV, the largest at ss and -40 C
     - +/-20 mV
   * - ``cm_error`` (stretch, 40 samples at tt)
     - mean 4.42 mV, sigma 7.43 mV, 3 sigma bounds -17.86 and 26.70 mV
     - +/-20 mV
   * - ``vcmi_droop`` (stretch)
     - 1.41 to 2.02 mV; the largest deviation in PHI1 4.2 to 32.5 mV
     - none
   * - ``cmfb_step_excursion``
     - 13.40 to 34.51 mV, over 20 mV at four points
     - 20 mV
   * - ``cmfb_step_phase_end`` (stretch)
     - 0.95 to 12.47 mV
     - 20 mV
   * - ``cmfb_kick_recovery``
     - 0.020 to 0.410 mV
     - 20 mV

.. list-table:: cmfb_step at each corner, the same run
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - excursion (mV)
     - at phase ends (mV)
     - kick peak (mV)
     - after 50 ns (mV)
     - tau, 5 to 15 ns (ns)
     - trim code
   * - tt, -40 C
     - 15.54
     - 8.83
     - 74.7
     - 0.164
     - 6.94
     - 4
   * - tt, 27 C
     - 13.40
     - 5.27
     - 75.6
     - 0.151
     - 8.07
     - 4
   * - tt, 125 C
     - 25.47
     - 1.27
     - 76.4
     - 0.282
     - 9.86
     - 4
   * - ss, -40 C
     - 23.05
     - 8.21
     - 67.7
     - 0.062
     - 7.06
     - 7
   * - ss, 27 C
     - 19.53
     - 0.95
     - 68.6
     - 0.020
     - 8.24
     - 7
   * - ss, 125 C
     - 20.82
     - 4.56
     - 69.4
     - 0.385
     - 10.03
     - 7
   * - ff, -40 C
     - 16.46
     - 12.47
     - 82.7
     - 0.386
     - 6.69
     - 2
   * - ff, 27 C
     - 19.12
     - 9.50
     - 83.7
     - 0.410
     - 7.80
     - 2
   * - ff, 125 C
     - 34.51
     - 6.06
     - 84.6
     - 0.082
     - 9.54
     - 2

At the phase ends the output CM stays within 12.5 mV through the step,
which is mostly its static error. In between, for a few nanoseconds after
each PHI2 edge, the switches' charge moves it by up to 34.5 mV (negative
at ff and 125 C), faster than the CM loop acts, and ``cmfb_step_excursion``
is unmet. The charge comes from the floating unit heads, the OUT gates and
the VG switches. Three versions of ``dac_core`` were run:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Version
     - Largest excursion
   * - as drawn before this change
     - 33.7 mV at tt and 27 C, the only point run
   * - P2 and P2B cross-coupled
     - 33.8 mV at ss and -40 C (15.1 mV at tt and 27 C)
   * - and the VREFN switch as wide as the VREFP switch
     - 34.5 mV at ff and 125 C (23.1 mV at ss and -40 C)

Scratch runs at ss and -40 C on the last version gave 21.0 mV with a
half-size compensating nfet on each VG driven by P2B, 19.4 mV with six
pfet fingers in each OUT gate instead of four and 32.3 mV with two. The
row stays in the pending list until the stage's tile plan gives the
switches designed phases (an early top-plate phase and compensation on
VG), since sizing alone trades one corner against another.

The settled CM error over 60 cycles (``make cm-long``, tt and 27 C, the
kit's combined models outside the sign-off) reads 4.043 to 4.071 mV over
cycles 40 to 59, with a mean of 4.058 mV. Cycles 2 to 4 of the same run
extrapolate to 4.106 mV, 0.05 mV away. Its last cycle reads 3.928 mV, which
is left out because it was not explained. Over the 49 runs of a
``signoff sim`` of ``ota_cm`` at 6 cycles during this change, the fixed
points of cycles 2 to 4 and of cycles 4 to 6 differed by at most 0.13 mV,
and those of cycles 1 to 3 by up to 1.45 mV, so the sign-off runs 4 cycles
instead of the 10 that the budget allows.

Second check of the CM loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make cm-loop`` holds the OTA and ``dac_core`` in static PHI1 at code 7 and
trim code 4 (tt, 27 C) with both loops closed at DC, and drives a CM current
into both outputs at 20 MHz, near 1 / (2 pi tau). It gives gm_c = 183.9 uS
a side, C_s = 480.5 fF, k = 0.7468 (the share of an output CM step that
reaches CMC) and C_held = 1.727 pF at each output with CMC held. The hand
figure is then

   tau = (C_held - k C_s) / (k gm_c) = 1.368 pF / 137.3 uS = 9.96 ns.

The same AC run with CMC free gives the loop's admittance, 133.5 uS and
1.207 pF, or 9.04 ns. ``cmfb_step`` fits 8.07 ns at tt and 27 C from the
kick (39.49, 20.93 and 11.44 mV at 5, 10 and 15 ns), 19 % under the hand
figure, where a factor of 2 would show. The kick's peak as a hand figure,
100 fC over 1.368 pF, is 73.1 mV against 75.6 mV. Below a few MHz the free loop's
apparent capacitance falls (0.68 pF at 1 MHz), a slower CM path that these
figures leave out.

Faults
~~~~~~

Each fault is a patch of ``cells/ota.toml`` that the sign-off applies to a
copy. The figures are from the faults check of the same run. Because
``cmfb_step_excursion`` is unmet without a fault, the one-capacitor fault
is named against an own check, ``make cmfb-phase-end``, which runs
``cmfb_step`` at tt and 27 C and fails when ``phase_end_mv`` is over 20 mV
(5.27 mV as drawn and 205.7 mV with the fault, runs of this change). The
stretch row ``cmfb_step_phase_end`` gives the same figure at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Fault
     - at phase ends (mV)
     - after 50 ns (mV)
     - caught by
   * - ``cmfb_sense_open`` (C_s of the P side left out)
     - 198.0 to 215.6
     - 0.45 to 1.29
     - ``make cmfb-phase-end``
   * - ``cmfb_sense_open_both``
     - 24.4 to 71.3
     - 68.5 to 87.7
     - ``cmfb_kick_recovery``

With one C_s, CMC sees OUTN alone in PHI1, so a differential step moves the
CM by about half of OUTN's move, while the kick still decays at about half
the loop gain. With neither, CMC floats in PHI1 and the kick stays.

Changes from the architecture
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Run that showed it
   * - Tail at 2 um instead of 1 um
     - ``make ota-op CODE=5`` on a copy of the description with 12 / 1 um
       tail units on the 24 / 2 um diode's gate gave 4.86 to 5.40 times I_m
       over the corners instead of 4. With 24 / 2 um units it is 3.93 to
       3.98 times.
   * - M3c at an eighth of the sink current and 2 um instead of a quarter
     - ``ota_noise`` at tt on a copy with M3c of 4 x 3.5 / 1 um at a quarter
       of the current (12 sink fingers, a one-finger replica) gave
       17.32 uV at 27 C, 75.0 % of it from M3c. With 4 x 3.5 / 2 um at a
       quarter it gave 11.94 uV (47.3 % from M3c), and ``make ota-op`` put
       M3c only 45 mV from triode at codes 0 and 5. The sinks therefore
       carry 14 / 16 (14 fingers instead of 12), and the design gives
       10.58 uV.
   * - C_s 480 fF and C_r 120 fF instead of about 200 and 50 fF
     - The MiM primitive's smallest unit is 7.6 um, which its two met5
       straps need, and C_r = C_s / 4 must be one whole unit.
   * - ``ota_cm`` runs 4 cycles instead of 10
     - The 49 runs of ``ota_cm`` take about 28 of the 89.0 CPU minutes of the
       ``.ci/run`` of f1537b9 at 4 cycles, and cycles 2 to 4 extrapolate to
       within 0.05 mV of 60 cycles (section CMFB).
   * - ``cmfb_sense_open`` caught by an own check, not a row
     - The excursion at any instant is unmet on the design as drawn, and the
       locked pending list admits no binding row beside it, so the fault is
       named against ``make cmfb-phase-end``, the CM at the phase ends at tt
       and 27 C, which it moves by 198 to 216 mV (section CMFB).
   * - The CMC servo of every AC and noise testbench drives CMC through a
       1e12 H inductor instead of 1 TOhm
     - With 1 TOhm, the leakage of the CMFB switches into CMC set the
       output CM at 1.02 V at ff and 125 C, so the servo held nothing.

Testbenches
-----------

Each testbench prints the operating point (OUTP, OUTN, VGP, VGN and CMC)
and voids the run when the output CM is more than 20 mV from VCMO, the
differential output more than 10 mV from the value held, or the input CM
more than 20 mV from VCMI. ``ota_cm`` and ``cmfb_step`` judge the output CM
in their rows instead and hold the input CM as the section CMFB gives.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Testbench
     - Figures
   * - ota_ac
     - ``dc_gain_db`` (rows ``ota_dc_gain``), ``ugf_mhz`` (``ota_ugf``),
       ``trim_found`` (``trim_found``), ``trim_code``, ``ugf_phase_deg``
       (stretch ``ota_ugf_phase``)
   * - ota_trim
     - ``monotonic`` (stretch ``trim_monotonic``), ``idd_code8_ua`` (stretch
       ``ota_supply_mid``), the supply current at codes 0 and 15
   * - ota_noise
     - ``input_noise_uvrms`` (stretch ``ota_input_noise``), the share of each
       instance
   * - ota_cm
     - ``cm_error_mv`` (stretch ``cm_error_nominal`` and ``cm_error``),
       ``vcmi_droop_mv`` (stretch ``vcmi_droop``), ``trim_code`` (stretch
       ``ota_cm_trim_code``)
   * - cmfb_step
     - ``excursion_mv`` (``cmfb_step_excursion``), ``phase_end_mv``
       (``cmfb_step_phase_end``), ``kick_mv`` (``cmfb_kick_recovery``),
       ``trim_code`` (stretch ``cmfb_step_trim_code``)
   * - make ota-op
     - one finger of each signal-path device at every corner and temperature,
       outside the sign-off

The planted fault ``cascode_l_cut`` cuts the cascodes from 0.5 um to
0.15 um, which gives 40.6 to 59.0 dB in ``ota_ac`` on the patched schematic,
and is caught by the schematic item of ``ota_dc_gain``.

Limits of this view
-------------------

The figures are those of the schematic. The extracted OTA comes with its
tile plan.
With the primitive cells' extracted netlists in place of their schematics
inside ``ota`` and ``dac_core``, the UGF at the chosen codes falls under
30 MHz and no code meets the trim search's 38 MHz target at tt and ss, so
``ota_ugf`` and ``trim_found`` are not met after extraction.
The schematic netlists carry no diffusion areas (ad, as, pd and ps), so the
models leave out the devices' junction capacitance and the schematic UGF is
optimistic.
``noise_share.py`` groups devices by their instance under ``xdut``, which an
extracted netlist will name differently.
