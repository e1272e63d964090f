# one instance of the macro in a small floorplan, placed as OpenROAD's macro placer places it
# env: LEF (the abstract), CELL (its macro)
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $::env(LEF)
set cell $::env(CELL)

set top [open top.v w]
puts $top "module top ();\n  $cell block ();\nendmodule"
close $top
read_verilog top.v
link_design top

set master [[ord::get_db] findMaster $cell]
set width [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]
initialize_floorplan -site unithd \
  -die_area [list 0 0 [expr {$width + 100}] [expr {$height + 100}]] \
  -core_area [list 20 20 [expr {$width + 80}] [expr {$height + 80}]]
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl

# an origin off every track; the placer moves the macro until its pins sit on tracks
place_macro -macro_name block -location {50.33 50.44}
puts "placed $cell"
