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
are held by the low-voltage bias: VCN and VCP come from narrow diodes of the
cascodes' own 1 um length. From code 5 to code 15 over every corner and
temperature (``make ota-op``) the fold nodes sit at 0.18 to 0.35 V and the
top sources' drains 0.18 to 0.33 V below VDD. Both rise with the current, so
at ss, 125 C and code 15 the output range that keeps M5 and M7 in saturation
is 0.49 to 1.33 V, narrower than the plan's 0.45 to 1.35 V. It still holds
the full-scale outputs of 0.55 and 1.25 V, where the gain at that point is
67.2 dB. CMC settles within -2 to +10 mV of VBN at code 5.

In the CMFB the sense capacitors C_s (``ota_sense_cap``, four MiM units)
join each output to CMC with the bottom plates on the output. The refresh
capacitors C_r (``ota_refresh_cap``, one unit, so C_r = C_s / 4) are charged
between VCMO and VBN in PHI1 and placed across C_s in PHI2, with the top
plate on the CMC side. The switches to VCMO and to the outputs are
transmission gates, those to VBN and CMC single nfets, all of
0.42 / 0.15 um. Two inverters of the same devices make PHI1B and PHI2B.

Devices
-------

Currents are at tt, 27 C and code 5, the code chosen at tt. VDS,sat is the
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
     - 51.8
     - 0.182
     - n-well on TAIL
   * - M0
     - ota_tail
     - 16 x 24 / 2, pfet
     - 103.6
     - 0.170
     - 4 I_m
   * - M3, M4
     - ota_sink_pair
     - 14 x 24 / 4, nfet
     - 89.5
     - 0.148
     - gate VBS
   * - M3c, M4c
     - ota_cmfb_pair
     - 4 x 3.5 / 2, nfet
     - 13.3
     - 0.176
     - gate CMC
   * - M5, M6
     - ota_ncasc_pair
     - 8 x 8 / 1, nfet
     - 51.1
     - 0.135
     - gate VCN
   * - M7, M8
     - ota_pcasc_pair
     - 10 x 20 / 1, pfet
     - 51.1
     - 0.136
     - gate VCP
   * - M9, M10
     - ota_top_pair
     - 8 x 24 / 2, pfet
     - 51.1
     - 0.170
     - 2 I_m
   * - VBP diode
     - ota_bias_diode
     - 4 x 24 / 2, pfet
     - 26.3
     -
     - I_m
   * - bias legs
     - ota_bias_leg (three)
     - 1 x 24 / 2, pfet
     - 6.6
     -
     - I_m / 4
   * - VBS diode, VCP leg
     - ota_sink_bias
     - 2 x 12 / 4 each, nfet
     - 6.6
     -
     -
   * - VBN replica
     - ota_cmfb_replica
     - 2 x 3.5 / 2, nfet
     - 6.6
     -
     - density of M3c
   * - VCN diode
     - ota_vcn_diode
     - 1 x 0.55 / 1, nfet
     - 6.6
     -
     -
   * - VCP diode
     - ota_vcp_diode
     - 1 x 1.2 / 1, pfet
     - 6.6
     -
     -

C_s is 480 fF and C_r 120 fF at the nominal cap corner (MiM units of
7.6 um). The gate of M3c (four fingers) is 149 to 163 fF over the corners,
temperatures and codes 5 and 15, under C_s / 2. The tail carries 3.93 to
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
9dc766d on the schematic.

.. list-table:: Chosen code and UGF (MHz) with the ota_ac load
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - Code
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 5
     - 47.14
     - 39.17
     - 32.09
   * - ss
     - 8
     - 46.22
     - 39.04
     - 32.03
   * - ff
     - 2
     - 46.34
     - 38.56
     - 31.82

The ss corner needs three codes more than tt, because its cap corner raises
every MiM capacitance of the load and the CMFB by about 11 % (the kit's
sw_cap_mim_ca of 2.0 fF/um2 rises by 0.23), and ff needs three fewer. The
UGF falls by 17 to 18 % from 27 C to 125 C at the held code, which leaves
1.8 to 2.1 MHz over the 30 MHz limit.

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
     - 71.46 to 75.18
     - 71.29 to 76.52
     - 69.44 to 73.24
   * - gain at zero output (dB)
     - 74.57 to 76.40
     - 76.35 to 78.06
     - 71.43 to 74.22
   * - phase at the UGF (deg)
     - 74.8 to 77.6
     - 77.4 to 80.5
     - 71.1 to 73.0
   * - input noise, 20 Hz to 20 kHz (uVrms)
     - 9.74 to 11.64
     - 9.88 to 11.68
     - 9.64 to 11.58
   * - supply current at code 8 with IBIAS (uA)
     - 302.7 to 307.3
     - 302.7 to 307.1
     - 302.7 to 307.6

The ranges run over -40, 27 and 125 C. The gain is lowest at the full-scale
outputs (0.55 and 1.25 V) at 125 C. ``ota_trim`` finds the supply current
rising with every code at each corner (``monotonic = 1``), from 206.7 uA at
code 0 to 391.0 uA at code 15 at tt and 27 C, with the least step
12.2 uA.

Noise
-----

``ota_noise`` runs ``.noise`` on the OTA in static PHI2 with both loops
closed at DC, and ``scripts/noise_share.py`` sums each instance's share of
the integrated output noise power. The OTA's own dominant pole lies near
6 kHz, so the noise is taken through a gain that falls within the band. At tt and 27 C the input-referred noise is
10.61 uVrms.

.. list-table:: Share of the in-band noise power at tt and 27 C
   :header-rows: 1
   :widths: 40 20

   * - Instance
     - Share (%)
   * - fold sinks M3, M4
     - 40.3
   * - CMFB devices M3c, M4c
     - 26.6
   * - input pair M1, M2
     - 26.5
   * - top sources M9, M10
     - 6.5
   * - every other instance
     - 0.1

The tail, the bias and the trim mirror add common-mode noise only, which the
differential output rejects. A share is a sum of device powers over the
total. As a second check of the script, one share is recomputed from the
per-device figures of the same run at tt and 27 C: each of the 8 CMFB fingers gives 10.550 mV at
the output and the total is 57.891 mV, so their share is
8 x 10.550^2 / 57.891^2 = 26.57 %, the script's figure. Shares of the
input-referred noise differ by a few tenths of a percent (26.8 % for the
CMFB devices), because the gain falls within the band and the sources differ
in spectrum.

Hand checks
-----------

At tt, 27 C and code 5 the operating point of ``make ota-op`` gives
gm1 = 8 x 81.57 uS = 0.653 mS. The load of each output is 1.954 pF of MiM
load in the testbench, plus C_s and C_r (0.600 pF), 2.554 pF in all, so
gm1 / (2 pi C) = 40.7 MHz. ``ota_ac`` gives 39.17 MHz. The remaining 4 % is
the junction and overlap capacitance of the output devices, which the hand
figure leaves out.

The output resistance from the same operating point is
R_down = ((gm5 + gmb5) / gds5) x (ro1 || ro3 || ro3c) = 12.4 MOhm and
R_up = ((gm7 + gmb7) / gds7) x ro9 = 52.5 MOhm, so R_out = 10.1 MOhm and
gm1 R_out = 76.3 dB, against 76.2 dB from ``ota_ac`` at zero output.

Changes from the plan
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Run that showed it
   * - Cascodes M5 to M8 at 1 um instead of 0.5 um
     - A schematic sweep of the OTA with 0.5 um cascodes gave 56 to 67 dB at
       zero output over the nine corner points, under the 60 dB limit at ff.
       At 1 um the same sweep gave 66 to 76 dB at the full-scale outputs.
   * - Tail at 2 um instead of 1 um
     - With 1 um tail units on the 2 um diode's gate, the tail carried 4.8 to
       5.6 times I_m over the corners instead of 4. With 2 um units it is
       3.93 to 3.98 times.
   * - M3c at an eighth of the sink current and 2 um instead of a quarter
     - ``ota_noise`` with M3c of 4 x 3.5 / 1 um at a quarter of the current
       gave 17.2 uV at tt and 27 C, three quarters of it from M3c. At a
       quarter with 4 x 3.5 / 2 um the fold node margin of M3c fell to
       29 mV at ff and 125 C. The sinks therefore carry 14 / 16 (14 fingers
       instead of 12).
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

The planted fault ``cascode_l_cut`` cuts the cascodes to 0.15 um, which gives
39 to 59 dB, and is caught by the schematic item of ``ota_dc_gain``.

Limits of this view
-------------------

The figures are those of the schematic. The extracted OTA, the loop with
``dac_core``, the CM benches and the CMFB faults come with later cells.
``noise_share.py`` groups devices by their instance under ``xdut``, which an
extracted netlist will name differently.
