# Loop bench figures
source [file join [file dirname [info script]] measure.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [file join $directory loop.dat]
puts "loop: reading $path"
if {![file exists $path]} {
    error "loop: missing data file $path"
}

# Split the network rows from the gain rows
set handle [open $path r]
set networks {}
set gains {}
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[lindex $line 0] eq "gain"} {
        lappend gains [lrange $line 1 end]
    } else {
        lappend networks $line
    }
}
close $handle
set phase_names {sample estimate level_shift}

# Check every row, then take the smallest margin of each loop over the networks
set dm_margins {}
set cm_margins {}
set missing {}
foreach row $networks {
    set phase [lindex $row 0]
    set decision [lindex $row 1]
    if {![string is integer -strict $phase] || ![string is integer -strict $decision]} {
        error "loop: malformed network row: $row"
    }
    set name "[lindex $phase_names $phase] d=$decision"
    lassign [lrange $row 2 end] dm cm ugf
    if {[llength $row] == 5 && [string is double -strict $dm] && [string is double -strict $cm]} {
        puts [format "loop: %s  DM %.1f deg at %.1f MHz  CM %.1f deg" $name $dm [expr {$ugf / 1e6}] $cm]
        lappend dm_margins $dm
        lappend cm_margins $cm
    } else {
        puts "loop: $name has no crossover in one of its loops, so its margins are not measured: $row"
        lappend missing $name
    }
}
if {[llength $networks] != 9} {
    error "loop: expected nine networks, found [llength $networks]"
}
if {[llength $gains] != 3} {
    error "loop: expected three gain rows, found [llength $gains]"
}

# A margin is printed only when every network gave one
if {[llength $missing] == 0} {
    measure::figure ota_pm_deg [tcl::mathfunc::min {*}$dm_margins]
    measure::figure cmfb_pm_deg [tcl::mathfunc::min {*}$cm_margins]
} else {
    puts "loop: phase margins not printed, [llength $missing] networks lack a crossover"
}
foreach row $gains name {ota_gain_db ota_gain_pos_db ota_gain_neg_db} {
    lassign $row swing gain
    if {![string is double -strict $gain]} { error "loop: not a number in gain row: $row" }
    measure::figure $name $gain
}
