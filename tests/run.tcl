#-------------------------------------------------------------------------------
# run.tcl  runs every project test file and totals the results
#-------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here test_*.tcl]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    if {$skip > 0} { puts "[file tail $file]: $skip skipped tests count as failed"; incr fail $skip }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
