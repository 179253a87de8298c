# Wake bench figures
source [file join [file dirname [info script]] measure.tcl]

set rows [measure::bench_rows wake wake.dat 2 3]

# Hold the first code against the last, and show how still the last ones are
lassign [lindex $rows 0] index first
lassign [lindex $rows 1] index second
lassign [lindex $rows 2] index settled
set first [expr {round($first)}]
set second [expr {round($second)}]
set settled [expr {round($settled)}]
puts "wake: codes $first $second $settled"
measure::figure error_lsb [expr {abs($first - $settled)}]
measure::figure settled_drift_lsb [expr {abs($second - $settled)}]
