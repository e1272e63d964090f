common-mode loop of the ota with dac_core in static PHI1 at code 7, trim code CODE, schematic
* The hand figure of the CM time constant that cmfb_step fits after its kick:
* tau = (C_held - k C_s) / (k gm_c), with gm_c the CMFB device of one side
* (M3c, four fingers), C_s one sense capacitor, k the share of an output's
* CM step that reaches CMC, and C_held the CM capacitance at one output with
* CMC held. The same AC run with CMC free gives the loop's admittance
* Y = k gm_c + j w (C_held - k C_s), whose ratio is the second figure. Both
* are taken at 20 MHz, near 1 / (2 pi tau): below a few MHz a slower CM path
* lowers the free loop's apparent capacitance (0.68 pF at 1 MHz against
* 1.21 pF from 5 to 40 MHz at tt, 27 C and code 4).
.include models.spice
.include cells.spice
.include setup.spice

xdut VDD 0 IBIAS T0 T1 T2 T3 VGP VGN OUTP OUTN CMC PHI1 PHI2 VCMO ota
xcore VDD 0 VREFP VREFN PHI1 PHI2 VDD VDD VDD VDD VDD VDD VDD 0 0 0 0 0 0 0
+ OUTP OUTN VGP VGN VCMI dac_core
vsupply VDD 0 1.8
ibias VDD IBIAS dc 10u
vcode code 0 {code}
bt0 T0 0 v = 1.8 * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
bt1 T1 0 v = 1.8 * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
bt2 T2 0 v = 1.8 * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
bt3 T3 0 v = 1.8 * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
vphi1 PHI1 0 1.8
vphi2 PHI2 0 0
vvcmo VCMO 0 0.9
vrefp VREFP 0 1.25
vrefn VREFN 0 0.55
xextp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xextn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1

* both loops closed at DC only, as in ota_loop
lfbp OUTP fbp 1e12
vheldp VGP fbp dc -0.7
lfbn OUTN fbn 1e12
vheldn VGN fbn dc -0.7
bservo servo 0 v = 0.9 + 0.9 * tanh((1000 * ((v(OUTP) + v(OUTN)) / 2 - v(VCMO)) - 0.2) / 0.9)
lservo servo CMC 1e12
.nodeset v(CMC)=0.7 v(OUTP)=0.9 v(OUTN)=0.9 v(VGP)=0.2 v(VGN)=0.2 v(VCMI)=0.2

* CMC held at AC when chold is 1 F
chold CMC 0 1e-18

* a CM current into both outputs
iop 0 OUTP dc 0 ac 0.5
ion 0 OUTN dc 0 ac 0.5

* one sense capacitor alone
xcs CS 0 0 ota_sense_cap
vcs CS 0 dc 0 ac 1

.control
set num_threads=1
op
let gm_c = 4 * @m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[gm]
let gm_c_us = 1e6 * gm_c
echo "gm_c_us = $&gm_c_us"
set gm_c = $&gm_c

ac lin 1 20meg 20meg
let w = 2 * pi * 20e6
let c_s = abs(i(vcs)) / w
let y_free = 0.5 / v(OUTP)
let k = real(v(CMC) / v(OUTP))
let g_free = real(y_free)
let c_free = imag(y_free) / w
let tau_ac_ns = 1e9 * c_free / g_free
let c_s_ff = 1e15 * c_s
set c_s = $&c_s
set k = $&k
let c_free_pf = 1e12 * c_free
let g_free_us = 1e6 * g_free
echo "c_s_ff = $&c_s_ff"
echo "k = $&k"
echo "loop_g_us = $&g_free_us"
echo "loop_c_pf = $&c_free_pf"
echo "tau_ac_ns = $&tau_ac_ns"

alter chold = 1
ac lin 1 20meg 20meg
let w = 2 * pi * 20e6
let c_held = imag(0.5 / v(OUTP)) / w
let c_held_pf = 1e12 * c_held
let tau_hand_ns = 1e9 * (c_held - $k * $c_s) / ($k * $gm_c)
echo "c_held_pf = $&c_held_pf"
echo "tau_hand_ns = $&tau_hand_ns"
.endc
.end
