#-------------------------------------------------------------------------------
# wiring.tcl  hierarchical extraction of the drawn core
#-------------------------------------------------------------------------------
# The core's own cell holds only the wiring between its leaves, so its part of
# a hierarchical extraction is that wiring's capacitance.

set build [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir [file join $build wiring]
cd [file join $build wiring]
file delete {*}[glob -nocomplain *.ext]
addpath $build

load int1_core
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice -o int1_core_hier.spice
quit -noprompt
