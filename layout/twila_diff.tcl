# run from the project root by make layout, which writes build/layout/twila_diff.gds

# device table: name, kind, total w, l, nf, instances, d g s b; a resistor's instances are
# segments in series, and its nets are its two ends and its body
set devices {
    mbs   p  20 0.5   1  1  ibg   pd    ibias ibg
    mbu   p   1 0.5   1  1  ibg   pdb   vdd   vdd
    mps1  n   1 0.5   1  1  s1    pd    vss   vss
    mps2  n   1 0.5   1  1  s2    pd    vss   vss
    mb0   p  40   4   4  4  ibg   ibg   vdd   vdd
    mb1   p  10   4   1  1  nbn   ibg   vdd   vdd
    mb2   n  20   2   1  1  nbn   nbn   vss   vss
    mb3   n  20   2   1  1  vbpc  nbn   vss   vss
    mb4   p   2   4   1  1  vbpc  vbpc  vdd   vdd
    mb5   p  40   8   2  1  nsc2  nsc2  nsc1  vdd
    mb6   n  20   2   1  1  vsc   nbn   vss   vss
    mr0   p  10   4   1  1  nref  ibg   vdd   vdd
    mr1   p  40   4   1  1  dref  vbpc  nref  vdd
    mf0   p  80  16   4  2  nf1   ibg   vdd   vdd
    mf1   p  80   4   2  1  s1    vbpc  nf1   vdd
    mf2   p 160   8   8  4  vss   pin   s1    s1
    mf3   p  80  16   4  2  nf2   ibg   vdd   vdd
    mf4   p  80   4   2  1  s2    vbpc  nf2   vdd
    mf5   p 160   8   8  4  vss   dref  s2    s2
    m1    n  28  16   7  7  d1    s1    vss   vss
    m3    n  28  16   7  7  d3    s2    vss   vss
    m2    n 304   3   8  4  n1    gc    d1    vss
    m4    n 304   3   8  4  nr    gc    d3    vss
    mc0   n  19   3   1  1  gc    gc    x     vss
    mc1   n  20   8   1  1  nsd   nsd   vss   vss
    mc2   n  20   8   1  1  x     nsd   vss   vss
    msu   n  16   4   1  1  vdd   s2    gc    vss
    mg0   p  80  10   1  1  xbg1  vbgp  vdd   vdd
    mg1   p  80  10   1  1  xbg2  vbgp  vdd   vdd
    mg2   p  80  10   1  1  xbg3  vbgp  vdd   vdd
    mg3   p  80  10   1  1  xbg4  vbgp  vdd   vdd
    mg4   p  40   4   1  1  x     vptpc xbg1  vdd
    mg5   p  40   4   1  1  x     vptpc xbg2  vdd
    mg6   p  40   4   1  1  x     vptpc xbg3  vdd
    mg7   p  40   4   1  1  x     vptpc xbg4  vdd
    msr1  p  80   8   4  1  nusr1 nr    nssr1 vdd
    msr2  p  80   8   4  1  nusr2 nr    nssr2 vdd
    msr3  p  80   8   4  1  nusr3 nr    nssr3 vdd
    msr4  p  80   8   4  1  nusr4 nr    nssr4 vdd
    msp1  p  80   8   4  1  nusp1 nr    nssp1 vdd
    msp2  p  80   8   4  1  nusp2 nr    nssp2 vdd
    msp3  p  80   8   4  1  nusp3 nr    nssp3 vdd
    msp4  p  80   8   4  1  nusp4 nr    nssp4 vdd
    msa1  p  20   8   1  1  nusa1 nr    nssa1 vdd
    msb1  p  20   8   1  1  nusb1 nr    nssb1 vdd
    mcsr1 p 160   4   4  1  nr    vsc   nusr1 vdd
    mcsr2 p 160   4   4  1  nr    vsc   nusr2 vdd
    mcsr3 p 160   4   4  1  nr    vsc   nusr3 vdd
    mcsr4 p 160   4   4  1  nr    vsc   nusr4 vdd
    mcsp1 p 160   4   4  1  n1    vsc   nusp1 vdd
    mcsp2 p 160   4   4  1  n1    vsc   nusp2 vdd
    mcsp3 p 160   4   4  1  n1    vsc   nusp3 vdd
    mcsp4 p 160   4   4  1  n1    vsc   nusp4 vdd
    mcsa1 p  40   4   1  1  gc    vsc   nusa1 vdd
    mcsb1 p  40   4   1  1  nsd   vsc   nusb1 vdd
    mo0   p  32   8  16  2  n1    n1    vdd   vdd
    mo1   p 112   8  56  7  no    n1    vdd   vdd
    mo2   p 224   4   4  1  out   vbpc  no    vdd
    mt0   p   2   8   1  1  nu0   n1    vdd   vdd
    mt1   p   4   8   2  1  nu1   n1    vdd   vdd
    mt2   p   8   8   4  1  nu2   n1    vdd   vdd
    mt3   p  16   8   8  1  nu3   n1    vdd   vdd
    mc4   p   8   4   1  1  nt0   vbpc  nu0   vdd
    mc5   p  16   4   1  1  nt1   vbpc  nu1   vdd
    mc6   p  32   4   1  1  nt2   vbpc  nu2   vdd
    mc7   p  64   4   2  1  nt3   vbpc  nu3   vdd
    so0   p   2 0.5   1  1  out   g0b   nt0   vdd
    sd0   p   2 0.5   1  1  vss   g0    nt0   vdd
    so1   p   2 0.5   1  1  out   g1b   nt1   vdd
    sd1   p   2 0.5   1  1  vss   g1    nt1   vdd
    so2   p   2 0.5   1  1  out   g2b   nt2   vdd
    sd2   p   2 0.5   1  1  vss   g2    nt2   vdd
    so3   p   2 0.5   1  1  out   g3b   nt3   vdd
    sd3   p   2 0.5   1  1  vss   g3    nt3   vdd
    rd    r   1 127   1  1  x     -     vss   vss
    rsr1  r   4 118.4 1  4  vdd   -     nssr1 vss
    rsr2  r   4 118.4 1  4  vdd   -     nssr2 vss
    rsr3  r   4 118.4 1  4  vdd   -     nssr3 vss
    rsr4  r   4 118.4 1  4  vdd   -     nssr4 vss
    rsp1  r   4 118.4 1  4  vdd   -     nssp1 vss
    rsp2  r   4 118.4 1  4  vdd   -     nssp2 vss
    rsp3  r   4 118.4 1  4  vdd   -     nssp3 vss
    rsp4  r   4 118.4 1  4  vdd   -     nssp4 vss
    rsa1  r   2 236.8 1  8  vdd   -     nssa1 vss
    rsb1  r   2 236.8 1  8  vdd   -     nssb1 vss
    rb5   r   2 118.4 1  4  vdd   -     nsc1  vss
    rb6   r   1 374.4 1 12  nsc2  -     vsc   vss
}

set ports {vdd vss pin ibias out vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b pd pdb ibg}

# floorplan, bottom row first; a group is {kind body ring units}, with ring "one" around
# all units or "each" around every unit, and "dummy" for a shorted unit of the next unit's size
set floorplan {
    {
        {array vss none {pnp}}
        {r vss one {rd}}
        {n vss one {dummy m1 m3 m3 m1 m1 m3 m3 m1 m1 m3 m3 m1 m1 m3 dummy}}
        {n vss one {dummy m2 m4 m4 m2 m2 m4 m4 m2 dummy}}
    }
    {
        {p vdd one {dummy msr1 msp1 msp2 msr2 msa1 msb1 msr3 msp3 msp4 msr4 dummy}}
        {p vdd one {dummy mb0 mb0 mr0 mb1 mb0 mb0 dummy}}
        {p vdd one {mb4 mb5 mbu}}
        {p ibg one {mbs}}
        {p vdd one {mg0 mg1 mg2 mg3}}
        {p vdd one {mg4 mg5 mg6 mg7}}
    }
    {
        {p vdd each {dummy mf2 mf5 mf5 mf2 mf2 mf5 mf5 mf2 dummy}}
        {p vdd one {dummy mcsr1 mcsp1 mcsp2 mcsr2 mcsa1 mcsb1 mcsr3 mcsp3 mcsp4 mcsr4 dummy}}
        {p vdd one {mr1 mf1 mf4 mo2}}
    }
    {
        {r vss one {rsr1 rsp1 rsp2 rsr2 rsa1 rsb1 rsr3 rsp3 rsp4 rsr4}}
        {r vss one {rb5 rb6}}
        {p vdd one {dummy mf0 mf3 mf3 mf0 dummy}}
        {n vss one {dummy mc1 mc2 dummy mc0 msu mps1 mps2}}
        {n vss one {dummy mb2 mb3 mb6 dummy}}
    }
    {
        {p vdd one {mo0 mo1 mo1 mo1 mo0}}
        {p vdd one {mc4 mc5 mc6 mc7}}
        {p vdd one {so0 sd0 so1 sd1 so2 sd2 so3 sd3}}
    }
    {
        {p vdd one {mo1 mo1 mo1 mo1 mt0 mt1 mt2 mt3}}
    }
}

set grid 0.005
set lying_length 60
set pitch_track 1.0
set stub_w 0.4
set ring_margin 1.0
set group_gap 4.0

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
proc unit_cell {kind w l nf} {
    set name [format "diff_%s_w%s_l%s_nf%d" $kind $w $l $nf]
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
        r {
            set params [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
                [list w $w l $l guard 0]]
            sky130::sky130_fd_pr__res_high_po_1p41_draw $params
        }
        array {
            sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw \
                [dict merge [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults] {nx 10 ny 10}]
        }
    }
    load twila_diff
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
        r {
            if {$nf > 1} { return [list [expr {$nf * ($w + 2.0)}] [expr {$l / 2 + 2.8}] [expr {$l / 2 + 2.8}]] }
            if {$l > $::lying_length} { return [list [expr {$l + 6.2}] 2.8 2.8] }
            return [list [expr {$w + 2.0}] [expr {$l / 2 + 2.8}] [expr {$l / 2 + 2.8}]]
        }
        array {
            return [list 64.66 64.66 0]
        }
    }
}

# mos unit: straps for source and drain on m2, gate contacts joined on m1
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
    set ys [expr {$cy + $wf / 4}]
    set yd [expr {$cy - $wf / 4}]
    rect m2 [expr {$x1 + 0.25}] [expr {$ys - $strap / 2}] [expr {$x2 - 0.25}] [expr {$ys + $strap / 2}]
    rect m2 [expr {$x1 + 0.25}] [expr {$yd - $strap / 2}] [expr {$x2 - 0.25}] [expr {$yd + $strap / 2}]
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

# resistor unit: the upper end is wired straight up, the lower end jogs left on m2;
# a long one lies on its side so that it does not set the row's height, and one of
# several segments is a chain joined at alternate ends, with both terminals on top
proc draw_res {unit x1 cy nets} {
    lassign $unit kind w l nf
    set top [lindex $nets 0]
    set bottom [lindex $nets 2]
    if {$nf > 1} {
        set pitch [expr {$w + 2.0}]
        set yt [expr {$cy + $l / 2 + 1.0}]
        set yb [expr {$cy - $l / 2 - 1.0}]
        for {set i 0} {$i < $nf} {incr i} {
            set cx [expr {$x1 + ($i + 0.5) * $pitch}]
            place_cell [unit_cell r $w $l 1] $cx $cy
            if {$i < $nf - 1} {
                set ye [expr {$i % 2 == 0 ? $yb : $yt}]
                rect m1 $cx [expr {$ye - 0.3}] [expr {$cx + $pitch}] [expr {$ye + 0.3}]
            }
        }
        foreach net [list $top $bottom] xe [list [expr {$x1 + 0.5 * $pitch}] [expr {$x1 + ($nf - 0.5) * $pitch}]] {
            stack12 $xe $yt
            stack23 $xe $yt
            stub $net $xe $yt
        }
        return
    }
    if {$l > $::lying_length} {
        set cx [expr {$x1 + ($l + 6.2) / 2}]
        place_cell [unit_cell r $w $l 1] $cx $cy 90
        foreach net [list $top $bottom] side {1 -1} {
            set xe [expr {$cx + $side * ($l / 2 + 1.0)}]
            stack12 $xe $cy
            stack23 $xe $cy
            stub $net $xe $cy
        }
        return
    }
    set cx [expr {$x1 + $w / 2 + 1.4}]
    place_cell [unit_cell r $w $l 1] $cx $cy
    set yt [expr {$cy + $l / 2 + 1.0}]
    set yb [expr {$cy - $l / 2 - 1.0}]
    stack12 $cx $yt
    stack23 $cx $yt
    stub $top $cx $yt
    stack12 $cx $yb
    set xj [expr {$cx - 1.1}]
    rect m2 [expr {$xj - 0.2}] [expr {$yb - 0.2}] $cx [expr {$yb + 0.2}]
    stack23 $xj $yb
    stub $bottom $xj $yb
}

# pnp array: q1's four units at the centre on pin, the rest on dref
proc draw_array {x0 y0} {
    place_cell [unit_cell array 0 0 1] $x0 $y0
    set step 6.44
    for {set i 0} {$i < 10} {incr i} {
        for {set j 0} {$j < 10} {incr j} {
            set ex [expr {$x0 + $i * $step}]
            set ey [expr {$y0 + $j * $step}]
            rect li [expr {$ex + 0.4}] [expr {$ey + 3.1}] [expr {$ex + 1.2}] [expr {$ey + 3.6}]
            rect via1 [expr {$ex + 2.95}] [expr {$ey + 2.95}] [expr {$ex + 3.75}] [expr {$ey + 3.75}]
        }
    }

    # emitter rows on m2, split around q1 in rows 4 and 5
    set xa [expr {$x0 + 2.8}]
    set xz [expr {$x0 + 9 * $step + 3.9}]
    for {set j 0} {$j < 10} {incr j} {
        set ey [expr {$y0 + $j * $step + 3.35}]
        if {$j == 4 || $j == 5} {
            rect m2 $xa [expr {$ey - 0.4}] [expr {$x0 + 3 * $step + 3.9}] [expr {$ey + 0.4}]
            rect m2 [expr {$x0 + 4 * $step + 2.8}] [expr {$ey - 0.4}] [expr {$x0 + 5 * $step + 3.9}] [expr {$ey + 0.4}]
            rect m2 [expr {$x0 + 6 * $step + 2.8}] [expr {$ey - 0.4}] $xz [expr {$ey + 0.4}]
        } else {
            rect m2 $xa [expr {$ey - 0.4}] $xz [expr {$ey + 0.4}]
        }
    }

    # dref risers over columns 1 and 8, pin riser between columns 4 and 5
    set ytop [expr {$y0 + 9 * $step + 3.35}]
    foreach i {1 8} {
        set xr [expr {$x0 + $i * $step + 3.35}]
        rect m3 [expr {$xr - 0.2}] [expr {$y0 + 3.35 - 0.2}] [expr {$xr + 0.2}] $ytop
        for {set j 0} {$j < 10} {incr j} {
            stack23 $xr [expr {$y0 + $j * $step + 3.35}]
        }
        stub dref $xr $ytop
    }
    set xp [expr {$x0 + 4.5 * $step + 3.35}]
    rect m3 [expr {$xp - 0.2}] [expr {$y0 + 4 * $step + 3.35 - 0.2}] [expr {$xp + 0.2}] $ytop
    stack23 $xp [expr {$y0 + 4 * $step + 3.35}]
    stack23 $xp [expr {$y0 + 5 * $step + 3.35}]
    stub pin $xp $ytop

    # collectors and bases to vss along the outer ring
    rect m1 [expr {$x0 + 0.24}] [expr {$y0 + 1.0}] [expr {$x0 + 0.53}] [expr {$y0 + 63.6}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y0 + 1.1}] [expr {$x0 + 0.47}] [expr {$y0 + 63.5}]
    stack12 [expr {$x0 + 0.385}] [expr {$y0 + 63.0}]
    stack23 [expr {$x0 + 0.385}] [expr {$y0 + 63.0}]
    stub vss [expr {$x0 + 0.385}] [expr {$y0 + 63.0}]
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
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.6}] [expr {$x1 + 0.085}] [expr {$y2 - 0.6}]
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
        } elseif {[lindex $::dev($name) 0] eq "r"} {
            lassign $::dev($name) dkind w l nf count d g s b
            if {$count > 1 && $count % 2 != 0} { error "$name: a chain needs an even number of segments" }
            set ::used($name) $count
            lappend units [list [list r $w [expr {double($l) / $count}] $count] [list $d $g $s $b]]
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

# build
# keep snap internal: with the default snap the generators' contacts come out misshapen
tech unlock *
snap internal
set made_cells {}
foreach {name kind w l nf count d g s b} $devices {
    set dev($name) [list $kind $w $l $nf $count $d $g $s $b]
    set used($name) 0
}

load twila_diff
set tracks {}
set y_row 0.0
set x_start 10.0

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

        if {$ring eq "one"} { set x [expr {$x + $m + 0.5}] }
        set gx1 $x
        set bounds {}
        foreach u $units {
            lassign $u unit nets
            set slot [lindex [unit_size $unit] 0]
            if {$ring eq "each"} {
                set x [expr {$x + $m + 0.5}]
            }
            switch [lindex $unit 0] {
                p - n { draw_mos $unit $x $cy $nets }
                r { draw_res $unit $x $cy $nets }
                array { draw_array $x $cy }
            }
            if {$ring eq "each"} {
                lassign [unit_size $unit] slot up down
                draw_ring $kind [lindex $nets 3] [expr {$x - 0.5}] [expr {$cy - $down - 0.5}] \
                    [expr {$x + $slot + 0.5}] [expr {$cy + $up + 0.5}]
                set x [expr {$x + $slot + 0.5 + $m + $group_gap}]
            } else {
                set x [expr {$x + $slot}]
                lappend bounds $x
            }
        }
        set finger [expr {2 * ($above - 1.1)}]
        if {$ring eq "one" && $kind ne "r" && $finger > 24} {
            foreach xb [lrange $bounds 0 end-1] {
                draw_stripe $kind $xb [expr {$cy - $below - 0.5}] [expr {$cy + $above + 0.5}]
            }
        }
        if {$ring eq "one"} {
            draw_ring $kind $body [expr {$gx1 - 0.5}] [expr {$cy - $below - 0.5}] \
                [expr {$x + 0.5}] [expr {$cy + $above + 0.5}]
            set x [expr {$x + 0.5 + $m + $group_gap}]
        } elseif {$ring eq "none"} {
            set x [expr {$x + $group_gap}]
        }
        set top [expr {max($top, $cy + $above + 0.5 + $m)}]
        foreach name $names {
            if {$name ne "dummy"} { set group_at($name) [list [expr {($gx1 + $x) / 2}] [expr {$cy + ($above - $below) / 2}]] }
        }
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

foreach name [array names used] {
    lassign $dev($name) kind w l nf count
    if {$used($name) != $count} { error "$name placed $used($name) times, table says $count" }
}

# spines: one m3 riser left of the rows for every net on more than one row, and every port
set spine_nets {}
foreach t $tracks {
    set net [lindex $t 0]
    incr rows_of($net)
}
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
set pins [open build/layout/twila_diff.pins w]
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
set marks [open build/layout/twila_diff.marks w]
foreach {mark name} {q1q2_array pnp converters m1} {
    lassign $group_at($name) mx my
    puts $marks [format "%s %.3f %.3f" $mark $mx $my]
}
close $marks

# density: gate and resistor area of the table's devices, pnps at their drawn cell
select top cell
set bbox [box values]
set area [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1]) * $grid * $grid}]
set device [expr {100 * 6.7 * 6.7}]
foreach {name kind w l nf count d g s b} $devices {
    set device [expr {$device + $w * $l}]
}
puts [format "area_um2 = %.0f" $area]
puts [format "device_um2 = %.0f" $device]
puts [format "density_pct = %.1f" [expr {100 * $device / $area}]]

# output
file mkdir build/layout
gds write build/layout/twila_diff.gds
quit -noprompt
