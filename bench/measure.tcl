# Bench measurements

namespace eval measure {}

# Read a whitespace table of numbers, each row ncolumns long, after skip header lines
proc measure::read_rows {path ncolumns {skip 0}} {
    if {![file exists $path]} {
        error "measure: missing data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        if {$lineno <= $skip} continue
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != $ncolumns} {
            error "measure: $path line $lineno has [llength $line] fields, expected $ncolumns"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
                error "measure: $path line $lineno has a field that is not a number: $field"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

# Read ngspice wrdata output written with wr_singlescale and wr_vecnames
proc measure::read_wrdata {path} {
    if {![file exists $path]} {
        error "measure: missing data file $path"
    }
    set handle [open $path r]
    gets $handle header
    close $handle
    if {[llength $header] < 2} {
        error "measure: $path has no vector header"
    }
    set rows [measure::read_rows $path [llength $header] 1]
    set table [dict create]
    set index 0
    foreach name $header {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $index]
        }
        dict set table $name $column
        incr index
    }
    return $table
}

# Endpoint line through the lowest and the highest input
proc measure::endpoint_line {inputs codes} {
    if {[llength $inputs] != [llength $codes] || [llength $inputs] < 2} {
        error "measure: endpoint line needs at least two input and code pairs"
    }
    set low 0
    set high 0
    for {set i 1} {$i < [llength $inputs]} {incr i} {
        if {[lindex $inputs $i] < [lindex $inputs $low]} { set low $i }
        if {[lindex $inputs $i] > [lindex $inputs $high]} { set high $i }
    }
    set x0 [lindex $inputs $low]
    set x1 [lindex $inputs $high]
    if {$x1 == $x0} {
        error "measure: endpoint inputs are equal"
    }
    set slope [expr {double([lindex $codes $high] - [lindex $codes $low]) / ($x1 - $x0)}]
    set intercept [expr {[lindex $codes $low] - $slope * $x0}]
    return [list $slope $intercept]
}

# Largest distance of any code from the endpoint line
proc measure::endpoint_inl {inputs codes} {
    lassign [measure::endpoint_line $inputs $codes] slope intercept
    set worst 0.0
    foreach x $inputs y $codes {
        set error [expr {abs($y - ($intercept + $slope * $x))}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# Time from start until value enters final +- band for good
proc measure::settle_time {times values final band start} {
    if {[llength $times] != [llength $values] || [llength $times] == 0} {
        error "measure: settle time needs equal, non-empty time and value lists"
    }
    if {[lindex $times end] <= $start} {
        error "measure: the record ends before the start time"
    }
    set settled $start
    set inside 1
    foreach t $times v $values {
        if {$t < $start} continue
        if {abs($v - $final) > $band} {
            set inside 0
        } elseif {!$inside} {
            set settled $t
            set inside 1
        }
    }
    if {!$inside || ($settled > $start && $settled == [lindex $times end])} {
        error "measure: the value never settles within the record"
    }
    return [expr {$settled - $start}]
}

# Largest magnitude in a list, after removing a reference value
proc measure::max_abs_from {values reference} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set worst 0.0
    foreach v $values {
        set d [expr {abs($v - $reference)}]
        if {$d > $worst} { set worst $d }
    }
    return $worst
}

# Locate a bench data file in the run folder and read it, checking the row count if given
proc measure::bench_rows {bench file ncolumns {count 0}} {
    global env
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [file join $directory $file]
    puts "$bench: reading $path"
    set rows [measure::read_rows $path $ncolumns]
    if {$count > 0 && [llength $rows] != $count} {
        error "$bench: expected $count rows in $file, found [llength $rows]"
    }
    return $rows
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
