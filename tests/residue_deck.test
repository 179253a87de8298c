# Residue bench generator tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench residue_deck.tcl]

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Generated decks
test deck-residue-inputs {every input change of the residue deck lies in a sample window} -body {
    set path [makeFile "" residue_generated.sp]
    residue_deck::write $path ""
    residue_deck::misplaced_inputs [read_text $path]
} -result {}

test deck-stage-inputs {every input change of the stage deck lies in a sample window} -body {
    set path [makeFile "" stage_generated.sp]
    residue_deck::write $path stage
    residue_deck::misplaced_inputs [read_text $path]
} -result {}

test deck-committed {the committed decks are the generator's output} -body {
    set differ {}
    foreach {kind name} {"" residue stage stage} {
        set path [makeFile "" ${name}_fresh.sp]
        residue_deck::write $path $kind
        if {[read_text $path] ne [read_text [file join $root bench $name.sp]]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test deck-one-step {the residue deck declares exactly one level-shift step, on the zero point} -body {
    set path [makeFile "" residue_steps.sp]
    residue_deck::write $path ""
    regexp -all {\* input step in a level shift at} [read_text $path]
} -result 1

# Misplaced inputs
test deck-step-in-level-shift {inputs changed as each first level shift starts are found} -body {
    llength [residue_deck::misplaced_inputs [read_text [file join $cases residue_step_in_level_shift.sp]]]
} -result 12

test deck-step-declared-elsewhere {a declared step at another time lets nothing through} -body {
    residue_deck::misplaced_inputs [read_text [file join $cases residue_step_declared_elsewhere.sp]]
} -match glob -result {2.76149e-06 2.76169e-06}

test deck-early-input {the generator refuses to write a deck whose input lands before the input switch closes} -setup {
    set saved $residue_deck::input_delay
    set residue_deck::input_delay 30e-9
} -body {
    residue_deck::write [makeFile "" residue_early.sp] ""
} -cleanup {
    set residue_deck::input_delay $saved
} -returnCodes error -match glob -result {*outside a sample window*}

test deck-no-samp {a deck without its samp source fails} -body {
    residue_deck::misplaced_inputs "title\nVinp vin_p 0 pwl(0 {0}\n+ )\n"
} -returnCodes error -match glob -result {*no PWL source Vsamp*}

test deck-garbled {an unreadable PWL line fails} -body {
    residue_deck::misplaced_inputs "title\nVsamp samp 0 pwl(0 {vdd*1}\n+ 1e-6 {vdd*1} oops\n+ )\n"
} -returnCodes error -match glob -result {*unreadable line*}

cleanupTests
