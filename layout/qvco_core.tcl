# SIZES, EQUAL TO THE SCHEMATIC
set pair_w 3.5; set pair_nf 4                 ;# per finger
set dir_w 5; set dir_nf 2
set sw_w 4.5
set bank {{3.05 3.05 2} {5.671 3.05 4} {5.671 5.80 8} {11.34 5.671 16}}
set cfix 6.78                                  ;# fixed tank capacitor side, re-sized after extraction
set cdec 11
set ccpl 5.5
set ccov 20                                    ;# MIM top-plate contact strip, per cent of the plate
set var_w 7.3; set var_l 0.18
set rvar_l 8.2; set rbank_l 24

# FLOORPLAN, IN THE Q HALF (u from the axis)
set un 5.0; set wt 1.6                         ;# n trunk, tank trunk width
set ra 7.6; set rb 65.6                        ;# region between the trunks
set up [expr {$rb + 1.0}]                      ;# p trunk
set cx [expr {($un + $wt + $up) / 2.0}]
set edge [expr {$up + $wt + 2.0}]
set y_pair 9.0; set y_dir1 19.5; set y_quench 28.5; set y_cfix 36.0
set y_bank 43.0; set bank_pitch 9.0
set y_var 84.0; set var_pitch 21.0
set y_top [expr {$y_var + 3 * $var_pitch}]
set y_shield 147.5
set y_bus 150.5                                ;# vctrl, then vb0 to vb2 every 2 um

drc off
snap internal
cellname create qvco_core
load qvco_core

# HELPERS
set S 1
set cells {}

proc gen {type args} {
    global cells
    set key [list $type {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$type {*}$args]
    }
    return [dict get $cells $key]
}

# Places a device with its centre at (u, y). The I half is the mirror image.
proc place {name cell u y {flip 0}} {
    global S placed
    load qvco_core
    box 0 0 0 0
    getcell $cell child 0 0
    identify $name
    if {$flip != ($S < 0)} {sideways}
    set b [box values]
    set cxi [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    set cyi [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    set dx [expr {round($S * $u * 200) - $cxi}]
    set dy [expr {round($y * 200) - $cyi}]
    move to [expr {[lindex $b 0] + $dx}]i [expr {[lindex $b 1] + $dy}]i
    dict set placed $name [list $u $y $flip]
}

proc rect {layer u1 y1 u2 y2} {
    global S
    set a [expr {round($S * $u1 * 200)}]; set b [expr {round($S * $u2 * 200)}]
    set c [expr {round($y1 * 200)}]; set d [expr {round($y2 * 200)}]
    box [expr {min($a,$b)}]i [expr {min($c,$d)}]i [expr {max($a,$b)}]i [expr {max($c,$d)}]i
    paint $layer
}

# A point of a device's own drawing, in the half's frame
proc at {name x y} {
    global placed
    lassign [dict get $placed $name] u0 y0 flip
    if {$flip} {set x [expr {-$x}]}
    return [list [expr {$u0 + $x}] [expr {$y0 + $y}]]
}

proc drect {name layer x1 y1 x2 y2} {
    lassign [at $name $x1 $y1] u1 v1
    lassign [at $name $x2 $y2] u2 v2
    rect $layer $u1 $v1 $u2 $v2
}

# Contacts from metal lo up to metal hi (0 is li)
# Metal is drawn 0.06 um around the cuts for the one-direction enclosure rules, and only
# along the strip on transistor strips (ex 0), which sit 0.48 um apart.
proc stack {lo hi u1 y1 u2 y2 {ex 0.06} {ey 0.06}} {
    set cut {mcon via1 via2 via3}
    set metal {locali metal1 metal2 metal3 metal4}
    set a [expr {min($u1,$u2) - $ex}]; set b [expr {max($u1,$u2) + $ex}]
    for {set k $lo} {$k <= $hi} {incr k} {
        if {$k == 0} {rect locali $u1 $y1 $u2 $y2; continue}
        rect [lindex $metal $k] $a [expr {min($y1,$y2) - $ey}] $b [expr {max($y1,$y2) + $ey}]
    }
    for {set k $lo} {$k < $hi} {incr k} {rect [lindex $cut $k] $u1 $y1 $u2 $y2}
}
proc dstack {name lo hi x1 y1 x2 y2 {ex 0.06}} {
    lassign [at $name $x1 $y1] u1 v1
    lassign [at $name $x2 $y2] u2 v2
    stack $lo $hi $u1 $v1 $u2 $v2 $ex
}

# MOSFET straps: even strips (sources) on m2 below the middle, odd strips (drains) above,
# gate pads joined top and bottom to a bar on side g.
proc mos {name nf w g} {
    set h [expr {$w / 2.0}]
    set x0 [expr {-$nf * 0.24}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * 0.48}]
        if {$i % 2 == 0} {
            dstack $name 1 2 [expr {$x-0.13}] [expr {-$h+0.1}] [expr {$x+0.13}] -0.15 0
        } else {
            dstack $name 1 2 [expr {$x-0.13}] 0.15 [expr {$x+0.13}] [expr {$h-0.6}] 0
        }
    }
    drect $name metal2 [expr {$x0-0.13}] [expr {-$h+0.1}] [expr {-$x0+0.13}] -0.15
    if {$nf > 1} {drect $name metal2 [expr {$x0+0.35}] 0.15 [expr {-$x0-0.35}] [expr {$h-0.6}]}
    set bin [expr {$g * (-$x0 + 0.3)}]
    set bout [expr {$g * (-$x0 + 0.8)}]
    set first_top [expr {$x0 + 0.24 + 0.48}]
    set first_bot [expr {$x0 + 0.24}]
    if {$g > 0} {
        drect $name metal1 [expr {$first_top-0.145}] [expr {$h+0.16}] $bout [expr {$h+0.39}]
        drect $name metal1 [expr {$first_bot-0.145}] [expr {-$h-0.39}] $bout [expr {-$h-0.16}]
    } else {
        drect $name metal1 $bout [expr {$h+0.16}] [expr {-$first_bot+0.145}] [expr {$h+0.39}]
        drect $name metal1 $bout [expr {-$h-0.39}] [expr {-$first_top+0.145}] [expr {-$h-0.16}]
    }
    drect $name metal1 $bin [expr {-$h-0.39}] $bout [expr {$h+0.39}]
}

# ONE HALF, DRAWN IN ITS OWN FRAME
proc half {s t} {
    global S pair_w pair_nf dir_w dir_nf sw_w bank cfix ccpl ccov var_w var_l rvar_l rbank_l
    global un wt ra rb up cx edge y_pair y_dir1 y_quench y_cfix y_bank bank_pitch y_var var_pitch y_top y_bus
    set S $s
    set nt0 $un; set nt1 [expr {$un + $wt}]; set ntc [expr {$un + $wt/2}]
    set pt0 $up; set pt1 [expr {$up + $wt}]; set ptc [expr {$up + $wt/2}]

    # TANK TRUNKS
    rect metal4 $nt0 3.8 $nt1 [expr {$y_top - 4.0}]
    rect metal4 $pt0 3.8 $pt1 [expr {$y_top - 4.0}]

    # TAIL
    # 1.6 um of metal3 carries 10 mA and keeps the pair's gate tracks 2 um away.
    rect metal3 0.6 0.4 [expr {$cx + 22.0}] 2.0

    # SWITCHING PAIR
    set m [gen sky130_fd_pr__nfet_01v8_lvt w $pair_w l 0.15 nf $pair_nf]
    place xm${t}2 $m [expr {$cx - 20.0}] $y_pair 0
    place xm${t}1 $m [expr {$cx + 20.0}] $y_pair 1
    foreach d [list xm${t}2 xm${t}1] trunk [list $ntc $ptc] {
        set h [expr {$pair_w / 2.0}]
        mos $d $pair_nf $pair_w 1
        # drain to its own trunk
        lassign [at $d -1.1 0.15] u1 v1
        lassign [at $d 0 [expr {$h - 0.6}]] u2 v2
        rect metal2 $trunk $v1 $u2 $v2
        stack 2 4 [expr {$trunk-0.5}] $v1 [expr {$trunk+0.5}] $v2
        # source down to the tail
        lassign [at $d -1.1 [expr {-$h+0.1}]] u1 v1
        lassign [at $d 1.1 -0.15] u2 v2
        rect metal2 $u1 0.5 $u2 $v2
        stack 2 3 $u1 0.5 $u2 1.9
    }
    # cross-coupled gates, on two tracks between the pair and the tail
    set h [expr {$pair_w / 2.0}]
    set g0 [expr {$pair_nf * 0.24 + 0.3}]; set g1 [expr {$g0 + 0.5}]
    foreach d [list xm${t}2 xm${t}1] track {4.0 5.5} trunk [list $ptc $ntc] {
        dstack $d 1 2 $g0 [expr {-$h - 0.39}] $g1 [expr {-$h + 0.11}] 0
        lassign [at $d $g0 [expr {-$h + 0.11}]] u1 v1
        lassign [at $d $g1 [expr {-$h + 0.11}]] u2 v2
        rect metal2 $u1 $track $u2 $v1
        stack 2 3 [expr {min($u1,$u2) + 0.03}] $track [expr {max($u1,$u2) - 0.03}] [expr {$track + 0.5}] 0.03
        rect metal3 $u1 $track $trunk [expr {$track + 0.5}]
        stack 3 4 [expr {$trunk-0.5}] $track [expr {$trunk+0.5}] [expr {$track + 0.5}]
    }

    # DIRECTIVITY
    # Both sit at the same distance from the axis, so that ip and qp (and in and qn) see the same wire.
    set d [gen sky130_fd_pr__nfet_01v8_lvt w $dir_w l 0.15 nf $dir_nf]
    place xd${t}2 $d 2.0 $y_pair 1
    place xd${t}1 $d 2.0 $y_dir1 1
    set h [expr {$dir_w / 2.0}]
    foreach dv [list xd${t}2 xd${t}1] trunk [list $ntc $ptc] {
        mos $dv $dir_nf $dir_w 1
        lassign [dict get $::placed $dv] u0 y0
        stack 2 3 [expr {$u0-0.15}] [expr {$y0+0.6}] [expr {$u0+0.15}] [expr {$y0+1.6}]
        rect metal3 $u0 [expr {$y0+0.6}] $trunk [expr {$y0+1.6}]
        stack 3 4 [expr {$trunk-0.5}] [expr {$y0+0.6}] [expr {$trunk+0.5}] [expr {$y0+1.6}]
        rect metal2 [expr {$u0+0.5}] [expr {$y0-$h+0.1}] 4.8 [expr {$y0-0.15}]
    }
    rect metal2 3.0 0.5 4.8 [expr {$y_dir1 - 0.15}]
    stack 2 3 3.0 0.5 4.8 1.9
    # gate pads: bar top on the lower device, bar bottom on the upper one
    stack 1 2 0.72 [expr {$y_pair+$h-0.11}] 1.22 [expr {$y_pair+$h+0.39}] 0
    stack 1 2 0.72 [expr {$y_dir1-$h-0.39}] 1.22 [expr {$y_dir1-$h+0.11}] 0

    # QUENCH
    set q [gen sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 nf 1 viagb 100]
    place xq$t $q $cx $y_quench 0
    stack 1 2 [expr {$cx-0.45}] [expr {$y_quench-0.35}] [expr {$cx-0.19}] [expr {$y_quench+0.35}]
    stack 1 2 [expr {$cx+0.19}] [expr {$y_quench-0.35}] [expr {$cx+0.45}] [expr {$y_quench+0.35}]
    rect metal2 $ntc [expr {$y_quench-0.35}] [expr {$cx-0.19}] [expr {$y_quench+0.35}]
    rect metal2 [expr {$cx+0.19}] [expr {$y_quench-0.35}] $ptc [expr {$y_quench+0.35}]
    stack 2 4 [expr {$ntc-0.5}] [expr {$y_quench-0.35}] [expr {$ntc+0.5}] [expr {$y_quench+0.35}]
    stack 2 4 [expr {$ptc-0.5}] [expr {$y_quench-0.35}] [expr {$ptc+0.5}] [expr {$y_quench+0.35}]
    rect metal1 [expr {$cx-0.155}] [expr {$y_quench+0.705}] [expr {$cx+0.155}] [expr {$y_quench+2.3}]
    stack 1 2 [expr {$cx-0.2}] [expr {$y_quench+1.8}] [expr {$cx+0.2}] [expr {$y_quench+2.3}]
    rect metal2 0 [expr {$y_quench+1.8}] [expr {$cx+0.2}] [expr {$y_quench+2.3}]
    # The unused lower gate pad is too small alone.
    rect metal1 [expr {$cx-0.155}] [expr {$y_quench-1.05}] [expr {$cx+0.155}] [expr {$y_quench-0.705}]
    # nwell ring to vdd
    rect metal1 [expr {$cx-0.865}] 24.2 [expr {$cx+0.865}] [expr {$y_quench-1.215}]
    stack 1 2 [expr {$cx-0.865}] 24.2 [expr {$cx+0.865}] 25.5

    # FIXED TANK CAPACITOR
    # The tank caps' top plates are contacted along a middle strip only. Magic counts metal4
    # over a plate as capacitance to its bottom plate, 6.2 fF on this cap with the full plate
    # and 2.2 fF with the strip.
    set c [gen sky130_fd_pr__cap_mim_m3_1 w $cfix l $cfix ccov $ccov]
    place xcf$t $c $cx $y_cfix 1
    lassign [at xcf$t -0.73 0] u1 v1
    rect metal4 $u1 [expr {$y_cfix-0.5}] $pt1 [expr {$y_cfix+0.5}]
    lassign [at xcf$t [expr {$cfix/2 + 0.93}] 0] u1 v1
    rect metal3 $nt0 [expr {$y_cfix-0.5}] [expr {$u1 + 0.5}] [expr {$y_cfix+0.5}]
    stack 3 4 $nt0 [expr {$y_cfix-0.5}] $nt1 [expr {$y_cfix+0.5}]

    # BANK
    # Caps of the n side face the n trunk and those of the p side the p trunk. The bias
    # resistors stand in two strips beside the switches and span all four rows.
    set rlen [expr {$rbank_l + 4.56}]
    set r [gen sky130_fd_pr__res_high_po_0p35 w 0.35 l $rbank_l guard 0]
    set ry [expr {$y_bank + 1.2 + $rlen / 2}]
    set rt [expr {$rbank_l / 2}]
    for {set k 0} {$k < 4} {incr k} {
        lassign [lindex $bank $k] cw cl nf
        set y [expr {$y_bank + 5.5 + $k * $bank_pitch}]
        set c [gen sky130_fd_pr__cap_mim_m3_1 w $cw l $cl ccov $ccov]
        set un_c [expr {$ra + 0.4 + $cw/2 + 0.93}]
        set up_c [expr {$rb - 0.4 - $cw/2 - 0.93}]
        place xb${t}n$k $c $un_c $y 0
        place xb${t}p$k $c $up_c $y 1
        # top plates to the trunks
        rect metal4 $nt0 [expr {$y-0.4}] [expr {$un_c - 0.73}] [expr {$y+0.4}]
        rect metal4 [expr {$up_c + 0.73}] [expr {$y-0.4}] $pt1 [expr {$y+0.4}]
        # switch, sources to the n side on the left
        set m [gen sky130_fd_pr__nfet_01v8_lvt w $sw_w l 0.15 nf $nf]
        place xs$t$k $m $cx $y 0
        mos xs$t$k $nf $sw_w -1
        set half [expr {$nf * 0.24}]
        set h [expr {$sw_w / 2.0}]
        set nedge [expr {$un_c + $cw/2 + 0.93}]
        set pedge [expr {$up_c - $cw/2 - 0.93}]
        rect metal2 [expr {$cx - $half - 1.2}] [expr {$y-$h+0.1}] [expr {$cx - $half}] [expr {$y-0.15}]
        stack 2 3 [expr {$cx - $half - 1.2}] [expr {$y-$h+0.1}] [expr {$cx - $half - 0.6}] [expr {$y-0.15}]
        rect metal3 [expr {$nedge - 0.5}] [expr {$y-$h+0.1}] [expr {$cx - $half - 0.6}] [expr {$y-0.15}]
        rect metal2 [expr {$cx + $half - 0.35}] [expr {$y+0.15}] [expr {$cx + $half + 1.2}] [expr {$y+$h-0.6}]
        stack 2 3 [expr {$cx + $half + 0.6}] [expr {$y+0.15}] [expr {$cx + $half + 1.2}] [expr {$y+$h-0.6}]
        rect metal3 [expr {$cx + $half + 0.6}] [expr {$y+0.15}] [expr {$pedge + 0.5}] [expr {$y+$h-0.6}]
        # gate out to the edge on m1, above the row
        set gb [expr {$cx - $half - 0.8}]
        rect metal1 $gb [expr {$y+$h+0.16}] [expr {$gb+0.5}] [expr {$y+$h+1.3}]
        rect metal1 $gb [expr {$y+$h+0.8}] $edge [expr {$y+$h+1.3}]
        # bias resistors, one strip each side
        set rn [expr {$cx - 6.0 - $k * 2.2}]
        set rp [expr {$cx + 6.0 + $k * 2.2}]
        place xr${t}n${k}b $r $rn $ry 0
        place xr${t}p${k}b $r $rp $ry 0
        set ylo [expr {$ry - $rt - 1.8}]; set yhi [expr {$ry + $rt + 1.8}]
        # The trunk end of the lower two sits low on its pad, clear of the MSB caps' plate strips.
        if {$k < 2} {set ya $ylo; set yt [expr {$yhi - 0.6}]} else {set ya $yhi; set yt $ylo}
        foreach ru [list $rn $rp] tr [list $ntc $ptc] {
            # node end: up or down on m2 to the row's m3 bar
            if {$ru < $cx} {set yb [expr {$y-0.75}]} else {set yb [expr {$y+0.55}]}
            stack 1 2 [expr {$ru-0.13}] [expr {$ya-0.3}] [expr {$ru+0.13}] [expr {$ya+0.3}]
            rect metal2 [expr {$ru-0.2}] [expr {min($ya,$yb)-0.2}] [expr {$ru+0.2}] [expr {max($ya,$yb)+0.2}]
            stack 2 3 [expr {$ru-0.2}] [expr {$yb-0.2}] [expr {$ru+0.2}] [expr {$yb+0.2}]
            # trunk end: straight up to m4, which runs over the top plates of its own side
            stack 1 4 [expr {$ru-0.25}] [expr {$yt-0.3}] [expr {$ru+0.25}] [expr {$yt+0.3}]
            rect metal4 [expr {min($ru,$tr)}] [expr {$yt-0.3}] [expr {max($ru,$tr)}] [expr {$yt+0.3}]
        }
    }

    # VARACTOR SECTIONS
    # Each section is two four-finger cells, cap and resistor on the side of its own trunk.
    # The cells have no guard ring, which leaves room to carry each finger's well past its poly
    # heads (see below); the substrate tie under the shield serves them.
    set v [gen sky130_fd_pr__cap_var_lvt w $var_w l $var_l nf 4 guard 0]
    set c [gen sky130_fd_pr__cap_mim_m3_1 w $ccpl l $ccpl ccov $ccov]
    set r [gen sky130_fd_pr__res_high_po_0p35 w 0.35 l $rvar_l guard 0]
    set ucap [expr {$ra + 0.4 + $ccpl/2 + 0.93}]
    set capedge [expr {$ucap + $ccpl/2 + 0.93}]
    set uvar 28.8
    set bar 23.05
    set rt [expr {$rvar_l / 2}]
    for {set k 0} {$k < 3} {incr k} {
        set y [expr {$y_var + 10.0 + $k * $var_pitch}]
        foreach side {n p} flip {0 1} trunk [list $ntc $ptc] tedge [list $nt0 $pt1] {
            # w mirrors a column about the middle of the half for the p side
            set mir [expr {$flip ? -1 : 1}]
            proc w {u} "expr {$cx + $mir * (\$u - $cx)}"
            place xc${t}${side}$k $c [w $ucap] $y $flip
            rect metal4 $tedge [expr {$y-0.4}] [w [expr {$ucap - 0.73}]] [expr {$y+0.4}]
            # gate node on m3
            rect metal3 [w [expr {$capedge - 0.5}]] [expr {$y-0.3}] [w [expr {$bar + 0.25}]] [expr {$y+0.3}]
            rect metal3 [w [expr {$bar - 0.25}]] [expr {$y-5.5}] [w [expr {$bar + 0.25}]] [expr {$y+5.5}]
            foreach dy {-5.1 5.1} part {a b} {
                set name xv${t}${side}${k}$part
                place $name $v [w $uvar] [expr {$y + $dy}] $flip
                drect $name metal1 -4.315 3.81 -6.0 4.04
                drect $name metal1 -4.315 -4.04 -6.0 -3.81
                drect $name metal1 4.315 3.81 -4.315 4.04
                drect $name metal1 4.315 -4.04 -4.315 -3.81
                drect $name metal1 -6.0 -4.04 -5.5 4.04
                dstack $name 1 3 -6.0 -0.3 -5.5 0.3
                for {set f 0} {$f < 4} {incr f} {
                    set fx [expr {($f - 1.5) * 2.78}]
                    dstack $name 1 2 [expr {$fx-0.4}] -0.8 [expr {$fx+0.4}] 0.8
                }
                drect $name metal2 -4.7 -0.8 4.7 0.8
                # Each finger's well is carried past its poly heads, which Magic reads back from
                # GDS as varactor poly and checks for well overlap.
                for {set f 0} {$f < 4} {incr f} {
                    set fx [expr {($f - 1.5) * 2.78}]
                    drect $name nwell [expr {$fx-0.755}] -4.4 [expr {$fx+0.755}] 4.4
                }
            }
            # vctrl up the middle of the column
            rect metal2 [w [expr {$uvar-0.4}]] [expr {$y-6.0}] [w [expr {$uvar+0.4}]] [expr {$y_bus + 1.0}]
            # bias resistor from the gate node to its tap
            set ur [w [expr {17.0 + $k * 2.2}]]
            place xr${t}${side}$k $r $ur [expr {$y + $rt + 1.0}] 0
            stack 1 3 [expr {$ur-0.25}] [expr {$y-0.3}] [expr {$ur+0.25}] [expr {$y+0.3}]
            set ytop [expr {$y + 2 * $rt + 2.0}]
            stack 1 2 [expr {$ur-0.13}] [expr {$ytop-0.3}] [expr {$ur+0.13}] [expr {$ytop+0.3}]
            set ybus [expr {$y_bus + 2.5 + 2.0 * $k}]
            rect metal2 [expr {$ur-0.2}] [expr {$ytop-0.3}] [expr {$ur+0.2}] [expr {$ybus+0.5}]
            stack 2 3 [expr {$ur-0.2}] [expr {$ybus-0.4}] [expr {$ur+0.2}] [expr {$ybus+0.4}]
        }
    }
    foreach vx [list $uvar [expr {2*$cx - $uvar}]] {
        stack 2 3 [expr {$vx-0.4}] [expr {$y_bus + 0.1}] [expr {$vx+0.4}] [expr {$y_bus + 0.9}]
    }
}

# BOTH HALVES
half -1 i
half 1 q
set S 1

# CROSSING WIRES
# The directivity gates cross the axis in a channel between the two device rows: ip to xdq2,
# qn to xdi2, in to xdq1 and qp to xdi1. ip and qp run their own halves at the same height and
# step to separate tracks only near the axis, so that they see the same surroundings; each wire
# climbs to its pad at the far bar on m2.
set ntc [expr {$un + $wt/2}]; set ptc [expr {$up + $wt/2}]
set h [expr {$dir_w / 2.0}]
set y_far 14.0
foreach from [list [expr {-$ptc}] $ntc [expr {-$ntc}] $ptc] y {13.1 12.2 15.8 14.9} upper {0 0 1 1} {
    set side [expr {$from < 0 ? 1 : -1}]
    set b0 [expr {$side * 0.72}]; set b1 [expr {$side * 1.22}]
    if {abs($from) > $ntc} {
        set jog [expr {-$side * 2.5}]
        rect metal3 $from $y_far $jog [expr {$y_far + 0.5}]
        rect metal3 $jog [expr {min($y, $y_far)}] [expr {$jog + $side * 0.5}] [expr {max($y, $y_far) + 0.5}]
        rect metal3 $jog $y $b1 [expr {$y + 0.5}]
        stack 3 4 [expr {$from-0.5}] $y_far [expr {$from+0.5}] [expr {$y_far + 0.5}]
    } else {
        rect metal3 $from $y $b1 [expr {$y + 0.5}]
        stack 3 4 [expr {$from-0.5}] $y [expr {$from+0.5}] [expr {$y + 0.5}]
    }
    stack 2 3 [expr {$side * 0.75}] $y [expr {$side * 1.19}] [expr {$y + 0.5}] 0.03
    if {$upper} {
        rect metal2 $b0 $y $b1 [expr {$y_dir1 - $h + 0.11}]
    } else {
        rect metal2 $b0 [expr {$y_pair + $h - 0.11}] $b1 [expr {$y + 0.5}]
    }
}

# SUPPLIES, ENABLE AND SHIELD
rect metal2 [expr {-$edge}] 24.0 $edge 26.0
rect metal1 -0.2 0 0.2 [expr {$y_quench + 2.3}]
stack 1 2 -0.2 [expr {$y_quench + 1.8}] 0.2 [expr {$y_quench + 2.3}]
rect metal1 [expr {-$edge}] $y_shield $edge [expr {$y_shield + 2.0}]
rect metal3 [expr {-$edge}] $y_shield $edge [expr {$y_shield + 2.0}]
# The substrate tie sits under the shield.
rect psubstratepdiff -60 [expr {$y_shield + 0.6}] 60 [expr {$y_shield + 1.4}]
rect psc -59.8 [expr {$y_shield + 0.75}] 59.8 [expr {$y_shield + 1.0}]
rect locali -60 [expr {$y_shield + 0.6}] 60 [expr {$y_shield + 1.6}]
rect mcon -59.8 [expr {$y_shield + 1.2}] 59.8 [expr {$y_shield + 1.45}]
foreach x {-62 -36.6 0 36.6 62} {stack 1 3 [expr {$x-1}] [expr {$y_shield + 0.2}] [expr {$x+1}] [expr {$y_shield + 1.8}]}

# TAP LINES AND FILTERS
rect metal3 [expr {-$edge}] $y_bus $edge [expr {$y_bus + 1.0}]
foreach k {0 1 2} {
    set yb [expr {$y_bus + 2.5 + 2.0 * $k}]
    rect metal3 [expr {-$edge}] [expr {$yb-0.5}] $edge [expr {$yb+0.5}]
}
set d [gen sky130_fd_pr__cap_mim_m3_1 w $cdec l $cdec]
foreach k {0 1 2} x {-15 0 15} {
    set yd [expr {$y_bus + 14.5}]
    place xdb$k $d $x $yd 0
    set yb [expr {$y_bus + 2.5 + 2.0 * $k}]
    rect metal4 [expr {$x-1.73}] [expr {$yb-0.4}] [expr {$x+0.27}] [expr {$yd - 3.0}]
    stack 3 4 [expr {$x-1.73}] [expr {$yb-0.4}] [expr {$x+0.27}] [expr {$yb+0.4}]
    stack 2 3 [expr {$x+5.0}] [expr {$yd - 5.0}] [expr {$x+5.6}] [expr {$yd - 4.0}]
    rect metal2 [expr {$x+5.0}] [expr {$y_shield + 0.5}] [expr {$x+5.6}] [expr {$yd - 4.0}]
    stack 2 3 [expr {$x+5.0}] [expr {$y_shield + 0.5}] [expr {$x+5.6}] [expr {$y_shield + 1.5}]
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
# Pins are made in the schematic's port order, which the extracted subcircuit keeps.
set nt [expr {$un + $wt/2}]; set pt [expr {$up + $wt/2}]
pin ip metal4 [expr {-$pt-0.5}] 4.6 [expr {-$pt+0.5}] 5.6
pin in metal4 [expr {-$nt-0.5}] 4.6 [expr {-$nt+0.5}] 5.6
pin qp metal4 [expr {$pt-0.5}] 4.6 [expr {$pt+0.5}] 5.6
pin qn metal4 [expr {$nt-0.5}] 4.6 [expr {$nt+0.5}] 5.6
pin si metal3 -3.0 0.5 -2.0 1.5
pin sq metal3 2.0 0.5 3.0 1.5
pin vctrl metal3 [expr {-$edge+0.2}] [expr {$y_bus + 0.1}] [expr {-$edge+1.2}] [expr {$y_bus + 0.9}]
foreach k {0 1 2} {
    set yb [expr {$y_bus + 2.5 + 2.0 * $k}]
    pin vb$k metal3 [expr {-$edge+0.2}] [expr {$yb-0.4}] [expr {-$edge+1.2}] [expr {$yb+0.4}]
}
foreach side {i q} x0 [list [expr {-$edge}] [expr {$edge-0.5}]] {
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {$y_bank + 5.5 + $k * $bank_pitch + $sw_w/2 + 0.8}]
        pin b$side$k metal1 $x0 $y [expr {$x0+0.5}] [expr {$y+0.5}]
    }
}
pin en metal1 -0.2 0 0.2 0.4
pin vdd metal2 -2.0 24.5 -1.0 25.5
pin vss metal3 -1.0 [expr {$y_shield + 0.5}] 1.0 [expr {$y_shield + 1.5}]

# WRITE AND EXTRACT
select top cell
file mkdir build/layout
cd build/layout
save qvco_core
gds write qvco_core.gds
# Magic's hierarchical extraction drops the generated resistors, so the flattened copy is extracted.
flatten qvco_core_flat
load qvco_core_flat
cellname delete qvco_core
cellname rename qvco_core_flat qvco_core
extract no resistance
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o qvco_core.pex.spice
quit -noprompt
