* behavioural OTA whose transconductance follows the TRIM code
* the output is inverting, and tc scales gm per degree away from 27 C
.subckt stub_ota inp inn outp outn trim0 trim1 trim2 trim3
+ g0=0 g1=0 g2=0 g3=0 g4=0 g5=0 g6=0 g7=0 g8=0 g9=0 g10=0 g11=0 g12=0 g13=0 g14=0 g15=0 tc=0 stall=-1
bcode code 0 v = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / 1.8
bgm gm 0 v = pwl(v(code), 0, g0, 1, g1, 2, g2, 3, g3, 4, g4, 5, g5, 6, g6, 7, g7,
+ 8, g8, 9, g9, 10, g10, 11, g11, 12, g12, 13, g13, 14, g14, 15, g15) * (1 + tc * (temper - 27))
bgp 0 outn i = v(gm) * (v(inp) - v(inn))
bgn outp 0 i = v(gm) * (v(inp) - v(inn))
cload outp outn 1p
rp outp 0 10meg
rn outn 0 10meg

* stalled code
* The square root has no value within a quarter code of stall, so the
* operating point and with it the ac analysis fail at that code alone.
bstall fault 0 v = sqrt(abs(v(code) - stall) - 0.25)
rstall fault 0 1
.ends
