# Startup bench figures
source [file join [file dirname [info script]] measure.tcl]

set release_time 1e-6
set ramp_end 10e-6
set band 0.01
set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
puts "startup: reading [file join $directory startup.dat]"
set table [measure::read_wrdata [file join $directory startup.dat]]
set times [dict get $table time]

# Settling of one line, as its distance from the rail that its devices hang on
proc line_settle {table times line supply pmos start} {
    global band
    set values {}
    foreach v [dict get $table $line] s [dict get $table $supply] {
        lappend values [expr {$pmos ? $s - $v : $v}]
    }
    set final [lindex $values end]
    if {$final <= 0} {
        error "startup: $line ends at or beyond its rail"
    }
    return [measure::settle_time $times $values $final [expr {$band * $final}] $start]
}

set worst 0.0
foreach {line pmos} {vbn 0 vbnc 0 vbp 1 vbpc 1 vbcm 0 vcm 0} {
    set release [line_settle $table $times $line vdda $pmos $release_time]
    set ramp [line_settle $table $times r$line vdda_ramp $pmos $ramp_end]
    puts [format "startup: %-5s %7.1f ns after release, %7.1f ns after the ramp" \
              $line [expr {$release * 1e9}] [expr {$ramp * 1e9}]]
    set worst [expr {max($worst, $release, $ramp)}]
}
measure::figure settle_ns [expr {$worst * 1e9}]
