* behavioural ota for the ota_trim testbench tests
* the deck must set every ota_* parameter with a .param

* Inverting differential transconductor of fixed gm whose supply current is
* ota_idd0 to ota_idd15 at TRIM codes 0 to 15. Each output sees ota_rout to
* 0.9 V, and CMC lowers both outputs by one volt a volt above 0.7 V.
.subckt ota vdd vss ibias trim0 trim1 trim2 trim3 vgp vgn outp outn cmc phi1 phi2 vcmo
bcode code vss v = (v(trim0, vss) + 2 * v(trim1, vss) + 4 * v(trim2, vss) + 8 * v(trim3, vss)) / v(vdd, vss)

* supply current
bidd vdd vss i = pwl(v(code, vss), 0, ota_idd0, 1, ota_idd1, 2, ota_idd2, 3, ota_idd3, 4, ota_idd4,
+ 5, ota_idd5, 6, ota_idd6, 7, ota_idd7, 8, ota_idd8, 9, ota_idd9, 10, ota_idd10, 11, ota_idd11,
+ 12, ota_idd12, 13, ota_idd13, 14, ota_idd14, 15, ota_idd15)

* differential pair
bdiffp outp vss i = ota_gm * v(vgp, vgn) / 2
bdiffn vss outn i = ota_gm * v(vgp, vgn) / 2

* input leakage
* ota_igate is drawn from each input at code ota_leak_code alone, or at every
* code when ota_leak_code is -1. It lowers VGP and VGN by ota_igate times the
* bench's 1 TOhm feeds.
bgatep vgp vss i = ota_igate * (ota_leak_code < 0 || abs(v(code, vss) - ota_leak_code) < 0.5 ? 1 : 0)
bgaten vgn vss i = ota_igate * (ota_leak_code < 0 || abs(v(code, vss) - ota_leak_code) < 0.5 ? 1 : 0)

* cm control
bcmp outp vss i = (v(cmc, vss) - 0.7) / ota_rout
bcmn outn vss i = (v(cmc, vss) - 0.7) / ota_rout

* loads
vref ref vss dc 0.9
rp outp ref {ota_rout}
rn outn ref {ota_rout}

* IBIAS is terminated because ngspice 45 crashes in op on a current source
* into an open node when the deck has a .nodeset, as the bench does.
rbias ibias vss 10k
.ends
