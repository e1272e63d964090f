ota_trim_mirror master current at every trim code
* IBIAS is 10 uA from the supply and OUT is held at 0.5 V, below the lowest
* voltage that the OTA's pfet diode takes at ss and -40 C. The trim bits
* follow the swept code, so one DC sweep steps through all 16 codes.

xdut IBIAS OUT TRIM0 TRIM1 TRIM2 TRIM3 VSS ota_trim_mirror

vsupply vdd 0 {vdd}
vvss VSS 0 0
ibias vdd IBIAS dc 10u
vout OUT 0 0.5

vcode code 0 0
btrim0 TRIM0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
btrim1 TRIM1 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 TRIM2 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
btrim3 TRIM3 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))

.control
dc vcode 0 15 1
let iout = -i(vout)
* the nominal step is the code 0 current over its 16 fixed units
let unit = iout[0] / 16
let step = (iout[1,15] - iout[0,14]) / unit
let error = abs(step - 1)
let worst = vecmax(error)
let code = 1
while code < 16
  let this = step[code - 1]
  echo "step_code$&code = $&this"
  let code = code + 1
end
let i0 = 1e6 * iout[0]
let i8 = 1e6 * iout[8]
let i15 = 1e6 * iout[15]
let range = iout[15] / iout[0]
echo "i_code0_ua = $&i0"
echo "i_code8_ua = $&i8"
echo "i_code15_ua = $&i15"
echo "range = $&range"
echo "worst_step_error = $&worst"
.endc
.end
