ota and dac_core loop gain in static PHI1 and static PHI2, at mid-code
* The OTA drives dac_core through Tian's probe at each output, and dac_core
* carries the external load of 1 pF a side in kit MiM capacitors. D holds code
* 7, so the held differential output is zero. Both loops are closed at DC
* only: each output reaches its virtual ground through a 1e12 H inductor and a
* source of VCMI - VCMO, and CMC follows a CM servo through another, because
* at 125 C the switches' leakage into VG and CMC outweighs a 1 TOhm feed. A
* replica OTA on its own supply, with the ota_ac load, takes the trim search
* at 27 C in static PHI2, as ota_ac's DUT does, bisecting the codes, and the
* DUT takes the code it finds.

xdut VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VGP VGN XP XN CMC PHI1 PHI2 VCMO ota
xcore VDD VSS VREFP VREFN PHI1 PHI2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13
+ YP YN VGP VGN VCMI dac_core

vsupply VDD 0 {vdd}
vvss VSS 0 0
ibias VDD IBIAS dc 10u
vphi1 PHI1 0 0
vphi2 PHI2 0 {vdd}
vvcmo VCMO 0 0.9
vrefp VREFP 0 1.25
vrefn VREFN 0 0.55

* code 7
vd0 D0 0 {vdd}
vd1 D1 0 {vdd}
vd2 D2 0 {vdd}
vd3 D3 0 {vdd}
vd4 D4 0 {vdd}
vd5 D5 0 {vdd}
vd6 D6 0 {vdd}
vd7 D7 0 0
vd8 D8 0 0
vd9 D9 0 0
vd10 D10 0 0
vd11 D11 0 0
vd12 D12 0 0
vd13 D13 0 0

* probe
vprobep YP XP dc 0 ac 0
vproben YN XN dc 0 ac 0
iprobep 0 XP dc 0 ac 0
iproben 0 XN dc 0 ac 0

* external load
xextp YP 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xextn YN 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1

* DUT loops at DC and its code
lfbp YP fbp 1e12
vheldp VGP fbp dc -0.7
lfbn YN fbn 1e12
vheldn VGN fbn dc -0.7
bservo servo 0 v = 0.9 + 0.9 * tanh((1000 * ((v(YP) + v(YN)) / 2 - v(VCMO)) - 0.2) / 0.9)
lservo servo CMC 1e12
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
.nodeset v(CMC)=0.7 v(XP)=0.9 v(XN)=0.9 v(YP)=0.9 v(YN)=0.9 v(VGP)=0.2 v(VGN)=0.2 v(VCMI)=0.2

.include $ROOT/benches/trim_search.inc

.control
alter vcode dc = $trim_code
alter @vrinp[acmag] = 0
alter @vrinn[acmag] = 0
set probe_xp = XP
set probe_xn = XN
set probe_yp = YP
set probe_yn = YN
set probe_gp = VGP
set probe_gn = VGN
set probe_cmc = CMC
set probe_vcmi = VCMI
set probe_vcmo = 0.9
set probe_held = 0
let supply = @vsupply[dc]
set supply = $&supply

* static PHI1
alter vphi1 dc = $supply
alter vphi2 dc = 0
set probe_label = PHI1
.endc
.include $ROOT/benches/loop_probe.inc
.control
set pm1 = $loop_pm
set fc1 = $loop_fc
set beta1 = $loop_beta
set betafc1 = $loop_beta_fc

* static PHI2
alter vphi1 dc = 0
alter vphi2 dc = $supply
set probe_label = PHI2
.endc
.include $ROOT/benches/loop_probe.inc
.control
set pm2 = $loop_pm
set fc2 = $loop_fc
set beta2 = $loop_beta
set betafc2 = $loop_beta_fc

* the lower phase margin, with its crossover and feedback factor
let fc1_mhz = $fc1 / 1e6
let fc2_mhz = $fc2 / 1e6
let fc_mhz = $loop_worst_fc / 1e6
echo "pm_phi1_deg = $pm1"
echo "pm_phi2_deg = $pm2"
echo "crossover_phi1_mhz = $&fc1_mhz"
echo "crossover_phi2_mhz = $&fc2_mhz"
echo "beta_phi1 = $beta1"
echo "beta_phi2 = $beta2"
echo "beta_at_crossover: $betafc1 in PHI1, $betafc2 in PHI2"
echo "lower phase margin in $loop_worst_label"
echo "pm_deg = $loop_worst_pm"
echo "crossover_mhz = $&fc_mhz"
echo "beta = $loop_worst_beta"
.endc
.end
