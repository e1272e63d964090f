dac_series_res unit resistance, spread of the 28 units, VCMI, divider current and VCMI corner
* each unit resistor carries 50 mV about 0.9 V, the middle of the references;
* the divider hangs from the supply with only its decap on VCMI, and 1 V of AC
* on the supply finds the corner of the divider's Thevenin resistance with the decap

Xres RP0 RP1 RP2 RP3 RP4 RP5 RP6 RP7 RP8 RP9 RP10 RP11 RP12 RP13
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13
+ RN0 RN1 RN2 RN3 RN4 RN5 RN6 RN7 RN8 RN9 RN10 RN11 RN12 RN13
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13
+ VDD VCMI VSS dac_series_res
Xdecap VCMI VSS dac_vcmi_decap

vsupply VDD 0 dc {vdd} ac 1
vvss VSS 0 0

* 0.95 V at the switch end, 0.9 V at the plate end
vrp0 RP0 0 0.95
vbp0 BP0 0 0.9
vrp1 RP1 0 0.95
vbp1 BP1 0 0.9
vrp2 RP2 0 0.95
vbp2 BP2 0 0.9
vrp3 RP3 0 0.95
vbp3 BP3 0 0.9
vrp4 RP4 0 0.95
vbp4 BP4 0 0.9
vrp5 RP5 0 0.95
vbp5 BP5 0 0.9
vrp6 RP6 0 0.95
vbp6 BP6 0 0.9
vrp7 RP7 0 0.95
vbp7 BP7 0 0.9
vrp8 RP8 0 0.95
vbp8 BP8 0 0.9
vrp9 RP9 0 0.95
vbp9 BP9 0 0.9
vrp10 RP10 0 0.95
vbp10 BP10 0 0.9
vrp11 RP11 0 0.95
vbp11 BP11 0 0.9
vrp12 RP12 0 0.95
vbp12 BP12 0 0.9
vrp13 RP13 0 0.95
vbp13 BP13 0 0.9
vrn0 RN0 0 0.95
vbn0 BN0 0 0.9
vrn1 RN1 0 0.95
vbn1 BN1 0 0.9
vrn2 RN2 0 0.95
vbn2 BN2 0 0.9
vrn3 RN3 0 0.95
vbn3 BN3 0 0.9
vrn4 RN4 0 0.95
vbn4 BN4 0 0.9
vrn5 RN5 0 0.95
vbn5 BN5 0 0.9
vrn6 RN6 0 0.95
vbn6 BN6 0 0.9
vrn7 RN7 0 0.95
vbn7 BN7 0 0.9
vrn8 RN8 0 0.95
vbn8 BN8 0 0.9
vrn9 RN9 0 0.95
vbn9 BN9 0 0.9
vrn10 RN10 0 0.95
vbn10 BN10 0 0.9
vrn11 RN11 0 0.95
vbn11 BN11 0 0.9
vrn12 RN12 0 0.95
vbn12 BN12 0 0.9
vrn13 RN13 0 0.95
vbn13 BN13 0 0.9

.control
op
let vcmi = v(vcmi)
let vdd_dc = v(vdd)
let idiv = 1e6 * abs(i(vsupply))
let rs = 0.05 / abs(i(vrp0)) / 1000
echo "r_s_kohm = $&rs"

* every unit of both sides
set rmin = 1e9
set rmax = 0
set rsum = 0
foreach side p n
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    let r = 0.05 / abs(i(vr$side$k)) / 1000
    if r < $rmin
      set rmin = "$&r"
    end
    if r > $rmax
      set rmax = "$&r"
    end
    let total = $rsum + r
    set rsum = "$&total"
  end
end
let mean = $rsum / 28
let spread = 100 * ($rmax - $rmin) / mean
echo "r_s_min_kohm = $rmin"
echo "r_s_max_kohm = $rmax"
echo "r_s_spread_pct = $&spread"

echo "vcmi_v = $&vcmi"
echo "divider_current_ua = $&idiv"

* Thevenin resistance from the two legs at DC, then the corner 3 dB under the DC ratio
let ratio = vcmi / vdd_dc
let rth = vcmi * (vdd_dc - vcmi) / (vdd_dc * abs(i(vsupply))) / 1000
set ratio = "$&ratio"
set rth = "$&rth"
ac dec 50 1k 100meg
let target = db($ratio) - 3
meas ac vcmi_corner_hz when vdb(vcmi)=$&target
let fc = vcmi_corner_hz / 1000
let cdecap = 1e12 / (2 * 3.14159265 * vcmi_corner_hz * $rth * 1000)
echo "rth_kohm = $rth"
echo "vcmi_corner_khz = $&fc"
echo "decap_pf = $&cdecap"
.endc
.end
