ota supply current at every trim code
* The DC loops of the ota_ac testbench hold the outputs at VCMO and the inputs
* at VCMI, and one DC sweep of vcode steps the trim bits through all 16 codes.
* The supply current includes the 10 uA of IBIAS.

xdut VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VGP VGN OUTP OUTN CMC PHI1 PHI2 VCMO ota

vsupply VDD 0 {vdd}
vvss VSS 0 0
ibias VDD IBIAS dc 10u
vphi1 PHI1 0 0
vphi2 PHI2 0 {vdd}
vvcmo VCMO 0 0.9

vcode code 0 0
btrim0 TRIM0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
btrim1 TRIM1 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 TRIM2 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
btrim3 TRIM3 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))

* DC loops
rfbp OUTP fbp 1e12 noisy=0
vheldp VGP fbp dc -0.7
rfbn OUTN fbn 1e12 noisy=0
vheldn VGN fbn dc -0.7
bservo servo 0 v = 0.9 + 0.9 * tanh((1000 * ((v(OUTP) + v(OUTN)) / 2 - v(VCMO)) - 0.2) / 0.9)
lservo servo CMC 1e12
.nodeset v(CMC)=0.7 v(OUTP)=0.9 v(OUTN)=0.9

.control
dc vcode 0 15 1
let idd = -i(vsupply)

* operating point held at every code
let cm_out = (v(OUTP) + v(OUTN)) / 2
let cm_error = vecmax(abs(cm_out - 0.9))
let diff_error = vecmax(abs(v(OUTP) - v(OUTN)))
let cm_in_error = vecmax(abs((v(VGP) + v(VGN)) / 2 - 0.2))
let outp0 = v(OUTP)[0]
let outn0 = v(OUTN)[0]
let vgp0 = v(VGP)[0]
let vgn0 = v(VGN)[0]
let cmc0 = v(CMC)[0]
let outp15 = v(OUTP)[15]
let outn15 = v(OUTN)[15]
let vgp15 = v(VGP)[15]
let vgn15 = v(VGN)[15]
let cmc15 = v(CMC)[15]
echo "guard at code 0: OUTP $&outp0 OUTN $&outn0 VGP $&vgp0 VGN $&vgn0 CMC $&cmc0"
echo "guard at code 15: OUTP $&outp15 OUTN $&outn15 VGP $&vgp15 VGN $&vgn15 CMC $&cmc15"
if cm_error > 0.02 | diff_error > 0.01 | cm_in_error > 0.02
  echo "Error: operating point off over the codes: output CM by $&cm_error, differential by $&diff_error, input CM by $&cm_in_error"
end

* every step must raise the current
let step = idd[1,15] - idd[0,14]
let least = vecmin(step) * 1e6
let monotonic = 0
if vecmin(step) > 0
  let monotonic = 1
end
let i0 = 1e6 * idd[0]
let i8 = 1e6 * idd[8]
let i15 = 1e6 * idd[15]
let range = idd[15] / idd[0]
echo "idd_code0_ua = $&i0"
echo "idd_code8_ua = $&i8"
echo "idd_code15_ua = $&i15"
echo "idd_range = $&range"
echo "least_step_ua = $&least"
echo "monotonic = $&monotonic"
.endc
.end
