ota_input_pair and ota_sink_pair transconductance and overdrive
* the input pair runs from a 120 uA tail with its drains at 0.3 V; the sink
* pair has both drains at 0.25 V, where the low-voltage cascode bias holds them,
* and its gate voltage for each current is found from a DC sweep

xin VGP VGN FOLDP FOLDN TAIL VSS ota_input_pair
xsink VBN SINKN SINKP VSS ota_sink_pair

vsupply vdd 0 {vdd}
vvss VSS 0 0

* input pair
itail vdd TAIL dc 120u
vvgp VGP 0 dc 0.2 ac 1
vvgn VGN 0 dc 0.2
vfoldp FOLDP 0 0.3
vfoldn FOLDN 0 0.3

* sink pair
vsinkp SINKP 0 0.25
vsinkn SINKN 0 0.25
vbn VBN 0 dc 0.7 ac 1

.control
* input pair at 60 uA a side, gm from the differential current
op
let idin = (i(vfoldp) + i(vfoldn)) / 2
set idin = "$&idin"
ac lin 1 1k 1k
let gmin = abs(i(vfoldp) - i(vfoldn))
let vstarin = 2 * $idin / gmin
let idin = 1e6 * $idin
let gmin = 1000 * gmin
echo "id_input_ua = $&idin"
echo "gm_input_ms = $&gmin"
echo "vstar_input_v = $&vstarin"

* sink gate voltages at 105 and 135.6 uA a device, 14 / 16 of the sink current at codes 8 and 15
dc vbn 0.3 1.3 0.5m
let isink = -(i(vsinkp) + i(vsinkn)) / 2
meas dc vbmid when isink=105e-6
meas dc vbcode15 when isink=135.6e-6
* the next analysis hides the sweep's vectors
set vbmid = "$&vbmid"
set vbcode15 = "$&vbcode15"

* sink at 105 uA
alter vbn dc = $vbmid
op
let idsink = -(i(vsinkp) + i(vsinkn)) / 2
set idsink = "$&idsink"
ac lin 1 1k 1k
let gmsink = abs(i(vsinkp) + i(vsinkn)) / 2
let vstarsink = 2 * $idsink / gmsink
let idsink = 1e6 * $idsink
let gmsink = 1000 * gmsink
echo "id_sink_ua = $&idsink"
echo "gm_sink_ms = $&gmsink"
echo "vstar_sink_v = $&vstarsink"

* sink at 135.6 uA, the code 15 current
alter vbn dc = $vbcode15
op
let idsink = -(i(vsinkp) + i(vsinkn)) / 2
set idsink = "$&idsink"
ac lin 1 1k 1k
let gmsink = abs(i(vsinkp) + i(vsinkn)) / 2
let vstarsink = 2 * $idsink / gmsink
let idsink = 1e6 * $idsink
echo "id_sink_code15_ua = $&idsink"
echo "vstar_sink_code15_v = $&vstarsink"
.endc
.end
