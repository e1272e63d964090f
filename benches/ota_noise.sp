ota input-referred noise from 20 Hz to 20 kHz in static PHI2
* A replica OTA on its own supply and IBIAS, with the ota_ac load and DC loops,
* takes the trim search at 27 C, and the DUT takes the code it finds. The DUT's
* loops are closed at DC only, through 1 TOhm without noise from each output
* to its input and through a noiseless inductor from the CM servo to CMC. One
* source drives the differential input through noiseless controlled sources,
* so that inoise_total is the differential input-referred noise.

xdut VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VGP VGN OUTP OUTN CMC PHI1 PHI2 VCMO ota

vsupply VDD 0 {vdd}
vvss VSS 0 0
ibias VDD IBIAS dc 10u
vphi1 PHI1 0 0
vphi2 PHI2 0 {vdd}
vvcmo VCMO 0 0.9

* replica, searched through vsearch
.include $ROOT/benches/trim_replica.inc

* DUT, at the code that vcode holds
vcode code 0 0
btrim0 TRIM0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
btrim1 TRIM1 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 TRIM2 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
btrim3 TRIM3 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
vdrive drive 0 dc 0 ac 1
rfbp OUTP fbp 1e12 noisy=0
vheldp gp fbp dc -0.7
cgp gp 0 1
einp VGP gp drive 0 0.5
rfbn OUTN fbn 1e12 noisy=0
vheldn gn fbn dc -0.7
cgn gn 0 1
einn VGN gn drive 0 -0.5
bservo servo 0 v = 0.9 + 0.9 * tanh((1000 * ((v(OUTP) + v(OUTN)) / 2 - v(VCMO)) - 0.2) / 0.9)
lservo servo CMC 1e12
.nodeset v(CMC)=0.7 v(OUTP)=0.9 v(OUTN)=0.9
xextp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xnetp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xextn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xnetn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8

.include $ROOT/benches/trim_search.inc

.control
alter vcode dc = $trim_code
op
let cm_out = (v(OUTP) + v(OUTN)) / 2
let diff = v(OUTP) - v(OUTN)
let cm_in = (v(VGP) + v(VGN)) / 2
let outp = v(OUTP)
let outn = v(OUTN)
let vgp = v(VGP)
let vgn = v(VGN)
let cmc = v(CMC)
echo "guard at 0 V: OUTP $&outp OUTN $&outn VGP $&vgp VGN $&vgn CMC $&cmc"
if abs(cm_out - 0.9) > 0.02 | abs(diff) > 0.01 | abs(cm_in - 0.2) > 0.02
  echo "Error: operating point off: output CM $&cm_out, differential $&diff, input CM $&cm_in"
end

* the replica at the code it chose
let rcm_out = (v(ROUTP) + v(ROUTN)) / 2
let rdiff = v(ROUTP) - v(ROUTN)
let rcm_in = (v(RVGP) + v(RVGN)) / 2
let routp = v(ROUTP)
let routn = v(ROUTN)
let rvgp = v(RVGP)
let rvgn = v(RVGN)
let rcmc = v(RCMC)
echo "replica guard at 0 V: OUTP $&routp OUTN $&routn VGP $&rvgp VGN $&rvgn CMC $&rcmc"
if abs(rcm_out - 0.9) > 0.02 | abs(rdiff) > 0.01 | abs(rcm_in - 0.2) > 0.02
  echo "Error: replica operating point off: output CM $&rcm_out, differential $&rdiff, input CM $&rcm_in"
end

* KLU makes no noise plot, so the analysis runs on the sparse solver
option sparse
set plot_before_noise = $curplot
noise v(OUTP, OUTN) vdrive dec 20 20 20k 1
.include $ROOT/benches/noise_plot_guard.inc
let input_uv = 1e6 * inoise_total
let output_uv = 1e6 * onoise_total
echo "input_noise_uvrms = $&input_uv"
echo "output_noise_uvrms = $&output_uv"

* each device's share, for scripts/noise_share.py
set filetype = ascii
write ota_noise.raw
.endc
.end
