ota and dac_core in the DAC loop: the CMFB's step test, a code 0 to 14 step and a CM charge kick in PHI1
* The OTA drives dac_core with 1 pF of MiM load a side. The run starts in
* PHI1 of cycle 0 at code 0 from a computed state, held by controlled
* sources in the operating point alone. D steps to code 14 in PHI2 of cycle
* 0, and 100 fC goes into each virtual ground 60 ns into PHI1 of cycle 5.
* The replica bisects its trim code at 27 C.
xdut VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VGP VGN OUTP OUTN CMC PHI1 PHI2 VCMO ota
xcore VDD VSS VREFP VREFN PHI1 PHI2 D D D D D D D D D D D D D D
+ OUTP OUTN VGP VGN VCMI dac_core

vsupply VDD 0 {vdd}
vvss VSS 0 0
ibias VDD IBIAS dc 10u
vvcmo VCMO 0 0.9
vrefp VREFP 0 1.25
vrefn VREFN 0 0.55

* a cycle of 354.3084 ns starts in PHI1, which falls at 174.5534 ns; PHI2
* rises 2 ns after PHI1 reaches 0 V and falls at 351.7084 ns, 2 ns before
* the next PHI1 rises
vphi1 PHI1 0 pulse({vdd} 0 174.5534n 0.3n 0.3n 179.155n 354.3084n)
vphi2 PHI2 0 pulse(0 {vdd} 176.8534n 0.3n 0.3n 174.555n 354.3084n)
vd D 0 pwl(0 0 265n 0 265.3n {vdd})

* breakpoints at the instants that are read below, so that no figure is
* interpolated across a long step
vmark mark 0 pwl(0 0 1831.042n 0 1837.642n 0 1842.642n 0 1847.642n 0 1882.642n 0)
vmark2 mark2 0 pulse(0 1 351.2084n 1p 1p 1p 354.3084n)
vmark1 mark1 0 pulse(0 1 174.0534n 1p 1p 1p 354.3084n)

* the CM kick: 100 uA for 1 ns with 0.1 ns ramps into each virtual ground
ikickp 0 VGP pulse(0 100u 1831.542n 0.1n 0.1n 0.9n 1)
ikickn 0 VGN pulse(0 100u 1831.542n 0.1n 0.1n 0.9n 1)

* external load
xextp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xextn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1

* the computed state, held only in the operating point (time 0)
binitp OUTP 0 i = time > 0 ? 0 : v(OUTP) - 0.55
binitn OUTN 0 i = time > 0 ? 0 : v(OUTN) - 1.25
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
tran 20n 1901.642n

let cm_out = (v(OUTP) + v(OUTN)) / 2 - v(VCMO)
let diff = v(OUTP) - v(OUTN)
let cm_in = (v(VGP) + v(VGN)) / 2 - v(VCMI)

* the guard at the end of PHI2 of cycle 0, code 0: the differential output
* at -0.7 V, and the virtual grounds' CM at VCMI plus the output CM less
* VCMO, where the top plates' charge balance puts it, as in ota_cm; the
* output CM is what the rows judge
meas tran guard_diff find diff at=351.2084n
meas tran guard_in find cm_in at=351.2084n
meas tran guard_cm find cm_out at=351.2084n
meas tran guard_cmc find v(CMC) at=351.2084n
let guard_balance = guard_in - guard_cm
meas tran guard_outp find v(OUTP) at=351.2084n
meas tran guard_outn find v(OUTN) at=351.2084n
meas tran guard_vgp find v(VGP) at=351.2084n
meas tran guard_vgn find v(VGN) at=351.2084n
echo "guard at -0.7 V: OUTP $&guard_outp OUTN $&guard_outn VGP $&guard_vgp VGN $&guard_vgn CMC $&guard_cmc"
echo "guard: output CM $&guard_cm from VCMO, differential $&guard_diff, input CM $&guard_in from VCMI"
if abs(guard_diff + 0.7) > 0.01 | abs(guard_balance) > 0.02
  echo "Error: operating point off: differential $&guard_diff, input CM $&guard_in from VCMI against an output CM error of $&guard_cm"
end

* the step at every instant
meas tran step_high max cm_out from=528.3618n to=1768.442n
meas tran step_low min cm_out from=528.3618n to=1768.442n
meas tran step_diff find diff at=1768.442n
let excursion = 1000 * max(abs(step_high), abs(step_low))
echo "step: differential $&step_diff V at the end of PHI2 in cycle 4"
echo "excursion_mv = $&excursion"

* the step where the phases end, 0.5 ns before PHI1 or PHI2 falls
let phase_end_peak = 0
let phase_end = 0
while phase_end < 8
  let half = floor(phase_end / 2)
  let t_end = (1 + half) * 354.3084e-9 + 174.0534e-9 + (phase_end - 2 * half) * 177.155e-9
  meas tran cm_end find cm_out at=$&t_end
  let cm_end_mv = 1000 * cm_end
  let phase_end_peak = max(phase_end_peak, abs(cm_end_mv))
  echo "step_phase_end: $&t_end s $&cm_end_mv mV"
  let phase_end = phase_end + 1
end
echo "phase_end_mv = $&phase_end_peak"

* the kick, ending at 1832.642 ns: the output CM against its value 0.5 ns
* before the kick starts, at 5, 10, 15 and 50 ns after its end
meas tran kick_before find cm_out at=1831.042n
meas tran kick_high max cm_out from=1831.542n to=1882.642n
meas tran kick_low min cm_out from=1831.542n to=1882.642n
meas tran kick_5 find cm_out at=1837.642n
meas tran kick_10 find cm_out at=1842.642n
meas tran kick_15 find cm_out at=1847.642n
meas tran kick_50 find cm_out at=1882.642n
let kick_peak = 1000 * max(abs(kick_high - kick_before), abs(kick_low - kick_before))
let dev_5 = 1000 * (kick_5 - kick_before)
let dev_10 = 1000 * (kick_10 - kick_before)
let dev_15 = 1000 * (kick_15 - kick_before)
let dev_50 = 1000 * (kick_50 - kick_before)
echo "kick: peak $&kick_peak mV; after 5, 10, 15 ns: $&dev_5 $&dev_10 $&dev_15 mV"
let kick = abs(dev_50)
echo "kick_mv = $&kick"

* the CM time constant from 5 to 15 ns, and from each half to show one
* exponential
if dev_5 * dev_10 > 0 & dev_10 * dev_15 > 0 & abs(dev_5) > abs(dev_10) & abs(dev_10) > abs(dev_15)
  let tau_ns = 10 / ln(dev_5 / dev_15)
  let tau_first_ns = 5 / ln(dev_5 / dev_10)
  let tau_second_ns = 5 / ln(dev_10 / dev_15)
  echo "kick_fit: time constant $&tau_ns ns from 5 to 15 ns, $&tau_first_ns and $&tau_second_ns ns in each half"
else
  echo "kick_fit: no decay from 5 to 15 ns"
end
.endc
.end
