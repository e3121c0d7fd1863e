#-------------------------------------------------------------------------------
# pwl.tcl  writes a PWL source as SPICE lines, for the stimulus generators
#-------------------------------------------------------------------------------
# pwl_source HEAD WORDS ?TAIL?: HEAD is the source's name and nodes, WORDS its
# "time value" pairs already formatted, TAIL anything after the closing
# parenthesis (r=...). Lines are wrapped before 78 characters.

proc pwl_source {head words {tail ""}} {
    set line "$head pwl("
    set out ""
    set first 1
    foreach w $words {
        if {[string length $line] + [string length $w] > 78} {
            append out $line \n
            set line "+                  "
        }
        append line [expr {$first ? "" : " "}] $w
        set first 0
    }
    append out $line ")"
    if {$tail ne ""} { append out " " $tail }
    return $out
}
