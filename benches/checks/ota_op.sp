ota operating point of one finger of each signal-path device and the pieces of the hand gain and UGF, schematic
.include models.spice
.include ../../../netlist/ota_input_pair.spice
.include ../../../netlist/ota_sink_pair.spice
.include ../../../netlist/ota_trim_mirror.spice
.include ../../../netlist/ota_cmfb_pair.spice
.include ../../../netlist/ota_ncasc_pair.spice
.include ../../../netlist/ota_pcasc_pair.spice
.include ../../../netlist/ota_top_pair.spice
.include ../../../netlist/ota_tail.spice
.include ../../../netlist/ota_bias_diode.spice
.include ../../../netlist/ota_bias_leg.spice
.include ../../../netlist/ota_sink_bias.spice
.include ../../../netlist/ota_cmfb_replica.spice
.include ../../../netlist/ota_vcn_diode.spice
.include ../../../netlist/ota_vcp_diode.spice
.include ../../../netlist/ota_nswitch.spice
.include ../../../netlist/ota_pswitch.spice
.include ../../../netlist/ota_sense_cap.spice
.include ../../../netlist/ota_refresh_cap.spice
.include ../../../netlist/ota.spice
.include setup.spice

xdut VDD 0 IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VGP VGN OUTP OUTN CMC PHI1 PHI2 VCMO ota
vsupply VDD 0 1.8
ibias VDD IBIAS dc 10u
vphi1 PHI1 0 0
vphi2 PHI2 0 1.8
vvcmo VCMO 0 0.9
vtrim0 TRIM0 0 {1.8 * (code - 2 * floor(code / 2))}
vtrim1 TRIM1 0 {1.8 * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 TRIM2 0 {1.8 * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 TRIM3 0 {1.8 * (floor(code / 8) - 2 * floor(code / 16))}
rfbp OUTP fbp 1e12
vheldp VGP fbp dc -0.7
rfbn OUTN fbn 1e12
vheldn VGN fbn dc -0.7
bservo servo 0 v = 0.9 + 0.9 * tanh((1000 * ((v(OUTP) + v(OUTN)) / 2 - v(VCMO)) - 0.2) / 0.9)
lservo servo CMC 1e12
.nodeset v(CMC)=0.7 v(OUTP)=0.9 v(OUTN)=0.9

* the ota_ac load alone, to read its capacitance
vload load 0 dc 0.9 ac 1
xext load 0 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
xnet load 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
vunit unit 0 dc 0.9 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

.control
set num_threads=1
op
* one finger each
let id = abs(@m.xdut.xinput.xm1_0.msky130_fd_pr__pfet_01v8[id]) * 1e6
let gm = @m.xdut.xinput.xm1_0.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gmbs = @m.xdut.xinput.xm1_0.msky130_fd_pr__pfet_01v8[gmbs] * 1e6
let gds = @m.xdut.xinput.xm1_0.msky130_fd_pr__pfet_01v8[gds] * 1e6
let vds = abs(@m.xdut.xinput.xm1_0.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xinput.xm1_0.msky130_fd_pr__pfet_01v8[vdsat])
echo "M1: id $&id uA gm $&gm uS gmbs $&gmbs uS gds $&gds uS vds $&vds V vdsat $&vdsat V"
let id = abs(@m.xdut.xsink.xm3_0.msky130_fd_pr__nfet_01v8[id]) * 1e6
let gm = @m.xdut.xsink.xm3_0.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gmbs = @m.xdut.xsink.xm3_0.msky130_fd_pr__nfet_01v8[gmbs] * 1e6
let gds = @m.xdut.xsink.xm3_0.msky130_fd_pr__nfet_01v8[gds] * 1e6
let vds = abs(@m.xdut.xsink.xm3_0.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xsink.xm3_0.msky130_fd_pr__nfet_01v8[vdsat])
echo "M3: id $&id uA gm $&gm uS gmbs $&gmbs uS gds $&gds uS vds $&vds V vdsat $&vdsat V"
let id = abs(@m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[id]) * 1e6
let gm = @m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gmbs = @m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[gmbs] * 1e6
let gds = @m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[gds] * 1e6
let vds = abs(@m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[vdsat])
echo "M3c: id $&id uA gm $&gm uS gmbs $&gmbs uS gds $&gds uS vds $&vds V vdsat $&vdsat V"
let id = abs(@m.xdut.xncasc.xm5_0.msky130_fd_pr__nfet_01v8[id]) * 1e6
let gm = @m.xdut.xncasc.xm5_0.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gmbs = @m.xdut.xncasc.xm5_0.msky130_fd_pr__nfet_01v8[gmbs] * 1e6
let gds = @m.xdut.xncasc.xm5_0.msky130_fd_pr__nfet_01v8[gds] * 1e6
let vds = abs(@m.xdut.xncasc.xm5_0.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xncasc.xm5_0.msky130_fd_pr__nfet_01v8[vdsat])
echo "M5: id $&id uA gm $&gm uS gmbs $&gmbs uS gds $&gds uS vds $&vds V vdsat $&vdsat V"
let id = abs(@m.xdut.xpcasc.xm7_0.msky130_fd_pr__pfet_01v8[id]) * 1e6
let gm = @m.xdut.xpcasc.xm7_0.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gmbs = @m.xdut.xpcasc.xm7_0.msky130_fd_pr__pfet_01v8[gmbs] * 1e6
let gds = @m.xdut.xpcasc.xm7_0.msky130_fd_pr__pfet_01v8[gds] * 1e6
let vds = abs(@m.xdut.xpcasc.xm7_0.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xpcasc.xm7_0.msky130_fd_pr__pfet_01v8[vdsat])
echo "M7: id $&id uA gm $&gm uS gmbs $&gmbs uS gds $&gds uS vds $&vds V vdsat $&vdsat V"
let id = abs(@m.xdut.xtop.xm9_0.msky130_fd_pr__pfet_01v8[id]) * 1e6
let gm = @m.xdut.xtop.xm9_0.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gmbs = @m.xdut.xtop.xm9_0.msky130_fd_pr__pfet_01v8[gmbs] * 1e6
let gds = @m.xdut.xtop.xm9_0.msky130_fd_pr__pfet_01v8[gds] * 1e6
let vds = abs(@m.xdut.xtop.xm9_0.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xtop.xm9_0.msky130_fd_pr__pfet_01v8[vdsat])
echo "M9: id $&id uA gm $&gm uS gmbs $&gmbs uS gds $&gds uS vds $&vds V vdsat $&vdsat V"
let id = abs(@m.xdut.xtail.xm0_0.msky130_fd_pr__pfet_01v8[id]) * 1e6
let gm = @m.xdut.xtail.xm0_0.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gmbs = @m.xdut.xtail.xm0_0.msky130_fd_pr__pfet_01v8[gmbs] * 1e6
let gds = @m.xdut.xtail.xm0_0.msky130_fd_pr__pfet_01v8[gds] * 1e6
let vds = abs(@m.xdut.xtail.xm0_0.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xtail.xm0_0.msky130_fd_pr__pfet_01v8[vdsat])
echo "M0: id $&id uA gm $&gm uS gmbs $&gmbs uS gds $&gds uS vds $&vds V vdsat $&vdsat V"
let itail = 16 * abs(@m.xdut.xtail.xm0_0.msky130_fd_pr__pfet_01v8[id])
let imaster = 4 * abs(@m.xdut.xdiode.xmpd_0.msky130_fd_pr__pfet_01v8[id])
let tail_ratio = itail / imaster
let fold = v(xdut.FOLDP)
let top_drop = 1.8 - v(xdut.TOPP)
let margin3c = @m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[vdsat]
echo "bias: tail over master current $&tail_ratio, fold node $&fold V, top source drop $&top_drop V, M3c VDS less vdsat $&margin3c V"
let cgg = 4e15 * @m.xdut.xcmfb.xm3c_0.msky130_fd_pr__nfet_01v8[cgg]
let cmc_v = v(CMC)
let vbn_v = v(xdut.VBN)
echo "M3c gate of four fingers: $&cgg fF, CMC $&cmc_v V, VBN $&vbn_v V"
ac lin 1 1meg 1meg
let cload = abs(i(vload)) / (2 * pi * 1e6) * 1e12
let cunit = abs(i(vunit)) / (2 * pi * 1e6) * 1e12
echo "load_pf = $&cload"
echo "mim_unit_pf = $&cunit"
.endc
.end
