#!/usr/bin/env tclsh
# Residue bench generator

set period 83.333e-9
set first_edge 10.5e-9
set warmup_clocks 10
set clocks_per_point 6
set logic_delay 1e-9
set edge 0.2e-9
set vref 0.8
# Ends, both sides of the two decision thresholds, and zero. The ends and the inner sides of
# the thresholds give the largest first residues (+-0.78 and +-0.38 V), where the held copy's
# error is largest. Inputs at +-0.45 V (d1 = +-1, d2 = 0) were dropped to save a fifth of the
# run: their first residue is 0.1 V, and the zero point already puts a bank on vcm.
set inputs {-0.79 -0.21 -0.19 0 0.19 0.21 0.79}

# The stage's own deck reads the first residue alone, so it skips the second cycle.
lassign $argv path kind
if {$kind eq "stage"} {
    set clocks_per_point 4
} elseif {$kind ne ""} {
    error "residue_deck: unknown deck kind $kind"
}
set second_cycle [expr {$kind ne "stage"}]

proc decide {value} {
    if {$value > 0.2} { return 1 }
    if {$value < -0.2} { return -1 }
    return 0
}

proc edge_time {clock} {
    global period first_edge
    return [expr {$first_edge + $clock * $period}]
}

# Turn time-ordered level changes into a PWL source with 0.2 ns edges
proc pwl_source {name node changes level_expression} {
    global edge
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

# Collect the level changes of every driven input, point by point
foreach name {lvl bank cclk sela_p sela_m selb_p selb_m} { set change($name) {0 0} }
set change(samp) {0 1}
set change(vin) [list 0 [lindex $inputs 0]]
set measures {}
set records {}

set point 0
foreach vin $inputs {
    set base [expr {$warmup_clocks + $point * $clocks_per_point}]
    set d1 [decide $vin]
    set d2 [decide [expr {2.0 * $vin - $d1 * $vref}]]
    set at {}
    set mid {}
    for {set k 0} {$k <= 6} {incr k} {
        lappend at [expr {[edge_time [expr {$base + $k}]] + $logic_delay}]
        lappend mid [expr {[edge_time [expr {$base + $k}]] + $period / 2 + $logic_delay}]
    }

    # sample cycle, d1 strobed at the start of clock 1 and loaded into bank B
    lappend change(samp) [lindex $at 2] 0 [lindex $at $clocks_per_point] 1
    lappend change(cclk) [lindex $at 0] 0 [lindex $at 1] 1 [lindex $at 2] 0
    lappend change(selb_p) [lindex $mid 1] [expr {$d1 == 1}]
    lappend change(selb_m) [lindex $mid 1] [expr {$d1 == -1}]

    # cycle 1 with bank A as CLS bank, d2 strobed mid-estimate and loaded into bank A
    lappend change(cclk) [lindex $mid 2] 1
    lappend change(lvl) [lindex $at 3] 1 [lindex $at 4] 0
    lappend change(sela_p) [lindex $mid 3] [expr {$d2 == 1}]
    lappend change(sela_m) [lindex $mid 3] [expr {$d2 == -1}]

    # cycle 2 with bank B as CLS bank
    if {$second_cycle} {
        lappend change(bank) [lindex $at 4] 1 [lindex $at 6] 0
        lappend change(cclk) [lindex $at 4] 0 [lindex $mid 4] 1
        lappend change(lvl) [lindex $at 5] 1 [lindex $at 6] 0
    }

    # next input while the input switch is open
    if {$point + 1 < [llength $inputs]} {
        lappend change(vin) [lindex $at 3] [lindex $inputs [expr {$point + 1}]]
    }

    # residues at the end of each level shift
    set t1 [format %.5e [expr {[edge_time [expr {$base + 4}]] - 1e-9}]]
    lappend measures "meas tran r1p_$point find v(xcore.resp) at=$t1" \
        "meas tran r1n_$point find v(xcore.resn) at=$t1" \
        "let r1_$point = r1p_$point - r1n_$point"
    set record "$vin $d1 $d2 \$&r1_$point"
    if {$second_cycle} {
        set t2 [format %.5e [expr {[edge_time [expr {$base + 6}]] - 1e-9}]]
        lappend measures "meas tran r2p_$point find v(xcore.resp) at=$t2" \
            "meas tran r2n_$point find v(xcore.resn) at=$t2" \
            "let r2_$point = r2p_$point - r2n_$point"
        append record " \$&r2_$point"
    }
    lappend records "echo \"$record\" [expr {$point == 0 ? ">" : ">>"}] residue.dat"
    incr point
}
set stop [format %.5e [expr {[edge_time [expr {$warmup_clocks + $point * $clocks_per_point}]] + 5e-9}]]
set converting [format %.5e [edge_time $warmup_clocks]]

# Write the deck, for the converter's configuration or for the drawn stage's own
# The stage's configuration lists the stage alone, so that deck brings the schematics of the
# bias and the comparators itself.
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
* largest excursion of vcm from vdda/2 once the points start
meas tran vcm_high max v(xcore.vcm) from=$converting to=$stop
meas tran vcm_low min v(xcore.vcm) from=$converting to=$stop
let vcm_above = vcm_high - vdd_value / 2
let vcm_below = vdd_value / 2 - vcm_low
echo \"\$&vcm_above \$&vcm_below\" > vcm.dat
"
}
set deck [open $path w]
puts $deck "$title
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

* input through 100 ohm per side
[pwl_source Vinp vin_p $change(vin) {{0.5*vdd+0.5*(@)}}]
[pwl_source Vinn vin_n $change(vin) {{0.5*vdd-0.5*(@)}}]
Rinp vin_p vinp 100
Rinn vin_n vinn 100

* clock through 50 ohm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 40.667n 83.333n)
Rclk clk_src clk 50
Vpd pd 0 0

* control outputs in the control's timing, 0.2 ns edges as from its bridges"
foreach name {samp lvl bank cclk sela_p sela_m selb_p selb_m} {
    puts $deck [pwl_source V$name $name $change($name) {{vdd*@}}]
}
puts $deck "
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
close $deck
puts "residue_deck: wrote $path with $point points"
