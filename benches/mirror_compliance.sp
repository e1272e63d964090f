ota_trim_mirror output compliance at code 15 and its current into a pfet diode
* OUT is stepped down from 0.5 V, where mirror_codes holds it, and the lowest
* OUT that keeps the code 15 current within 1 % of its value at 0.5 V is
* interpolated between the steps; the output resistance comes from the first step.
* A second mirror at code 8 drives a pfet_01v8 diode of 4 x 10 / 1 um, a stand-in
* for the OTA's bias input, so its current shows the drift of the load voltage.

xdut IBIAS OUT TRIM0 TRIM1 TRIM2 TRIM3 VSS ota_trim_mirror

vsupply vdd 0 {vdd}
vvss VSS 0 0
ibias vdd IBIAS dc 10u
vout OUT 0 0.5
vtrim0 TRIM0 0 {vdd}
vtrim1 TRIM1 0 {vdd}
vtrim2 TRIM2 0 {vdd}
vtrim3 TRIM3 0 {vdd}

xload IBIAS2 DIODE VSS VSS VSS TRIM3 VSS ota_trim_mirror
ibias2 vdd IBIAS2 dc 10u
vsense vdd SUPPLY 0
xp0 DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 W=10 L=1
xp1 DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 W=10 L=1
xp2 DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 W=10 L=1
xp3 DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 W=10 L=1

.control
op
let idiode = 1e6 * i(vsense)
let vdiode = v(DIODE)
echo "i_code8_diode_ua = $&idiode"
echo "vout_diode_v = $&vdiode"

dc vout 0.5 0.15 -0.025
let share = -i(vout) / (-i(vout)[0])
let sweep = v(OUT)
let current = -i(vout)
let rout = 1e-6 * (sweep[0] - sweep[1]) / (current[0] - current[1])
echo "rout_mohm = $&rout"
let k = 0
while k < length(share)
  if share[k] < 0.99
    break
  end
  let k = k + 1
end
if k = length(share)
  echo "the code 15 current stays within 1 % down to 0.15 V"
  quit 1
end
let above = k - 1
let vmin = sweep[k] + (0.99 - share[k]) / (share[above] - share[k]) * (sweep[above] - sweep[k])
echo "vout_min_v = $&vmin"
.endc
.end
