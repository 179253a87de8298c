# Startup bench figures
source [file join [file dirname [info script]] measure.tcl]

set release_time 1e-6
set ramp_end 10e-6
set band 0.01
set threshold 0.3
set vcm_window 0.01
# core 12 uA, cascode gates 6 uA each, CMFB reference 6 uA, vcm divider 9 uA, vcm buffer 36 uA
# and its precharge sense 3.4 uA
set bias_current 78e-6
# The resistor corners and the temperature move the working current from 26 % below this value
# (ss_cold) to 34 % above it (ff_hot), so the window is +-50 %, which a starved or stuck bias
# (under 15 % with the start-up pull removed) still leaves.
set current_window 0.5
set clock_period 83.333e-9
set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
puts "startup: reading [file join $directory startup.dat]"
set table [measure::read_wrdata [file join $directory startup.dat]]
set times [dict get $table time]

# Column of the table, failing on a missing one
proc column {name} {
    global table
    if {![dict exists $table $name]} {
        error "startup: no column $name in the record"
    }
    return [dict get $table $name]
}

# Settling of one line into its 1% band and its window, measured from its own rail
# Gate lines must stand a threshold away from their rail, vcm within 10 mV of half the supply,
# and the bias supply current, averaged over a clock period because the CMFB refresh kicks it,
# within its window about the design value.
proc line_settle {prefix line supply start} {
    global times band threshold vcm_window bias_current current_window clock_period
    set supply_values [column $supply]
    set rail [lindex $supply_values end]
    set values {}
    switch -- $line {
        vbp - vbpc {
            foreach v [column $prefix$line] s $supply_values { lappend values [expr {$s - $v}] }
            set low $threshold
            set high $rail
        }
        vcm {
            set values [column $prefix$line]
            set low [expr {$rail / 2 - $vcm_window}]
            set high [expr {$rail / 2 + $vcm_window}]
        }
        ibias {
            set values [measure::trailing_average $times [column $prefix$line] $clock_period]
            set low [expr {$bias_current * (1 - $current_window)}]
            set high [expr {$bias_current * (1 + $current_window)}]
        }
        default {
            set values [column $prefix$line]
            set low $threshold
            set high $rail
        }
    }
    set final [lindex $values end]
    return [measure::settle_in_window $times $values $final [expr {$band * abs($final)}] $low $high $start]
}

set worst 0.0
foreach line {vbn vbnc vbp vbpc vbcm vcm ibias} {
    set release [line_settle "" $line vdda $release_time]
    set ramp [line_settle r $line vdda_ramp $ramp_end]
    puts [format "startup: %-5s %7.1f ns after release, %7.1f ns after the ramp" \
              $line [expr {$release * 1e9}] [expr {$ramp * 1e9}]]
    set worst [expr {max($worst, $release, $ramp)}]
}
measure::figure settle_ns [expr {$worst * 1e9}]
