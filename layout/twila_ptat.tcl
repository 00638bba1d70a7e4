# run from the project root by make layout, which writes build/layout/twila_ptat.gds

# device table: name, kind, total w, l, nf, instances, d g s b; a resistor's instances are
# segments in series, and its nets are its two ends and its body
set devices {
    mp1   p 112  14   2  2  p1    vptp  vdd   vdd
    mp2   p 112  14   2  2  p2    vptp  vdd   vdd
    mp3   p  40  10   1  1  p3    vptp  vdd   vdd
    mdet  p  80  10   2  1  sg    vptp  vdd   vdd
    mdet2 p  80  10   2  1  sg    vptp  vdd   vdd
    mpb   p 90.4 10   2  2  pb    vbgp  vdd   vdd
    mp1c  p  40   4   1  1  vnc   vptpc p1    vdd
    mp2c  p  40   4   1  1  vptp  vptpc p2    vdd
    mp3c  p  20   4   1  1  vbgp  vptpc p3    vdd
    mpbc  p 45.2  4   1  1  y     vptpc pb    vdd
    mn1   n  80  10   2  2  n1    gn    ea    vss
    mn2   n  80  10   2  2  n2    gn    rb    vss
    mn3   n  40  10   1  1  n3    gn    y     vss
    mn1c  n  40   2   2  2  gn    vnc   n1    vss
    mn2c  n  40   2   2  2  vptpc vnc   n2    vss
    mn3c  n  20   2   1  1  vbgp  vnc   n3    vss
    msi   p   4   8   1  1  vnc   sg    nsi   vdd
    msv   p   8   4   1  1  nsv   sg    vptp  vdd
    msc   p   1  20   1  1  nsc   sg    vptpc vdd
    miu   p 0.42  4   1  1  su    sg    vdd   vdd
    mpdu  p   2 0.5   1  1  vptp  pdb   vdd   vdd
    mpdb  p   2 0.5   1  1  vbgp  pdb   vdd   vdd
    mcsi  p   4 0.5   1  1  nsi   pd    vdd   vdd
    mid   n 0.42  4   1  1  su    sg    vss   vss
    mpdg  n   1   1   1  1  gn    pd    vss   vss
    mpds  n   1   1   1  1  sg    pd    vss   vss
    mcsv  n   4 0.5   1  1  nsv   pdb   vss   vss
    mcsc  n   1 0.5   1  1  nsc   pdb   vss   vss
}

# the start-up sink stacks, eight devices of w=0.42 l=20 each, drawn as four strips of four
# gates on one diffusion; per strip: left end, right end, gate of the first device, of the rest
set chain_w 0.42
set chain_l 20
set strips {
    {sg  sk4 vdd vdd}
    {vss sk4 vdd vdd}
    {vss sh4 vdd vdd}
    {sg  sh4 su  vdd}
}

# resistors: the matched row, left to right; the centre column holds r_ptat above its copy
set r1_segments {r1a r1b r1c r1d r1e r1f r1g r1h r1i r1j}
set r1_w 1
set r1_l 145
set rptat_l 67.5
# the cascode bias drops each as two segments beside the row: name, w, segment l, ends
set drops {
    {rp 0.5 134 vptp vptpc}
    {rn 0.5 107 vnc gn}
}

set ports {vdd vss vptp vptpc vbgp pd pdb}

# floorplan right of the resistor row, bottom row first; a group is {kind body ring units}.
# Every device on sg sits at the left end of its row, because each femtofarad on sg delays the
# start-up's release (the wires of a first floorplan added 0.6 us at ss, -40 C and 3.0 V)
set floorplan {
    {
        {p vdd one {dummy mp1c mp2c mp3c mpbc dummy}}
        {n vss one {dummy mn1c mn2c mn3c mn2c mn1c dummy}}
        {n vss one {dummy mn1 mn2 mn3 mn2 mn1 dummy}}
        {array vss none {pnp}}
    }
    {
        {p vdd one {dummy mdet mdet2 mpb mp1 mp2 mp3 mp2 mp1 mpb dummy}}
    }
    {
        {mim vss none {csg}}
        {p vdd one {msi msv msc miu mpdu mpdb mcsi}}
        {n vss one {mid mpds mpdg mcsv mcsc}}
        {chain vss one {chain}}
    }
}

set grid 0.005
set pitch_track 1.0
set stub_w 0.4
set ring_margin 1.0
set group_gap 4.0
set mim_size 22.6

proc iu {um} { return [expr {int(round($um / $::grid))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc stack12 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stack23 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a stub is an m3 wire from (x, y) up to its net's track in the row's channel
proc stub {net x y} {
    lappend ::row_stubs [list $net $x $y]
}

# unit cells
proc unit_cell {kind w l nf {extra {}}} {
    set name [format "ptat_%s_w%s_l%s_nf%d" $kind $w $l $nf]
    regsub -all {\.} $name p name
    if {[lsearch $::made_cells $name] >= 0} { return $name }
    lappend ::made_cells $name
    load $name
    box values 0 0 0 0
    switch $kind {
        p {
            set params [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] \
                [list w [expr {double($w) / $nf}] l $l nf $nf guard 0]]
            sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $params
        }
        n {
            set params [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
                [list w [expr {double($w) / $nf}] l $l nf $nf guard 0]]
            sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $params
        }
        strip {
            set params [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
                [list w $w l $l nf $nf guard 0 botc 0]]
            sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $params
        }
        r {
            set params [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
                [list w $w l $l guard 0]]
            sky130::sky130_fd_pr__res_high_po_1p41_draw $params
        }
        array {
            sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw \
                [dict merge [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults] {nx 5 ny 5}]
        }
        mim {
            sky130::sky130_fd_pr__cap_mim_m3_1_draw \
                [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        }
    }
    load twila_ptat
    return $name
}

proc place_cell {name x y {orientation 0}} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $name $orientation child 0 0
}

# unit sizes: width of its slot and half height above and below its centre
proc unit_size {unit} {
    lassign $unit kind w l nf
    switch $kind {
        p - n {
            set wf [expr {double($w) / $nf}]
            set span [expr {$nf * ($l + 0.29) + 0.6}]
            set slot [expr {max($span + 1.6, 3.0)}]
            return [list $slot [expr {$wf / 2 + 1.1}] [expr {$wf / 2 + 1.1}]]
        }
        array {
            return [list 32.46 32.46 0]
        }
        chain {
            set n [llength $::strips]
            set slot [expr {4 * ($::chain_l + 0.29) + 0.6 + 3.4}]
            return [list $slot [expr {$n * 1.8 / 2 + 0.6}] [expr {$n * 1.8 / 2 + 0.6}]]
        }
        mim {
            return [list [expr {$::mim_size + 5.0}] [expr {$::mim_size / 2 + 0.6}] [expr {$::mim_size / 2 + 0.6}]]
        }
    }
}

# mos unit: straps for source and drain on m2, gate contacts joined on m1; a single
# narrow finger gets short straps at its centre line, because two would not fit across it
proc draw_mos {unit x1 cy nets} {
    lassign $unit kind w l nf
    lassign $nets d g s
    set wf [expr {double($w) / $nf}]
    set slot [lindex [unit_size $unit] 0]
    set x2 [expr {$x1 + $slot}]
    set cx [expr {($x1 + $x2) / 2}]
    place_cell [unit_cell $kind $w $l $nf] $cx $cy

    set col [expr {$l + 0.29}]
    set strap [expr {$wf < 1.5 ? 0.26 : 0.4}]
    if {$wf < 1.0} {
        set ys $cy
        set yd $cy
        set xc0 [expr {$cx - $col / 2}]
        set xc1 [expr {$cx + $col / 2}]
        rect m2 [expr {$x1 + 0.25}] [expr {$ys - 0.2}] [expr {$xc0 + 0.23}] [expr {$ys + 0.2}]
        rect m2 [expr {$xc1 - 0.23}] [expr {$yd - 0.2}] [expr {$x2 - 0.25}] [expr {$yd + 0.2}]
    } else {
        set ys [expr {$cy + $wf / 4}]
        set yd [expr {$cy - $wf / 4}]
        rect m2 [expr {$x1 + 0.25}] [expr {$ys - $strap / 2}] [expr {$x2 - 0.25}] [expr {$ys + $strap / 2}]
        rect m2 [expr {$x1 + 0.25}] [expr {$yd - $strap / 2}] [expr {$x2 - 0.25}] [expr {$yd + $strap / 2}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$cx + ($k - $nf / 2.0) * $col}]
        set yv [expr {$k % 2 == 0 ? $ys : $yd}]
        rect m1 [expr {$xc - 0.13}] [expr {$yv - 0.16}] [expr {$xc + 0.13}] [expr {$yv + 0.16}]
        rect via1 [expr {$xc - 0.13}] [expr {$yv - 0.13}] [expr {$xc + 0.13}] [expr {$yv + 0.13}]
    }

    set off [expr {$kind eq "p" ? 0.205 : 0.16}]
    set yg1 [expr {$cy + $wf / 2 + $off}]
    set yg [expr {$yg1 + 0.115}]
    set gl [expr {max($l - 0.04, 0.46) / 2}]
    set xf0 [expr {$cx + (0.5 - $nf / 2.0) * $col}]
    set xfn [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $col}]
    rect m1 [expr {$xf0 - $gl}] $yg1 [expr {$xfn + $gl}] [expr {$yg1 + 0.23}]
    set yg [expr {$yg + 0.05}]
    rect m1 [expr {$cx - 0.16}] $yg1 [expr {$cx + 0.16}] [expr {$yg + 0.16}]
    rect via1 [expr {$cx - 0.13}] [expr {$yg - 0.13}] [expr {$cx + 0.13}] [expr {$yg + 0.13}]
    rect m2 [expr {$cx - 0.2}] [expr {$yg - 0.2}] [expr {$cx + 0.2}] [expr {$yg + 0.2}]
    stack23 $cx $yg
    stub $g $cx $yg

    set xs [expr {$x1 + 0.5}]
    set xd [expr {$x2 - 0.5}]
    stack23 $xs $ys
    stub $s $xs $ys
    stack23 $xd $yd
    stub $d $xd $yd
}

# sink stacks: strips one above the other, the two strips of a stack joined at their right
# ends on m2, every gate but one on a vdd riser right of the strips
proc draw_chain {x1 cy} {
    set n [llength $::strips]
    set col [expr {$::chain_l + 0.29}]
    set cx [expr {$x1 + 0.8 + 2 * $col + 0.3}]
    set xl [expr {$cx - 2 * $col}]
    set xr [expr {$cx + 2 * $col}]
    set xg [expr {$xr + 1.0}]
    set xv [expr {$xl - 0.8}]
    set cell [unit_cell strip $::chain_w $::chain_l 4]
    set ytop [expr {$cy + ($n - 1) * 0.9}]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::strips $i] left right first rest
        set y [expr {$ytop - $i * 1.8}]
        place_cell $cell $cx $y
        set ysd [expr {$y - 0.155}]
        set ygate [expr {$y + 0.33}]
        foreach xc [list $xl $xr] {
            rect m1 [expr {$xc - 0.13}] [expr {$ysd - 0.16}] [expr {$xc + 0.13}] [expr {$ysd + 0.16}]
            rect via1 [expr {$xc - 0.13}] [expr {$ysd - 0.13}] [expr {$xc + 0.13}] [expr {$ysd + 0.13}]
            rect m2 [expr {$xc - 0.2}] [expr {$ysd - 0.2}] [expr {$xc + 0.2}] [expr {$ysd + 0.2}]
        }
        # gates of the rest joined to the riser, the first one apart when its net differs
        set xf1 [expr {$xl + $col}]
        if {$first eq $rest} { set xf1 [expr {$xl + 0.165}] }
        rect m1 [expr {$xf1 + 0.1}] [expr {$ygate - 0.115}] [expr {$xg + 0.16}] [expr {$ygate + 0.115}]
        stack12 $xg $ygate
        if {$first ne $rest} {
            set xf [expr {$xl + $col / 2}]
            rect m1 [expr {$xf - 0.16}] [expr {$ygate - 0.16}] [expr {$xf + 0.16}] [expr {$ygate + 0.16}]
            rect via1 [expr {$xf - 0.13}] [expr {$ygate - 0.13}] [expr {$xf + 0.13}] [expr {$ygate + 0.13}]
            rect m2 [expr {$xf - 0.2}] [expr {$ygate - 0.2}] [expr {$xf + 0.2}] [expr {$ygate + 0.2}]
            stack23 $xf $ygate
            stub $first $xf $ygate
        }
        # left end: sg straight up, vss from a short jog to the left
        if {$left eq "vss"} {
            rect m2 [expr {$xv - 0.2}] [expr {$ysd - 0.2}] $xl [expr {$ysd + 0.2}]
            stack23 $xv $ysd
            stub $left $xv $ysd
        } else {
            stack23 $xl $ysd
            stub $left $xl $ysd
        }
        if {$i % 2 == 1} {
            rect m2 [expr {$xr - 0.2}] [expr {$ysd - 0.2}] [expr {$xr + 0.2}] [expr {$ysd + 1.8}]
        }
    }
    rect m2 [expr {$xg - 0.2}] [expr {$ytop + 0.33 - ($n - 1) * 1.8 - 0.2}] [expr {$xg + 0.2}] [expr {$ytop + 0.53}]
    stack23 $xg [expr {$ytop + 0.33}]
    stub vdd $xg [expr {$ytop + 0.33}]
}

# mim: bottom plate on m3 straight up, top plate out on m4 to a via left of the plate
proc draw_mim {x1 cy} {
    set half [expr {$::mim_size / 2}]
    set cx [expr {$x1 + 3.8 + $half}]
    place_cell [unit_cell mim $::mim_size $::mim_size 1] $cx $cy
    set xb [expr {$cx}]
    stub vss $xb [expr {$cy + $half + 0.2}]
    set xt [expr {$cx - $half - 2.7}]
    rect m4 [expr {$xt - 0.2}] [expr {$cy - 0.2}] [expr {$cx - $half + 1.0}] [expr {$cy + 0.2}]
    rect via3 [expr {$xt - 0.16}] [expr {$cy - 0.16}] [expr {$xt + 0.16}] [expr {$cy + 0.16}]
    rect m3 [expr {$xt - 0.2}] [expr {$cy - 0.2}] [expr {$xt + 0.2}] [expr {$cy + 0.2}]
    stub sg $xt $cy
}

# pnp array, 5 x 5: q1 at the centre, q2 around it, q3 on the outer ring at the sides of
# each edge, shorted dummies at the corners and edge centres
proc pnp_net {i j} {
    if {$i == 2 && $j == 2} { return ea }
    if {$i >= 1 && $i <= 3 && $j >= 1 && $j <= 3} { return eb }
    if {($i == 1 || $i == 3) && ($j == 0 || $j == 4)} { return e3 }
    if {($j == 1 || $j == 3) && ($i == 0 || $i == 4)} { return e3 }
    return vss
}

proc draw_array {x0 y0} {
    place_cell [unit_cell array 0 0 1] $x0 $y0
    set step 6.44
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set ex [expr {$x0 + $i * $step}]
            set ey [expr {$y0 + $j * $step}]
            if {[pnp_net $i $j] eq "vss"} {
                # dummy: emitter, base and collector joined on li
                rect li [expr {$ex + 0.4}] [expr {$ey + 3.1}] [expr {$ex + 1.8}] [expr {$ey + 3.6}]
            } else {
                rect li [expr {$ex + 0.4}] [expr {$ey + 3.1}] [expr {$ex + 1.2}] [expr {$ey + 3.6}]
                rect via1 [expr {$ex + 2.95}] [expr {$ey + 2.95}] [expr {$ex + 3.75}] [expr {$ey + 3.75}]
                rect m2 [expr {$ex + 2.95}] [expr {$ey + 2.95}] [expr {$ex + 3.75}] [expr {$ey + 3.75}]
            }
        }
    }
    set ytop [expr {$y0 + 4 * $step + 3.35}]
    proc xc {i} "return \[expr {$x0 + \$i * $step + 3.35}\]"
    proc yc {j} "return \[expr {$y0 + \$j * $step + 3.35}\]"

    # q1 straight up its column
    rect m3 [expr {[xc 2] - 0.2}] [expr {[yc 2] - 0.2}] [expr {[xc 2] + 0.2}] $ytop
    stack23 [xc 2] [yc 2]
    stub ea [xc 2] $ytop

    # q2: rows 1 and 3 joined on m2, risers over columns 1 and 3
    foreach j {1 3} {
        rect m2 [expr {[xc 1] - 0.4}] [expr {[yc $j] - 0.4}] [expr {[xc 3] + 0.4}] [expr {[yc $j] + 0.4}]
    }
    foreach i {1 3} {
        rect m3 [expr {[xc $i] - 0.2}] [expr {[yc 1] - 0.2}] [expr {[xc $i] + 0.2}] $ytop
        foreach j {1 2 3} { stack23 [xc $i] [yc $j] }
        stub eb [xc $i] $ytop
    }

    # q3: rows 0 and 4 joined on m2 from column 0 to 4, risers over columns 0 and 4
    foreach j {0 4} {
        rect m2 [expr {[xc 0] - 0.4}] [expr {[yc $j] - 0.4}] [expr {[xc 4] + 0.4}] [expr {[yc $j] + 0.4}]
    }
    foreach i {0 4} {
        rect m3 [expr {[xc $i] - 0.2}] [expr {[yc 0] - 0.2}] [expr {[xc $i] + 0.2}] $ytop
        foreach j {0 1 3 4} { stack23 [xc $i] [yc $j] }
        stub e3 [xc $i] $ytop
    }

    # collectors and bases to vss along the left edge
    set h [expr {4 * $step + 6.7}]
    rect m1 [expr {$x0 + 0.24}] [expr {$y0 + 1.0}] [expr {$x0 + 0.53}] [expr {$y0 + $h - 1.0}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y0 + 1.1}] [expr {$x0 + 0.47}] [expr {$y0 + $h - 1.1}]
    stack12 [expr {$x0 + 0.385}] [expr {$y0 + $h - 1.6}]
    stack23 [expr {$x0 + 0.385}] [expr {$y0 + $h - 1.6}]
    stub vss [expr {$x0 + 0.385}] [expr {$y0 + $h - 1.6}]
}

# guard ring around a box, tied on its left side
proc draw_ring {kind body x1 y1 x2 y2} {
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    if {$kind eq "p"} {
        set extra {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33
            diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38}
    } elseif {$kind eq "r"} {
        set extra {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set extra {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub
            diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38}
    }
    set params [dict merge $sky130::ruleset $extra]
    box values [iu $cx] [iu $cy] [iu $cx] [iu $cy]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 + 0.5}] [expr {$x1 + 0.145}] [expr {$y2 - 0.5}]
    # contacts in pieces: one long strip comes out of the GDS writer as two rows too close together
    for {set ya [expr {$y1 + 0.6}]} {$ya < $y2 - 0.6} {set ya [expr {$ya + 40.0}]} {
        set yz [expr {min($ya + 39.5, $y2 - 0.6)}]
        rect mcon [expr {$x1 - 0.085}] $ya [expr {$x1 + 0.085}] $yz
    }
    set yb [expr {$y2 - 0.8}]
    stack12 $x1 $yb
    stack23 $x1 $yb
    stub $body $x1 $yb
}

# tap stripe across a ring, for tall units that the ring alone leaves out of latch-up reach
proc draw_stripe {kind x y1 y2} {
    if {$kind eq "p"} { set tap mvnsd; set contact mvnsc } else { set tap mvpsd; set contact mvpsc }
    rect $tap [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

# expand a group's unit list into sized units with nets
proc group_units {group} {
    lassign $group kind body ring names
    set units {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        if {$name eq "dummy"} {
            set next [lindex $names [expr {$i + 1}]]
            if {$next eq "" || $next eq "dummy"} { set next [lindex $names [expr {$i - 1}]] }
            lassign $::dev($next) dkind w l nf count
            lappend units [list [list $dkind [expr {double($w) / $count}] $l [expr {$nf / $count}]] \
                [list $body $body $body $body]]
        } elseif {$name eq "pnp"} {
            lappend units [list [list array 0 0 1] {}]
        } elseif {$name eq "chain"} {
            lappend units [list [list chain 0 0 1] {}]
        } elseif {$name eq "csg"} {
            lappend units [list [list mim 0 0 1] {}]
        } else {
            lassign $::dev($name) dkind w l nf count d g s b
            if {$nf % $count != 0} { error "$name: nf $nf does not split into $count instances" }
            incr ::used($name)
            lappend units [list [list $dkind [expr {double($w) / $count}] $l [expr {$nf / $count}]] \
                [list $d $g $s $b]]
        }
    }
    return $units
}

# resistor row: standing segments, every terminal brought to the top edge; r_1 is one chain
# joined at alternate ends, and its link across the centre column runs below that column's foot
proc res_terminal {net x y xstub} {
    stack12 $x $y
    if {$xstub != $x} {
        rect m2 [expr {min($x, $xstub) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $xstub) + 0.2}] [expr {$y + 0.2}]
    }
    stack23 $xstub $y
    lappend ::res_stubs [list $net $xstub $y]
}

proc draw_res_row {x0 yc} {
    set half [expr {$::r1_l / 2 + 1.0}]
    set yt [expr {$yc + $half}]
    set yb [expr {$yc - $half}]
    set cell [unit_cell r $::r1_w $::r1_l 1]
    set xs {}
    set x [expr {$x0 + 2.0 + $::r1_w / 2}]
    for {set k 0} {$k < 10} {incr k} {
        if {$k == 5} {
            set xm [expr {$x + 1.0}]
            set x [expr {$x + 5.0}]
        }
        lappend xs $x
        place_cell $cell $x $yc
        set x [expr {$x + $::r1_w + 2.0}]
    }
    for {set k 0} {$k < 9} {incr k} {
        set xa [lindex $xs $k]
        set xb [lindex $xs [expr {$k + 1}]]
        if {$k == 4} {
            set yj [expr {$yb - 1.6}]
            rect m1 [expr {$xa - 0.3}] [expr {$yj - 0.3}] [expr {$xa + 0.3}] $yb
            rect m1 [expr {$xb - 0.3}] [expr {$yj - 0.3}] [expr {$xb + 0.3}] $yb
            rect m1 $xa [expr {$yj - 0.3}] $xb [expr {$yj + 0.3}]
        } else {
            set ye [expr {$k % 2 == 0 ? $yb : $yt}]
            rect m1 $xa [expr {$ye - 0.3}] $xb [expr {$ye + 0.3}]
        }
    }
    res_terminal y [lindex $xs 0] $yt [lindex $xs 0]
    res_terminal vss [lindex $xs 9] $yt [lindex $xs 9]

    # centre column: r_ptat from rb down to eb, its copy from y down to e3
    set cell [unit_cell r $::r1_w $::rptat_l 1]
    set hp [expr {$::rptat_l / 2 + 1.0}]
    set yp [expr {$yc + 2.5 + $hp}]
    set y3 [expr {$yc - 2.5 - $hp}]
    place_cell $cell $xm $yp
    place_cell $cell $xm $y3
    res_terminal rb $xm [expr {$yp + $hp}] $xm
    res_terminal eb $xm [expr {$yp - $hp}] [expr {$xm + 0.8}]
    res_terminal y $xm [expr {$y3 + $hp}] [expr {$xm - 0.8}]
    res_terminal e3 $xm [expr {$y3 - $hp}] [expr {$xm - 1.6}]

    # cascode bias drops right of the row, two segments each joined at their feet
    set x [expr {[lindex $xs 9] + $::r1_w / 2 + 2.5}]
    foreach drop $::drops {
        lassign $drop name w l top bottom
        set cell [unit_cell r $w $l 1]
        set h [expr {$l / 2 + 1.0}]
        set xa [expr {$x + $w / 2}]
        set xb [expr {$xa + $w + 2.0}]
        place_cell $cell $xa $yc
        place_cell $cell $xb $yc
        rect m1 $xa [expr {$yc - $h - 0.3}] $xb [expr {$yc - $h + 0.3}]
        res_terminal $top $xa [expr {$yc + $h}] $xa
        res_terminal $bottom $xb [expr {$yc + $h}] $xb
        set x [expr {$xb + $w / 2 + 2.5}]
    }
    return [list $x [expr {$yc + $half}]]
}

# build
# keep snap internal: with the default snap the generators' contacts come out misshapen
tech unlock *
snap internal
set made_cells {}
foreach {name kind w l nf count d g s b} $devices {
    set dev($name) [list $kind $w $l $nf $count $d $g $s $b]
    set used($name) 0
}

load twila_ptat
set tracks {}
set y_row 0.0
set x_start 0.0

foreach row $floorplan {
    set row_stubs {}
    set x $x_start
    set top $y_row

    foreach group $row {
        lassign $group kind body ring names
        set units [group_units $group]
        set above 0
        set below 0
        foreach u $units {
            lassign [unit_size [lindex $u 0]] slot up down
            set above [expr {max($above, $up)}]
            set below [expr {max($below, $down)}]
        }
        set m $ring_margin
        set cy [expr {$y_row + $m + 0.5 + $below}]
        set ring_kind $kind
        if {$kind eq "chain"} { set ring_kind n }

        if {$ring eq "one"} { set x [expr {$x + $m + 0.5}] }
        set gx1 $x
        set bounds {}
        foreach u $units {
            lassign $u unit nets
            set slot [lindex [unit_size $unit] 0]
            switch [lindex $unit 0] {
                p - n { draw_mos $unit $x $cy $nets }
                array { draw_array $x $cy; set array_at [list [expr {$x + 2.5 * 6.44}] [expr {$cy + 2.5 * 6.44}]] }
                chain { draw_chain $x $cy }
                mim { draw_mim $x $cy }
            }
            set x [expr {$x + $slot}]
            lappend bounds $x
        }
        set finger [expr {2 * ($above - 1.1)}]
        if {$ring eq "one" && $kind ne "chain" && $finger > 24} {
            foreach xb [lrange $bounds 0 end-1] {
                draw_stripe $kind $xb [expr {$cy - $below - 0.5}] [expr {$cy + $above + 0.5}]
            }
        }
        if {$ring eq "one"} {
            draw_ring $ring_kind $body [expr {$gx1 - 0.5}] [expr {$cy - $below - 0.5}] \
                [expr {$x + 0.5}] [expr {$cy + $above + 0.5}]
            set x [expr {$x + 0.5 + $m + $group_gap}]
        } else {
            set x [expr {$x + $group_gap}]
        }
        set top [expr {max($top, $cy + $above + 0.5 + $m)}]
    }

    # channel: one m4 track for every net of the row
    set nets {}
    foreach st $row_stubs {
        set net [lindex $st 0]
        if {[lsearch $nets $net] < 0} { lappend nets $net }
    }
    set nets [lsort $nets]
    set ytrack [expr {$top + 1.5}]
    foreach net $nets {
        set track($net,$ytrack) [list]
        set ty($net) $ytrack
        set ytrack [expr {$ytrack + $pitch_track}]
    }
    foreach st $row_stubs {
        lassign $st net sx sy
        set yt $ty($net)
        rect m3 [expr {$sx - $stub_w / 2}] [expr {$sy - 0.2}] [expr {$sx + $stub_w / 2}] [expr {$yt + 0.2}]
        rect via3 [expr {$sx - 0.16}] [expr {$yt - 0.16}] [expr {$sx + 0.16}] [expr {$yt + 0.16}]
        lappend track($net,$yt) $sx
    }
    foreach net $nets {
        lappend tracks [list $net $ty($net) [::tcl::mathfunc::min {*}$track($net,$ty($net))] \
            [::tcl::mathfunc::max {*}$track($net,$ty($net))]]
    }
    set y_row [expr {$ytrack + 1.5}]
}

# nets of the resistor row, which all leave it
set res_nets [lsort -unique [concat y vss rb eb e3 [lmap drop $drops {lindex $drop 3}] \
    [lmap drop $drops {lindex $drop 4}]]]

# spines: one m3 riser between the resistor row and the rows for every net on more than one
# row, and every port
set spine_nets {}
foreach t $tracks {
    set net [lindex $t 0]
    incr rows_of($net)
}
foreach net $res_nets { incr rows_of($net) }
foreach net [lsort [array names rows_of]] {
    if {$rows_of($net) > 1 || [lsearch $ports $net] >= 0} { lappend spine_nets $net }
}
foreach port $ports {
    if {[lsearch $spine_nets $port] < 0} { error "port $port has no wire" }
}
set xs [expr {$x_start - 1.5}]
foreach net $spine_nets {
    set spine($net) $xs
    set xs [expr {$xs - $pitch_track}]
}

# resistor row left of the spines, its channel above it on heights that no row track takes
set res_stubs {}
set res_width [expr {2.0 + $r1_w + 9 * ($r1_w + 2.0) + 5.0 + 2.5}]
foreach drop $drops { set res_width [expr {$res_width + 2 * [lindex $drop 1] + 4.5}] }
set rx0 [expr {$xs - 1.5 - $ring_margin - 0.5 - $res_width}]
set ryc [expr {$ring_margin + 0.5 + 3.0 + $r1_l / 2 + 2.8}]
lassign [draw_res_row $rx0 $ryc] rx1 rtop
set resistors_at [list [expr {($rx0 + $rx1) / 2}] $ryc]
set ring_box [list [expr {$rx0 - 0.5}] [expr {$ryc - $r1_l / 2 - 2.8 - 3.5}] [expr {$rx1 + 0.5}] [expr {$rtop + 2.8 + 0.5}]]
set row_stubs {}
draw_ring r vss {*}$ring_box
lappend res_stubs {*}$row_stubs
set ytrack [expr {[lindex $ring_box 3] + $ring_margin + 1.5}]
foreach net $res_nets {
    while {1} {
        set clear 1
        foreach t $tracks {
            if {abs([lindex $t 1] - $ytrack) < 0.9} { set clear 0 }
        }
        if {$clear} { break }
        set ytrack [expr {$ytrack + $pitch_track}]
    }
    set rty($net) $ytrack
    set ytrack [expr {$ytrack + $pitch_track}]
}
foreach st $res_stubs {
    lassign $st net sx sy
    set yt $rty($net)
    rect m3 [expr {$sx - $stub_w / 2}] [expr {$sy - 0.2}] [expr {$sx + $stub_w / 2}] [expr {$yt + 0.2}]
    rect via3 [expr {$sx - 0.16}] [expr {$yt - 0.16}] [expr {$sx + 0.16}] [expr {$yt + 0.16}]
    lappend rtrack($net) $sx
}
foreach net $res_nets {
    set xl [::tcl::mathfunc::min {*}$rtrack($net)]
    set yt $rty($net)
    rect m4 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$spine($net) + 0.2}] [expr {$yt + 0.2}]
    rect via3 [expr {$spine($net) - 0.16}] [expr {$yt - 0.16}] [expr {$spine($net) + 0.16}] [expr {$yt + 0.16}]
    lappend spine_y($net) $yt
}

foreach name [array names used] {
    lassign $dev($name) kind w l nf count
    if {$used($name) != $count} { error "$name placed $used($name) times, table says $count" }
}

foreach t $tracks {
    lassign $t net yt xl xr
    if {[info exists spine($net)]} {
        set xl $spine($net)
        rect via3 [expr {$xl - 0.16}] [expr {$yt - 0.16}] [expr {$xl + 0.16}] [expr {$yt + 0.16}]
        lappend spine_y($net) $yt
    }
    rect m4 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xr + 0.2}] [expr {$yt + 0.2}]
    if {[lsearch $ports $net] < 0} {
        box values [iu $xr] [iu $yt] [iu $xr] [iu $yt]
        label $net c metal4
    }
}

# ports run down to the block's bottom edge, where the macro picks them up
file mkdir build/layout
set pins [open build/layout/twila_ptat.pins w]
set port_y -1.0
foreach net $spine_nets {
    set x $spine($net)
    set ylo [::tcl::mathfunc::min {*}$spine_y($net)]
    set yhi [::tcl::mathfunc::max {*}$spine_y($net)]
    if {$yhi - $ylo < 2.0} { set yhi [expr {$ylo + 2.0}] }
    if {[lsearch $ports $net] >= 0} {
        set ylo $port_y
    }
    rect m3 [expr {$x - 0.2}] [expr {$ylo - 0.2}] [expr {$x + 0.2}] [expr {$yhi + 0.2}]
    if {[lsearch $ports $net] >= 0} {
        box values [iu [expr {$x - 0.2}]] [iu [expr {$ylo - 0.2}]] [iu [expr {$x + 0.2}]] [iu [expr {$ylo + 1.0}]]
        label $net c metal3
        port make
        puts $pins [format "%s metal3 %.3f %.3f %.3f %.3f" $net [expr {$x - 0.2}] [expr {$ylo - 0.2}] \
            [expr {$x + 0.2}] [expr {$ylo + 1.0}]]
    }
}
close $pins

# centres of the groups that pair with other blocks at the top level
set marks [open build/layout/twila_ptat.marks w]
puts $marks [format "pnp_array %.3f %.3f" {*}$array_at]
puts $marks [format "resistors %.3f %.3f" {*}$resistors_at]
close $marks

# density: gate and resistor area of the schematic's devices, pnps at their drawn cell
select top cell
set bbox [box values]
set area [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1]) * $grid * $grid}]
set device 0.0
foreach name [array names dev] {
    lassign $dev($name) kind w l
    set device [expr {$device + $w * $l}]
}
set device [expr {$device + 2 * $chain_w * $chain_l * 4 * [llength $strips] / 2}]
set device [expr {$device + 10 * $r1_w * $r1_l + 2 * $r1_w * $rptat_l}]
foreach drop $drops {
    lassign $drop name w l
    set device [expr {$device + 2 * $w * $l}]
}
set device [expr {$device + 17 * 6.7 * 6.7}]
puts [format "area_um2 = %.0f" $area]
puts [format "device_um2 = %.0f" $device]
puts [format "mim_um2 = %.1f" [expr {$mim_size * $mim_size}]]
puts [format "density_pct = %.1f" [expr {100 * $device / $area}]]

# output
gds write build/layout/twila_ptat.gds
quit -noprompt
