# Switched-capacitor CMFB

# Devices as in cells/cmfb.sp: name, type, drain, gate, source, W, L, fingers, half
set cmfb_devices {
    Miap  p  pha_b ph_a  vdda 1   0.15 1 c
    Mian  n  pha_b ph_a  vssa 0.5 0.15 1 c
    Mirp  p  phr_b ph_r  vdda 1   0.15 1 c
    Mirn  n  phr_b ph_r  vssa 0.5 0.15 1 c
    Mrvpn nl rtp   ph_r  vcm  1   0.15 1 p
    Mrvpp pl rtp   phr_b vcm  4   0.35 1 p
    Mrbpn nl rbp   ph_r  vbcm 1   0.15 1 p
    Mrbpp pl rbp   phr_b vbcm 4   0.35 1 p
    Mrvnn nl rtn   ph_r  vcm  1   0.15 1 n
    Mrvnp pl rtn   phr_b vcm  4   0.35 1 n
    Mrbnn nl rbn   ph_r  vbcm 1   0.15 1 n
    Mrbnp pl rbn   phr_b vbcm 4   0.35 1 n
    Maopn nl rtp   ph_a  outp 1   0.15 1 p
    Maopp pl rtp   pha_b outp 4   0.35 1 p
    Macpn nl rbp   ph_a  cmc  1   0.15 1 p
    Macpp pl rbp   pha_b cmc  4   0.35 1 p
    Maonn nl rtn   ph_a  outn 1   0.15 1 n
    Maonp pl rtn   pha_b outn 4   0.35 1 n
    Macnn nl rbn   ph_a  cmc  1   0.15 1 n
    Macnp pl rbn   pha_b cmc  4   0.35 1 n
}

# Capacitors from the left: name, top plate, bottom plate, W, L, mirrored. The MIM top plate
# (capm) comes first, as in the netlist, and the generator reaches the bottom plate on a
# metal4 strip at its right side, or at its left side when mirrored.
set cmfb_caps {
    Crp rtp  rbp 7.6 7.6 1
    Csp outp cmc 7.6 7.6 0
    Csn outn cmc 7.6 7.6 1
    Crn rtn  rbn 7.6 7.6 0
}

# Rows from the top, each PMOS switch above the NMOS switch of its transmission gate
set cmfb_regions {
    p {
        {{Mrvpp 1} {Mrbpp 1} {Maopp 1} {Macpp 1} {Miap 1} {Mirp 1} {Macnp 1} {Maonp 1} {Mrbnp 1} {Mrvnp 1}}
    }
    n {
        {{Mrvpn 1} {Mrbpn 1} {Maopn 1} {Macpn 1} {Mian 1} {Mirn 1} {Macnn 1} {Maonn 1} {Mrbnn 1} {Mrvnn 1}}
    }
}

# Columns from the outside in. Those of the capacitors' nets rise above the rows to a level
# of their own (0 or 1) and reach their terminal there.
set cmfb_columns {{rbp rbn} {rtp rtn} {outp outn} cmc vcm vbcm ph_a ph_r pha_b phr_b vdda vssa}
set cmfb_ports {vcm bottom vbcm bottom ph_a bottom ph_r bottom vdda bottom vssa bottom}
set cmfb_cap_wires {rbp 0 cmc 0 rtp 1 outp 1}
set cap_gap 2000
set cap_level_pitch 800
# Metal3 keeps 1.4 um from capm, since the MIM rules ask 1.34 um of unrelated metal3.
set cap_clearance 1400

# Give the twin of a net of side p, or nothing for a shared net
proc cmfb_twin {net} {
    global cmfb_columns
    foreach column $cmfb_columns {
        if {[llength $column] == 2 && [lindex $column 0] eq $net} { return [lindex $column 1] }
    }
    return ""
}

cellname create cmfb
load cmfb
set ends $cmfb_ports
foreach {net level} $cmfb_cap_wires {
    dict set ends $net top
    if {[cmfb_twin $net] ne ""} { dict set ends [cmfb_twin $net] top }
}
draw_block [read_devices $cmfb_devices] $cmfb_regions $cmfb_columns $ends
label_ports $cmfb_ports
set cmfb_pins $block_pins
lassign $block_size bx1 by1 bx2 by2

# measure each capacitor as the generator draws it, about its own origin
set caps {}
set row_width [expr {-$cap_gap}]
foreach {name top bottom w l mirror} $cmfb_caps {
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $cell
    set plate3 [paint_bbox metal3]
    set capm [paint_bbox capm]
    lassign $capm mx1 my1 mx2 my2
    set plate4 [paint_bbox metal4 $capm]
    set strip [paint_bbox metal4 [list [expr {$mx2 + 200}] $my1 [lindex $plate3 2] $my2]]
    load cmfb
    lappend caps [dict create name $name top $top bottom $bottom cell $cell mirror $mirror \
        plate3 $plate3 capm $capm plate4 $plate4 strip $strip]
    set row_width [expr {$row_width + [lindex $plate3 2] - [lindex $plate3 0] + $cap_gap}]
}

# Place the capacitors in a row above the rows, centred, and note each terminal as
# {x1 x2 y1 y2 kind} by net and side
set level_y [expr {$by2 + $cap_level_pitch / 2}]
set lowest 0
set highest 0
foreach cap $caps {
    set lowest [expr {min($lowest, [lindex [dict get $cap plate3] 1])}]
    set highest [expr {max($highest, [lindex [dict get $cap plate3] 3])}]
}
set cap_y [expr {$level_y + $cap_level_pitch + 200 + $cap_clearance - $lowest}]
set x [expr {-$row_width / 2}]
set terminals {}
foreach cap $caps {
    dict with cap {
        set sx [expr {$mirror ? -1 : 1}]
        set cx [expr {$x + ([lindex $plate3 2] - [lindex $plate3 0]) / 2}]
        set origin [expr {$cx - $sx * ([lindex $plate3 0] + [lindex $plate3 2]) / 2}]
        place $cell $name $origin $cap_y [expr {$mirror ? "h" : ""}]
        foreach {kind net box} [list plate $top $plate4 strip $bottom $strip] {
            lassign $box a b c d
            set xs [lsort -integer [list [expr {$origin + $sx * $a}] [expr {$origin + $sx * $c}]]]
            dict set terminals "$net [expr {$cx < 0 ? -1 : 1}]" [list {*}$xs [expr {$cap_y + $b}] [expr {$cap_y + $d}] $kind]
        }
        set x [expr {$x + [lindex $plate3 2] - [lindex $plate3 0] + $cap_gap}]
    }
}

# Run each column up to its level, across on metal3 and up into its terminal on metal4
foreach {net level} $cmfb_cap_wires {
    set y [expr {$level_y + $level * $cap_level_pitch}]
    set twin [cmfb_twin $net]
    if {$twin eq ""} {
        set ends [list $net [lindex [dict get $cmfb_pins $net] 1 0] $net [lindex [dict get $cmfb_pins $net] 1 1]]
    } else {
        set ends [list $net [lindex [dict get $cmfb_pins $net] 1 0] $twin [lindex [dict get $cmfb_pins $twin] 1 0]]
    }
    foreach {one column} $ends {
        set side [expr {$column < 0 ? -1 : 1}]
        lassign [dict get $terminals "$one $side"] t1 t2 t3 t4 kind
        set xr [middle [list $t1 $t2]]
        # Reach a plate on its part beyond the column wherever it has one, since columns further in
        # rise as high.
        set outer [expr {$side < 0 ? $t1 + 400 : $t2 - 400}]
        if {$kind eq "plate" && ($side * $xr > $side * $column - 1000 || $side * $outer >= $side * $column + 1000)} {
            set xr [expr {$side < 0 ? max($t1 + 400, $column - 1000) : min($t2 - 400, $column + 1000)}]
        }
        rect metal3 [expr {$column - 200}] $by2 [expr {$column + 200}] [expr {$y + 200}]
        rect metal3 [expr {min($column, $xr) - 200}] [expr {$y - 200}] [expr {max($column, $xr) + 200}] [expr {$y + 200}]
        via via3 $xr $y
        rect metal4 [expr {$xr - 200}] [expr {$y - 200}] [expr {$xr + 200}] [expr {$t3 + 200}]
    }
}

# Bring the output plates and the joined sense strips up to the top edge as ports
set top_edge [expr {$cap_y + $highest + 1000}]
set cmfb_outputs {cmc 0}
foreach net {outp outn} side {-1 1} {
    lassign [dict get $terminals "$net $side"] t1 t2 t3 t4
    set xm [middle [list $t1 $t2]]
    dict set cmfb_outputs $net $xm
    rect metal4 [expr {$xm - 300}] [expr {$t4 - 200}] [expr {$xm + 300}] $top_edge
    pin $net metal4 [expr {$xm - 300}] [expr {$top_edge - 600}] [expr {$xm + 300}] $top_edge
}
lassign [dict get $terminals "cmc -1"] t1 t2 t3 t4
lassign [dict get $terminals "cmc 1"] u1 u2 u3 u4
rect metal4 $t1 [expr {$t4 - 600}] $u2 $t4
rect metal4 -300 [expr {$t4 - 600}] 300 $top_edge
pin cmc metal4 -300 [expr {$top_edge - 600}] 300 $top_edge

set cmfb_box [list [expr {min($bx1, -$row_width / 2)}] $by1 [expr {max($bx2, $row_width / 2)}] $top_edge]
lassign $cmfb_box x1 y1 x2 y2
puts "layout: cmfb is [expr {($x2 - $x1) / 1000.0}] x [expr {($y2 - $y1) / 1000.0}] um"
