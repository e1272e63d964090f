caparray unit, DAC and hold capacitance of the extracted MiM array
* every port sits at 0 V; one drive at a time carries 1 V of AC, and the
* current into the opposite plate's source gives the coupling capacitance

Xarray BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13
+ TP TN VGP VGN OUTP OUTN VSS dac_caparray

VBP0 BP0 0 dc 0 ac 1
VBP1 BP1 0 dc 0 ac 0
VBP2 BP2 0 dc 0 ac 0
VBP3 BP3 0 dc 0 ac 0
VBP4 BP4 0 dc 0 ac 0
VBP5 BP5 0 dc 0 ac 0
VBP6 BP6 0 dc 0 ac 0
VBP7 BP7 0 dc 0 ac 0
VBP8 BP8 0 dc 0 ac 0
VBP9 BP9 0 dc 0 ac 0
VBP10 BP10 0 dc 0 ac 0
VBP11 BP11 0 dc 0 ac 0
VBP12 BP12 0 dc 0 ac 0
VBP13 BP13 0 dc 0 ac 0
VBN0 BN0 0 dc 0 ac 0
VBN1 BN1 0 dc 0 ac 0
VBN2 BN2 0 dc 0 ac 0
VBN3 BN3 0 dc 0 ac 0
VBN4 BN4 0 dc 0 ac 0
VBN5 BN5 0 dc 0 ac 0
VBN6 BN6 0 dc 0 ac 0
VBN7 BN7 0 dc 0 ac 0
VBN8 BN8 0 dc 0 ac 0
VBN9 BN9 0 dc 0 ac 0
VBN10 BN10 0 dc 0 ac 0
VBN11 BN11 0 dc 0 ac 0
VBN12 BN12 0 dc 0 ac 0
VBN13 BN13 0 dc 0 ac 0
VTP TP 0 dc 0
VTN TN 0 dc 0
VVGP VGP 0 dc 0
VVGN VGN 0 dc 0
VOUTP OUTP 0 dc 0 ac 0
VOUTN OUTN 0 dc 0 ac 0
VVSS VSS 0 dc 0

.control
* 1e15 / (2 pi 1 MHz) turns a current per volt into fF

* unit P0 alone
ac lin 1 1e6 1e6
let c_unit_ff = abs(i(vtp)) * 159154943.09
echo "c_unit_ff = $&c_unit_ff"

* all 14 DAC units of each side
alter vbp0 acmag = 1
alter vbp1 acmag = 1
alter vbp2 acmag = 1
alter vbp3 acmag = 1
alter vbp4 acmag = 1
alter vbp5 acmag = 1
alter vbp6 acmag = 1
alter vbp7 acmag = 1
alter vbp8 acmag = 1
alter vbp9 acmag = 1
alter vbp10 acmag = 1
alter vbp11 acmag = 1
alter vbp12 acmag = 1
alter vbp13 acmag = 1
alter vbn0 acmag = 1
alter vbn1 acmag = 1
alter vbn2 acmag = 1
alter vbn3 acmag = 1
alter vbn4 acmag = 1
alter vbn5 acmag = 1
alter vbn6 acmag = 1
alter vbn7 acmag = 1
alter vbn8 acmag = 1
alter vbn9 acmag = 1
alter vbn10 acmag = 1
alter vbn11 acmag = 1
alter vbn12 acmag = 1
alter vbn13 acmag = 1
ac lin 1 1e6 1e6
let c_dac_p_ff = abs(i(vtp)) * 159154943.09
let c_dac_n_ff = abs(i(vtn)) * 159154943.09
echo "c_dac_p_ff = $&c_dac_p_ff"
set dac_p = "$&c_dac_p_ff"
echo "c_dac_n_ff = $&c_dac_n_ff"

* hold units of each side
alter vbp0 acmag = 0
alter vbp1 acmag = 0
alter vbp2 acmag = 0
alter vbp3 acmag = 0
alter vbp4 acmag = 0
alter vbp5 acmag = 0
alter vbp6 acmag = 0
alter vbp7 acmag = 0
alter vbp8 acmag = 0
alter vbp9 acmag = 0
alter vbp10 acmag = 0
alter vbp11 acmag = 0
alter vbp12 acmag = 0
alter vbp13 acmag = 0
alter vbn0 acmag = 0
alter vbn1 acmag = 0
alter vbn2 acmag = 0
alter vbn3 acmag = 0
alter vbn4 acmag = 0
alter vbn5 acmag = 0
alter vbn6 acmag = 0
alter vbn7 acmag = 0
alter vbn8 acmag = 0
alter vbn9 acmag = 0
alter vbn10 acmag = 0
alter vbn11 acmag = 0
alter vbn12 acmag = 0
alter vbn13 acmag = 0
alter voutp acmag = 1
alter voutn acmag = 1
ac lin 1 1e6 1e6
let c_hold_p_ff = abs(i(vvgp)) * 159154943.09
let c_hold_n_ff = abs(i(vvgn)) * 159154943.09
let hold_to_dac = c_hold_p_ff / $dac_p
echo "c_hold_p_ff = $&c_hold_p_ff"
echo "c_hold_n_ff = $&c_hold_n_ff"
echo "hold_to_dac = $&hold_to_dac"
.endc
.end
