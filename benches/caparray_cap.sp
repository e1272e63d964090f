caparray unit, DAC, hold and cross-side capacitance of the extracted MiM array
* every port sits at 0 V; one port at a time carries 1 V of AC, and the current
* into another port's source gives the capacitance between the two

Xarray BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13
+ TP TN VGP VGN OUTP OUTN VSS dac_caparray

VBP0 BP0 0 dc 0 ac 0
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
VTP TP 0 dc 0 ac 0
VTN TN 0 dc 0 ac 0
VVGP VGP 0 dc 0 ac 0
VVGN VGN 0 dc 0 ac 0
VOUTP OUTP 0 dc 0 ac 0
VOUTN OUTN 0 dc 0 ac 0
VVSS VSS 0 dc 0 ac 0

.control
* 1e15 / (2 pi 1 MHz) turns a current per volt into fF
set tofemto = 159154943.09

* unit P0 alone
alter vbp0 acmag = 1
ac lin 1 1e6 1e6
let c = abs(i(vtp)) * $tofemto
echo "c_unit_ff = $&c"
alter vbp0 acmag = 0

* every DAC unit, bottom plate against its own joined top plates
set cmin = 1e9
set cmax = 0
set csum = 0
foreach side p n
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    alter vb$side$k acmag = 1
    ac lin 1 1e6 1e6
    let c = abs(i(vt$side)) * $tofemto
    if c < $cmin
      set cmin = "$&c"
    end
    if c > $cmax
      set cmax = "$&c"
    end
    let total = $csum + c
    set csum = "$&total"
    alter vb$side$k acmag = 0
  end
end
let mean = $csum / 28
let spread = 100 * ($cmax - $cmin) / mean
echo "c_unit_min_ff = $cmin"
echo "c_unit_max_ff = $cmax"
echo "unit_spread_pct = $&spread"

* the 14 DAC units of one side together
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter vbp$k acmag = 1
end
ac lin 1 1e6 1e6
let c = abs(i(vtp)) * $tofemto
set dac_p = "$&c"
echo "c_dac_p_ff = $&c"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter vbp$k acmag = 0
  alter vbn$k acmag = 1
end
ac lin 1 1e6 1e6
let c = abs(i(vtn)) * $tofemto
echo "c_dac_n_ff = $&c"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter vbn$k acmag = 0
end

* hold units of one side, and what each side's output couples into the other
alter voutp acmag = 1
ac lin 1 1e6 1e6
let c = abs(i(vvgp)) * $tofemto
let ratio = c / $dac_p
echo "c_hold_p_ff = $&c"
echo "hold_to_dac = $&ratio"
let cross = abs(i(vvgn)) * $tofemto
set cross_outp = "$&cross"
alter voutp acmag = 0
alter voutn acmag = 1
ac lin 1 1e6 1e6
let c = abs(i(vvgn)) * $tofemto
echo "c_hold_n_ff = $&c"
let cross = abs(i(vvgp)) * $tofemto
set cross_outn = "$&cross"
alter voutn acmag = 0

* couplings between the two sides' top plates
alter vtp acmag = 1
ac lin 1 1e6 1e6
let cross = abs(i(vvgn)) * $tofemto
set cross_tp = "$&cross"
alter vtp acmag = 0
alter vtn acmag = 1
ac lin 1 1e6 1e6
let cross = abs(i(vvgp)) * $tofemto
set cross_tn = "$&cross"
alter vtn acmag = 0
alter vvgp acmag = 1
ac lin 1 1e6 1e6
let cross = abs(i(vvgn)) * $tofemto
let total = cross + $cross_tp + $cross_tn + $cross_outp + $cross_outn
echo "side_cross_ff = $&total"
.endc
.end
