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

# Check every field before taking minima
set dm_margins {}
set cm_margins {}
foreach row $networks {
    if {[llength $row] != 5} { error "loop: malformed network row: $row" }
    foreach field $row {
        if {![string is double -strict $field]} { error "loop: not a number in row: $row" }
    }
    lassign $row phase decision dm cm ugf
    puts [format "loop: %s d=%+d  DM %.1f deg at %.1f MHz  CM %.1f deg" \
              [lindex $phase_names $phase] $decision $dm [expr {$ugf / 1e6}] $cm]
    lappend dm_margins $dm
    lappend cm_margins $cm
}
if {[llength $networks] != 9} {
    error "loop: expected nine networks, found [llength $networks]"
}
if {[llength $gains] != 3} {
    error "loop: expected three gain rows, found [llength $gains]"
}

measure::figure ota_pm_deg [tcl::mathfunc::min {*}$dm_margins]
measure::figure cmfb_pm_deg [tcl::mathfunc::min {*}$cm_margins]
foreach row $gains name {ota_gain_db ota_gain_pos_db ota_gain_neg_db} {
    lassign $row swing gain
    if {![string is double -strict $gain]} { error "loop: not a number in gain row: $row" }
    measure::figure $name $gain
}
