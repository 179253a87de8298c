# Bench post-script tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Run one post script on a case file copied in as the bench's data file
proc run_post {script case data args} {
    global root cases env
    set directory [makeDirectory post_[file rootname $case]]
    foreach old [glob -nocomplain -directory $directory *] { file delete $old }
    if {$case ne ""} {
        file copy -force [file join $cases $case] [file join $directory $data]
    }
    foreach {extra_case extra_data} $args {
        file copy -force [file join $cases $extra_case] [file join $directory $extra_data]
    }
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $directory
    try {
        set output [exec tclsh [file join $root bench [lindex $script 0]] {*}[lrange $script 1 end] 2>@1]
    } finally {
        unset env(SIGNOFF_DIR)
        array set env $saved
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name [format %.4g $value]
        }
    }
    return $figures
}

# Convert
test convert-ideal {ideal codes and decision sums} -body {
    run_post convert.tcl convert_ideal.dat convert.dat convert_currents_known.dat currents.dat
} -result {inl_lsb 0 offset_lsb 0 gain_error_pct 0 fine_inl_lsb 0 fine_offset_lsb 0 fine_gain_error_pct 0 active_ma 0.301 vrefp_ua 25 vrefn_ua 24}

test convert-known {one code off by one and its sum by a half, offset of three, gain of one percent} -body {
    run_post convert.tcl convert_known.dat convert.dat convert_currents_known.dat currents.dat
} -result {inl_lsb 1 offset_lsb 3 gain_error_pct 1 fine_inl_lsb 0.5 fine_offset_lsb 3 fine_gain_error_pct 1 active_ma 0.301 vrefp_ua 25 vrefn_ua 24}

test convert-order {the same codes in another order} -body {
    run_post convert.tcl convert_shuffled.dat convert.dat convert_currents_known.dat currents.dat
} -result {inl_lsb 1 offset_lsb 3 gain_error_pct 1 fine_inl_lsb 0.5 fine_offset_lsb 3 fine_gain_error_pct 1 active_ma 0.301 vrefp_ua 25 vrefn_ua 24}

test convert-missing {no data file} -body {
    run_post convert.tcl "" convert.dat convert_currents_known.dat currents.dat
} -returnCodes error -match glob -result {*missing*convert.dat*}

test convert-garbled {a failed measurement in the file} -body {
    run_post convert.tcl convert_garbled.dat convert.dat convert_currents_known.dat currents.dat
} -returnCodes error -match glob -result {*not a number*}

test convert-count {seven codes are not eight} -body {
    run_post convert.tcl convert_seven.dat convert.dat convert_currents_known.dat currents.dat
} -returnCodes error -match glob -result {*expected 8 rows*}

test convert-misread {a decision sum two steps from its code fails} -body {
    run_post convert.tcl convert_misread.dat convert.dat convert_currents_known.dat currents.dat
} -returnCodes error -match glob -result {*not its decision sum*}

test convert-saturated {codes that the control saturates at both ends match their sums} -body {
    run_post convert.tcl convert_saturated.dat convert.dat convert_currents_known.dat currents.dat
} -result {inl_lsb 7.4 offset_lsb -0.5 gain_error_pct 2.3 fine_inl_lsb 7.85 fine_offset_lsb 1.938 fine_gain_error_pct 3.263 active_ma 0.301 vrefp_ua 25 vrefn_ua 24}

test convert-half-down {a sum on a half rounded down fails, because the control rounds half up} -body {
    run_post convert.tcl convert_half_down.dat convert.dat convert_currents_known.dat currents.dat
} -returnCodes error -match glob -result {*718 at input 200 is not its decision sum 718.5*}

test convert-no-currents {a missing current record fails} -body {
    run_post convert.tcl convert_known.dat convert.dat
} -returnCodes error -match glob -result {*missing*currents.dat*}

test convert-garbled-currents {a failed current measurement fails} -body {
    run_post convert.tcl convert_known.dat convert.dat convert_currents_garbled.dat currents.dat
} -returnCodes error -match glob -result {*not a number*}

# Residue
test residue-known {offset removed, worst error at the top, hold error at the bottom, vcm below} -body {
    run_post residue.tcl residue_known.dat residue.dat residue_vcm_known.dat vcm.dat \
        residue_step_known.dat step.dat
} -result {error_mv 0.5 offset_mv 2 hold_error_mv 1.2 hold_step_mv_per_v 7 vcm_excursion_mv 3.1 vcm_offset_mv -0.9}

test residue-vcm-above {the larger excursion is taken when it lies above} -body {
    run_post residue.tcl residue_known.dat residue.dat residue_vcm_above.dat vcm.dat \
        residue_step_known.dat step.dat
} -result {error_mv 0.5 offset_mv 2 hold_error_mv 1.2 hold_step_mv_per_v 7 vcm_excursion_mv 4.2 vcm_offset_mv 2.1}

test residue-step-negative {a held copy that moves against the step} -body {
    run_post residue.tcl residue_known.dat residue.dat residue_vcm_known.dat vcm.dat \
        residue_step_negative.dat step.dat
} -result {error_mv 0.5 offset_mv 2 hold_error_mv 1.2 hold_step_mv_per_v -7 vcm_excursion_mv 3.1 vcm_offset_mv -0.9}

test residue-step-decided {the third decision's reference step is taken out} -body {
    run_post residue.tcl residue_known.dat residue.dat residue_vcm_known.dat vcm.dat \
        residue_step_decided.dat step.dat
} -result {error_mv 0.5 offset_mv 2 hold_error_mv 1.2 hold_step_mv_per_v 7 vcm_excursion_mv 3.1 vcm_offset_mv -0.9}

test residue-no-step {a missing step record fails} -body {
    run_post residue.tcl residue_known.dat residue.dat residue_vcm_known.dat vcm.dat
} -returnCodes error -match glob -result {*missing*step.dat*}

test residue-step-garbled {a step record with a fourth column fails} -body {
    run_post residue.tcl residue_known.dat residue.dat residue_vcm_known.dat vcm.dat \
        residue_step_garbled.dat step.dat
} -returnCodes error -match glob -result {*step.dat*}

test residue-no-vcm {a missing vcm record fails} -body {
    run_post residue.tcl residue_known.dat residue.dat residue_step_known.dat step.dat
} -returnCodes error -match glob -result {*missing*vcm.dat*}

test residue-no-zero {no zero input to take the offset from} -body {
    run_post residue.tcl residue_no_zero.dat residue.dat residue_vcm_known.dat vcm.dat \
        residue_step_known.dat step.dat
} -returnCodes error -match glob -result {*zero input*}

# Stage, first residue only
test stage-known {offset removed, worst error at the bottom, no second cycle read} -body {
    run_post {residue.tcl first} stage_known.dat residue.dat
} -result {error_mv 0.7 offset_mv -1}

test stage-five-columns {a record with a second cycle is not the stage's} -body {
    run_post {residue.tcl first} residue_known.dat residue.dat
} -returnCodes error -match glob -result {*residue.dat*}

test stage-missing {no data file} -body {
    run_post {residue.tcl first} "" residue.dat
} -returnCodes error -match glob -result {*missing*residue.dat*}

# Wake
test wake-known {first code three below the settled one} -body {
    run_post wake.tcl wake_known.dat wake.dat wake_valid_known.dat valid.dat
} -result {error_lsb 3 settled_drift_lsb 1}

test wake-garbled {a failed measurement} -body {
    run_post wake.tcl wake_garbled.dat wake.dat wake_valid_known.dat valid.dat
} -returnCodes error -match glob -result {*not a number*}

test wake-aborted-valid {a valid from the conversion that pd aborted fails} -body {
    run_post wake.tcl wake_known.dat wake.dat wake_valid_aborted.dat valid.dat
} -returnCodes error -match glob -result {*came before a conversion after the start*}

test wake-no-valid-time {a missing record of the first valid fails} -body {
    run_post wake.tcl wake_known.dat wake.dat
} -returnCodes error -match glob -result {*missing*valid.dat*}

# Startup
test startup-known {vcm 300 ns after release, vbpc 450 ns after the ramp} -body {
    run_post startup.tcl startup_known.dat startup.dat
} -result {settle_ns 450}

test startup-release-late {the later event wins when it is the release} -body {
    run_post startup.tcl startup_release_late.dat startup.dat
} -result {settle_ns 800}

test startup-stuck {vbn stuck near ground gives the whole record after release} -body {
    run_post startup.tcl startup_stuck.dat startup.dat
} -result {settle_ns 1.5e+04}

test startup-vcm-off {vcm settled 15 mV from half the supply is outside its window} -body {
    run_post startup.tcl startup_vcm_off.dat startup.dat
} -result {settle_ns 1.5e+04}

test startup-current-low {40 % of the design current is outside its window} -body {
    run_post startup.tcl startup_current_low.dat startup.dat
} -result {settle_ns 1.5e+04}

test startup-missing {no data file} -body {
    run_post startup.tcl "" startup.dat
} -returnCodes error -match glob -result {*missing*}

test startup-column {a record without the bias current fails} -body {
    run_post startup.tcl switches_columns.dat startup.dat
} -returnCodes error -match glob -result {*no column*}

# Switches
test switches-missing {no data file} -body {
    run_post switches.tcl "" switches.dat
} -returnCodes error -match glob -result {*missing*}

test switches-columns {a record without a switch's gate fails} -body {
    run_post switches.tcl switches_columns.dat switches.dat
} -returnCodes error -match glob -result {*no column*}

cleanupTests
