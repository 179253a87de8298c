# Residue bench figures
source [file join [file dirname [info script]] measure.tcl]

set vref 0.8

# The stage bench records the first residue alone
set first_only [expr {[lindex $argv 0] eq "first"}]
set rows [measure::bench_rows residue residue.dat [expr {$first_only ? 4 : 5}]]

# Errors against the ideal first residue and against the ideal second cycle from the measured first
set first_errors {}
set hold_errors {}
set zero_row ""
foreach row $rows {
    lassign $row vin d1 d2 r1 r2
    set first_error [expr {$r1 - (2.0 * $vin - $d1 * $vref)}]
    set hold_error [expr {$first_only ? 0.0 : $r2 - (2.0 * $r1 - $d2 * $vref)}]
    lappend first_errors $first_error
    lappend hold_errors $hold_error
    if {$vin == 0} {
        set zero_row [list $first_error $hold_error $r2]
    }
}
if {$zero_row eq ""} {
    error "residue: no zero input to take the offset from"
}
lassign $zero_row first_offset hold_offset zero_r2
measure::figure error_mv [expr {1e3 * [measure::max_abs_from $first_errors $first_offset]}]
measure::figure offset_mv [expr {1e3 * $first_offset}]
if {$first_only} {
    return
}
puts [format "residue: second-cycle offset %.3f mV" [expr {$hold_offset * 1e3}]]
measure::figure hold_error_mv [expr {1e3 * [measure::max_abs_from $hold_errors $hold_offset]}]

# Held copy's sensitivity to an input step in the level shift, from the zero point's third
# cycle against its second, both with residues near zero
set step_row [lindex [measure::bench_rows residue step.dat 3 1] 0]
lassign $step_row step d3 r3
if {$step == 0} {
    error "residue: the input step in step.dat is zero"
}
set step_error [expr {$r3 - (2.0 * $zero_r2 - $d3 * $vref)}]
measure::figure hold_step_mv_per_v [expr {1e3 * ($step_error - $hold_offset) / $step}]

# Largest vcm excursion from vdda/2 while the points convert, with vcm's mean offset beside it
set vcm_row [lindex [measure::bench_rows residue vcm.dat 3 1] 0]
lassign $vcm_row above below offset
measure::figure vcm_excursion_mv [expr {1e3 * max($above, $below)}]
measure::figure vcm_offset_mv [expr {1e3 * $offset}]
