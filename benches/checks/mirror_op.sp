ota_trim_mirror operating point of a reference unit and its cascode at code 15, schematic
.include models.spice
.include ../../netlist/ota_trim_mirror.spice
.include setup.spice

xdut IBIAS OUT TRIM0 TRIM1 TRIM2 TRIM3 0 ota_trim_mirror
vsupply vdd 0 1.8
ibias vdd IBIAS dc 10u
vout OUT 0 0.5
vtrim0 TRIM0 0 1.8
vtrim1 TRIM1 0 1.8
vtrim2 TRIM2 0 1.8
vtrim3 TRIM3 0 1.8

.control
set num_threads=1
op
let vgs = v(IBIAS)
let vds_unit = v(xdut.XREF)
let vdsat_unit = @m.xdut.xuref_0.msky130_fd_pr__nfet_01v8[vdsat]
let vds_cascode = v(xdut.D8) - v(xdut.X8)
let vdsat_cascode = @m.xdut.xc8_0.msky130_fd_pr__nfet_01v8[vdsat]
let vds_switch = v(OUT) - v(xdut.D8)
echo "vgs_v = $&vgs"
echo "vds_unit_v = $&vds_unit"
echo "vdsat_unit_v = $&vdsat_unit"
echo "vds_cascode_8_v = $&vds_cascode"
echo "vdsat_cascode_8_v = $&vdsat_cascode"
echo "vds_switch_8_v = $&vds_switch"
.endc
.end
