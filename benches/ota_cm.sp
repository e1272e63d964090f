ota and dac_core in the DAC loop: output common mode and VCMI droop over clock cycles of a DWA pattern
* The OTA drives dac_core with 1 pF of MiM load a side, clocked with a DWA
* pattern at code 5 from a computed state that controlled sources hold in
* the operating point alone. The replica bisects its trim code at 27 C.
* scripts/cm_extrapolate.py takes the fixed point of the last three
* end-of-PHI2 values.
.param cycles = 4

xdut VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VGP VGN OUTP OUTN CMC PHI1 PHI2 VCMO ota
xcore VDD VSS VREFP VREFN PHI1 PHI2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13
+ OUTP OUTN VGP VGN VCMI dac_core

vsupply VDD 0 {vdd}
vvss VSS 0 0
ibias VDD IBIAS dc 10u
vvcmo VCMO 0 0.9
vrefp VREFP 0 1.25
vrefn VREFN 0 0.55
vcycles ncycles 0 {cycles}

* a cycle of 354.3084 ns starts in PHI1, which falls at 174.5534 ns; PHI2
* rises 2 ns after PHI1 reaches 0 V and falls at 351.7084 ns, 2 ns before
* the next PHI1 rises
vphi1 PHI1 0 pulse({vdd} 0 174.5534n 0.3n 0.3n 179.155n 354.3084n)
vphi2 PHI2 0 pulse(0 {vdd} 176.8534n 0.3n 0.3n 174.555n 354.3084n)
.include $ROOT/benches/dwa_code5.inc

* breakpoints 0.5 ns before PHI2 falls and 0.5 ns before PHI1 falls, the
* instants that are read below
vmark2 mark2 0 pulse(0 1 351.2084n 1p 1p 1p 354.3084n)
vmark1 mark1 0 pulse(0 1 174.0534n 1p 1p 1p 354.3084n)

* external load
xextp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xextn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1

* the computed state, held only in the operating point (time 0): code 5
* gives (2 x 5 / 14 - 1) x 0.7 V = -0.2 V between the outputs
binitp OUTP 0 i = time > 0 ? 0 : v(OUTP) - 0.8
binitn OUTN 0 i = time > 0 ? 0 : v(OUTN) - 1.0
binitgp VGP 0 i = time > 0 ? 0 : v(VGP) - v(VCMI)
binitgn VGN 0 i = time > 0 ? 0 : v(VGN) - v(VCMI)
binitc CMC 0 i = time > 0 ? 0 : v(CMC) - v(xdut.VBN)

* DUT, at the code that vcode holds
vcode code 0 0
btrim0 TRIM0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
btrim1 TRIM1 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 TRIM2 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
btrim3 TRIM3 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))

* replica, searched through vsearch
.include $ROOT/benches/trim_replica.inc
.control
set trim_bisect
.endc

.include $ROOT/benches/trim_search.inc

.control
alter vcode dc = $trim_code
op
let run_cycles = v(ncycles)
set cycles = $&run_cycles
let vcmi_dc = v(VCMI)
set vcmi_dc = $&vcmi_dc
let vbn_dc = v(xdut.VBN)
set vbn_dc = $&vbn_dc
let run_stop = $cycles * 354.3084e-9
set stop = $&run_stop
tran 20n $stop

let cm_out = (v(OUTP) + v(OUTN)) / 2 - v(VCMO)
let diff = v(OUTP) - v(OUTN)
let cm_in = (v(VGP) + v(VGN)) / 2 - v(VCMI)

* the output CM less VCMO 0.5 ns before PHI2 falls, every cycle
let cycle = 0
while cycle < $cycles
  let t_end = cycle * 354.3084e-9 + 351.2084e-9
  meas tran cm_at find cm_out at=$&t_end
  let cm_mv = 1000 * cm_at
  let cycle = cycle + 1
  echo "cm_end_of_phi2: cycle $&cycle $&cm_mv mV"
end

* the guard at the end of the last PHI2: the differential output at code 5's
* -0.2 V, and the virtual grounds' CM at VCMI plus the output CM less VCMO,
* where the top plates' charge balance puts it (each cycle they take
* C_u (VCMI - 0.9 V) from PHI1 and C_u (VG - OUT) from PHI2); the output CM
* is the figure itself
let t_last = ($cycles - 1) * 354.3084e-9 + 351.2084e-9
meas tran guard_diff find diff at=$&t_last
meas tran guard_in find cm_in at=$&t_last
meas tran guard_outp find v(OUTP) at=$&t_last
meas tran guard_outn find v(OUTN) at=$&t_last
meas tran guard_cmc find v(CMC) at=$&t_last
meas tran guard_vgp find v(VGP) at=$&t_last
meas tran guard_vgn find v(VGN) at=$&t_last
echo "guard at -0.2 V: OUTP $&guard_outp OUTN $&guard_outn VGP $&guard_vgp VGN $&guard_vgn CMC $&guard_cmc, differential $&guard_diff, input CM $&guard_in from VCMI"
meas tran guard_cm find cm_out at=$&t_last
let guard_balance = guard_in - guard_cm
echo "guard: input CM less VCMI less the output CM error $&guard_balance"

* the error's first term: CMC at the end of PHI2 less VBN, which the output
* CM carries one to one; the rest is charge put on CMC each cycle
let cmc_offset = 1000 * (guard_cmc - $vbn_dc)
echo "cm_terms: VBN $vbn_dc V, CMC less VBN $&cmc_offset mV at the end of the last PHI2"
if abs(guard_diff + 0.2) > 0.01 | abs(guard_balance) > 0.02
  echo "Error: operating point off: differential $&guard_diff, input CM $&guard_in from VCMI against an output CM error of $&guard_cm"
end

* VCMI in PHI1 of the last cycle against its operating point, from 0.5 ns
* before PHI1 rises; the divider recovers over about 1 us, so the figure
* still grows from cycle to cycle
let t_from = ($cycles - 1) * 354.3084e-9 - 0.5e-9
let t_to = t_from + 174.5534e-9
meas tran vcmi_high max v(VCMI) from=$&t_from to=$&t_to
meas tran vcmi_low min v(VCMI) from=$&t_from to=$&t_to
meas tran vcmi_end find v(VCMI) at=$&t_to
let droop_peak = 1000 * max(abs(vcmi_high - $vcmi_dc), abs(vcmi_low - $vcmi_dc))
let droop_end = 1000 * (vcmi_end - $vcmi_dc)
let droop_left = abs(droop_end)
echo "vcmi_dc_v = $vcmi_dc"
echo "vcmi_end_of_phi1: $&droop_end mV from its operating point"
echo "vcmi_droop_peak_mv = $&droop_peak"
echo "vcmi_droop_mv = $&droop_left"
.endc
.end
