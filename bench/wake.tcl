# Wake bench figures
source [file join [file dirname [info script]] measure.tcl]

set rows [measure::bench_rows wake wake.dat 2 3]

# Refuse a record whose first code came before a whole conversion after the start, because
# then the conversion aborted by pd ran on
lassign [lindex [measure::bench_rows wake valid.dat 2 1] 0] start valid_first
if {$valid_first < $start + 24 * 83.333e-9} {
    error "wake: a valid at [format %.4g $valid_first] s came before a conversion after the start at $start s"
}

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
