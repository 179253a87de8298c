# Switch network

set models {
    n  sky130_fd_pr__nfet_01v8
    p  sky130_fd_pr__pfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    pl sky130_fd_pr__pfet_01v8_lvt
}

# Cells as in the schematic: parameters, ports, then devices {type drain gate source w l}
set cell_defs {
    inv {{wn 0.42 wp 0.84} {a y} {
        {n y a vssa $wn 0.15} {p y a vdda $wp 0.25}}}
    nand2 {{} {a b y} {
        {n y a x 0.84 0.15} {n x b vssa 0.84 0.15}
        {p y a vdda 0.84 0.25} {p y b vdda 0.84 0.25}}}
    nand3 {{} {a b c y} {
        {n y a x1 1.26 0.15} {n x1 b x2 1.26 0.15} {n x2 c vssa 1.26 0.15}
        {p y a vdda 0.84 0.25} {p y b vdda 0.84 0.25} {p y c vdda 0.84 0.25}}}
    nand4 {{} {a b c d y} {
        {n y a x1 1.68 0.15} {n x1 b x2 1.68 0.15} {n x2 c x3 1.68 0.15} {n x3 d vssa 1.68 0.15}
        {p y a vdda 0.84 0.25} {p y b vdda 0.84 0.25} {p y c vdda 0.84 0.25} {p y d vdda 0.84 0.25}}}
    nor2 {{} {a b y} {
        {n y a vssa 0.42 0.15} {n y b vssa 0.42 0.15}
        {p x a vdda 1.68 0.25} {p y b x 1.68 0.25}}}
    delay {{lc 3 lcp 0.55 wo 0.42} {a y yb} {
        {n m a vssa 0.42 $lc} {p m a vdda 0.42 $lcp}
        {n vssa m vssa 2 2} {p vdda m vdda 2 2}
        {n y m vssa $wo 0.15} {p y m vdda [expr {2*$wo}] 0.25}
        {n yb y vssa $wo 0.15} {p yb y vdda [expr {2*$wo}] 0.25}}}
    drive {{wn 0.84 wp 1.68} {ctlb gn gp} {
        {n gn ctlb vssa $wn 0.15} {p gn ctlb vdda $wp 0.25}
        {n gp gn vssa $wn 0.15} {p gp gn vdda $wp 0.25}}}
    tg {{wn 5 wp 14} {a b gn gp} {
        {nl a gn b $wn 0.15} {pl a gp b $wp 0.35}}}
    mos {{type n w 0.42 l 0.15} {d g s} {
        {$type d g s $w $l}}}
}

# Instances with their sizes, each list in placement order from the left
# The signal switches are ordered so that the nets of res and the outer plates lie to the left,
# those of the summing node and the inner plates to the right, and oa between them, and each
# switch's terminals are listed so that its left one faces its left neighbour's.
set signal_switches_p {
    {join V}
    {XSINP tg {resp vinp gn_in gp_in} {wn 40 wp 140}}
    {XSAPP tg {cao_p vrefp gn_ap gp_ap} {wn 5 wp 14}}
    {XSAMP tg {cao_p vrefn gn_am gp_am} {wn 5 wp 14}}
    {XSAZP tg {cao_p vcm gn_az gp_az} {wn 8 wp 10}}
    {XSBPP tg {cbo_p vrefp gn_bp gp_bp} {wn 5 wp 14}}
    {XSBMP tg {cbo_p vrefn gn_bm gp_bm} {wn 5 wp 14}}
    {XSBZP tg {cbo_p vcm gn_bz gp_bz} {wn 8 wp 10}}
    {join R}
    {XMDUMNP mos {resp gp_dir resp} {type nl w 3.72 l 0.15}}
    {XMDUMPP mos {resp gn_dir resp} {type pl w 8.5 l 0.35}}
    {XSARESP tg {cao_p resp gn_ares gp_ares} {wn 5 wp 14}}
    {XSBRESP tg {cbo_p resp gn_bres gp_bres} {wn 5 wp 14}}
    {XSDIRP tg {oap resp gn_dir gp_dir} {wn 5 wp 14}}
    {XSDIRXP tg {resp oan vssa vdda} {wn 5 wp 14}}
    {join O}
    {XSAOAP tg {oap cai_p gn_aoa gp_aoa} {wn 8 wp 10}}
    {XSBOAP tg {cbi_p oap gn_boa gp_boa} {wn 8 wp 10}}
    {XSBOAXP tg {oan cbi_p vssa vdda} {wn 8 wp 10}}
    {XSAOAXP tg {cai_p oan vssa vdda} {wn 8 wp 10}}
    {XSTIEXP tg {oan sump vssa vdda} {wn 8 wp 10}}
    {XSTIEP tg {sump oap gn_tie gp_tie} {wn 8 wp 10}}
    {XSASUMP tg {cai_p sump gn_asum gp_asum} {wn 8 wp 10}}
    {XSBSUMP tg {cbi_p sump gn_bsum gp_bsum} {wn 8 wp 10}}
    {XSAVCMP tg {cai_p vcm gn_avcm gp_avcm} {wn 8 wp 10}}
    {XSBVCMP tg {cbi_p vcm gn_bvcm gp_bvcm} {wn 8 wp 10}}
    {join S}
}
set signal_switches_n {
    {join V}
    {XSINN tg {resn vinn gn_in gp_in} {wn 40 wp 140}}
    {XSAPN tg {cao_n vrefn gn_ap gp_ap} {wn 5 wp 14}}
    {XSAMN tg {cao_n vrefp gn_am gp_am} {wn 5 wp 14}}
    {XSAZN tg {cao_n vcm gn_az gp_az} {wn 8 wp 10}}
    {XSBPN tg {cbo_n vrefn gn_bp gp_bp} {wn 5 wp 14}}
    {XSBMN tg {cbo_n vrefp gn_bm gp_bm} {wn 5 wp 14}}
    {XSBZN tg {cbo_n vcm gn_bz gp_bz} {wn 8 wp 10}}
    {join R}
    {XMDUMNN mos {resn gp_dir resn} {type nl w 3.72 l 0.15}}
    {XMDUMPN mos {resn gn_dir resn} {type pl w 8.5 l 0.35}}
    {XSARESN tg {cao_n resn gn_ares gp_ares} {wn 5 wp 14}}
    {XSBRESN tg {cbo_n resn gn_bres gp_bres} {wn 5 wp 14}}
    {XSDIRN tg {oan resn gn_dir gp_dir} {wn 5 wp 14}}
    {XSDIRXN tg {resn oap vssa vdda} {wn 5 wp 14}}
    {join O}
    {XSAOAN tg {oan cai_n gn_aoa gp_aoa} {wn 8 wp 10}}
    {XSBOAN tg {cbi_n oan gn_boa gp_boa} {wn 8 wp 10}}
    {XSBOAXN tg {oap cbi_n vssa vdda} {wn 8 wp 10}}
    {XSAOAXN tg {cai_n oap vssa vdda} {wn 8 wp 10}}
    {XSTIEXN tg {oap sumn vssa vdda} {wn 8 wp 10}}
    {XSTIEN tg {sumn oan gn_tie gp_tie} {wn 8 wp 10}}
    {XSASUMN tg {cai_n sumn gn_asum gp_asum} {wn 8 wp 10}}
    {XSBSUMN tg {cbi_n sumn gn_bsum gp_bsum} {wn 8 wp 10}}
    {XSAVCMN tg {cai_n vcm gn_avcm gp_avcm} {wn 8 wp 10}}
    {XSBVCMN tg {cbi_n vcm gn_bvcm gp_bvcm} {wn 8 wp 10}}
    {join S}
}
set drivers {
    {XDRTIE drive {tieb gn_tie gp_tie} {}}
    {XDRAVCM drive {avcmb gn_avcm gp_avcm} {}}
    {XDRAOA drive {aoab gn_aoa gp_aoa} {}}
    {XDRASUM drive {asumb gn_asum gp_asum} {}}
    {XDRBVCM drive {bvcmb gn_bvcm gp_bvcm} {}}
    {XDRBOA drive {boab gn_boa gp_boa} {}}
    {XDRBSUM drive {bsumb gn_bsum gp_bsum} {}}
    {XDRARES drive {aresb gn_ares gp_ares} {wn 1.68 wp 3.36}}
    {XDRAP drive {apb gn_ap gp_ap} {wn 1.68 wp 3.36}}
    {XDRAM drive {amb gn_am gp_am} {wn 1.68 wp 3.36}}
    {XDRAZ drive {azb gn_az gp_az} {wn 1.68 wp 3.36}}
    {XDRBRES drive {bresb gn_bres gp_bres} {wn 1.68 wp 3.36}}
    {XDRBP drive {bpb gn_bp gp_bp} {wn 1.68 wp 3.36}}
    {XDRBM drive {bmb gn_bm gp_bm} {wn 1.68 wp 3.36}}
    {XDRBZ drive {bzb gn_bz gp_bz} {wn 1.68 wp 3.36}}
    {XIIN1 inv {inb in1} {wn 0.84 wp 1.68}}
    {XIIN2 inv {in1 in2} {wn 2.5 wp 5}}
    {XIIN3 inv {in2 gn_in} {wn 8 wp 16}}
    {XIIN4 inv {in1 in3} {wn 0.84 wp 1.68}}
    {XIIN5 inv {in3 in4} {wn 2.5 wp 5}}
    {XIIN6 inv {in4 gp_in} {wn 8 wp 16}}
    {XIDIR inv {dirb diron} {}}
    {XMDN1 mos {gn_dir dirb vdda} {type p w 1.68 l 0.25}}
    {XMDN2 mos {gn_dir dirb xdn} {type n w 0.84 l 0.15}}
    {XMDN3 mos {xdn vdda vssa} {type n w 3 l 6}}
    {XMDP1 mos {gp_dir diron vssa} {type n w 0.84 l 0.15}}
    {XMDP2 mos {gp_dir diron xdp} {type p w 1.68 l 0.25}}
    {XMDP3 mos {xdp vssa vdda} {type p w 1.9 l 0.9}}
    {XIDS1 inv {gn_dir dir_senseb} {}}
    {XIDS2 inv {dir_senseb dir_sense} {}}
}
set logic {
    {XIS0 inv {samp sb0} {}}
    {XIS1 inv {sb0 s0} {}}
    {XIL0 inv {lvl lb0} {}}
    {XIL1 inv {lb0 l0} {}}
    {XIB0 inv {bank bb0} {}}
    {XIB1 inv {bb0 b0} {}}
    {XDS1 delay {s0 s1 sb1} {lc 6 lcp 0.55}}
    {XDS2 delay {s1 s1x s1xb} {lc 4 lcp 0.55 wo 1.26}}
    {XDS3 delay {s1x s2 sb2} {lc 4 lcp 0.25 wo 1.26}}
    {XDL1 delay {l0 l1 lb1} {lc 1.5 lcp 0.55}}
    {XDL2 delay {l1 l1x l1xb} {lc 3 lcp 0.55}}
    {XDL3 delay {l1x l2 lb2} {lc 3 lcp 0.55}}
    {XDB1 delay {b0 b1 bb1} {lc 0.5 lcp 0.25 wo 1.26}}
    {XDB2 delay {b1 b1x b1xb} {lc 1.2 lcp 0.35 wo 1.26}}
    {XDB3 delay {b1x b2 bb2} {lc 1.2 lcp 0.35 wo 1.26}}
    {XGTIE nand2 {s0 s2 tieb} {}}
    {XGAVCM nand4 {bb0 lb0 bb2 l1xb avcmb} {}}
    {XGAOA nand4 {bb0 l0 bb2 l2 aoab} {}}
    {XGASUM nand2 {b0 b2 asumb} {}}
    {XGBVCM nand4 {b0 lb0 b2 l1xb bvcmb} {}}
    {XGBOA nand4 {b0 l0 b2 l2 boab} {}}
    {XGBSUM nand2 {bb0 bb2 bsumb} {}}
    {XIAPB inv {sela_p apb0} {}}
    {XIAMB inv {sela_m amb0} {}}
    {XIBPB inv {selb_p bpb0} {}}
    {XIBMB inv {selb_m bmb0} {}}
    {XGIN nand2 {s1 s2 inb} {}}
    {XGDIR nand3 {sb1 lb1 s1xb dirb} {}}
    {XGARES1 nand2 {b1 sb1 ares1} {}}
    {XGARES2 nand2 {b2 sb2 ares2} {}}
    {XGARES nand2 {ares1 ares2 aresb} {}}
    {XGBRES1 nand2 {bb1 sb1 bres1} {}}
    {XGBRES2 nand2 {bb2 sb2 bres2} {}}
    {XGBRES nand2 {bres1 bres2 bresb} {}}
    {XGAP1 nand3 {b1 sb1 sela_p apx1} {}}
    {XGAP2 nand3 {b2 sb2 sela_p apx2} {}}
    {XGAP nor2 {apx1 apx2 apon} {}}
    {XIAP inv {apon apb} {}}
    {XGAM1 nand3 {b1 sb1 sela_m amx1} {}}
    {XGAM2 nand3 {b2 sb2 sela_m amx2} {}}
    {XGAM nor2 {amx1 amx2 amon} {}}
    {XIAM inv {amon amb} {}}
    {XGAZ1 nand4 {b1 sb1 apb0 amb0 azx1} {}}
    {XGAZ2 nand4 {b2 sb2 apb0 amb0 azx2} {}}
    {XGAZ nor2 {azx1 azx2 azon} {}}
    {XIAZ inv {azon azb} {}}
    {XGBP1 nand3 {bb1 sb1 selb_p bpx1} {}}
    {XGBP2 nand3 {bb2 sb2 selb_p bpx2} {}}
    {XGBP nor2 {bpx1 bpx2 bpon} {}}
    {XIBP inv {bpon bpb} {}}
    {XGBM1 nand3 {bb1 sb1 selb_m bmx1} {}}
    {XGBM2 nand3 {bb2 sb2 selb_m bmx2} {}}
    {XGBM nor2 {bmx1 bmx2 bmon} {}}
    {XIBM inv {bmon bmb} {}}
    {XGBZ1 nand4 {bb1 sb1 bpb0 bmb0 bzx1} {}}
    {XGBZ2 nand4 {bb2 sb2 bpb0 bmb0 bzx2} {}}
    {XGBZ nor2 {bzx1 bzx2 bzon} {}}
    {XIBZ inv {bzon bzb} {}}
    {XDCC delay {cclk cclk_d cclk_db} {}}
    {XGDRI nand2 {s0 gn_in drin} {}}
    {XGDRD nand3 {sb0 lb0 dir_sense drdir} {}}
    {XGDRV nand2 {drin drdir driven} {}}
    {XDDRV delay {driven driven_d driven_db} {}}
    {XGUND nand2 {driven driven_d undriven} {}}
    {XGREQ nor2 {cclk_d undriven reqb} {}}
    {XGCMP nor2 {reqb pd cmp0} {}}
    {XICMP1 inv {cmp0 cmp1} {wn 0.84 wp 1.68}}
    {XICMP2 inv {cmp1 comp_clk} {wn 2 wp 4}}
    {XGCK nor2 {clk pd clk_gb} {}}
    {XDCK delay {clk_gb clk_db clk_d} {}}
    {XIPD inv {pd pdb} {}}
    {XGSL nor2 {s0 l0 slb} {}}
    {XISL inv {slb sl} {}}
    {XGT2 nand2 {clk_d sl t2b} {}}
    {XIT2 inv {t2b t2} {}}
    {XGRIN nand2 {t2b pdb rin} {}}
    {XGAIN nor2 {t2 pd ain} {}}
    {XGPR nand2 {rin ad prb} {}}
    {XGPA nand2 {ain rd pab} {}}
    {XDPR delay {prb rd rdb} {}}
    {XDPA delay {pab ad adb} {}}
    {XIPR1 inv {prb pr1} {}}
    {XIPR2 inv {pr1 pr2} {wn 0.84 wp 1.68}}
    {XIPR3 inv {pr2 ph_r} {wn 2 wp 4}}
    {XIPA1 inv {pab pa1} {}}
    {XIPA2 inv {pa1 pa2} {wn 0.84 wp 1.68}}
    {XIPA3 inv {pa2 ph_a} {wn 2 wp 4}}
}

# Each signal net has a track next to the NMOS row for its NMOS pins and one next to the PMOS
# row for its PMOS pins, so that the pins of a switch's two terminals never run side by side
# across the channel. The two tracks are joined on metal4 in a gap of the row, a gap for each
# group of nets, where no pin comes near. vssa joins lie on both sides of oa's join and between
# those of the summing-node group, and keep that group from the gate drivers.
set joins {V {vinp} R {resp cao_p cbo_p} O {vssa oap vssa} S {sump vssa cbi_p vssa cai_p vssa}}
set join_pitch 800
set join_margin 900

# Ports brought out at the right edge; the others leave at the left
set right_ports {vinn resn sumn oan cai_n cao_n cbi_n cbo_n}

# widest finger in the signal switch row and in the logic rows
set finger_max {0 {n 5.0 p 7.4} 1 {n 2.0 p 2.0} 2 {n 2.0 p 2.0}}
# logic placed in row 1 up to this width, the rest in row 2
set logic_split 0.5

# Every transistor is drawn alone and faces a channel. The NMOS row below the channel
# brings its pins up on metal2, the PMOS row above it brings them down on metal4, and each
# net of the channel gets one metal3 track. Nets that span two channels rise on metal4
# in a zone at the left edge, which holds no device.
set pitch_n 550
set pitch_p 760
set track_pitch 750
set track_half 220
set riser_pitch 760

# Expand an instance into devices {name type drain gate source w l}
proc expand {instance} {
    global cell_defs
    if {[lindex $instance 0] eq "join"} { return {} }
    lassign $instance name cell nets overrides
    lassign [dict get $cell_defs $cell] defaults ports devices
    set values [dict merge $defaults $overrides]
    set map {vdda vdda vssa vssa}
    foreach port $ports net $nets { dict set map $port $net }
    set result {}
    set index 0
    foreach device $devices {
        set fields [uplevel #0 [list apply {{values device} {
            dict with values {}
            return [subst $device]
        }} $values $device]]
        lassign $fields type drain gate source w l
        set terminals {}
        foreach terminal [list $drain $gate $source] {
            if {[dict exists $map $terminal]} {
                lappend terminals [dict get $map $terminal]
            } else {
                lappend terminals "$name.$terminal"
            }
        }
        lappend result [list "$name.[incr index]" $type {*}$terminals $w $l]
    }
    return $result
}

# Generator cells, measured once: {cell bbox pc contact diff} in nm
set made {}
proc generator {type w l nf} {
    global models made
    set key "$type $w $l $nf"
    if {[dict exists $made $key]} { return [dict get $made $key] }
    set nmos [string match n* $type]
    set args [list w $w l $l nf $nf guard 0 topc [expr {!$nmos}] botc $nmos]
    set cell [device [dict get $models $type] {*}$args]
    set diff [expr {$nmos ? "ndiff,ndc,nfet,nfetlvt" : "pdiff,pdc,pfet,pfetlvt"}]
    set contact [expr {$nmos ? "ndc" : "pdc"}]
    set edit [cellname list self]
    load $cell
    select top cell
    set record [list cell $cell bbox [measure {}] pc [measure pc] contact [measure $contact] diff [measure $diff]]
    load $edit
    dict set made $key $record
    return $record
}

proc measure {layers} {
    if {$layers eq ""} {
        set values [box values]
    } else {
        select clear
        box values -100000 -100000 100000 100000
        select area $layers
        set values [select bbox]
        select clear
    }
    return [lmap value $values { expr {$value * 5} }]
}

# Lay out one device at anchor x0: fingers, stripes and pin columns, all in nm from x0
proc lay_device {device row} {
    global finger_max pitch_n pitch_p
    lassign $device name type drain gate source w l
    set nmos [string match n* $type]
    set most [dict get $finger_max $row [string index $type 0]]
    # Split into equal fingers of whole hundredths of a um, which the generator keeps exactly.
    set hundredths [expr {round($w * 100)}]
    set fingers [expr {int(ceil($w / $most - 1e-9))}]
    while {$hundredths % $fingers} { incr fingers }
    set finger_w [format %.2f [expr {$hundredths / 100.0 / $fingers}]]
    # A width with no such split below the row's limit (a prime number of hundredths) would
    # come out in fingers narrower than the kit's models cover, so stop instead.
    if {$finger_w < 0.42} {
        error "$name: W = $w um splits only into fingers of $finger_w um; choose a width with a factor"
    }
    # Fingers shorter than 0.26 um get contacts on alternate ends, so each is its own device.
    if {$l < 0.26} {
        set units $fingers
        set per_unit 1
    } else {
        set units 1
        set per_unit $fingers
    }
    set gen [generator $type $finger_w $l $per_unit]
    lassign [dict get $gen bbox] bx1 by1 bx2 by2
    lassign [dict get $gen contact] cx1 cy1 cx2 cy2
    set pitch [expr {$nmos ? $pitch_n : $pitch_p}]
    set x_gate [expr {$nmos ? 250 : 400}]
    set first_stripe [expr {$cx1 + 85}]
    set stripe_step [expr {($cx2 - $cx1 - 170) / $per_unit}]
    # keep diffusion and implants of neighbouring units 0.65 um apart
    set unit_step [expr {$bx2 - $bx1 + 650}]
    set x_source [expr {max($x_gate + $pitch, 325 + $first_stripe - $bx1)}]
    set origin [expr {$x_source - $first_stripe}]
    set stripes {}
    set units_at {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set at [expr {$origin + $unit * $unit_step}]
        lappend units_at $at
        for {set k 0} {$k <= $per_unit} {incr k} {
            lappend stripes [list [expr {$at + $first_stripe + $k * $stripe_step}] [expr {$k % 2 ? "d" : "s"}]]
        }
    }
    set last_drain [lindex [lsearch -all -inline -index 1 $stripes d] end 0]
    set x_drain [expr {max($x_source + $pitch, $last_drain)}]
    set right [expr {max([lindex $units_at end] + $bx2 + 325, $x_drain + $x_gate)}]
    return [dict create name $name type $type nmos $nmos nets [list $drain $gate $source] \
        gen $gen units $units_at stripes $stripes width $right \
        pins [list $x_drain $drain $x_gate $gate $x_source $source] fingers $fingers finger_w $finger_w]
}

# Depths into a row from the outer edge of its rail, in nm
set rail 480
set pad_depth 710
set strip_gap 350
set strip_width 360

# Give the depths of the parts above the devices, from the deepest diffusion in the row
proc row_depths {devices} {
    global pad_depth strip_gap strip_width
    set deepest 0
    foreach device $devices {
        set gen [dict get $device gen]
        lassign [dict get $gen pc] px1 py1 px2 py2
        lassign [dict get $gen diff] dx1 dy1 dx2 dy2
        if {[dict get $device nmos]} {
            set far [expr {$pad_depth + $dy2 - $py1}]
        } else {
            set far [expr {$pad_depth + $py2 - $dy1}]
        }
        set deepest [expr {max($deepest, $far)}]
    }
    set strip [expr {$deepest + $strip_gap}]
    set inner [expr {$strip + $strip_width}]
    return [dict create strip $strip inner $inner drain [expr {$inner + 440}] \
        source [expr {$inner + 1120}] top [expr {$inner + 1310}] pin [expr {$inner + 1610}]]
}

# Map a depth in a row to y
proc row_y {row depth} {
    return [expr {[dict get $row y] + [dict get $row dir] * $depth}]
}

# Paint a box given by x in the device's frame and depths in the row
proc device_rect {layer device row xa xb da db} {
    set x0 [dict get $device x0]
    set sx [dict get $device sx]
    rect $layer [expr {$x0 + $sx * $xa}] [row_y $row $da] [expr {$x0 + $sx * $xb}] [row_y $row $db]
}

proc device_via {type device row x depth} {
    via $type [expr {[dict get $device x0] + [dict get $device sx] * $x}] [row_y $row $depth]
}

# Draw a device with its stripes, bars, gate riser and pin stubs
proc draw_device {device row} {
    global pad_depth
    set gen [dict get $device gen]
    set nmos [dict get $device nmos]
    set sx [dict get $device sx]
    set x0 [dict get $device x0]
    lassign [dict get $gen pc] px1 py1 px2 py2
    lassign [dict get $gen diff] dx1 dy1 dx2 dy2
    set depths [dict get $row depths]
    dict with depths {}
    lassign [dict get $device pins] x_drain - x_gate - x_source -

    # place the generator units, nearest gate contact at the pad depth
    set unit_y [expr {$nmos ? [row_y $row $pad_depth] - $py1 : [row_y $row $pad_depth] - $py2}]
    set far [expr {$nmos ? $pad_depth + $dy2 - $py1 : $pad_depth + $py2 - $dy1}]
    global unit_count
    set count 0
    foreach at [dict get $device units] {
        incr unit_count
        place [dict get $gen cell] "[dict get $device name]_[incr count]" [expr {$x0 + $sx * $at}] $unit_y \
            [expr {$sx < 0 ? "h" : ""}]
    }

    # gate strap along the contacts and riser to the source depth
    set last_pad [expr {[lindex [dict get $device units] end] + $px2 + 60}]
    device_rect metal1 $device $row [expr {$x_gate - 145}] $last_pad [expr {$pad_depth - 30}] [expr {$pad_depth + 200}]
    device_rect metal1 $device $row [expr {$x_gate - 145}] [expr {$x_gate + 145}] [expr {$pad_depth - 30}] $top

    # stripes up to their bars
    set sources [lsearch -all -inline -index 1 [dict get $device stripes] s]
    set drains [lsearch -all -inline -index 1 [dict get $device stripes] d]
    foreach stripe $sources {
        set x [lindex $stripe 0]
        device_rect metal1 $device $row [expr {$x - 115}] [expr {$x + 115}] [expr {$far - 100}] $top
    }
    foreach stripe $drains {
        set x [lindex $stripe 0]
        device_rect metal1 $device $row [expr {$x - 115}] [expr {$x + 115}] [expr {$far - 100}] [expr {$drain + 190}]
        device_rect metal1 $device $row [expr {$x - 145}] [expr {$x + 145}] [expr {$drain - 190}] [expr {$drain + 190}]
        device_via via1 $device $row $x $drain
    }
    set first_source [lindex $sources 0 0]
    device_rect metal1 $device $row [expr {$first_source - 145}] [expr {[lindex $sources end 0] + 145}] [expr {$source - 190}] $top
    device_rect metal2 $device $row [expr {[lindex $drains 0 0] - 180}] [expr {$x_drain + 180}] [expr {$drain - 190}] [expr {$drain + 190}]

    # pins: metal2 stubs below the channel, via stacks and metal4 stubs above it
    foreach {x depth} [list $x_gate $source $x_source $source] {
        device_via via1 $device $row $x $depth
    }
    if {$nmos} {
        foreach {x depth} [list $x_gate $source $x_source $source] {
            device_rect metal2 $device $row [expr {$x - 180}] [expr {$x + 180}] [expr {$depth - 230}] $pin
        }
        device_rect metal2 $device $row [expr {$x_drain - 180}] [expr {$x_drain + 180}] [expr {$drain - 190}] $pin
    } else {
        foreach {x depth} [list $x_gate $source $x_source $source $x_drain $drain] {
            device_rect metal2 $device $row [expr {$x - 180}] [expr {$x + 180}] [expr {$depth - 230}] [expr {$depth + 230}]
            device_via via2 $device $row $x $depth
            device_rect metal3 $device $row [expr {$x - 230}] [expr {$x + 230}] [expr {$depth - 270}] [expr {$depth + 270}]
            device_via via3 $device $row $x $depth
            device_rect metal4 $device $row [expr {$x - 230}] [expr {$x + 230}] [expr {$depth - 230}] [expr {$depth + 230}]
            device_rect metal4 $device $row [expr {$x - 150}] [expr {$x + 150}] $depth $pin
        }
    }
}

# Paint a tap strip, with metal1 and contacts to it where it is a rail
proc tap_strip {row x1 x2 d1 d2 rail} {
    set nmos [dict get $row nmos]
    set tap [expr {$nmos ? "psd" : "nsd"}]
    set contact [expr {$nmos ? "psc" : "nsc"}]
    rect $tap $x1 [row_y $row $d1] $x2 [row_y $row $d2]
    rect locali $x1 [row_y $row $d1] $x2 [row_y $row $d2]
    if {$x2 - $x1 > $d2 - $d1} {
        set box [list [expr {$x1 + 150}] [expr {($d1 + $d2) / 2 - 85}] [expr {$x2 - 150}] [expr {($d1 + $d2) / 2 + 85}]]
    } else {
        set box [list [expr {($x1 + $x2) / 2 - 85}] [expr {$d1 + 150}] [expr {($x1 + $x2) / 2 + 85}] [expr {$d2 - 150}]]
    }
    lassign $box cx1 c1 cx2 c2
    rect $contact $cx1 [row_y $row $c1] $cx2 [row_y $row $c2]
    if {$rail} {
        rect mcon $cx1 [row_y $row $c1] $cx2 [row_y $row $c2]
    }
}

# Draw a row's rail, its inner tap strip and the ribs that close rings around groups
proc draw_row_taps {row width ribs} {
    global rail strip_width
    set depths [dict get $row depths]
    set strip [dict get $depths strip]
    set inner [dict get $depths inner]
    rect metal1 0 [row_y $row 0] $width [row_y $row $rail]
    tap_strip $row 300 [expr {$width - 300}] 60 420 1
    tap_strip $row 300 [expr {$width - 300}] $strip $inner 0
    foreach x $ribs {
        tap_strip $row $x [expr {$x + $strip_width}] 60 $inner 0
    }
    if {![dict get $row nmos]} {
        rect nwell 0 [row_y $row -120] $width [row_y $row [expr {$inner + 180}]]
    }
}

# lay out the devices of each row pair
set devices_of {}
proc lay_instances {instances row_pair} {
    set result {}
    foreach instance $instances {
        if {[lindex $instance 0] eq "join"} {
            lappend result $instance
            continue
        }
        set group {}
        foreach device [expand $instance] {
            lappend group [lay_device $device $row_pair]
        }
        lappend result $group
    }
    return $result
}

# Set x0 of each device, NMOS and PMOS of a group side by side from x; return the end
proc place_groups {groups_var x} {
    upvar $groups_var groups
    global joins join_pitch join_margin join_x
    set placed {}
    foreach group $groups {
        if {[lindex $group 0] eq "join"} {
            set x [expr {$x + $join_margin}]
            foreach net [dict get $joins [lindex $group 1]] {
                if {$net ne "vssa"} { dict set join_x $net $x } else { dict lappend join_x vssa $x }
                set x [expr {$x + $join_pitch}]
            }
            set x [expr {$x - $join_pitch + $join_margin}]
            lappend placed {}
            continue
        }
        set next_n $x
        set next_p $x
        set laid {}
        foreach device $group {
            if {[dict get $device nmos]} {
                dict set device x0 $next_n
                set next_n [expr {$next_n + [dict get $device width]}]
            } else {
                dict set device x0 $next_p
                set next_p [expr {$next_p + [dict get $device width]}]
            }
            dict set device sx 1
            lappend laid $device
        }
        lappend placed $laid
        set x [expr {max($next_n, $next_p)}]
    }
    set groups $placed
    return $x
}

# Place the n half as the mirror image of the p half about x = axis
proc mirror_groups {groups_var placed axis} {
    upvar $groups_var groups
    set result {}
    foreach group $groups twin $placed {
        set laid {}
        if {[lindex $group 0] eq "join"} { set group {} }
        foreach device $group other $twin {
            dict set device x0 [expr {2 * $axis - [dict get $other x0]}]
            dict set device sx -1
            lappend laid $device
        }
        lappend result $laid
    }
    set groups $result
}

set rib_gap 1200
set strap_vssa {200 1200}
set strap_vdda {1600 2600}
set riser_start 3000

cellname create switches
load switches

# find the nets that leave their row pair
set pairs [list [concat $signal_switches_p $drivers $signal_switches_n] {} {}]
set split [expr {int([llength $logic] * $logic_split)}]
lset pairs 1 [lrange $logic 0 [expr {$split - 1}]]
lset pairs 2 [lrange $logic $split end]
set net_pairs {}
for {set k 0} {$k < 3} {incr k} {
    foreach instance [lindex $pairs $k] {
        foreach device [expand $instance] {
            foreach net [lrange $device 2 4] {
                if {![dict exists $net_pairs $net]} { dict set net_pairs $net {} }
                if {$k ni [dict get $net_pairs $net]} { dict lappend net_pairs $net $k }
            }
        }
    }
}
set risers {}
dict for {net ks} $net_pairs {
    if {[llength $ks] > 1 && $net ni {vdda vssa}} {
        dict set risers $net [expr {$riser_start + 400 + [dict size $risers] * $riser_pitch}]
    }
}
set x_devices [expr {$riser_start + 400 + [dict size $risers] * $riser_pitch + 600}]

# place row pair 0: p half, drivers, n half
set join_x {}
set ribs {0 {} 1 {} 2 {}}
set p_half [lay_instances $signal_switches_p 0]
set middle [lay_instances $drivers 0]
set n_half [lay_instances $signal_switches_n 0]
set x [expr {$x_devices + $rib_gap}]
set x [place_groups p_half $x]
set p_end $x
dict lappend ribs 0 [expr {$x_devices + 400}] [expr {$x + 420}]
set middle_start [expr {$x + $rib_gap}]
set x [place_groups middle $middle_start]
set axis [expr {($middle_start + $x) / 2}]
mirror_groups n_half $p_half $axis
set pair_end [expr {2 * $axis - $x_devices}]
dict lappend ribs 0 [expr {2 * $axis - $x_devices - 400 - 360}] [expr {2 * $axis - $p_end - 420 - 360}]
set placed [list [concat $p_half $middle $n_half]]
set width [expr {$pair_end + 600}]

# place the logic rows
foreach k {1 2} {
    set groups [lay_instances [lindex $pairs $k] $k]
    set x [place_groups groups [expr {$x_devices + $rib_gap}]]
    dict lappend ribs $k [expr {$x_devices + 400}] [expr {$x + 420}]
    lappend placed $groups
    set width [expr {max($width, $x + $rib_gap + 600)}]
}

# Make the block symmetric about the axis of the signal switches where the logic allows,
# so that the ports of the two halves leave at mirrored edges
set width [expr {max($width, 2 * $axis)}]

# The off copies beside the oa switches meet the other half's oa. Their pins of it go to tracks
# of their own (oan_x in the p half, oap_x in the n half), which run on to the end of that
# net's own track nearest the axis and are joined to it there.
set crossing_nets {oan_x oap_x}
proc crossing_name {net x} {
    global axis
    if {$net eq "oan" && $x < $axis} { return oan_x }
    if {$net eq "oap" && $x > $axis} { return oap_x }
    return $net
}

# Collect pins as {net x} by channel and side
set pins {}
set device_count 0
for {set k 0} {$k < 3} {incr k} {
    foreach group [lindex $placed $k] {
        foreach device $group {
            incr device_count
            set side [expr {[dict get $device nmos] ? "n" : "p"}]
            foreach {x net} [dict get $device pins] {
                set at [expr {[dict get $device x0] + [dict get $device sx] * $x}]
                if {$k == 0} { set net [crossing_name $net $at] }
                dict lappend pins "$k $side" [list $net $at]
            }
        }
    }
}

# Give the twin of a net of the signal switches in the other half, or nothing
proc twin_of {net} {
    set twins {vinp vinn resp resn sump sumn oap oan}
    foreach {p n} $twins {
        if {$net eq $p} { return $n }
        if {$net eq $n} { return $p }
    }
    if {[regexp {^(c[ab][io])_p$} $net -> stem]} { return ${stem}_n }
    if {[regexp {^(c[ab][io])_n$} $net -> stem]} { return ${stem}_p }
    return ""
}

# The n half's joins are the mirror images of the p half's.
dict for {net xs} $join_x {
    if {$net eq "vssa"} {
        dict set join_x vssa [concat $xs [lmap x $xs { expr {2 * $axis - $x} }]]
    } else {
        dict set join_x [twin_of $net] [expr {2 * $axis - $xs}]
    }
}
set split_nets [lsearch -all -inline -not [dict keys $join_x] vssa]

# The inputs of the reference switches' drivers carry the decisions and come in from the riser
# zone at the left. Each spans the mirror image of its own span in channel 0 as well, so that
# the signal nets of both halves cross it equally and what it couples into them is common mode.
# Other nets end at their last pin, because wiring on a gate line slows its edge, and the
# direct switch's charge on res depends on the edge of its gate.
set mirrored_nets {apb amb azb bpb bmb bzb}

# The direct switch's gate lines keep the tracks on both sides of their own free, for the same
# reason.
set spaced_nets {gn_dir gp_dir}

# Nets of the signal switches that no other block meets at the edge. They end at their last
# pin and are labelled on their tracks.
set inner_ports {resp resn sump sumn oap oan cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n}

# Channel 0 begins with the tracks of the signal nets, given by their p half: oa, the summing
# node and the inner plates, then res, the outer plates and the input, each group between vssa
# shields. Nets of the res group may couple to each other, but the summing node and the inner
# plates are shielded from each other too. oa comes first because its pins lie among those of
# the summing-node group. The summing-node group's tracks are stacked in the reverse order of
# their joins, so that no join crosses another net's track.
set signal_slots {vssa oap vssa oan_x oap_x vssa cai_p vssa cbi_p vssa sump vssa resp cao_p {cbo_p vinp} vssa}

# Give each net of a channel its span, then one track a net, first fit from the left
set all_ports {clk samp lvl bank sela_p sela_m selb_p selb_m cclk pd comp_clk ph_a ph_r vinp vinn
    vrefp vrefn vcm resp resn sump sumn oap oan cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n}
# Give the next tracks of channel k to the slots of the signal nets on one side, each net
# with its twin, and a vssa shield to each vssa slot
proc reserve {slots side k} {
    upvar used used tracks tracks ptracks ptracks shields shields side_spans side_spans placed_nets placed_nets
    global strap_vssa width track_half
    set full [list [lindex $strap_vssa 0] [expr {$width - [lindex $strap_vssa 0]}]]
    foreach slot $slots {
        set track [llength $used]
        set taken {}
        if {$slot eq "vssa"} {
            lappend shields [list $k $track {*}$full]
            lappend taken $full
            if {![dict exists $tracks "$k vssa"]} {
                dict set tracks "$k vssa" [list $track {*}$full]
                lappend placed_nets vssa
            }
        }
        foreach net [lsearch -all -inline -not $slot vssa] {
            foreach one [lsearch -all -inline -not [list $net [twin_of $net]] {}] {
                lassign [dict get $side_spans "$side $one"] a b
                foreach other $taken {
                    lassign $other c d
                    if {$a < $d + 2 * $track_half + 800 && $c < $b + 2 * $track_half + 800} {
                        error "$one overlaps another net on its signal track"
                    }
                }
                lappend taken [list $a $b]
                dict set [expr {$side eq "n" ? "tracks" : "ptracks"}] "$k $one" [list $track $a $b]
            }
        }
        lappend used $taken
    }
}

set tracks {}
set ptracks {}
set crossing_ends {}
set track_count {}
set shields {}
for {set k 0} {$k < 3} {incr k} {
    # spans of the pins, by side for the nets with two tracks
    set spans {}
    set side_spans {}
    foreach side {n p} {
        if {![dict exists $pins "$k $side"]} { continue }
        foreach pin [dict get $pins "$k $side"] {
            lassign $pin net x
            foreach {var key} [list spans $net side_spans "$side $net"] {
                if {![dict exists [set $var] $key]} { dict set $var $key [list $x $x] }
                lassign [dict get [set $var] $key] a b
                dict set $var $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            }
        }
    }
    set split [expr {$k == 0 ? $split_nets : {}}]
    foreach net $split {
        set x [dict get $join_x $net]
        foreach side {n p} {
            lassign [dict get $side_spans "$side $net"] a b
            set a [expr {min($a, $x)}]
            set b [expr {max($b, $x)}]
            if {$side eq "n" && $net in $all_ports && $net ni $inner_ports} {
                if {$net in $right_ports} { set b $width } else { set a 0 }
            }
            dict set side_spans "$side $net" [list $a $b]
        }
        dict unset spans $net
    }
    if {$k == 0} {
        foreach net $crossing_nets {
            set own [string range $net 0 2]
            foreach side {n p} {
                lassign [dict get $side_spans "$side $net"] a b
                lassign [dict get $side_spans "$side $own"] c d
                set end [expr {$own eq "oap" ? $d : $c}]
                dict set side_spans "$side $net" [list [expr {min($a, $end)}] [expr {max($b, $end)}]]
                dict set crossing_ends "$side $net" $end
            }
            dict unset spans $net
        }
    }
    dict for {net span} $spans {
        lassign $span a b
        if {[dict exists $risers $net]} { set a [expr {min($a, [dict get $risers $net])}] }
        if {$net eq "vssa"} { set a [lindex $strap_vssa 0] }
        if {$net eq "vdda"} { set a [lindex $strap_vdda 0] }
        if {$net in $all_ports && $net ni $inner_ports && [lindex [dict get $net_pairs $net] 0] == $k} {
            if {$net in $right_ports} { set b $width } else { set a 0 }
        }
        if {$k == 0 && $net in $mirrored_nets} {
            lassign [list [expr {min($a, 2 * $axis - $b)}] [expr {max($b, 2 * $axis - $a)}]] a b
        }
        dict set spans $net [list $a $b]
    }

    # Reserve the slots of the signal nets' NMOS tracks, place the other nets first fit above
    # them, and end with the slots of their PMOS tracks in the mirrored order.
    set used {}
    set placed_nets {}
    if {$k == 0} { reserve $signal_slots n $k }

    # A net of the p half and its twin of the n half share a track, so that the wires of
    # the two halves are mirror images as far as their neighbours are too.
    set items {}
    dict for {net span} $spans {
        if {$net in $placed_nets} continue
        set twin [twin_of $net]
        if {$twin ne "" && [dict exists $spans $twin]} {
            if {[string match *n $net] || [string match *_n $net]} { continue }
            lappend items [list [lindex $span 0] $net $twin]
        } else {
            lappend items [list [lindex $span 0] $net]
        }
    }
    set first [llength $used]
    foreach item [lsort -integer -index 0 $items] {
        set nets [lrange $item 1 end]
        set reach [expr {[lindex $nets 0] in $spaced_nets}]
        set track [expr {$first + $reach}]
        while 1 {
            set free 1
            foreach net $nets {
                lassign [dict get $spans $net] a b
                for {set near [expr {$track - $reach}]} {$near <= $track + $reach} {incr near} {
                    foreach taken [lindex $used $near] {
                        lassign $taken c d
                        if {$a - $track_half < $d + $track_half + 800 && $c - $track_half < $b + $track_half + 800} { set free 0 }
                    }
                }
            }
            if {$free} break
            incr track
        }
        while {[llength $used] <= $track + $reach} { lappend used {} }
        foreach net $nets {
            lassign [dict get $spans $net] a b
            for {set near [expr {$track - $reach}]} {$near <= $track + $reach} {incr near} {
                lset used $near [concat [lindex $used $near] [list [list $a $b]]]
            }
            dict set tracks "$k $net" [list $track $a $b]
        }
    }
    if {$k == 0} { reserve [lreverse $signal_slots] p $k }
    set ends $used
    dict set track_count $k [llength $ends]
    puts "layout: switches channel $k has [llength $ends] tracks for [expr {[dict size $spans] + [llength $split]}] nets"
}

# Give the track that a pin meets: a signal net's PMOS pins meet its PMOS track
proc pin_track {k side net} {
    global tracks ptracks
    if {$side eq "p" && [dict exists $ptracks "$k $net"]} { return [lindex [dict get $ptracks "$k $net"] 0] }
    return [lindex [dict get $tracks "$k $net"] 0]
}

# Stack the row pairs: NMOS row, channel, PMOS row, then a gap of 1.5 um
set rows {}
set y 0
for {set k 0} {$k < 3} {incr k} {
    set laid [concat {*}[lindex $placed $k]]
    set nmos_row [dict create nmos 1 dir 1 y $y depths [row_depths [lmap d $laid { if {[dict get $d nmos]} { set d } else continue }]]]
    set pmos_depths [row_depths [lmap d $laid { if {![dict get $d nmos]} { set d } else continue }]]
    set channel_y [expr {$y + [dict get $nmos_row depths pin]}]
    set channel [expr {[dict get $track_count $k] * $track_pitch + 490}]
    set top [expr {$channel_y + $channel + [dict get $pmos_depths pin]}]
    set pmos_row [dict create nmos 0 dir -1 y $top depths $pmos_depths]
    dict set rows $k [dict create n $nmos_row p $pmos_row channel $channel_y]
    set y [expr {$top + 1500}]
}
set height [expr {$y - 1500}]

# draw devices and taps
set unit_count 0
for {set k 0} {$k < 3} {incr k} {
    foreach side {n p} {
        set row [dict get $rows $k $side]
        draw_row_taps $row $width [dict get $ribs $k]
        foreach group [lindex $placed $k] {
            foreach device $group {
                if {[dict get $device nmos] == ($side eq "n")} { draw_device $device $row }
            }
        }
    }
}

# Give the centre of a track
proc track_y {k track} {
    global rows track_pitch
    return [expr {[dict get $rows $k channel] + 400 + 220 + $track * $track_pitch}]
}

# draw tracks, stubs into them and the vias
dict for {key entry} $tracks {
    lassign $key k net
    lassign $entry track a b
    set y [track_y $k $track]
    rect metal3 [expr {max(0, $a - $track_half)}] [expr {$y - $track_half}] [expr {min($width, $b + $track_half)}] [expr {$y + $track_half}]
}
dict for {key entry} $ptracks {
    lassign $key k net
    lassign $entry track a b
    set y [track_y $k $track]
    rect metal3 [expr {max(0, $a - $track_half)}] [expr {$y - $track_half}] [expr {min($width, $b + $track_half)}] [expr {$y + $track_half}]
}
foreach shield $shields {
    lassign $shield k track a b
    set y [track_y $k $track]
    rect metal3 [expr {$a - $track_half}] [expr {$y - $track_half}] [expr {$b + $track_half}] [expr {$y + $track_half}]
}

# Join each signal net's two tracks, and the vssa shields on both sides of oa's join
dict for {net xs} $join_x {
    if {$net eq "vssa"} {
        set ys [lmap shield $shields { track_y [lindex $shield 0] [lindex $shield 1] }]
    } else {
        set ys [list [track_y 0 [pin_track 0 n $net]] [track_y 0 [pin_track 0 p $net]]]
    }
    foreach x $xs {
        rect metal4 [expr {$x - 150}] [tcl::mathfunc::min {*}$ys] [expr {$x + 150}] [tcl::mathfunc::max {*}$ys]
        foreach y $ys {
            rect metal4 [expr {$x - 230}] [expr {$y - 230}] [expr {$x + 230}] [expr {$y + 230}]
            via via3 $x $y
        }
    }
}
# Join the crossing tracks to their nets' own tracks, on metal4 as wide as the via pads,
# because the tracks may be neighbours
dict for {key x} $crossing_ends {
    lassign $key side net
    set ys [list [track_y 0 [pin_track 0 $side $net]] [track_y 0 [pin_track 0 $side [string range $net 0 2]]]]
    rect metal4 [expr {$x - 230}] [expr {[tcl::mathfunc::min {*}$ys] - 230}] [expr {$x + 230}] [expr {[tcl::mathfunc::max {*}$ys] + 230}]
    foreach y $ys {
        via via3 $x $y
    }
}
for {set k 0} {$k < 3} {incr k} {
    set bottom [dict get $rows $k channel]
    set top [expr {$bottom + [dict get $track_count $k] * $track_pitch + 490}]
    foreach pin [dict get $pins "$k n"] {
        lassign $pin net x
        set y [track_y $k [pin_track $k n $net]]
        rect metal2 [expr {$x - 180}] $bottom [expr {$x + 180}] [expr {$y + 230}]
        via via2 $x $y
    }
    foreach pin [dict get $pins "$k p"] {
        lassign $pin net x
        set y [track_y $k [pin_track $k p $net]]
        rect metal4 [expr {$x - 150}] [expr {$y - 230}] [expr {$x + 150}] $top
        rect metal4 [expr {$x - 230}] [expr {$y - 230}] [expr {$x + 230}] [expr {$y + 230}]
        via via3 $x $y
    }
}

# draw risers between channels
dict for {net x} $risers {
    set ys [lmap k [dict get $net_pairs $net] { track_y $k [lindex [dict get $tracks "$k $net"] 0] }]
    rect metal4 [expr {$x - 150}] [tcl::mathfunc::min {*}$ys] [expr {$x + 150}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys {
        rect metal4 [expr {$x - 230}] [expr {$y - 230}] [expr {$x + 230}] [expr {$y + 230}]
        via via3 $x $y
    }
}

# Draw the supply straps with vias to their rails and tracks, and label them
foreach {net strap side} [list vssa $strap_vssa n vdda $strap_vdda p] {
    lassign $strap x1 x2
    rect metal2 $x1 0 $x2 $height
    for {set k 0} {$k < 3} {incr k} {
        set row [dict get $rows $k $side]
        for {set x [expr {$x1 + 200}]} {$x < $x2 - 150} {incr x 400} {
            via via1 $x [row_y $row 240]
        }
        set ys {}
        if {[dict exists $tracks "$k $net"]} {
            lappend ys [track_y $k [lindex [dict get $tracks "$k $net"] 0]]
        }
        if {$net eq "vssa"} {
            foreach shield $shields {
                if {[lindex $shield 0] == $k} { lappend ys [track_y $k [lindex $shield 1]] }
            }
        }
        foreach y [lsort -unique -integer $ys] {
            for {set x [expr {$x1 + 200}]} {$x < $x2 - 150} {incr x 400} {
                via via2 $x $y
            }
        }
    }
    pin $net metal2 $x1 0 $x2 1000
}

# Label the other ports at the edge, and the inner ones at the outer end of their tracks
foreach net $all_ports {
    set k [lindex [dict get $net_pairs $net] 0]
    lassign [dict get $tracks "$k $net"] track a b
    set y [track_y $k $track]
    if {$net in $inner_ports} {
        set x [expr {$net in $right_ports ? $b : $a}]
        pin $net metal3 [expr {$x - 200}] [expr {$y - $track_half}] [expr {$x + 200}] [expr {$y + $track_half}]
    } elseif {$net in $right_ports} {
        pin $net metal3 [expr {$width - 800}] [expr {$y - $track_half}] $width [expr {$y + $track_half}]
    } else {
        pin $net metal3 0 [expr {$y - $track_half}] 800 [expr {$y + $track_half}]
    }
}
puts "layout: switches has $device_count devices drawn as $unit_count generator instances, [dict size $risers] risers"
puts "layout: switches is [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um"
set switches_axis $axis
