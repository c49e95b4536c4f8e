# ==============================================================================
# isagate_core.tcl                   Error amplifier and follower, drawn
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc lay_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One generated transistor, placed by the lower left corner of its diffusion.
# The offsets are the generator's own: diffusion centre to cell origin, and
# the row of gate contacts above the diffusion.
proc lay_fet {name kind x y w l nf {flip 0} {guard 0}} {
    global lay_dev
    if {$kind eq "p"} {
        set gen sky130::sky130_fd_pr__pfet_g5v0d10v5
        set shift 0.18
        set gate {0.205 0.435}
    } else {
        set gen sky130::sky130_fd_pr__nfet_g5v0d10v5
        set shift 0.155
        set gate {0.16 0.39}
    }
    set pitch [expr {$l + 0.29}]
    box values 0 0 0 0
    magic::gencell $gen $name w $w l $l nf $nf guard $guard topc 1 botc 0 \
        viagb [expr {$guard ? 100 : 0}]
    set def [instance list celldef $name]
    select cell $name
    delete

    # flipped devices have their gate contacts below the diffusion
    set cx [expr {$x + ($nf * $pitch + 0.29) / 2.0}]
    if {$flip} {
        set cy [expr {$y + $w / 2.0 - $shift}]
        getcell $def v child 0 0 parent ${cx}um ${cy}um
        set gy [list [expr {$y - [lindex $gate 1]}] [expr {$y - [lindex $gate 0]}]]
    } else {
        set cy [expr {$y + $w / 2.0 + $shift}]
        getcell $def child 0 0 parent ${cx}um ${cy}um
        set gy [list [expr {$y + $w + [lindex $gate 0]}] [expr {$y + $w + [lindex $gate 1]}]]
    }
    identify $name
    select clear
    set lay_dev($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        flip $flip gy $gy]
}

# Devices side by side from x, each "name w l nf", with gap between them.
# Returns the x where the next device would start.
proc lay_row {kind x y gap devices {flip 0} {guard 0}} {
    foreach {name w l nf} $devices {
        lay_fet $name $kind $x $y $w $l $nf $flip $guard
        set x [expr {$x + $nf * ($l + 0.29) + 0.29 + $gap}]
    }
    return $x
}

proc lay_get {name key} {
    global lay_dev
    return [dict get $lay_dev($name) $key]
}

# centre of source/drain stripe i, counted from the left
proc lay_sx {name i} {
    return [expr {[lay_get $name x] + 0.145 + $i * [lay_get $name pitch]}]
}

# centre of gate finger j
proc lay_fx {name j} {
    return [expr {[lay_get $name x] + 0.29 + $j * [lay_get $name pitch] + [lay_get $name l] / 2.0}]
}

proc lay_top {name} {
    return [expr {[lay_get $name y] + [lay_get $name w]}]
}

# via pads reach 0.03 past the cut along the given direction
proc lay_via1 {x y {dir h}} {
    set a [expr {$dir eq "h" ? 0.16 : 0.13}]
    set b [expr {$dir eq "h" ? 0.13 : 0.16}]
    foreach layer {metal1 metal2} {
        lay_rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    }
    lay_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lay_via2 {x y} {
    lay_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lay_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    lay_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tap ring on its centre line, local interconnect only
proc lay_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set tap mvpsd
        set cont mvpsc
    } else {
        set tap mvnsd
        set cont mvnsc
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        lay_rect $tap [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        lay_rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        lay_rect $cont [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        lay_rect $cont [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
}

# metal1 strap over a horizontal ring side
proc lay_strap {x1 x2 y} {
    lay_rect viali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    lay_rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# Manhattan path of one layer through the given points
proc lay_path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        lay_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc lay_m2 {args} { lay_path metal2 0.3 {*}$args }
proc lay_m3 {args} { lay_path metal3 0.4 {*}$args }

# metal1 to metal3 at one point
proc lay_stack {x y} {
    lay_via1 $x $y
    lay_via2 $x $y
}

# source stripes down or up to a strap at y
proc lay_drop {name stripes y} {
    foreach i $stripes {
        set x [lay_sx $name $i]
        if {[lay_get $name flip]} {
            lay_rect metal1 [expr {$x - 0.115}] [lay_top $name] [expr {$x + 0.115}] $y
        } else {
            lay_rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lay_get $name y]
        }
    }
}

# metal1 gate bar of a device, widened to x1..x2
proc lay_gbar {name x1 x2} {
    lassign [lay_get $name gy] y1 y2
    lay_rect metal1 $x1 $y1 $x2 $y2
}

proc lay_gy {name} {
    lassign [lay_get $name gy] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Diode: stripe i joined to the gate bar. The bar is widened to the height of
# a via pad, so a gate via beside the stripe leaves no notch.
proc lay_diode {name i} {
    set x [lay_sx $name $i]
    set left [expr {[lay_get $name x] + 0.31}]
    set right [expr {max($x + 0.115, [lay_get $name x] + [lay_get $name nf] * [lay_get $name pitch] - 0.02)}]
    lassign [lay_get $name gy] y1 y2
    if {[lay_get $name flip]} {
        lay_rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [lay_get $name y]
    } else {
        lay_rect metal1 [expr {$x - 0.115}] [lay_top $name] [expr {$x + 0.115}] $y2
    }
    lay_rect metal1 $left [expr {$y1 - 0.015}] $right [expr {$y2 + 0.015}]
}

# metal2 bar over the listed stripes at height y, with a via on each
proc lay_bar {name stripes y {x1 ""} {x2 ""}} {
    set xs {}
    foreach i $stripes {
        set x [lay_sx $name $i]
        lay_via1 $x $y v
        lappend xs $x
    }
    if {$x1 ne ""} {lappend xs $x1}
    if {$x2 ne ""} {lappend xs $x2}
    lay_m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Port labels take the core's net names where the core renames them, and
# are kept so that the core can label its own ports over them.
proc lay_label {name x1 y1 x2 y2 {layer metal2}} {
    global lay_names lay_ports
    if {[info exists lay_names($name)]} {
        set name $lay_names($name)
    }
    lay_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    set lay_ports($name) [list $x1 $y1 $x2 $y2 $layer]
}

proc lay_place {name gen orient x y args} {
    box values 0 0 0 0
    magic::gencell $gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}


proc lay_via3 {x y} {
    lay_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lay_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lay_rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# metal1 over the gate contacts of fingers j1..j2, as tall as a via pad
proc lay_gates {name j1 j2} {
    lassign [lay_get $name gy] y1 y2
    set half [expr {[lay_get $name l] / 2.0 - 0.02}]
    lay_rect metal1 [expr {[lay_fx $name $j1] - $half}] [expr {$y1 - 0.015}] \
        [expr {[lay_fx $name $j2] + $half}] [expr {$y2 + 0.015}]
}

# dummy finger j tied to its neighbouring stripe i
proc lay_tie {name i j} {
    lassign [lay_get $name gy] y1 y2
    set x [lay_sx $name $i]
    set half [expr {[lay_get $name l] / 2.0 - 0.02}]
    if {[lay_get $name flip]} {
        lay_rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [lay_get $name y]
    } else {
        lay_rect metal1 [expr {$x - 0.115}] [lay_top $name] [expr {$x + 0.115}] $y2
    }
    lay_rect metal1 [expr {min($x - 0.115, [lay_fx $name $j] - $half)}] $y1 \
        [expr {max($x + 0.115, [lay_fx $name $j] + $half)}] $y2
}

# Empty cell with the ground rail along its foot and the vin rail along its top
proc lay_cell {cell width height} {
    global lay_dev
    array unset lay_dev
    load $cell
    select top cell
    erase *
    foreach {y1 y2} [list 0 3 [expr {$height - 3}] $height] {
        lay_rect metal1 0 $y1 $width $y2
        lay_rect metal2 0 $y1 $width $y2
        lay_rect via1 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
    }
    lay_label gnd 0 0 $width 3
    lay_label vin 0 [expr {$height - 3}] $width $height
}

# ------------------------------------------------------------------------------
# Error amplifier
# ------------------------------------------------------------------------------

# The core mirrors this cell, so its left edge, where out leaves, faces the
# follower.
proc draw_isagate_ea {} {
    set width  162.0
    set height 56.0
    lay_cell isagate_ea $width $height

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    # PMOS row under the vin rail, gates down. The out riser passes between
    # XMBO and XMC, so both drains reach it on one short bar.
    set x [lay_row p 1.5 48.6 0.7 {
        XMBP  1   1   1
        XMBO  4   1   1
    } 1]
    set xo [expr {$x - 0.1}]
    set x [lay_row p [expr {$x + 0.5}] 48.6 0.7 {
        XMC   4   6   2
        XMTA  4   2   5
        XMPB  4   2   1
        XMTB  4   2   6
        XMA   4   6   3
        XMSL  1.4 0.5 1
    } 1]
    set pright [expr {$x - 0.7 + 0.525}]
    lay_ring n 0.975 47.585 $pright 53.3
    lay_rect nwell 0.5 47.11 [expr {$pright + 0.475}] 53.775
    lay_strap 0.83 [expr {$pright + 0.145}] 53.3

    # XRA under XMC, next to the out riser, in eight segments. Its ring
    # shares the row's lower side. Segment lengths here and in the bank are
    # kept to a 10 nm grid, because the generator centres each array, and a
    # centre off the 5 nm grid moved the top contacts 5 nm into the ring's
    # spacing.
    set pitch 0.83
    set ax 8.08
    set atop 46.915
    set half [expr {(33.53 - 0.16) / 2.0 + 2.16}]
    set abot [expr {$atop - 2 * $half}]
    set aright [expr {$ax + 7 * $pitch}]
    lay_place XRA sky130::sky130_fd_pr__res_high_po_0p35 0 [expr {$ax + 3.5 * $pitch}] \
        [expr {$atop - $half}] l 33.53 nx 8 guard 0
    lay_ring n [expr {$ax - 1.105}] [expr {$abot - 0.67}] [expr {$aright + 1.105}] 47.585
    lay_rect nwell [expr {$ax - 1.58}] [expr {$abot - 1.145}] [expr {$aright + 1.58}] 47.2

    # Input pair, ABBA ABBA, with the soft-start device and its balancing
    # copy split around it as DSSD at each end, and a dummy at each end.
    # Fingers 9-10, 15-18 and 23-24 are XMFB, 11-14 and 19-22 XMRF, 3-6 and
    # 27-30 XMSS, 1-2, 7-8, 25-26 and 31-32 XMDV, so all four share one
    # centroid. Its well keeps the well spacing from XRA's.
    lay_fet XMPAIR p 18.6 33.7 10 1 34 1 1

    # M1 copy in a well of its own on t1
    lay_fet XMRC p 70.0 32.5 11 0.5 1 1 1

    # NMOS row on the ground rail, right of the y riser, gates level with
    # XMBXY's except XMBD's, which sits low under the y bar. XMBD keeps
    # 1.1 um from XMBXY, because at 0.7 um the thick-oxide markers of the
    # short and the tall device were only partly merged, and KLayout found
    # 0.33 um between them (hvi.2a).
    set x 18.2
    foreach {name w l nf} {
        XMCY  4    1  1
        XMBD  0.42 4  1
        XMBXY 8    2  4
        XMCX  4    1  1
        XMCN  1    12 1
        XMSK  1    12 1
    } {
        set y [expr {$name eq "XMBD" ? 3.4 : 11.4 - $w}]
        lay_fet $name n $x $y $w $l $nf
        set x [expr {$x + $nf * ($l + 0.29) + 0.29 + ($name eq "XMBD" ? 1.1 : 0.7)}]
    }
    set nleft [expr {[lay_get XMCY x] - 0.525}]
    set nright [expr {$x - 0.7 + 0.525}]
    lay_ring p $nleft 2.6 $nright 14.0
    lay_strap [expr {$nleft - 0.145}] [expr {$nright + 0.145}] 2.6

    # Resistor bank: Ro_p in 54 segments from t2, then the first section's
    # resistor in 22, one serpentine with z1 at the joint. Tops are aligned
    # under the vin strap. The generator draws each body 0.16 um short of l
    # with a 2.16 um contact at each end, and the ring offsets are those of
    # its own n-type guard ring.
    set rx 80.0
    set rtop 52.63
    set first 0
    foreach {name nx l} {XRO 54 43.94 XRZ 22 43.55} {
        set half [expr {($l - 0.16) / 2.0 + 2.16}]
        set cx [expr {$rx + ($first + ($nx - 1) / 2.0) * $pitch}]
        lay_place $name sky130::sky130_fd_pr__res_high_po_0p35 0 $cx [expr {$rtop - $half}] \
            l $l nx $nx guard 0
        for {set k $first} {$k < $first + $nx} {incr k} {
            set rbot($k) [expr {$rtop - 2 * $half}]
        }
        incr first $nx
    }
    set rlast [expr {$first - 1}]
    set rright [expr {$rx + $rlast * $pitch + 1.105}]
    lay_ring n [expr {$rx - 1.105}] [expr {$rbot(0) - 0.67}] $rright 53.3
    lay_rect nwell [expr {$rx - 1.58}] [expr {$rbot(0) - 1.145}] [expr {$rright + 0.475}] 53.775
    lay_strap [expr {$rx - 1.25}] [expr {$rright + 0.145}] 53.3

    # Series jumpers, the first one at the top in both groups
    for {set k 0} {$k < $rlast} {incr k} {
        set x [expr {$rx + $k * $pitch}]
        set y [expr {$k % 2 ? $rbot($k) + 0.03 : $rtop - 0.63}]
        lay_rect metal1 [expr {$x - 0.125}] $y [expr {$x + $pitch + 0.125}] [expr {$y + 0.6}]
    }
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$ax + $k * $pitch}]
        set y [expr {$k % 2 ? $abot + 0.03 : $atop - 0.63}]
        lay_rect metal1 [expr {$x - 0.125}] $y [expr {$x + $pitch + 0.125}] [expr {$y + 0.6}]
    }

    # Lead-lag capacitors under the vin rail: XCA over XRA, then the four
    # XCZ units. The bottom plates form one metal3 plane.
    set cax [expr {0.7 + 15.23}]
    set cay [expr {$height - 0.54 - 14.5}]
    set czx [expr {0.7 + 30.46 + 1.2 + 64.32}]
    set czy [expr {$height - 0.54 - 14.9}]
    lay_place XCA sky130::sky130_fd_pr__cap_mim_m3_1 0 $cax $cay w 28.6 l 28.6
    lay_place XCZ sky130::sky130_fd_pr__cap_mim_m3_1 0 $czx $czy w 29.4 l 29.4 nx 4 ny 1
    lay_rect metal3 0.7 [expr {$czy - 14.9}] [expr {$czx + 64.32}] [expr {$height - 0.54}]

    # The plane is tied to the rail between the units, because via2 must
    # keep 0.1 um from capm.
    set plate_ends [list [expr {$cax + 13.57}]]
    for {set k 0} {$k < 4} {incr k} {
        lappend plate_ends [expr {$czx - 34.72 + $k * 32.46}]
    }
    foreach x $plate_ends {
        lay_rect via2 [expr {$x + 0.4}] 53.3 [expr {$x + 1.5}] 55.2
    }

    # --------------------------------------------------------------------------
    # Sources, diodes and dummies
    # --------------------------------------------------------------------------

    foreach name {XMBP XMBO XMPB XMSL} {lay_drop $name 0 53.1}
    lay_drop XMTA {0 2 4} 53.1
    lay_drop XMTB {0 2 4 6} 53.1
    lay_drop XMA {0 2} 53.1
    lay_drop XMC {0 2} 53.1
    lay_drop XMPAIR {0 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 33 34} 44.355
    lay_drop XMRC 0 44.155
    foreach name {XMCN XMSK} {lay_drop $name 0 3.0}
    lay_drop XMBXY {1 3} 3.0
    lay_drop XMBD 1 3.0

    foreach name {XMBP XMPB XMSL XMRC XMCN} {lay_diode $name 1}
    lay_tie XMPAIR 0 0
    lay_tie XMPAIR 34 33

    # --------------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------------

    # ibn: mirror gate bar, out to the left edge over XRA
    lay_gbar XMC [lay_fx XMC 0] [lay_fx XMA 2]
    set x [lay_fx XMC 0]
    lay_via1 $x [lay_gy XMC]
    lay_m2 $x [lay_gy XMC] $x 46.3 0.15 46.3

    # tail: mirror drains down to the pair's well ring
    lay_bar XMTA {1 3 5} 50.0
    lay_bar XMTB {1 3 5} 50.0
    lay_m2 [lay_sx XMTA 5] 50.0 [lay_sx XMTB 1] 50.0
    set x [lay_fx XMPB 0]
    lay_via1 $x 44.355
    lay_m2 $x 50.0 $x 44.355

    # Gate buses under the pair, from the top: fb on metal2 at 31.8, ref on
    # metal1 at 31.0 and out on metal2, vin for XMDV on metal2 at 30.3, ss on
    # metal1 at 29.6 and out on metal2. The end groups drop on metal1, past
    # the metal2 buses of the middle.

    # fb: XMFB gate groups on metal2
    foreach {j1 j2} {9 10 15 18 23 24} {
        lay_gates XMPAIR $j1 $j2
        set x [expr {([lay_fx XMPAIR $j1] + [lay_fx XMPAIR $j2]) / 2.0}]
        lay_via1 $x [lay_gy XMPAIR]
        lay_m2 $x [lay_gy XMPAIR] $x 31.8
    }
    lay_m2 [lay_sx XMPAIR 24] 31.8 0.15 31.8

    # ref: XMRF gate groups on metal1, out on metal2 from the left group
    foreach {j1 j2} {11 14 19 22} {
        lay_gates XMPAIR $j1 $j2
        set x [expr {([lay_fx XMPAIR $j1] + [lay_fx XMPAIR $j2]) / 2.0}]
        lay_path metal1 0.23 $x [lay_gy XMPAIR] $x 31.0
    }
    set x [lay_sx XMPAIR 13]
    lay_path metal1 0.3 $x 31.0 [lay_sx XMPAIR 21] 31.0
    lay_via1 $x 31.0
    lay_m2 $x 31.0 0.15 31.0

    # vin: XMDV gate groups to the capacitors' metal3 plane, which is vin,
    # through the gap between XCA and the first XCZ unit
    foreach {j1 j2} {1 2 7 8 25 26 31 32} {
        lay_gates XMPAIR $j1 $j2
        set x [expr {([lay_fx XMPAIR $j1] + [lay_fx XMPAIR $j2]) / 2.0}]
        lay_path metal1 0.23 $x [lay_gy XMPAIR] $x 30.3
        lay_via1 $x 30.3
    }
    lay_m2 [lay_sx XMPAIR 2] 30.3 [lay_sx XMPAIR 32] 30.3
    lay_via2 [expr {([lindex $plate_ends 0] + $czx - 64.12) / 2.0}] 30.3

    # ss: XMSS gate groups on metal1, out on metal2
    foreach {j1 j2} {3 6 27 30} {
        lay_gates XMPAIR $j1 $j2
        set x [expr {([lay_fx XMPAIR $j1] + [lay_fx XMPAIR $j2]) / 2.0}]
        lay_path metal1 0.23 $x [lay_gy XMPAIR] $x 29.6
    }
    set x [lay_sx XMPAIR 5]
    lay_path metal1 0.3 $x 29.6 [lay_sx XMPAIR 29] 29.6
    lay_via1 $x 29.6
    lay_m2 $x 29.6 0.15 29.6

    # x: pair drains out to the right, down to the mirror and XMCX
    set xx [expr {[lay_sx XMPAIR 34] + 3.0}]
    set jog [lay_fx XMCN 0]
    lay_bar XMPAIR {2 8 10 16 18 24 26 32} 40.5 $xx
    lay_via1 $xx 40.5
    lay_path metal1 0.23 $xx 40.5 $xx 12.4
    lay_via1 $xx 12.4
    lay_m2 $xx 12.4 $jog 12.4
    lay_bar XMBXY {0 4} 8.8
    lay_bar XMCX 0 8.8
    lay_m2 $jog 12.4 $jog 8.8 [lay_sx XMBXY 0] 8.8

    # y: pair drains out to the left, down to the mirror, XMCY and XMBD
    set xy [expr {[lay_sx XMPAIR 0] - 1.7}]
    lay_bar XMPAIR {4 6 12 14 20 22 28 30} 37.0 $xy
    lay_via1 $xy 37.0
    lay_path metal1 0.23 $xy 37.0 $xy 10.0
    lay_via1 $xy 10.0
    lay_bar XMBXY 2 10.0
    lay_bar XMCY 1 10.0
    set x [lay_fx XMBD 0]
    lay_via1 $x [lay_gy XMBD]
    lay_m2 $xy 10.0 [lay_sx XMBXY 2] 10.0
    lay_m2 $x 10.0 $x [lay_gy XMBD]

    # ibp: cascode and sink gates, bridged over the mirror gate, and out to
    # the left edge
    lay_gbar XMCX [lay_fx XMCX 0] [lay_fx XMSK 0]
    set x1 [lay_fx XMCY 0]
    set x2 [lay_fx XMCX 0]
    lay_via1 $x1 [lay_gy XMCY]
    lay_via1 $x2 [lay_gy XMCX]
    lay_m2 $x1 [lay_gy XMCY] $x1 12.5 $x2 12.5 $x2 [lay_gy XMCX]
    lay_m2 $x1 [lay_gy XMCY] 0.15 [lay_gy XMCY]

    # p: XMA drains down past the x riser to the mirror gate and the XMCX
    # drain
    set xp [expr {$xx + 1.0}]
    lay_bar XMA {1 3} 50.0
    lay_gbar XMBXY [lay_fx XMBXY 0] [lay_fx XMBXY 3]
    set x [lay_sx XMBXY 2]
    lay_rect metal1 [expr {$x - 0.115}] [lay_gy XMBXY] [expr {$x + 0.115}] 13.13
    lay_via1 $x 13.0
    lay_bar XMCX 1 10.6
    lay_m2 $xp 50.0 $xp 13.0 $x 13.0
    lay_m2 [lay_sx XMCX 1] 10.6 [lay_sx XMCX 1] 13.0

    # bd: slew-boost diode, mirror gate and XMBD drain along the left edge
    lay_gbar XMBP 0.785 [lay_fx XMBO 0]
    set x [lay_sx XMBD 0]
    lay_rect metal1 0.785 3.4 [expr {$x + 0.115}] 3.82
    lay_rect metal1 0.785 3.4 1.015 [lay_gy XMBP]

    # t1: pass slice diode to the M1 copy's source and well
    set x [lay_sx XMSL 1]
    lay_via1 $x 49.3 v
    lay_via1 [lay_sx XMRC 0] 44.155
    lay_m2 $x 49.3 $x 44.155 [lay_sx XMRC 0] 44.155

    # t2: replica diode, sink drain and the start of Ro_p
    set x [lay_fx XMRC 0]
    set y [expr {$rbot(0) + 1.06}]
    lay_via1 $x [lay_gy XMRC]
    lay_bar XMSK 1 10.9
    lay_via1 $rx $y v
    lay_m2 $x [lay_gy XMRC] $x 10.2
    lay_m2 [lay_sx XMSK 1] 10.9 [lay_sx XMSK 1] 10.2 $rx 10.2 $rx $y

    # out: XMBO and XMC drains, XMCY drain, XRA and the port, all on one
    # riser at the cell's edge
    lay_bar XMBO 1 51.6 [lay_sx XMC 1]
    lay_bar XMC 1 51.6
    lay_bar XMCY 0 7.7 $xo
    foreach y {7.7 26.6 51.6} {lay_via1 $xo $y v}
    lay_path metal1 0.23 $xo 7.7 $xo 51.6
    lay_rect metal1 $xo [expr {$abot + 0.85}] $ax [expr {$abot + 1.15}]
    lay_rect metal2 0 26.45 $xo 26.75
    lay_label out 0 26.45 1.0 26.75

    # z1: end of XRA to the XCA top plate, and on metal4 over the cell to
    # the joint of the bank
    set y [expr {$abot + 0.6}]
    lay_stack $aright $y
    lay_via3 $aright $y
    set xz [expr {$rx + 53.5 * $pitch}]
    set yz [expr {$rbot(53) + 0.33}]
    lay_stack $xz $yz
    lay_via3 $xz $yz
    lay_path metal4 0.5 $aright $y $aright [expr {$cay - 13.5}]
    lay_path metal4 0.5 $aright 20.0 $xz 20.0 $xz $yz

    # z2: end of the bank to the XCZ top plates. The bottom-plate straps on
    # metal4 run the full height of each unit, so the plates are joined below
    # the row.
    set x [expr {$rx + $rlast * $pitch}]
    set y [expr {$rbot($rlast) + 1.06}]
    lay_stack $x $y
    lay_via3 $x $y
    set ybar 25.0
    set xt [expr {$czx - 64.32 + 14.9}]
    lay_path metal4 0.5 $x $y $x $ybar $xt $ybar
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$xt + $k * 32.46}]
        lay_rect metal4 [expr {$x - 0.3}] [expr {$ybar - 0.25}] [expr {$x + 0.3}] [expr {$czy - 13.5}]
    }
    lay_rect metal4 [expr {$xt - 0.3}] [expr {$ybar - 0.25}] [expr {$xt + 3 * 32.46 + 0.3}] [expr {$ybar + 0.25}]

    # Port labels
    foreach {name y} [list ibn 46.3 fb 31.8 ref 31.0 ss 29.6 ibp [lay_gy XMCY]] {
        lay_label $name 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    }
}

# ------------------------------------------------------------------------------
# Super source follower
# ------------------------------------------------------------------------------

proc draw_isagate_buffer {} {
    set cx     116.02
    set cy     28.0
    set width  [expr {$cx + 55.52 + 0.58}]
    set height 56.0
    lay_cell isagate_buffer $width $height

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    # NMOS row on the ground rail. The devices on the ibp bar share their top
    # edge, so their gate contacts line up. XMNB and XMVS reach 10 nm higher,
    # which puts their thick-oxide marker 0.7 um from the ring's instead of
    # 5 nm short of it (hvi.2a).
    set x 4.6
    foreach {name w l nf y} {
        XMHI2 1    0.5 1 3.4
        XMHV  1    0.5 1 3.4
        XMLV  1.3  1   1 3.4
        XM6   2.5  0.5 1 3.4
        XM2   2.5  0.5 4 3.4
        XMI2  4.5  4   4 3.4
        XMNB  3.25 4   2 4.66
        XMIR  2    4   1 5.9
        XMVS  4    2   1 3.91
        XMDN  1    0.5 1 3.4
        XMLD  0.65 1   1 3.4
    } {
        lay_fet $name n $x $y $w $l $nf
        set x [expr {$x + $nf * ($l + 0.29) + 0.29 + 0.7}]
    }
    set nright [expr {$x - 0.7 + 0.525}]
    lay_ring p 4.075 2.6 $nright 10.0
    lay_strap 3.93 [expr {$nright + 0.145}] 2.6

    # Clamp follower beside its replica
    lay_fet XMVC n 4.6   29.5 5 1 4
    lay_fet XMVR n 10.75 29.5 1 1 1
    lay_ring p 4.075 28.975 12.855 35.6

    # Clamp ring tied to the ground rail
    lay_strap 3.93 12.4 28.975
    lay_stack 4.3 28.975
    lay_via2 4.3 1.5
    lay_m3 4.3 1.5 4.3 28.975

    # PMOS in wells of their own, source on the ring
    lay_row p 4.6 18.63 4.1 {
        XM1   5 0.5 4
        XMG2  5 0.5 8
        XMV2  2 0.5 2
        XMV3  2 0.5 2
    } 0 1

    # Shared vin well. The lower row drops its sources to the ring, the upper
    # row, gates down, to the rail.
    lay_row p 4.6 40.2 0.7 {
        XMHI1 1 0.5 1
        XMHE  1 0.5 1
        XMHG  5 0.5 2
        XMVA  4 4   1
        XMG1  5 0.5 8
        XMV1  2 0.5 2
        XMP6  4 4   1
        XMP7  4 4   4
        XMPU  4 1   2
        XMDP  1 0.5 1
    }
    set x [lay_row p 4.6 48.1 0.7 {
        XMI1A 4.5 4 4
        XMPB  3.25 4 2
        XMI1B 4.5 4 4
        XMLG  4   1 4
        XMLP  2   1 1
    } 1]
    set pright [expr {$x - 0.7 + 0.525}]
    lay_ring n 4.075 39.675 $pright 53.3
    lay_rect nwell 3.6 39.2 [expr {$pright + 0.475}] 53.775
    lay_strap 3.93 [expr {$pright + 0.145}] 53.3
    lay_strap 3.93 [expr {$pright + 0.145}] 39.675

    # R1 folded in two across the cell, both ends at the left, where v1 and
    # v1c leave it from different segments
    set rx 29.8
    set ry 14.0
    lay_place XR1 sky130::sky130_fd_pr__res_high_po_0p35 90 $rx $ry l 44.75 nx 2 hv_guard 1
    lay_rect metal1 [expr {$rx + 22.5}] [expr {$ry - 0.54}] [expr {$rx + 24.2}] [expr {$ry + 0.54}]
    lay_rect locali 39.915 9.915 40.085 [expr {$ry - 1.2}]

    # C1, eight units in two rows with the bottom plates joined
    lay_place XC1 sky130::sky130_fd_pr__cap_mim_m3_1 0 $cx $cy w 25 l 25 nx 4 ny 2
    lay_rect metal3 [expr {$cx - 55.52}] 0.54 [expr {$cx + 55.52}] [expr {$height - 0.54}]
    lay_rect metal3 [expr {$cx - 57.06}] 0.54 [expr {$cx - 55.06}] 3.0
    lay_rect via2 [expr {$cx - 56.86}] 0.7 [expr {$cx - 55.47}] 2.8

    # --------------------------------------------------------------------------
    # Sources and diodes
    # --------------------------------------------------------------------------

    # Sources to rails and rings
    foreach name {XMHI2 XMHV XM6 XMIR XMVS XMDN XMLD} {lay_drop $name 0 3.0}
    lay_drop XMLV 1 3.0
    lay_drop XM2  {0 2 4} 3.0
    lay_drop XMI2 {0 2 4} 3.0
    lay_drop XMNB {0 2} 3.0
    foreach name {XMHI1 XMHE XMVA XMP6 XMDP} {lay_drop $name 0 39.675}
    foreach name {XMHG XMV1 XMPU} {lay_drop $name {0 2} 39.675}
    lay_drop XMG1 {0 2 4 6 8} 39.675
    lay_drop XMP7 {0 2 4} 39.675
    lay_drop XMI1A {0 2 4} 53.1
    lay_drop XMI1B {0 2 4} 53.1
    lay_drop XMPB {0 2} 53.1
    lay_drop XMLG {0 2 4} 53.1
    lay_drop XMLP 0 53.1
    lay_drop XM1  {0 2 4} 17.975
    lay_drop XMG2 {0 2 4 6 8} 17.975
    lay_drop XMV2 {0 2} 17.975
    lay_drop XMV3 {0 2} 17.975

    # Diodes
    foreach name {XMNB XMPB XMP6 XMVR XMV1 XMV2 XMV3 XMLP} {lay_diode $name 1}
    foreach i {1 3 5 7} {lay_diode XMG2 $i}
    foreach i {1 3 5 7} {lay_diode XMG1 $i}

    # --------------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------------

    # ibp: gate bar of the NMOS mirror, out to the left edge
    lay_gbar XMI2 0.3 [expr {[lay_sx XMVS 1] - 0.2}]
    lay_gates XMVS 0 0
    lay_via1 0.5 [lay_gy XMI2]
    lay_label ibp 0 [expr {[lay_gy XMI2] - 0.15}] 1.0 [expr {[lay_gy XMI2] + 0.15}]

    # ibn: gate bar of the PMOS mirror, out to the left edge
    lay_gbar XMI1A 0.3 [expr {[lay_sx XMI1B 4] - 0.2}]
    lay_via1 0.5 [lay_gy XMI1A]
    lay_label ibn 0 [expr {[lay_gy XMI1A] - 0.15}] 1.0 [expr {[lay_gy XMI1A] + 0.15}]
    set x [lay_fx XMVA 0]
    lay_via1 $x [lay_gy XMVA]
    lay_m2 $x [lay_gy XMVA] $x [lay_gy XMI1A]
    lay_via1 $x [lay_gy XMI1A]

    # isense: both load-following gates, joined on metal3 along the foot,
    # where the port is
    set x1 [lay_fx XMLV 0]
    set x2 [lay_fx XMLD 0]
    lay_stack $x1 [lay_gy XMLV]
    lay_stack $x2 [lay_gy XMLD]
    lay_m3 $x1 [lay_gy XMLV] $x1 1.0 $x2 1.0 $x2 [lay_gy XMLD]
    lay_label isense 30.0 0.8 31.0 1.2 metal3

    # ld: load-following diode feed up to the PMOS diode and XMLG
    set x [expr {[lay_sx XMLD 1] + 0.55}]
    lay_via1 [lay_sx XMLD 1] 3.725 v
    lay_m2 [lay_sx XMLD 1] 3.725 $x 3.725
    lay_via2 $x 3.725
    lay_gbar XMLG [lay_fx XMLG 0] [lay_fx XMLP 0]
    lay_stack $x [lay_gy XMLG]
    lay_m3 $x 3.725 $x [lay_gy XMLG]

    # ok: both inverter gates and both hold switches
    lay_gbar XMHI2 0.6 [lay_fx XMHI2 0]
    lay_gbar XMHI1 0.6 [lay_fx XMHE 0]
    lay_gbar XMHG  0.6 [lay_fx XMHG 1]
    foreach name {XMHI2 XMHI1 XMHG} {lay_stack 0.8 [lay_gy $name]}
    lay_m3 0.8 [lay_gy XMHI2] 0.8 [lay_gy XMHG]
    lay_via2 0.8 27.6
    lay_label ok 0 27.45 0.8 27.75

    # okb
    set x [expr {[lay_fx XMHV 0] - 0.45}]
    lay_gbar XMHV $x [lay_fx XMHV 0]
    lay_via1 [lay_sx XMHI2 1] 3.9 v
    lay_via1 $x [lay_gy XMHV]
    lay_m2 1.6 3.9 $x 3.9 $x [lay_gy XMHV]
    lay_via1 [lay_sx XMHI1 1] 40.7 v
    lay_m2 1.6 40.7 [lay_sx XMHI1 1] 40.7
    lay_via2 1.6 3.9
    lay_via2 1.6 40.7
    lay_m3 1.6 3.9 1.6 40.7

    # in: follower gate, clamp source, hold switch
    set x [lay_fx XM1 3]
    lay_gbar XM1 [lay_fx XM1 0] [lay_fx XM1 3]
    lay_stack $x [lay_gy XM1]
    lay_bar XMVC {1 3} 31.0
    lay_via2 $x 31.0
    lay_via1 [lay_sx XMHE 1] 40.7 v
    lay_m2 [lay_sx XMHE 1] 40.7 $x 40.7
    lay_via2 $x 40.7
    lay_m3 $x [lay_gy XM1] $x 40.7
    lay_via2 $x 26.6
    lay_rect metal2 0 26.45 $x 26.75
    lay_label in 0 26.45 0.8 26.75

    # v1: kept short around M1, M2, I2, the load-following sink and the end
    # of R1
    set x 6.0
    lay_via1 [lay_sx XMHV 1] 3.9 v
    lay_m2 [lay_sx XMHV 1] 3.9 [lay_sx XMHV 1] 6.175
    lay_via1 [lay_sx XMLV 0] 4.0 v
    lay_m2 [lay_sx XMLV 0] 4.0 [lay_sx XMLV 0] 6.175
    lay_gbar XM6 [lay_fx XM6 0] [lay_fx XM2 3]
    lay_via1 [lay_fx XM2 0] 6.175
    lay_bar XMI2 {1 3} 6.175 $x
    lay_bar XM1 {1 3} 21.0 $x
    lay_stack $x [expr {$ry + 0.415}]
    foreach y {6.175 21.0} {lay_via2 $x $y}
    lay_m3 $x 6.175 $x 21.0

    # vin to the clamp drain
    lay_bar XMVC {0 2 4} 33.0
    set x [lay_sx XMVC 4]
    lay_via2 $x 33.0
    lay_stack $x 39.675
    lay_m3 $x 33.0 $x 39.675

    # vr: replica diode, clamp gate, replica feed
    set x [lay_fx XMVR 0]
    lay_gbar XMVC [lay_fx XMVC 0] [expr {$x + 0.3}]
    lay_stack $x [lay_gy XMVR]
    lay_stack $x [lay_gy XMVC]
    lay_via1 [lay_sx XMVA 1] 41.6 v
    lay_m2 $x 41.6 [lay_sx XMVA 1] 41.6
    lay_via2 $x 41.6
    lay_m3 $x [lay_gy XMVR] $x 41.6

    # vq: replica source, stack bottom, sink
    set x [lay_fx XMV3 1]
    lay_stack $x [lay_gy XMV3]
    lay_via1 [lay_sx XMVR 0] 30.0 v
    lay_m2 [lay_sx XMVR 0] 30.0 [lay_sx XMVR 0] 27.5 $x 27.5
    lay_via2 $x 27.5
    lay_bar XMVS 1 6.4 $x
    lay_via2 $x 6.4
    lay_m3 $x 6.4 $x 27.5

    # vb: second diode to the third ring
    set x [expr {[lay_sx XMV3 0] - 1.9}]
    lay_via1 [lay_fx XMV2 1] [lay_gy XMV2]
    lay_via1 [expr {$x + 1.7}] 17.975
    lay_m2 [lay_fx XMV2 1] [lay_gy XMV2] $x [lay_gy XMV2] $x 17.975 [expr {$x + 1.7}] 17.975

    # va: first diode to the second ring
    set x [expr {[lay_sx XMV1 1] + 0.25}]
    lay_stack $x [lay_gy XMV1]
    lay_stack $x 17.975
    lay_m3 $x 17.975 $x [lay_gy XMV1]

    # gc: clamp diodes
    set x [expr {[lay_sx XMG1 2] + 0.1}]
    lay_stack $x [lay_gy XMG1]
    lay_stack $x 17.975
    lay_m3 $x 17.975 $x [lay_gy XMG1]

    # sense
    set x [expr {[lay_fx XMP6 0] + 0.7}]
    lay_gbar XMP6 [lay_fx XMP6 0] [lay_fx XMP7 3]
    lay_stack $x [lay_gy XMP6]
    lay_via1 [lay_sx XM6 1] 4.6 v
    lay_m2 [lay_sx XM6 1] 4.6 $x 4.6
    lay_via2 $x 4.6
    lay_m3 $x 4.6 $x [lay_gy XMP6]

    # flag
    set x [expr {[lay_sx XMIR 1] - 1.5}]
    lay_bar XMP7 {1 3} 43.4 [lay_fx XMDP 0]
    lay_gbar XMPU [lay_fx XMPU 0] [lay_fx XMPU 1]
    lay_via1 [lay_fx XMPU 0] [lay_gy XMPU]
    lay_m2 [lay_fx XMPU 0] 43.4 [lay_fx XMPU 0] [lay_gy XMPU]
    lay_via1 [lay_fx XMDP 0] [lay_gy XMDP]
    lay_m2 [lay_fx XMDP 0] 43.4 [lay_fx XMDP 0] [lay_gy XMDP]
    lay_via1 [lay_sx XMIR 1] 7.2 v
    lay_via1 [lay_fx XMDN 0] [lay_gy XMDN]
    lay_m2 $x 7.2 [lay_fx XMDN 0] 7.2 [lay_fx XMDN 0] [lay_gy XMDN]
    foreach y {7.2 43.4} {lay_via2 $x $y}
    lay_m3 $x 7.2 $x 43.4

    # dis
    set x [expr {[lay_get XMDN x] - 0.34}]
    lay_via1 [lay_sx XMDN 1] 3.9 v
    lay_m2 $x 3.9 [lay_sx XMDN 1] 3.9
    lay_via1 [lay_sx XMDP 1] 40.7 v
    lay_m2 $x 40.7 [lay_sx XMDP 1] 40.7
    foreach y {3.9 34.5 40.7} {lay_via2 $x $y}
    lay_m3 $x 3.9 $x 40.7
    lay_rect metal2 $x 34.25 $width 34.75
    lay_label dis [expr {$width - 1.0}] 34.25 $width 34.75

    # gate: mirror drains, pull-up, hold, clamp, M1 source and M2 drain.
    # The trunk is widened because it carries the pass device's gate current.
    set x [lay_fx XMG2 0]
    lay_bar XMI1A {1 3} 50.6
    lay_bar XMI1B {1 3} 50.6
    lay_bar XMLG {1 3} 50.6
    lay_m2 [lay_sx XMI1A 1] 50.6 [lay_sx XMLG 3] 50.6
    foreach name {XMHG XMPU} {
        set xs [lay_sx $name 1]
        lay_stack $xs 42.5
        lay_via2 $xs 50.6
        lay_m3 $xs 42.5 $xs 50.6
    }
    lay_bar XM2 {1 3} 5.3 $x
    lay_via1 [lay_sx XM1 4] 17.975
    lay_m2 [lay_sx XM1 4] 17.975 $x 17.975
    lay_via1 $x [lay_gy XMG2]
    foreach y [list 5.3 17.975 [lay_gy XMG2] 50.6] {lay_via2 $x $y}
    lay_path metal3 0.8 $x 5.3 $x 50.6
    lay_rect metal2 [expr {$x - 0.4}] 36.5 $width 38.5
    lay_rect via2 [expr {$x - 0.3}] 36.7 [expr {$x + 0.3}] 38.3
    lay_label gate [expr {$width - 1.0}] 36.5 $width 38.5

    # v1c: the other end of R1, on metal4 over the cell to the first column
    # of C1 top plates
    set x 6.8
    set y [expr {$ry - 0.415}]
    lay_stack $x $y
    lay_via3 $x $y
    lay_rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$cx - 54.0}] [expr {$y + 0.3}]

    # The bottom plates are strapped on metal4 beside each column, so the
    # columns of top plates are joined above the array.
    set ytab [expr {$cy + 26.6}]
    foreach dx {-42.82 -14.76 13.3 41.36} {
        set x [expr {$cx + $dx}]
        lay_rect metal4 [expr {$x - 0.26}] [expr {$ytab - 0.2}] [expr {$x + 0.26}] [expr {$ytab + 0.8}]
    }
    lay_rect metal4 [expr {$cx - 43.08}] [expr {$ytab + 0.3}] [expr {$cx + 41.62}] [expr {$ytab + 0.8}]
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

# size of a drawn cell in um
proc lay_size {cell} {
    load $cell
    select top cell
    units microns
    set size [box size]
    units default
    select clear
    return $size
}

proc lay_use {cell name x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# The amplifier is mirrored left of the follower, so its output riser meets
# the follower's input across a short gap, and the rails run straight
# through.
proc draw_isagate_core {} {
    global lay_names lay_ports
    array unset lay_names
    array unset lay_ports
    array set lay_names {out vea ibn ibn_ea ibp ibp_ea}
    draw_isagate_ea
    set ports(XEA) [array get lay_ports]
    array unset lay_names
    array unset lay_ports
    array set lay_names {in vea ibn ibn_buf ibp ibp_buf}
    draw_isagate_buffer
    set ports(XBUF) [array get lay_ports]
    array unset lay_names

    lassign [lay_size isagate_ea] ea_width height
    set gap 3.0
    set x0 [expr {$ea_width + $gap}]

    load isagate_core
    select top cell
    erase *
    lay_use isagate_ea XEA $ea_width 0 h
    lay_use isagate_buffer XBUF $x0 0

    # Rails and vea across the gap
    foreach layer {metal1 metal2} {
        lay_rect $layer [expr {$ea_width - 1.0}] 0 [expr {$x0 + 1.0}] 3
        lay_rect $layer [expr {$ea_width - 1.0}] [expr {$height - 3}] [expr {$x0 + 1.0}] $height
    }
    lay_m2 [expr {$ea_width - 0.5}] 26.6 [expr {$x0 + 0.5}] 26.6

    # vea leaves the core at its foot on metal3, over the ground rail and away
    # from the gate, for the current limit
    set x [expr {$ea_width + $gap / 2.0}]
    lay_via2 $x 26.6
    lay_rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 26.6
    box values [expr {$x - 0.2}]um 0um [expr {$x + 0.2}]um 1um
    label vea c metal3

    # Ports of the core over those of the blocks
    foreach {name box} $ports(XEA) {
        if {$name ne "vea"} {
            lassign $box x1 y1 x2 y2 layer
            lay_label $name [expr {$ea_width - $x2}] $y1 [expr {$ea_width - $x1}] $y2 $layer
        }
    }
    foreach {name box} $ports(XBUF) {
        if {$name ni {vea vin gnd}} {
            lassign $box x1 y1 x2 y2 layer
            lay_label $name [expr {$x1 + $x0}] $y1 [expr {$x2 + $x0}] $y2 $layer
        }
    }
}

if {![info exists lay_procs_only]} {
    draw_isagate_core
    load isagate_core
    gds write build/layout/isagate_core.gds
    quit -noprompt
}
