* trim replica: an ota on its own supply and IBIAS in static PHI2, with the
* ota_ac load and both DC loops closed as in ota_ac, whose TRIM pins follow
* vsearch; trim_search.inc searches it at 27 C and the bench then applies
* its code to the DUT
* in: the bench's nets VSS and VCMO and the parameter vdd
* out: the search's nutmeg variables search_p and search_n

xreplica VDDR VSS IBIASR RTRIM0 RTRIM1 RTRIM2 RTRIM3 RVGP RVGN ROUTP ROUTN RCMC RPHI1 RPHI2 VCMO ota
vreplica VDDR 0 {vdd}
ibiasr VDDR IBIASR dc 10u
vrphi1 RPHI1 0 0
vrphi2 RPHI2 0 {vdd}
vsearch rcode 0 0
brtrim0 RTRIM0 0 v = {vdd} * (floor(v(rcode) + 0.5) - 2 * floor(v(rcode) / 2 + 0.25))
brtrim1 RTRIM1 0 v = {vdd} * (floor(v(rcode) / 2 + 0.25) - 2 * floor(v(rcode) / 4 + 0.125))
brtrim2 RTRIM2 0 v = {vdd} * (floor(v(rcode) / 4 + 0.125) - 2 * floor(v(rcode) / 8 + 0.0625))
brtrim3 RTRIM3 0 v = {vdd} * (floor(v(rcode) / 8 + 0.0625) - 2 * floor(v(rcode) / 16 + 0.03125))
rrfbp ROUTP rfbp 1e12 noisy=0
vrheldp rgp rfbp dc -0.7
crgp rgp 0 1
vrinp RVGP rgp dc 0 ac 0.5
rrfbn ROUTN rfbn 1e12 noisy=0
vrheldn rgn rfbn dc -0.7
crgn rgn 0 1
vrinn RVGN rgn dc 0 ac -0.5
brservo rservo 0 v = 0.9 + 0.9 * tanh((1000 * ((v(ROUTP) + v(ROUTN)) / 2 - v(VCMO)) - 0.2) / 0.9)
lrservo rservo RCMC 1e12
xrextp ROUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xrnetp ROUTP 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xrextn ROUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xrnetn ROUTN 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
.nodeset v(RCMC)=0.7 v(ROUTP)=0.9 v(ROUTN)=0.9

.control
set search_p = ROUTP
set search_n = ROUTN
.endc
