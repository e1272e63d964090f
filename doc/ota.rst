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
     - outputs, CM at VCMO. OUTP falls when VGP rises.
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

Changes from the architecture
----------------------------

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
   * - The CMC servo of every AC and noise testbench drives CMC through a
       1e12 H inductor instead of 1 TOhm
     - With 1 TOhm, the leakage of the CMFB switches into CMC set the
       output CM at 1.02 V at ff and 125 C, so the servo held nothing.

Testbenches
-----------

Each testbench prints the operating point (OUTP, OUTN, VGP, VGN and CMC)
and voids the run when the output CM is more than 20 mV from VCMO, the
differential output more than 10 mV from the value held, or the input CM
more than 20 mV from VCMI.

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
   * - make ota-op
     - one finger of each signal-path device at every corner and temperature,
       outside the sign-off

The planted fault ``cascode_l_cut`` cuts the cascodes from 0.5 um to
0.15 um, which gives 40.6 to 59.0 dB in ``ota_ac`` on the patched schematic,
and is caught by the schematic item of ``ota_dc_gain``.

Limits of this view
-------------------

The figures are those of the schematic. The extracted OTA, the loop with
``dac_core``, the CM benches and the CMFB faults come with later cells.
``noise_share.py`` groups devices by their instance under ``xdut``, which an
extracted netlist will name differently.
