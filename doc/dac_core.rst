dac_core
========

``dac_core`` is the switched-capacitor half of the DAC stage: the unit array
``dac_caparray``, the series resistors and VCMI divider ``dac_series_res``,
the VCMI decap ``dac_vcmi_decap``, one switch set for each of the 28 DAC
units, the top-plate switches of both sides and the switch drivers. With
``ota`` it makes the stage's schematic less its bias. It is a composite
without a tile plan: ``tumbl build cells/dac_core.toml`` writes its netlist
alone, one X line for each of its 104 instances (never a multiplier), and
says that the layout views come with the tile plan. Each switch cell is a
primitive that passes DRC, LVS, PEX and LEF in the sign-off on its own. The
description is written by ``scripts/dac_core_description.py``, whose test
holds the committed file to its output and checks the polarity of every
unit's switches.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V and ground. VSS is the substrate.
   * - VREFP, VREFN
     - input
     - references, 1.25 V and 0.55 V
   * - PHI1, PHI2
     - input
     - non-overlapping phases, 1.8 V logic
   * - D0 to D13
     - input
     - DWA unit selects, stable from 0.5 ns before PHI1 rises to 0.5 ns
       after it falls
   * - OUTP, OUTN
     - inout
     - the OTA outputs, which carry the hold capacitors and the units in PHI2
   * - VGP, VGN
     - inout
     - the OTA inputs (virtual grounds)
   * - VCMI
     - output
     - the divider's 0.20 V, brought out so that testbenches can read it

Operation
---------

In PHI1 the bottom plate of unit i of the P side goes through its series
resistor R_s to VREFP when D[i] is high and to VREFN when it is low, and the
N unit takes the complement. The joined top plates of each side (TP, TN) go
to VCMI. In PHI2 every unit goes through R_s and its OUT transmission gate to
the output of its side, and the top plates go to the virtual ground of their
side. The 30 hold units of each side stay between OUT and VG in both phases.

The unit driver of index i makes PHI1 AND D[i] (S1, with its complement S1B)
and PHI1 AND NOT D[i] (S0, S0B), each from a NAND and an inverter, from the
buffered phase P1. S1B and S0 drive the P unit's VREFP and VREFN switches, S0B
and S1 the N unit's. Every reference switch is therefore off through PHI2
whatever D does. P1 lags PHI1 by the delay of its buffer, so D must be held
past the fall of PHI1, as the ports table gives. The phase buffers make P1
(the 28 NAND inputs and the two VCMI switches), P2 (the nfets of the 28 OUT
gates and the two VG switches) and P2B (their pfets), each port seeing one
small inverter.

At the end of PHI1 the VCMI switches and the reference switches turn off close
together, in an order set by path length and not by design: P1 drives the
VCMI switches directly and the reference switches through a NAND and an
inverter, so the top plates open a little first. The charge that a unit
keeps then depends a little on which switch opened first, but the error is
the same for every unit at one code and so linear in the code. The OUT
gates and the VG switches share P2 and open together at the end of PHI2. An
early phase for the top-plate switches can be added with the stage's tile
plan.

Once both have opened, each unit's resistor head and bottom plate float with
the charge that its reference switch left on them, and move by up to 0.2 V
(a scratch transient at tt and 27 C) until PHI2 joins them to OUT. The top
plates' charge, which is what the unit transfers, does not change, but the
charge of the floating heads reaches the outputs at every PHI2 edge, and
what the two sides do not cancel moves the output common mode for a few
nanoseconds. The VREFN switch is therefore as wide as the VREFP switch
(2 x 3 um), so that the two leave nearly equal charges of opposite sign, and
two buffer inverters cross-coupled between P2 and P2B hold each edge of one
until the other moves, so that every OUT gate's nfet and pfet switch
together. In ``cmfb_step`` (``signoff sim`` runs during this change) the
cross-coupling took the largest output-CM excursion at tt and 27 C from
33.7 to 15.1 mV, and the wider VREFN switch took it at ss and -40 C from
33.8 to 23.1 mV. What is left misses the row ``cmfb_step_excursion`` (the
OTA's note, section CMFB).

Switches
--------

The on-resistance is the kit models' small-signal figure at the switch's own
operating voltage, worst over tt, ss and ff and -40, 27 and 125 C, with
1 mV across the cell's schematic (``make switch-op``). ``out_gate_ron`` is the
extracted figure of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 20 26 22 14 18

   * - Cell
     - Devices
     - Fingers x W / L (um)
     - At (V)
     - Worst on-resistance
   * - dac_vrefn_switch
     - nfet_01v8, A to VREFN
     - 2 x 3 / 0.15
     - 0.55
     - 0.35 kOhm (ss, 125 C)
   * - dac_vrefp_switch
     - pfet_01v8, A to VREFP
     - 2 x 3 / 0.15
     - 1.25
     - 2.19 kOhm (ss, -40 C)
   * - dac_out_gate
     - nfet_01v8_lvt and pfet_01v8_lvt, A to OUT
     - 2 x 1.5 / 0.35 and 4 x 1.5 / 0.35
     - 0.55 to 1.25
     - see the figures below
   * - dac_top_switch
     - two nfet_01v8 on the top plates, to VCMI (PHI1) and to VG (PHI2)
     - 2 x 3 / 0.15 each, A B B A
     - 0.20
     - 218 Ohm (ss, 125 C)

The reference switches only have to settle the PHI1 charge, R_s dominates
them, and they stay under a sixth of the 15 kOhm R_s. The top-plate switches
carry the charge of 14 units and stay near a fifth of the 14 resistors in
parallel. The OUT gate uses low-threshold devices, because standard ones
would need about 30 and 60 um to meet 3.75 kOhm near mid-rail at ss and
-40 C (Design review of the architecture, DR9). Their length is 0.35 um,
the least that the kit's KLayout deck allows a gate under LVTN (poly.1b).

A dummy that joins a supply to a terminal leaks into whatever that terminal
meets. On the OUT gate it would leak into the output through the closed
gate in PHI2: ``make switch-op`` gives 3.3 nA at tt and 27 C and 0.76 uA at
ff and 125 C for a 1.5 um pfet_01v8_lvt dummy with its gate at VDD and
0.9 V on its drain, and 0.21 nA at ff and 125 C for the nfet_01v8_lvt one.
Two pfet dummies on each of the 14 OUT gates of a side would then put 21 uA
into its output at ff and 125 C, nearly half of a cascode branch's 49 uA. The
transmission gate's end dummies therefore have the diffusion beside them on
both sides, gated by the bulk, and carry no current. The VREFP switch and
the pfet driver devices short their dummies in the same way
(``shorted_dummies``), so that no dummy draws from VDD into VREFP (33 nA
each at ff and 125 C, 1.85 uA for the 56 of them) or into a driver output.
The nfet dummies of the VREFN and top switches stay on VREFN and VCMI, where
a 3 um one draws 0.13 nA at ff and 125 C.

Drivers
-------

The drivers are composites of the compiler's own devices: ``dac_logic_n``
(nfet 1 / 0.15 um) and ``dac_logic_p`` (pfet 2 / 0.15 um) for the gates and
small inverters, and ``dac_buffer_n`` and ``dac_buffer_p`` (four such
fingers) for the phase buffers. No standard cell of the kit is used, and a
wider device is a cell of more fingers or a repeated instance, never a
multiplier.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Cell
     - Contents
     - Load
   * - dac_driver_unit (14)
     - inverter D to DB, NAND(P1, D) to S1B and inverter to S1, NAND(P1, DB)
       to S0B and inverter to S0, all of logic devices (14 devices)
     - one reference switch gate on each output
   * - dac_driver_phase
     - PHI1: logic inverter, buffer inverter to P1. PHI2: logic inverter to
       Q2B, buffer inverter to P2, logic inverter to Q2, two buffer
       inverters in parallel to P2B, and two buffer inverters cross-coupled
       between P2 and P2B
     - P1: 28 NAND inputs and 2 VCMI switches. P2: 28 OUT nfets and 2 VG
       switches. P2B: 28 OUT pfets

Loop gain
---------

``ota_loop`` breaks the loop at both OTA outputs with Tian's probe
(``benches/loop_probe.inc``) and drives dac_core with 1 pF of external load
a side in kit MiM capacitors. D holds code 7, so the held differential output
is zero, and the DC loops are closed as the plan's Verification section says,
through 1e12 H inductors because the switches' leakage into VG outweighs a
1 TOhm feed at 125 C. A replica OTA with the ``ota_ac`` load takes the trim
search at 27 C, and the DUT takes the code it finds. The bench prints the
phase margin, crossover and feedback factor at 1 MHz of each static phase and
gives ``pm_deg`` as the lower of the two with its crossover and feedback
factor.

The figures of this section are from the sign-off run of ``.ci/run`` on a
clean clone of 03aa351, on the schematic for ``ota_loop`` and ``driver_edge``
and on the extracted cell for ``out_gate``. The loop and OUT gate figures
equal those of the run of 4a903e0. The trim code of the loop's replica equals
the code that ``ota_ac`` chose at every corner (4, 7 and 2 at tt, ss and ff).

.. list-table:: Loop gain of ota_loop
   :header-rows: 1
   :widths: 12 14 14 14 16 16 14

   * - Corner
     - Temperature (C)
     - PM in PHI1 (deg)
     - PM in PHI2 (deg)
     - PHI1 crossover (MHz)
     - PHI2 crossover (MHz)
     - PHI1 beta
   * - tt
     - -40
     - 75.0
     - 78.1
     - 53.9
     - 43.8
     - 0.941
   * - tt
     - 27
     - 76.5
     - 80.1
     - 46.1
     - 36.5
     - 0.944
   * - tt
     - 125
     - 77.0
     - 80.5
     - 38.8
     - 30.2
     - 0.947
   * - ss
     - -40
     - 78.0
     - 79.6
     - 54.4
     - 45.9
     - 0.947
   * - ss
     - 27
     - 79.1
     - 81.2
     - 46.5
     - 38.4
     - 0.950
   * - ss
     - 125
     - 79.5
     - 82.6
     - 39.3
     - 31.5
     - 0.952
   * - ff
     - -40
     - 71.2
     - 75.9
     - 54.2
     - 42.5
     - 0.934
   * - ff
     - 27
     - 73.0
     - 77.3
     - 46.4
     - 35.8
     - 0.937
   * - ff
     - 125
     - 73.5
     - 77.6
     - 39.1
     - 29.9
     - 0.940

PHI1 always has the lower margin. Its load is the lighter one (no unit
branches on the output), so it crosses over higher, near the OTA's second
pole. ``loop_phase_margin`` is met on the schematic at every point, at
least 71.2 degrees against 60. The feedback factor at 1 MHz is 0.934 to
0.952 in PHI1 and 0.953 to 0.966 in PHI2, against the plan's 0.93 and 0.95:
the OTA's input capacitance is 0.44 pF (from beta and the 7.46 pF of hold
capacitance), less than the plan's 0.6 pF with wiring. In PHI2 the series
resistors put the units' branch corner, 1 / (2 pi R_s C_u), near 40 MHz, so
the feedback factor at the crossover is 0.946 to 0.958, a little under its
1 MHz value, and the branches damp the loop. The PHI2 crossover, which the
settling row will rest on, falls to 29.9 MHz at ff and 125 C on the
schematic.

.. list-table:: Worst on-resistance of the OUT gate (kOhm), extracted, 0.55 to 1.25 V
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 1.60
     - 1.57
     - 1.58
   * - ss
     - 2.21
     - 1.99
     - 1.89
   * - ff
     - 1.27
     - 1.31
     - 1.36

``out_gate_ron`` is met with the worst point at 2.21 kOhm against
3.75 kOhm. The wiring of the extracted cell adds about 60 Ohm to the
schematic's figure.

``driver_edge`` gives the slowest 10 to 90 % edge of any switch gate as
0.25 to 0.32 ns (the worst at ss and 27 C) against 2 ns, and
``driver_nonoverlap`` gives 1.95 to 1.99 ns between the last switch of one
phase reaching 10 % of its swing and the first of the next leaving it, with
2 ns between the phases at the ports (0.3 ns ramps), in the ``.ci/run`` of
7390e4e. Before P2 and P2B were cross-coupled and the VREFN switch widened,
the edges were 0.21 to 0.24 ns: each cross-coupled inverter is as strong as
P2's buffer and holds its output until the other phase moves, which slows
the edges and draws a short current through both at every PHI2 edge, not
yet measured (it comes with ``dac_supply``). The phase buffers keep nearly
all of the non-overlap, against the 1.5 ns that ``driver_nonoverlap`` asks. The figures are on the schematic, without the
wiring that the tile plan adds. The bench steps at 0.1 ns, and the review's
rerun at a 10 ps step (ss, -40 C) moved the breaks by about 20 ps.

Second checks
-------------

The crossover of the loop is compared at tt and 27 C (code 4) with beta
times the UGF of ``ota_ac``, 38.07 MHz in the same run. The loads behind
both come from ``make loop-load CODE=4`` (tt, 27 C, schematic): the OTA's
own output capacitance with C_s and C_r is 0.681 pF a side in PHI2 and
0.567 pF in PHI1, the kit MiM loads are 0.990 pF (22.1 um) and 0.964 pF
(21.8 um), and dac_core adds 29 fF of OUT-gate capacitance beside the
7.459 pF of hold capacitors in PHI1.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 22 16 14

   * - Phase
     - beta at 1 MHz
     - beta x UGF (MHz)
     - Load correction
     - Estimate (MHz)
     - Measured (MHz)
   * - PHI2
     - 0.9599
     - 36.55
     - 2.634 / 2.64 pF = 1.00
     - 36.5
     - 36.51
   * - PHI1
     - 0.9438
     - 35.93
     - 2.634 / 2.005 pF = 1.314
     - 47.2
     - 46.07

``ota_ac`` loads each output with 2.634 pF (0.990 + 0.964 + 0.681 pF). In
PHI1 the loop loads it with 2.005 pF: 0.990 pF external, 0.567 pF of the
OTA itself, 29 fF of OUT gates and the hold capacitors in series with the
OTA input, C_h (1 - beta) = 0.419 pF. In PHI2 it loads it with about
2.64 pF: 0.990 pF external, 0.681 pF of the OTA, the feedback network in
series with the OTA input, (C_h + 14 C_u)(1 - beta) = 0.44 pF, and about
0.53 pF on the switch nodes (38 fF a unit, what ``make loop-load`` leaves of
the 11.26 pF with VG held once the hold capacitors and the unit branches at
10 MHz are taken off). Both phases come within 3 % of the estimate, so a
factor of 2 in the probe's crossover or feedback factor would show. Note
that the switch nodes take up the allowance for wiring in ``ota_ac``'s
0.964 pF network load, so the load of ``ota_ac`` must be revisited once
dac_core is extracted.

The OUT gate's on-resistance is compared at tt, 27 C and 0.9 V with the
conductance of one finger of each device at that bias, 1 mV across, from the
kit's models (``make switch-op``): 233.7 uS for nfet_01v8_lvt 1.5 / 0.35 um
with its gate at 1.8 V and bulk at 0 V, and 95.6 uS for pfet_01v8_lvt
1.5 / 0.35 um with its gate at 0 V and bulk at 1.8 V. Two nfet and four pfet
fingers in parallel give 849.7 uS, that is 1.177 kOhm, against 1.177 kOhm
from ``out_gate`` on the schematic (``signoff sim`` at tt) and 1.238 kOhm
extracted (``ron_0v9_kohm`` in the run of 03aa351), whose wiring adds
60 Ohm. The probe's own tests hold it to the same loop
opened at an ideal buffer within 0.3 degrees and 0.5 %, and to a two-pole
hand figure within 5 % and 1.5 degrees.

Run time
--------

One ``ota_loop`` run at tt and 27 C took 42.4 CPU seconds (the sign-off's
deck of 4a903e0 rerun alone with the kit's init file, one thread and KLU):
3.6 s to expand the subcircuits of its 2,200 kit devices, 35.2 s for the
replica's trim search and 5.5 s for the two probes with their operating
points. The search takes 83 % of the run because each of its 16 codes needs
an operating point and an AC sweep of the whole deck, the DUT and dac_core
included, although only the replica is measured. It costs about 15 clock
cycles of a transient of this deck at the plan's 2.3 s a cycle. The whole
sign-off of 4a903e0 took 36.1 CPU minutes, of which the nine ota_loop runs
are about 6.3. The replica of ``ota_loop``, ``ota_cm`` and ``cmfb_step``
therefore bisects the codes, as the plan allows (TUMBL architecture,
section Budgets): it measures 4 or 5 codes, each swept at 40 points a
decade from 10 to 300 MHz where the full search sweeps 1 MHz to 1 GHz, and
picks the code that the full search picks wherever the UGF rises with the
code (``benches/trim_search.inc`` and its tests).

A bench run outside the sign-off must use the kit's init file (``ngbehavior``
``hsa``), as the sign-off does. Without it ngspice's subcircuit expansion
grows with the square of the number of kit devices, and a deck of this size
spends longer expanding than the whole run takes with it.

Area
----

From the LEF sizes, one unit's switch set (VREFP and VREFN switches and OUT
gate) takes 451 um2, the 28 sets and the two top switches 12,800 um2, one
unit driver 1,210 um2 and all drivers 18,700 um2. The switches and drivers
together take about 31,500 um2 before routing, five times the 6,000 um2 of
the plan's area budget (TUMBL architecture, section Budgets). Most of the
drivers' area is the guard ring of each single device (a 1 um nfet is
6.09 x 8.02 um in its ring). The drivers are to be drawn as rows of devices
inside shared rings before the stage's tile plan fixes the cells, and until
then ``block_area`` cannot be met.
