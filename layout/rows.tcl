# Matched device rows

# Every MOS unit faces up, with its gate contacts on top. Above a row run its gate buses on
# metal2, below it the buses of its sources and drains, and each net that leaves the row
# rises on a metal3 column in a zone at the side of its half. A tap ring closes each region.
set unit_gap 650
set bus_width 320
set bus_pitch 600
set gate_gap 300
set stripe_gap 300
set row_gap 1100
set tap_strip_width 410
set column_width 400
set column_pitch 800
set ring_width 500
set ring_inset 600
set region_gap 1000
set zone_gap 1000
set edge_margin 600

set mos_models {
    n  sky130_fd_pr__nfet_01v8
    p  sky130_fd_pr__pfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    pl sky130_fd_pr__pfet_01v8_lvt
}

proc middle {pair} {
    return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2}]
}

# Give the bounding box of some layers in nm, within an area given in nm
proc paint_bbox {layers {area {-1000000 -1000000 1000000 1000000}}} {
    select clear
    box values {*}[lmap value $area { expr {$value / 5} }]
    select area $layers
    set values [select bbox]
    select clear
    return [lmap value $values { expr {$value * 5} }]
}

# Generator cells, measured once: {cell diff pc contact} in nm about their origin
set unit_cells {}
set mos_units 0
proc unit_cell {type w l nf} {
    global unit_cells mos_models
    set key "$type $w $l $nf"
    if {[dict exists $unit_cells $key]} { return [dict get $unit_cells $key] }
    set cell [device [dict get $mos_models $type] w $w l $l nf $nf guard 0 topc 1 botc 0]
    set edit [cellname list self]
    load $cell
    set record [dict create cell $cell diff [paint_bbox ndiff,pdiff,nfet,pfet,nfetlvt,pfetlvt] pc [paint_bbox pc] \
        contact [paint_bbox ndc,pdc]]
    load $edit
    dict set unit_cells $key $record
    return $record
}

# Read a device table {name type drain gate source W L fingers half} into a dict
proc read_devices {table} {
    set devices {}
    foreach {name type drain gate source w l nf half} $table {
        if {round($w * 100) % $nf} {
            error "$name: finger width $w / $nf is not a whole number of hundredths of a um"
        }
        dict set devices $name [dict create type $type drain $drain gate $gate source $source \
            w $w l $l nf $nf finger [format %.2f [expr {double($w) / $nf}]] half $half]
    }
    return $devices
}

proc share_of {devices name share} {
    lassign [split $share /] top bottom
    if {$bottom eq ""} { set bottom 1 }
    set nf [dict get $devices $name nf]
    if {($nf * $top) % $bottom} { error "$name: $share of $nf fingers is not whole" }
    return [expr {$nf * $top / $bottom}]
}

# Expand a row's items into units {device fingers} from the left. An item {A share} is one
# instance with that share of A's fingers; {A B share} interleaves A and B, A first.
proc row_units {devices items} {
    set units {}
    foreach item $items {
        if {[llength $item] == 2} {
            lassign $item name share
            set count [share_of $devices $name $share]
            # Short fingers get gate contacts on alternate ends, so each is drawn alone.
            if {[dict get $devices $name l] < 0.26} {
                lappend units {*}[lrepeat $count [list $name 1]]
            } else {
                lappend units [list $name $count]
            }
        } else {
            lassign $item first second share
            set count [share_of $devices $first $share]
            if {[share_of $devices $second $share] != $count} { error "$first and $second differ in fingers" }
            set per [expr {$count % 2 == 0 && [dict get $devices $first l] >= 0.26 ? 2 : 1}]
            for {set k 0} {$k < $count / $per} {incr k} {
                lappend units [list $first $per] [list $second $per]
            }
        }
    }
    return $units
}

# Place a row's units about x = 0, each a dict with its generator cell, origin, mirroring,
# gate net, stripes {x net} and gate bar {x1 x2}, in nm from the block origin
proc lay_row {devices items} {
    global unit_gap
    set laid {}
    set x 0
    foreach unit [row_units $devices $items] {
        lassign $unit name fingers
        set device [dict get $devices $name]
        set gen [unit_cell [dict get $device type] [dict get $device finger] [dict get $device l] $fingers]
        lassign [dict get $gen diff] dx1 dy1 dx2 dy2
        lappend laid [list $name $gen $fingers [expr {$x + ($dx2 - $dx1) / 2}]]
        set x [expr {$x + $dx2 - $dx1 + $unit_gap}]
    }
    set shift [expr {($x - $unit_gap) / 2}]
    set units {}
    foreach entry $laid {
        lassign $entry name gen fingers xc
        set xc [expr {$xc - $shift}]
        set device [dict get $devices $name]
        set half [dict get $device half]
        set mirror [expr {$half eq "n" || ($half eq "c" && $xc > 0)}]
        set sx [expr {$mirror ? -1 : 1}]
        lassign [dict get $gen diff] dx1 dy1 dx2 dy2
        lassign [dict get $gen contact] cx1 cy1 cx2 cy2
        lassign [dict get $gen pc] px1 py1 px2 py2
        set origin [expr {$xc - $sx * ($dx1 + $dx2) / 2}]
        set step [expr {($cx2 - $cx1 - 170) / $fingers}]
        set stripes {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [dict get $device [expr {$k % 2 ? "drain" : "source"}]]
            lappend stripes [list [expr {$origin + $sx * ($cx1 + 85 + $k * $step)}] $net]
        }
        set bar [lsort -integer [list [expr {$origin + $sx * ($px1 - 60)}] [expr {$origin + $sx * ($px2 + 60)}]]]
        lappend units [dict create device $name gen $gen origin $origin mirror $mirror \
            stripes $stripes bar $bar gate [dict get $device gate] half $half]
    }
    return [dict create units $units half_width $shift]
}

# Give the side of a net from the halves of the devices on it: p, n or c
proc net_side {devices net} {
    set halves {}
    dict for {name device} $devices {
        if {$net in [list [dict get $device drain] [dict get $device gate] [dict get $device source]]} {
            lappend halves [dict get $device half]
        }
    }
    set halves [lsort -unique $halves]
    return [expr {[llength $halves] == 1 ? $halves : "c"}]
}

# Assign bus levels to {net xs} so that no two overlap. Twins share a level, as mirror
# images, or else take two levels next to each other, side p's first unless flipped, so
# that a pair of rows flipped in turn gives both halves the same neighbours.
proc assign_levels {wanted sides twins flip} {
    global bus_pitch
    set span {}
    foreach {net xs} $wanted {
        set a [expr {[tcl::mathfunc::min {*}$xs] - 200}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 200}]
        switch [dict get $sides $net] {
            p { set a -1e9 }
            n { set b 1e9 }
            c { set a -1e9; set b 1e9 }
        }
        dict set span $net [list $a $b]
    }
    set groups {}
    set seen {}
    foreach {net xs} $wanted {
        if {$net in $seen} { continue }
        lappend seen $net
        if {![dict exists $twins $net] || ![dict exists $span [dict get $twins $net]]} {
            lappend groups [list $net]
            continue
        }
        set twin [dict get $twins $net]
        lappend seen $twin
        lassign [dict get $span $net] a b
        lassign [dict get $span $twin] c d
        if {$a >= $d + $bus_pitch || $c >= $b + $bus_pitch} {
            lappend groups [list $net $twin]
        } else {
            set pair [expr {[dict get $sides $net] eq "p" ? [list $net $twin] : [list $twin $net]}]
            if {$flip} { set pair [lreverse $pair] }
            lappend groups [lrange $pair 0 0] [lrange $pair 1 1]
        }
    }
    set levels {}
    set used {}
    foreach group $groups {
        set level 0
        while 1 {
            set free 1
            foreach member $group {
                lassign [dict get $span $member] a b
                foreach taken [lindex $used $level] {
                    lassign $taken c d
                    if {$a < $d + $bus_pitch && $c < $b + $bus_pitch} { set free 0 }
                }
            }
            if {$free} break
            incr level
        }
        while {[llength $used] <= $level} { lappend used {} }
        foreach member $group {
            lset used $level [concat [lindex $used $level] [list [dict get $span $member]]]
            dict set levels $member $level
        }
    }
    return [list $levels [llength $used]]
}

# Draw a tap ring of the given kind (p or n) whose inner edge is x1 y1 x2 y2
proc tap_ring {kind x1 y1 x2 y2} {
    global ring_width
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set a [expr {$x1 - $ring_width}]
    set b [expr {$y1 - $ring_width}]
    set c [expr {$x2 + $ring_width}]
    set d [expr {$y2 + $ring_width}]
    foreach {p q r s} [list $a $b $c $y1 $a $y2 $c $d $a $b $x1 $d $x2 $b $c $d] {
        foreach layer [list $tap locali metal1] { rect $layer $p $q $r $s }
        if {$r - $p > $s - $q} {
            set box [list [expr {$p + $ring_width + 200}] [expr {$q + 165}] [expr {$r - $ring_width - 200}] [expr {$s - 165}]]
        } else {
            set box [list [expr {$p + 165}] [expr {$q + $ring_width + 200}] [expr {$r - 165}] [expr {$s - $ring_width - 200}]]
        }
        rect $contact {*}$box
        rect mcon {*}$box
    }
}

# Draw a block of regions {type rows} listed from the top, with the columns given from the
# outside in as {p-net n-net} pairs or shared nets, and ports {net edge}. Leave the column
# ends in block_pins {net {edge {x ...}}} and the size in block_size.
proc draw_block {devices regions columns ports} {
    global bus_width bus_pitch gate_gap stripe_gap row_gap column_width column_pitch
    global ring_width ring_inset region_gap zone_gap edge_margin tap_strip_width block_pins block_size

    # pair the nets of the two halves and find their sides
    set twins {}
    foreach column $columns {
        if {[llength $column] == 2} {
            dict set twins [lindex $column 0] [lindex $column 1]
            dict set twins [lindex $column 1] [lindex $column 0]
        }
    }
    set sides {}
    dict for {name device} $devices {
        foreach net [list [dict get $device drain] [dict get $device gate] [dict get $device source]] {
            dict set sides $net [net_side $devices $net]
        }
    }

    # lay out every row and its levels, from the top
    set laid {}
    set half_width 0
    foreach {type rows} $regions {
        set region {}
        foreach items $rows {
            set flip [expr {[llength $region] % 2}]
            set row [lay_row $devices $items]
            set half_width [expr {max($half_width, [dict get $row half_width])}]
            set gates {}
            set stripes {}
            foreach unit [dict get $row units] {
                dict lappend gates [dict get $unit gate] [middle [dict get $unit bar]]
                foreach stripe [dict get $unit stripes] {
                    dict lappend stripes [lindex $stripe 1] [lindex $stripe 0]
                }
            }
            lassign [assign_levels $gates $sides $twins $flip] gate_levels gate_count
            lassign [assign_levels $stripes $sides $twins $flip] stripe_levels stripe_count
            dict set row gate_levels $gate_levels
            dict set row gate_count $gate_count
            dict set row stripe_levels $stripe_levels
            dict set row stripe_count $stripe_count
            lappend region $row
        }
        lappend laid [list $type $region]
    }

    # Stack the rows from the bottom up. A row's pad is the bottom edge of its gate contacts.
    set y 0
    set stacked {}
    set region_boxes {}
    foreach entry [lreverse $laid] {
        lassign $entry type region
        set bottom $y
        set rows {}
        set strips {}
        foreach row [lreverse $region] {
            if {[llength $rows]} { lappend strips [expr {$y - $row_gap / 2}] }
            set deepest 0
            foreach unit [dict get $row units] {
                lassign [dict get $unit gen pc] px1 py1
                lassign [dict get $unit gen diff] dx1 dy1
                set deepest [expr {min($deepest, $dy1 - $py1)}]
            }
            set first_stripe [expr {$y + $bus_width / 2 + ([dict get $row stripe_count] - 1) * $bus_pitch}]
            set pad [expr {$first_stripe + $bus_width / 2 + $stripe_gap - $deepest}]
            dict set row pad $pad
            dict set row diff_bottom [expr {$pad + $deepest}]
            dict set row stripe_y0 $first_stripe
            dict set row gate_y0 [expr {$pad + 200 + $gate_gap + $bus_width / 2}]
            set top [expr {[dict get $row gate_y0] + ([dict get $row gate_count] - 1) * $bus_pitch + $bus_width / 2}]
            lappend rows $row
            set y [expr {$top + $row_gap}]
        }
        set top [expr {$y - $row_gap}]
        lappend stacked [list $type [lreverse $rows]]
        lappend region_boxes [list $type $bottom $top $strips]
        set y [expr {$top + 2 * $ring_inset + 2 * $ring_width + $region_gap}]
    }
    set stacked [lreverse $stacked]

    # column positions: left zone for side p and shared nets, mirrored for side n
    set ring_outer [expr {$half_width + $ring_inset + $ring_width}]
    set column_x {}
    set k [llength $columns]
    foreach column $columns {
        incr k -1
        set x [expr {-($ring_outer + $zone_gap + $column_width / 2 + $k * $column_pitch)}]
        if {[llength $column] == 2} {
            lassign $column p n
            dict set column_x $p [list $x]
            dict set column_x $n [list [expr {-$x}]]
        } else {
            dict set column_x $column [list $x [expr {-$x}]]
        }
    }
    set zone_edge [expr {$ring_outer + $zone_gap + ([llength $columns] - 1) * $column_pitch + $column_width}]

    # draw units, bars, stubs, stripes, buses and their vias; note each net's bus heights
    set heights {}
    foreach entry $stacked {
        lassign $entry type region
        foreach row $region {
            set pad [dict get $row pad]
            foreach unit [dict get $row units] {
                set gen [dict get $unit gen]
                lassign [dict get $gen pc] px1 py1 px2 py2
                set diff_bottom [expr {$pad - $py1 + [lindex [dict get $gen diff] 1]}]
                place [dict get $gen cell] [dict get $unit device]_[incr ::mos_units] [dict get $unit origin] \
                    [expr {$pad - $py1}] [expr {[dict get $unit mirror] ? "h" : ""}]
                lassign [dict get $unit bar] b1 b2
                rect metal1 $b1 [expr {$pad - 30}] $b2 [expr {$pad + 200}]
                set level [dict get $row gate_levels [dict get $unit gate]]
                set ys [expr {[dict get $row gate_y0] + $level * $bus_pitch}]
                set xs [expr {($b1 + $b2) / 2}]
                rect metal1 [expr {$xs - 145}] [expr {$pad - 30}] [expr {$xs + 145}] [expr {$ys + 190}]
                via via1 $xs $ys
                foreach stripe [dict get $unit stripes] {
                    lassign $stripe xs net
                    set ys [expr {[dict get $row stripe_y0] - [dict get $row stripe_levels $net] * $bus_pitch}]
                    rect metal1 [expr {$xs - 115}] [expr {$ys - 190}] [expr {$xs + 115}] $diff_bottom
                    rect metal1 [expr {$xs - 145}] [expr {$ys - 190}] [expr {$xs + 145}] [expr {$ys + 190}]
                    via via1 $xs $ys
                }
            }
            foreach {kind base sign} [list gate [dict get $row gate_y0] 1 stripe [dict get $row stripe_y0] -1] {
                set xs_of {}
                foreach unit [dict get $row units] {
                    if {$kind eq "gate"} {
                        dict lappend xs_of [dict get $unit gate] [middle [dict get $unit bar]]
                    } else {
                        foreach stripe [dict get $unit stripes] { dict lappend xs_of [lindex $stripe 1] [lindex $stripe 0] }
                    }
                }
                dict for {net xs} $xs_of {
                    set ys [expr {$base + $sign * [dict get $row ${kind}_levels $net] * $bus_pitch}]
                    set a [expr {[tcl::mathfunc::min {*}$xs] - 200}]
                    set b [expr {[tcl::mathfunc::max {*}$xs] + 200}]
                    if {[dict exists $column_x $net]} {
                        foreach x [dict get $column_x $net] {
                            set a [expr {min($a, $x - 200)}]
                            set b [expr {max($b, $x + 200)}]
                            via via2 $x $ys
                        }
                        dict lappend heights $net $ys
                    }
                    rect metal2 $a [expr {$ys - $bus_width / 2}] $b [expr {$ys + $bus_width / 2}]
                }
            }
        }
    }

    # tap rings, tied to their supply where its buses cross the sides, and the n well
    foreach box $region_boxes {
        lassign $box type bottom top strips
        set x1 [expr {-$half_width - $ring_inset}]
        set y1 [expr {$bottom - $ring_inset}]
        set y2 [expr {$top + $ring_inset}]
        set kind [expr {$type eq "n" ? "p" : "n"}]
        tap_ring $kind $x1 $y1 [expr {-$x1}] $y2
        # A tap strip between rows keeps every diffusion within reach of a tap (LU.3).
        foreach ys $strips {
            set a [expr {$ys - $tap_strip_width / 2}]
            set b [expr {$ys + $tap_strip_width / 2}]
            foreach layer [list [expr {$kind eq "p" ? "psd" : "nsd"}] locali] { rect $layer $x1 $a [expr {-$x1}] $b }
            rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 200}] [expr {$ys - 85}] [expr {-$x1 - 200}] [expr {$ys + 85}]
        }
        set supply [expr {$type eq "n" ? "vssa" : "vdda"}]
        set tied 0
        foreach ys [expr {[dict exists $heights $supply] ? [dict get $heights $supply] : {}}] {
            if {$ys > $y1 && $ys < $y2} {
                foreach x [list [expr {$x1 - $ring_width / 2}] [expr {$ring_width / 2 - $x1}]] { via via1 $x $ys }
                incr tied
            }
        }
        if {!$tied} { error "no $supply bus crosses the ring of a region of type $type" }
        if {$type eq "p"} {
            rect nwell [expr {$x1 - $ring_width - 200}] [expr {$y1 - $ring_width - 200}] \
                [expr {$ring_width + 200 - $x1}] [expr {$y2 + $ring_width + 200}]
        }
    }

    # Run each column over its buses, on to the block edge for a port
    set block_bottom [expr {-$ring_inset - $ring_width - $edge_margin}]
    set block_top [expr {$y - $region_gap - $ring_inset - $ring_width + $edge_margin}]
    set block_pins {}
    dict for {net xs} $column_x {
        if {![dict exists $heights $net]} { error "column $net has no bus" }
        set low [expr {[tcl::mathfunc::min {*}[dict get $heights $net]] - 200}]
        set high [expr {[tcl::mathfunc::max {*}[dict get $heights $net]] + 200}]
        set edge [expr {[dict exists $ports $net] ? [dict get $ports $net] : ""}]
        if {$edge in {bottom both}} { set low $block_bottom }
        if {$edge in {top both}} { set high $block_top }
        foreach x $xs {
            rect metal3 [expr {$x - $column_width / 2}] $low [expr {$x + $column_width / 2}] $high
        }
        if {$edge ne ""} { dict set block_pins $net [list $edge $xs] }
    }
    set block_size [list [expr {-$zone_edge}] $block_bottom $zone_edge $block_top]
}

# Label each port on its column end, the first column of a shared net
proc label_ports {ports} {
    global block_pins block_size column_width
    lassign $block_size - bottom - top
    dict for {net edge} $ports {
        lassign [dict get $block_pins $net] edge xs
        set x [lindex $xs 0]
        set y [expr {$edge eq "bottom" ? $bottom : $top - 400}]
        pin $net metal3 [expr {$x - $column_width / 2}] $y [expr {$x + $column_width / 2}] [expr {$y + 400}]
    }
}
