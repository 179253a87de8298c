# Convert bench figures
source [file join [file dirname [info script]] measure.tcl]

set rows [measure::bench_rows convert convert.dat 2 8]

set inputs {}
set codes {}
foreach row $rows {
    lassign $row input code
    lappend inputs $input
    lappend codes [expr {round($code)}]
}
puts "convert: inputs in LSB $inputs"
puts "convert: codes $codes"

# Ideal code is the input in LSB plus 512
lassign [measure::endpoint_line $inputs $codes] slope intercept
measure::figure inl_lsb [measure::endpoint_inl $inputs $codes]
measure::figure offset_lsb [expr {$intercept - 512.0}]
measure::figure gain_error_pct [expr {($slope - 1.0) * 100.0}]
