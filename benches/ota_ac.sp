ota open-loop gain and unity-gain frequency at the trim code chosen at 27 C
* The PHI2 load of each output is that of the TUMBL architecture (section
* Circuits), in kit MiM capacitors so that the cap corner moves it: 1 pF
* external, and 0.97 pF for the feedback network in
* series with the input capacitance plus wiring. The sense and refresh
* capacitors are inside the OTA. Both loops are closed at DC only: each output
* reaches its input through 1 TOhm and a source of VCMI - VCMO (less half the
* held differential output), and CMC follows a CM servo through a 1e12 H
* inductor, because at 125 C the switches' leakage into CMC outweighs a
* 1 TOhm feed.

xdut VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VGP VGN OUTP OUTN CMC PHI1 PHI2 VCMO ota

vsupply VDD 0 {vdd}
vvss VSS 0 0
ibias VDD IBIAS dc 10u
vphi1 PHI1 0 0
vphi2 PHI2 0 {vdd}
vvcmo VCMO 0 0.9

* trim code from vsearch
vsearch code 0 0
btrim0 TRIM0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
btrim1 TRIM1 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 TRIM2 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
btrim3 TRIM3 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))

* differential loop, open above a fraction of a hertz
rfbp OUTP fbp 1e12 noisy=0
vheldp gp fbp dc -0.7
cgp gp 0 1
vinp VGP gp dc 0 ac 0.5
rfbn OUTN fbn 1e12 noisy=0
vheldn gn fbn dc -0.7
cgn gn 0 1
vinn VGN gn dc 0 ac -0.5

* CM loop
bservo servo 0 v = 0.9 + 0.9 * tanh((1000 * ((v(OUTP) + v(OUTN)) / 2 - v(VCMO)) - 0.2) / 0.9)
lservo servo CMC 1e12
.nodeset v(CMC)=0.7 v(OUTP)=0.9 v(OUTN)=0.9

* PHI2 load
xextp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xnetp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xextn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xnetn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8

.control
set search_p = OUTP
set search_n = OUTN
.endc

.include $ROOT/benches/trim_search.inc

.control
* gain at zero output and at the code 0 and code 14 outputs
set vcmi = 0.2
set vcmo = 0.9
set gains = ""
set lowest = 1e3
foreach held 0 -0.7 0.7
  let side_p = $vcmi - $vcmo - $held / 2
  let side_n = $vcmi - $vcmo + $held / 2
  alter vheldp dc = side_p
  alter vheldn dc = side_n
  op
  let cm_out = (v(OUTP) + v(OUTN)) / 2
  let diff = v(OUTP) - v(OUTN)
  let cm_in = (v(VGP) + v(VGN)) / 2
  let outp = v(OUTP)
  let outn = v(OUTN)
  let vgp = v(VGP)
  let vgn = v(VGN)
  let cmc = v(CMC)
  echo "guard at $held V: OUTP $&outp OUTN $&outn VGP $&vgp VGN $&vgn CMC $&cmc"
  if abs(cm_out - $vcmo) > 0.02 | abs(diff - $held) > 0.01 | abs(cm_in - $vcmi) > 0.02
    echo "Error: operating point off at $held V: output CM $&cm_out, differential $&diff, input CM $&cm_in"
  end

  ac dec 40 10 1e9
  let gain = db(v(OUTP) - v(OUTN))
  let low = gain[0]
  if low < $lowest
    set lowest = "$&low"
  end
  set gains = "$gains $&low"
  if $held = 0
    let phase = 180 / pi * cph(v(OUTP) - v(OUTN))
    meas ac ugf when gain = 0 fall = 1
    meas ac ugf_phase find phase when gain = 0 fall = 1
    let ugf_mhz = ugf / 1e6
    echo "ugf_mhz = $&ugf_mhz"
    echo "ugf_phase_deg = $&ugf_phase"
  end
end

echo "dc_gain_db = $lowest"
echo "dc_gains_db: $gains at 0, -0.7 and 0.7 V"
.endc
.end
