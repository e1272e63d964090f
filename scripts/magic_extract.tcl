# plain read and flat extraction, as an integrator runs it
# env: GDS (the layout), CELL (its top cell), OUT (the netlist to write)
gds read $::env(GDS)
load $::env(CELL)
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o $::env(OUT)
quit -noprompt
