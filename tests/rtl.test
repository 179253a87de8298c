# Control logic tests in Icarus
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

test pd-abort {pd at every clock of a conversion aborts it, also with the clock stopped, and the next start converts} -body {
    set binary [makeFile "" pd_abort.vvp]
    exec iverilog -g2012 -o $binary [file join $root rtl solace_ctrl.sv] \
        [file join $root tests rtl pd_abort_tb.sv]
    set output [exec vvp -n $binary]
    puts $output
    regexp -inline {\d+ passed, \d+ failed} $output
} -result {{25 passed, 0 failed}}

test cosim-sum {the wrapper's decision sum matches the input and rounds to the code} -body {
    set binary [makeFile "" cosim_sum.vvp]
    exec iverilog -g2012 -o $binary [file join $root rtl solace_ctrl.sv] \
        [file join $root bench cosim solace_ctrl_cosim.sv] [file join $root tests rtl cosim_sum_tb.sv]
    set output [exec vvp -n $binary]
    puts $output
    regexp -inline {\d+ passed, \d+ failed} $output
} -result {{8 passed, 0 failed}}

cleanupTests
