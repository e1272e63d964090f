ota_sink_pair BSIM vdsat against 2 Id / gm at 135.6 uA, ss, 125 C, schematic
.include models.spice
.include ../../netlist/ota_sink_pair.spice
.temp 125

xsink VBN SINKN SINKP 0 ota_sink_pair
vsinkp SINKP 0 0.25
vsinkn SINKN 0 0.25
vbn VBN 0 dc 0.7 ac 1

.control
set num_threads=1
dc vbn 0.3 1.3 0.5m
let isink = -(i(vsinkp) + i(vsinkn)) / 2
meas dc vbcode15 when isink=135.6e-6
set vbcode15 = "$&vbcode15"
alter vbn dc = $vbcode15
op
let vdsat = @m.xsink.xm3_5.msky130_fd_pr__nfet_01v8[vdsat]
echo "vdsat_v = $&vdsat"
ac lin 1 1k 1k
let gmsink = abs(i(vsinkp) + i(vsinkn)) / 2
let vstar = 2 * 135.6e-6 / gmsink
echo "vstar_v = $&vstar"
.endc
.end
