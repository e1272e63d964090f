ota_trim_mirror at code 8 into a pfet diode
* the diode, pfet_01v8 of 4 x 10 / 1 um, stands in for the OTA's bias input,
* so the current shows how the held code drifts with the load's voltage

xdut IBIAS DIODE VSS VSS VSS TRIM3 VSS ota_trim_mirror

vsupply vdd 0 {vdd}
vvss VSS 0 0
ibias vdd IBIAS dc 10u
vtrim3 TRIM3 0 {vdd}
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
.endc
.end
