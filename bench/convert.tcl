# Convert bench figures
source [file join [file dirname [info script]] measure.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
puts "convert: reading [file join $directory convert.dat]"
set rows [measure::read_rows [file join $directory convert.dat] 2]
if {[llength $rows] != 8} {
    error "convert: expected eight codes, found [llength $rows]"
}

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
