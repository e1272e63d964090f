* behavioural ota and MiM capacitor for the ota_ac testbench tests
* the deck must set every ota_* parameter with a .param

* Inverting differential transconductor. Its gm rises by ota_gmstep a TRIM
* code and moves by ota_tc a degree away from 27 C. Each output sees ota_rout
* to an internal ota_vref, and CMC lowers both outputs by ota_kcm volts a volt
* above 0.7 V.
.subckt ota vdd vss ibias trim0 trim1 trim2 trim3 vgp vgn outp outn cmc phi1 phi2 vcmo
bcode code vss v = (v(trim0, vss) + 2 * v(trim1, vss) + 4 * v(trim2, vss) + 8 * v(trim3, vss)) / v(vdd, vss)
bgm gm vss v = (ota_gm0 + ota_gmstep * floor(v(code, vss) + 0.5)) * (1 + ota_tc * (temper - 27))

* gain scale at the held output
* The scale is ota_kn near -0.7 V and ota_kp near +0.7 V, flat within 0.1 V of
* each held output so that the expected gains are exact. It reads the output
* through 1 TOhm and 1 F, so the ac analysis sees no small-signal term from it.
bcopy copy vss v = v(outp, outn)
rslow copy slow 1e12
cslow slow vss 1
bscale scale vss v = pwl(v(slow, vss), -0.8, ota_kn, -0.6, ota_kn, -0.1, 1, 0.1, 1, 0.6, ota_kp, 0.8, ota_kp)

* differential pair
bdiffp outp vss i = v(gm, vss) * v(scale, vss) * v(vgp, vgn) / 2
bdiffn vss outn i = v(gm, vss) * v(scale, vss) * v(vgp, vgn) / 2

* input leakage
* ota_igate is drawn from each input, which lowers VGP and VGN by
* ota_igate times the bench's 1 TOhm feeds. ota_idiff is drawn from VGP and
* returned into VGN on top of it, which the differential loop turns into an
* output offset of ota_idiff times 1 TOhm.
igatep vgp vss dc {ota_igate + ota_idiff / 2}
igaten vgn vss dc {ota_igate - ota_idiff / 2}

* cm control
bcmp outp vss i = ota_kcm * (v(cmc, vss) - 0.7) / ota_rout
bcmn outn vss i = ota_kcm * (v(cmc, vss) - 0.7) / ota_rout

* loads
vref ref vss dc {ota_vref}
rp outp ref {ota_rout}
rn outn ref {ota_rout}

* IBIAS is terminated because ngspice 45 crashes in op on a current source
* into an open node when the deck has a .nodeset, as the bench does.
rbias ibias vss 10k
.ends

* MiM capacitor at 2 fF per um2 of plate
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cmim c0 c1 {2e-15 * w * l}
.ends
