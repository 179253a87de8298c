#!/usr/bin/env tclsh
# Residue bench generator

namespace eval residue_deck {
    variable period 83.333e-9
    variable first_edge 10.5e-9
    variable warmup_clocks 10
    variable logic_delay 1e-9
    variable edge 0.2e-9
    variable vref 0.8

    # The input switch closes up to 45 ns after samp rises on the drawn network (ss_cold), so
    # an input may change only from the switch_open mark after samp rises to the track margin
    # before samp falls. A new input lands at input_delay.
    variable switch_open 50e-9
    variable track_margin 20e-9
    variable input_delay 55e-9

    # Ends, both sides of the two decision thresholds, and zero. The ends and the inner sides
    # of the thresholds give the largest first residues (+-0.78 and +-0.38 V), where the held
    # copy's error is largest. Inputs at +-0.45 V (d1 = +-1, d2 = 0) were dropped to save a
    # fifth of the run: their first residue is 0.1 V, and the zero point already puts a bank
    # on vcm.
    variable inputs {-0.79 -0.21 -0.19 0 0.19 0.21 0.79}

    # The zero point runs a third cycle, and its input steps by this much (differential) as its
    # second level shift starts. The step's charge stays in the CLS bank of that cycle, which
    # holds the third cycle's copy, and every residue of that point is near zero, so the third
    # cycle's error against the second's is the held copy's sensitivity to the input moving in
    # a level shift.
    variable step_input 0
    variable step_size 0.4
}

proc residue_deck::decide {value} {
    if {$value > 0.2} { return 1 }
    if {$value < -0.2} { return -1 }
    return 0
}

proc residue_deck::edge_time {clock} {
    variable period
    variable first_edge
    return [expr {$first_edge + $clock * $period}]
}

# Turn time-ordered level changes into a PWL source with 0.2 ns edges
proc residue_deck::pwl_source {name node changes level_expression} {
    variable edge
    set changes [lsort -real -stride 2 -index 0 $changes]
    set level [lindex $changes 1]
    set lines [list "$name $node 0 pwl(0 [string map [list @ $level] $level_expression]"]
    foreach {time value} [lrange $changes 2 end] {
        if {$value == $level} continue
        lappend lines [format "+ %.5e %s %.5e %s" $time [string map [list @ $level] $level_expression] \
                           [expr {$time + $edge}] [string map [list @ $value] $level_expression]]
        set level $value
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

# Read one PWL source of a deck as its first level followed by one {time level time level}
# group a change
proc residue_deck::pwl_points {text name} {
    set points {}
    set inside 0
    foreach line [split $text "\n"] {
        if {!$inside} {
            if {[regexp "^$name \\S+ 0 pwl\\(0 (\\S+)\$" $line -> level]} {
                set inside 1
                lappend points 0 $level
            }
            continue
        }
        if {$line eq "+ )"} {
            return $points
        }
        if {![regexp {^\+ (\S+) (\S+) (\S+) (\S+)$} $line -> t1 v1 t2 v2] \
                || ![string is double -strict $t1] || ![string is double -strict $t2]} {
            error "residue_deck: unreadable line in $name: $line"
        }
        lappend points $t1 $v1 $t2 $v2
    }
    error "residue_deck: no PWL source $name in the deck"
}

# Return every input breakpoint that falls outside a sample window, where the input switch is
# closed: from the switch_open mark after samp rises to the track margin before it falls. The
# one time that the deck declares as its level-shift step is let through.
proc residue_deck::misplaced_inputs {text} {
    variable switch_open
    variable track_margin
    variable edge

    set edges {}
    set samp [pwl_points $text Vsamp]
    if {[lindex $samp 1] eq "{vdd*1}"} {
        lappend edges rise [expr {-$switch_open}]
    }
    foreach {time before after_time after} [lrange $samp 2 end] {
        lappend edges [expr {$after eq "{vdd*1}" ? "rise" : "fall"}] $time
    }
    set windows {}
    foreach {kind time} $edges {
        if {$kind eq "rise"} {
            set start [expr {$time + $switch_open}]
        } elseif {[info exists start]} {
            lappend windows $start [expr {$time - $track_margin}]
            unset start
        }
    }

    set declared {}
    foreach line [split $text "\n"] {
        if {[regexp {^\* input step in a level shift at (\S+)$} $line -> time]} {
            lappend declared $time
        }
    }
    if {[llength $declared] > 1} {
        error "residue_deck: more than one declared level-shift step"
    }

    set misplaced {}
    foreach {time value} [lrange [pwl_points $text Vinp] 2 end] {
        set inside 0
        foreach {start end} $windows {
            if {$time >= $start && $time <= $end} { set inside 1 }
        }
        foreach step $declared {
            if {abs($time - $step) < 1e-12 || abs($time - $step - $edge) < 1e-12} { set inside 1 }
        }
        if {!$inside} { lappend misplaced $time }
    }
    return [lsort -unique -real $misplaced]
}

proc residue_deck::write {path kind} {
    variable period
    variable warmup_clocks
    variable logic_delay
    variable vref
    variable inputs
    variable input_delay
    variable step_input
    variable step_size

    # The stage's own deck reads the first residue alone, so it skips the second cycle.
    if {$kind ni {"" stage}} {
        error "residue_deck: unknown deck kind $kind"
    }
    set second_cycle [expr {$kind ne "stage"}]

    # Collect the level changes of every driven input, point by point
    foreach name {lvl bank cclk sela_p sela_m selb_p selb_m} { set change($name) {0 0} }
    set change(samp) {0 1}
    set change(vin) [list 0 [lindex $inputs 0]]
    set measures {}
    set records {}
    set step_lines ""

    set base $warmup_clocks
    set point 0
    foreach vin $inputs {
        set cycles [expr {!$second_cycle ? 1 : ($vin == $step_input ? 3 : 2)}]
        set clocks [expr {2 * ($cycles + 1)}]
        set d1 [decide $vin]
        set r1 [expr {2.0 * $vin - $d1 * $vref}]
        set d2 [decide $r1]
        set d3 [decide [expr {2.0 * $r1 - $d2 * $vref}]]
        set at {}
        set mid {}
        for {set k 0} {$k <= $clocks} {incr k} {
            lappend at [expr {[edge_time [expr {$base + $k}]] + $logic_delay}]
            lappend mid [expr {[edge_time [expr {$base + $k}]] + $period / 2 + $logic_delay}]
        }

        # sample cycle, d1 strobed at the start of clock 1 and loaded into bank B
        lappend change(samp) [lindex $at 2] 0 [lindex $at $clocks] 1
        lappend change(cclk) [lindex $at 0] 0 [lindex $at 1] 1 [lindex $at 2] 0
        lappend change(selb_p) [lindex $mid 1] [expr {$d1 == 1}]
        lappend change(selb_m) [lindex $mid 1] [expr {$d1 == -1}]

        # cycle 1 with bank A as CLS bank, d2 strobed mid-estimate and loaded into bank A
        lappend change(cclk) [lindex $mid 2] 1
        lappend change(lvl) [lindex $at 3] 1 [lindex $at 4] 0
        lappend change(sela_p) [lindex $mid 3] [expr {$d2 == 1}]
        lappend change(sela_m) [lindex $mid 3] [expr {$d2 == -1}]

        # cycle 2 with bank B as CLS bank, d3 loaded into bank B
        if {$cycles >= 2} {
            lappend change(bank) [lindex $at 4] 1 [lindex $at 6] 0
            lappend change(cclk) [lindex $at 4] 0 [lindex $mid 4] 1
            lappend change(lvl) [lindex $at 5] 1 [lindex $at 6] 0
        }
        if {$cycles >= 3} {
            lappend change(selb_p) [lindex $mid 5] [expr {$d3 == 1}]
            lappend change(selb_m) [lindex $mid 5] [expr {$d3 == -1}]
        }

        # cycle 3 with bank A as CLS bank, after the input step at the start of cycle 2's
        # level shift
        if {$cycles >= 3} {
            set step_time [lindex $at 5]
            lappend change(vin) $step_time [expr {$vin + $step_size}]
            set step_lines [format "* input step in a level shift at %.5e\n" $step_time]
            lappend change(cclk) [lindex $at 6] 0 [lindex $mid 6] 1
            lappend change(lvl) [lindex $at 7] 1 [lindex $at 8] 0
        }

        # next input once the next point's sample cycle has started
        if {$point + 1 < [llength $inputs]} {
            lappend change(vin) [expr {[lindex $at $clocks] + $input_delay}] [lindex $inputs [expr {$point + 1}]]
        }

        # residues at the end of each level shift
        set record "$vin $d1 $d2"
        for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
            set read [format %.5e [expr {[edge_time [expr {$base + 2 * $cycle + 2}]] - 1e-9}]]
            lappend measures "meas tran r${cycle}p_$point find v(xcore.resp) at=$read" \
                "meas tran r${cycle}n_$point find v(xcore.resn) at=$read" \
                "let r${cycle}_$point = r${cycle}p_$point - r${cycle}n_$point"
            if {$cycle <= 2} {
                append record " \$&r${cycle}_$point"
            }
        }
        lappend records "echo \"$record\" [expr {$point == 0 ? ">" : ">>"}] residue.dat"
        if {$cycles >= 3} {
            lappend records "echo \"$step_size $d3 \$&r3_$point\" > step.dat"
        }
        incr point
        incr base $clocks
    }
    set stop [format %.5e [expr {[edge_time $base] + 5e-9}]]
    set converting [format %.5e [edge_time $warmup_clocks]]

    # Write the deck, for the converter's configuration or for the drawn stage's own
    # The stage's configuration lists the stage alone, so that deck brings the schematics of
    # the bias and the comparators itself.
    if {$kind eq "stage"} {
        set title "SOLACE stage bench: first-cycle residue of the drawn stage"
        set blocks ".include \$ROOT/cells/bias.sp\n.include \$ROOT/cells/comparator.sp\n"
    } else {
        set title "SOLACE residue bench: first-cycle residue and held copy with ideal decisions"
        set blocks ""
    }
    set vcm_lines ""
    if {$second_cycle} {
        set vcm_lines "
* largest excursion of vcm from vdda/2 once the points start, and its mean offset
meas tran vcm_high max v(xcore.vcm) from=$converting to=$stop
meas tran vcm_low min v(xcore.vcm) from=$converting to=$stop
meas tran vcm_mean avg v(xcore.vcm) from=$converting to=$stop
let vcm_above = vcm_high - vdd_value / 2
let vcm_below = vdd_value / 2 - vcm_low
let vcm_offset = vcm_mean - vdd_value / 2
echo \"\$&vcm_above \$&vcm_below \$&vcm_offset\" > vcm.dat
"
    }
    set deck "$title
* Generated by bench/residue_deck.tcl from its input list; edit the generator, not this file.
${blocks}.include \$ROOT/cells/wires.sp
.include \$ROOT/cells/cls_stage.sp
.include \$ROOT/cells/adc_core.sp
.include \$ROOT/bench/adc_board.sp

Vdd vdda 0 {vdd}
Xboard vrefp vrefn vthp vthn 0 adc_board
.csparam vdd_value={vdd}

* tight = 1 runs the convergence study's tighter tolerances
.param tight=0
.csparam tight={tight}

* input through 100 ohm per side, changed only while the stage samples
${step_lines}[pwl_source Vinp vin_p $change(vin) {{0.5*vdd+0.5*(@)}}]
[pwl_source Vinn vin_n $change(vin) {{0.5*vdd-0.5*(@)}}]
Rinp vin_p vinp 100
Rinn vin_n vinn 100

* clock through 50 ohm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 40.667n 83.333n)
Rclk clk_src clk 50
Vpd pd 0 0

* control outputs in the control's timing, 0.2 ns edges as from its bridges"
    foreach name {samp lvl bank cclk sela_p sela_m selb_p selb_m} {
        append deck "\n[pwl_source V$name $name $change($name) {{vdd*@}}]"
    }
    append deck "

Xcore vinp vinn vrefp vrefn vthp vthn pd clk samp lvl bank sela_p sela_m selb_p selb_m
+ cclk d_hi d_lo vdda 0 adc_core

.control
set num_threads=1
save v(xcore.resp) v(xcore.resn) v(xcore.vcm)

* select Gear at trtol 7, or the study's trapezoidal run at tighter tolerances
* Trapezoidal integration at trtol 7 steps over the switch and comparator clock edges, and
* left the held copy 0.33 mV from the tighter run.
let tmax = 5n
option method=gear
if tight > 0
  option method=trap reltol=1e-4 trtol=1
  let tmax = 1n
end
tran 0.5n $stop 0 \$&tmax
rusage all
[join $measures "\n"]
[join $records "\n"]
$vcm_lines.endc
.end"

    # Refuse a deck whose input moves while the stage is not sampling
    set misplaced [misplaced_inputs $deck]
    if {[llength $misplaced] > 0} {
        error "residue_deck: input changes outside a sample window at $misplaced"
    }
    set file [open $path w]
    puts $file $deck
    close $file
    puts "residue_deck: wrote $path with $point points"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv path kind
    residue_deck::write $path $kind
}
