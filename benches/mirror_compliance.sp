ota_trim_mirror output compliance at code 15
* OUT is stepped down from 0.5 V, where mirror_codes holds it, and the lowest
* OUT that keeps the code 15 current within 1 % of its value at 0.5 V is
* interpolated between the steps; the output resistance comes from the first step

xdut IBIAS OUT TRIM0 TRIM1 TRIM2 TRIM3 VSS ota_trim_mirror

vsupply vdd 0 {vdd}
vvss VSS 0 0
ibias vdd IBIAS dc 10u
vout OUT 0 0.5
vtrim0 TRIM0 0 {vdd}
vtrim1 TRIM1 0 {vdd}
vtrim2 TRIM2 0 {vdd}
vtrim3 TRIM3 0 {vdd}

.control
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
