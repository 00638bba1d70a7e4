# run from the project root by make layout, which writes build/layout/twila_load.gds

# device table: name, kind, total w, l, drawn fingers, instances, d g s b; the drawn fingers
# may split a schematic finger, since LVS merges parallel fingers
set devices {
    xmf4a n  40 8     4  1  qa   nk   vss  vss
    xmf4b n  40 8     4  1  qb   nk   vss  vss
    xmk4  n  40 8     4  1  nk   nk   vss  vss
    xmq1  n  10 8     1  1  vlc  nk   vss  vss
    xmka  n 200 2    20  2  pa   qa   vss  vss
    xmkb  n 200 2    20  2  pb   qb   vss  vss
    xmpdo n   2 0.5   1  1  out  pd   vss  vss
    xmpdk n 0.42 1    1  1  nk   pd   vss  vss
    xm9a  n   8 8     4  1  mid  ga   vss  vss
    xm9b  n   8 8     4  1  out  gb   mid  mid
    xmf0a p  40 4     4  1  nfa  ibias vdd vdd
    xmf0b p  40 4     4  1  nfb  ibias vdd vdd
    xmk0  p  20 4     2  1  nk0  ibias vdd vdd
    xmq0  p   4 10    1  1  vlc  vlc  vdd  vdd
    xmf1a p 160 4     8  2  fa   vbpc nfa  vdd
    xmf1b p 160 4     8  2  fb   vbpc nfb  vdd
    xmk1  p  80 4     4  1  nk   vbpc nk0  vdd
    xmf2a p  14 1.4   2  2  qa   ta   fa   fa
    xmf3a p  14 1.4   2  2  pa   pa   fa   fa
    xmf2b p  14 1.4   2  2  qb   tb   fb   fb
    xmf3b p  14 1.4   2  2  pb   pb   fb   fb
    xmp0a p 160 10    2  2  npa  vptp vdd  vdd
    xmp0b p 160 10    2  2  npb  vptp vdd  vdd
    xmp1a p  40 4     2  1  sa15 vlc  npa  vdd
    xmp1b p  40 4     2  1  sb15 vlc  npb  vdd
    xmra  n 160 8     4  4  ba   ba   pa   pa
    xmrb  n 160 8     4  4  bb   bb   pb   pb
}

# the slope multiplexers: a binary tree of w 1 l 0.5 switches from the 16 string taps to the gate
foreach half {a b} {
    set inputs {}
    for {set k 0} {$k < 16} {incr k} { lappend inputs s$half$k }
    set mux($half) {}
    for {set level 0} {$level < 4} {incr level} {
        set outputs {}
        for {set pair 0} {$pair < [llength $inputs] / 2} {incr pair} {
            set out [expr {$level == 3 ? "g$half" : "m$half${level}_$pair"}]
            foreach side {l h} gate [list s$level s${level}b] input [lrange $inputs [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
                set name xs$half${level}_$pair$side
                lappend devices $name p 1 0.5 1 1 $out $gate $input s${half}15
                lappend mux($half) $name
            }
            lappend outputs $out
        }
        set inputs $outputs
    }
}

set ports {vdd vss out ibias vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pd pdb}

# dividers, plates and strings: segments and their lengths, which sum to the schematic's
set divider_width 0.35
set upper_segments 10
set upper_length 3231
set lower_segments 24
set lower_length 7538
set plate_segments 8
set plate_length 2342
set base_length 335
set step_length 5
set step_width 2

# floorplan, bottom row first, in two stacks either side of the spines: transistors on the left,
# the halves' passives and multiplexers on the right, where the block meets the ptat block. a
# group is {kind body direction units}: kind p or n is a ring of transistors, iso a deep n-well
# whose p-wells are split by "|", divider and string a half's passives; direction says whether
# its wires run to the channel above the row or the one below
set floorplan(left) {
    {{n vss up {dummy xmf4a xmk4 xmf4b dummy}}}
    {{n vss down {xmka xmka xmkb xmkb xmq1 xmpdo xmpdk}}}
    {{p vdd up {dummy xmf0a xmk0 xmf0b xmq0 dummy}} {p fa up {dummy xmf2a xmf3a xmf3a xmf2a dummy}}}
    {{p vdd down {dummy xmf1a xmf1b xmk1 xmf1b xmf1a dummy}}}
    {{p vdd up {xmp1a xmp1b}} {p fb up {dummy xmf2b xmf3b xmf3b xmf2b dummy}}}
    {{p vdd down {dummy xmp0a xmp0b xmp0b xmp0a dummy}}}
    {{iso vdd up {dummy xmra xmra | xmrb xmrb dummy}}}
    {{iso vdd down {dummy xmrb xmrb | xmra xmra dummy}}}
}
set floorplan(right) [list \
    {{iso vdd up {dummy xm9a | xm9b dummy}}} \
    {{divider a down} {divider b down} {string a up} {string b up}} \
    [list [list p sa15 down $mux(a)] [list p sb15 down $mux(b)]] \
]

set grid 0.005
set pitch_track 1.0
set ring_margin 1.0
set group_gap 4.0
set iso_gap 6.0
set row_gap 3.0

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

proc stack34 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a stub is an m3 wire from (x, y) of the row being drawn to its net's track, in the channel
# above the row or below it
proc stub {net x y} {
    lappend ::row_stubs [list $net $x $y $::direction]
}

# unit cells
proc unit_cell {kind w l nf} {
    set name [format "load_%s_w%s_l%s_nf%d" $kind $w $l $nf]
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
        c {
            set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
            sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
        }
    }
    load $::edit_cell
    return $name
}

proc place_cell {name x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $name 0 child 0 0
}

proc mos_size {unit} {
    lassign $unit kind w l nf
    set wf [expr {double($w) / $nf}]
    set span [expr {$nf * ($l + 0.29) + 0.6}]
    return [list [expr {max($span + 1.6, 3.0)}] [expr {$wf / 2 + 1.1}]]
}

# mos unit: straps for source and drain on m2, gate contacts joined on m1; the vias to m3 sit on
# the side of the unit that its wires leave from
proc draw_mos {unit x1 cy nets} {
    lassign $unit kind w l nf
    lassign $nets d g s
    set wf [expr {double($w) / $nf}]
    set col [expr {$l + 0.29}]
    lassign [mos_size $unit] slot
    set x2 [expr {$x1 + $slot}]
    set cx [expr {($x1 + $x2) / 2}]
    place_cell [unit_cell $kind $w $l $nf] $cx $cy

    set strap [expr {$wf < 1.5 ? 0.26 : 0.4}]
    set ys [expr {$cy + $wf / 4}]
    set yd [expr {$cy - $wf / 4}]
    if {$wf < 1.0} {
        # a finger too narrow for two straps: both contacts on the centre line, strapped outwards
        if {$nf != 1} { error "a finger under 1 um needs nf 1" }
        set ys $cy
        set yd $cy
        rect m2 [expr {$x1 + 0.25}] [expr {$cy - 0.16}] [expr {$cx - $col / 2 + 0.2}] [expr {$cy + 0.16}]
        rect m2 [expr {$cx + $col / 2 - 0.2}] [expr {$cy - 0.16}] [expr {$x2 - 0.25}] [expr {$cy + 0.16}]
    } else {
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
    set yg [expr {$yg1 + 0.165}]
    set gl [expr {max($l - 0.04, 0.46) / 2}]
    set xf0 [expr {$cx + (0.5 - $nf / 2.0) * $col}]
    set xfn [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $col}]
    rect m1 [expr {$xf0 - $gl}] $yg1 [expr {$xfn + $gl}] [expr {$yg1 + 0.23}]
    rect m1 [expr {$cx - 0.16}] $yg1 [expr {$cx + 0.16}] [expr {$yg + 0.16}]
    rect via1 [expr {$cx - 0.13}] [expr {$yg - 0.13}] [expr {$cx + 0.13}] [expr {$yg + 0.13}]
    stack23 $cx $yg
    stub $g $cx $yg

    stack23 [expr {$x1 + 0.5}] $ys
    stub $s [expr {$x1 + 0.5}] $ys
    stack23 [expr {$x2 - 0.5}] $yd
    stub $d [expr {$x2 - 0.5}] $yd
}

# guard ring around a box, tied on its left side
proc draw_ring {kind body x1 y1 x2 y2} {
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    switch $kind {
        p {
            set extra {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33
                diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38}
        }
        n {
            set extra {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub
                diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38}
        }
        w {
            set extra {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0.33}
        }
        deep {
            set extra {plus_diff_type nsd plus_contact_type nsc sub_type space guard_sub_type nwell
                guard_sub_surround 0.63}
        }
    }
    set params [dict merge $sky130::ruleset $extra]
    box values [iu $cx] [iu $cy] [iu $cx] [iu $cy]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    if {$kind eq "p" || $kind eq "w"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 + 0.5}] [expr {$x1 + 0.145}] [expr {$y2 - 0.5}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.6}] [expr {$x1 + 0.085}] [expr {$y2 - 0.6}]
    set yt [expr {$::direction eq "up" ? $y2 - 0.8 : $y1 + 0.8}]
    stack12 $x1 $yt
    stack23 $x1 $yt
    stub $body $x1 $yt
}

# tap stripe across a ring, for tall units that the ring alone leaves out of latch-up reach
proc draw_stripe {kind x y1 y2} {
    if {$kind eq "p"} { set tap mvnsd; set contact mvnsc } else { set tap mvpsd; set contact mvpsc }
    rect $tap [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

# sized units with nets; a dummy is one finger of its neighbour's width and length, shorted to
# the neighbour's body
proc group_units {names body {tally 0}} {
    set units {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        if {$name eq "|"} {
            lappend units |
        } elseif {$name eq "dummy"} {
            set next [lindex $names [expr {$i + 1}]]
            if {$next eq "" || $next eq "dummy" || $next eq "|"} { set next [lindex $names [expr {$i - 1}]] }
            lassign $::dev($next) kind w l nf count d g s b
            lappend units [list [list $kind [expr {double($w) / $nf}] $l 1] [list $b $b $b $b] dummy]
        } else {
            lassign $::dev($name) kind w l nf count d g s b
            if {$nf % $count != 0} { error "$name: $nf fingers do not split into $count instances" }
            if {$tally} { incr ::used($name) }
            lappend units [list [list $kind [expr {double($w) / $count}] $l [expr {$nf / $count}]] \
                [list $d $g $s $b] $name]
        }
    }
    return $units
}

# a chain of resistor segments side by side, joined on m1 at alternate ends; it starts at the
# bottom and returns the x of every joint, with the end each sits at
proc draw_chain {x0 pitch cy w l count} {
    set joints {}
    set yt [expr {$cy + $l / 2 + 1.0}]
    set yb [expr {$cy - $l / 2 - 1.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place_cell [unit_cell r $w $l 1] $x $cy
        lappend ::device_area [expr {$w * $l}]
        if {$i < $count - 1} {
            set ye [expr {$i % 2 == 0 ? $yt : $yb}]
            rect m1 [expr {$x - 0.125}] [expr {$ye - 0.3}] [expr {$x + $pitch + 0.125}] [expr {$ye + 0.3}]
        }
    }
    return [list $yt $yb]
}

# a terminal on a segment's end: a via stack and a stub
proc chain_end {net x y} {
    stack12 $x $y
    stack23 $x $y
    stub $net $x $y
}

# mim column: caps stacked from the top, top plates wired left and bottom plates right to m3 risers
proc draw_mims {x0 ytop caps} {
    set tops {}
    set bottoms {}
    foreach cap $caps {
        lassign $cap name top bottom size
        if {[lsearch $tops $top] < 0} { lappend tops $top }
        if {[lsearch $bottoms $bottom] < 0} { lappend bottoms $bottom }
    }
    set width 0
    foreach cap $caps { set width [expr {max($width, [lindex $cap 3])}] }
    set xl [expr {$x0 + 1.6 + [llength $tops] * $::pitch_track}]
    set xr [expr {$xl + $width + 1.86 + 1.6}]
    set y $ytop
    set low $ytop
    foreach cap $caps {
        lassign $cap name top bottom size
        set cy [expr {$y - $size / 2 - 0.2}]
        # the generator centres the m3 plate; its capm sits 0.73 left of centre
        set cx [expr {$xl + $size / 2 + 0.93}]
        place_cell [unit_cell c $size $size 1] $cx $cy
        lappend ::mim_area [expr {$size * $size}]
        set xt [expr {$x0 + 0.5 + ([lsearch $tops $top] + 0.5) * $::pitch_track}]
        set yt [expr {$cy + $size / 4}]
        rect m4 [expr {$xt - 0.2}] [expr {$yt - 0.2}] [expr {$cx - $size / 2}] [expr {$yt + 0.2}]
        stack34 $xt $yt
        lappend riser($top) $yt
        set xb [expr {$xr + ([lsearch $bottoms $bottom] + 0.5) * $::pitch_track}]
        set yb [expr {$cy - $size / 4}]
        rect m4 [expr {$cx + $size / 2 + 0.4}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
        stack34 $xb $yb
        lappend riser($bottom) $yb
        set y [expr {$y - $size - 1.7}]
    }
    set xs {}
    foreach net $tops {
        set x [expr {$x0 + 0.5 + ([lsearch $tops $net] + 0.5) * $::pitch_track}]
        lappend xs $x
        riser $net $x $riser($net)
    }
    foreach net $bottoms {
        set x [expr {$xr + ([lsearch $bottoms $net] + 0.5) * $::pitch_track}]
        lappend xs $x
        riser $net $x $riser($net)
    }
    return $xs
}

proc mims_width {caps} {
    set tops {}
    set bottoms {}
    set width 0
    foreach cap $caps {
        lassign $cap name top bottom size
        if {[lsearch $tops $top] < 0} { lappend tops $top }
        if {[lsearch $bottoms $bottom] < 0} { lappend bottoms $bottom }
        set width [expr {max($width, $size)}]
    }
    return [expr {3.2 + ([llength $tops] + [llength $bottoms]) * $::pitch_track + $width + 1.86}]
}

# an m3 riser through the given heights, then a stub from its end that faces the channel
proc riser {net x ys} {
    set lo [::tcl::mathfunc::min {*}$ys]
    set hi [::tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
    stub $net $x [expr {$::direction eq "up" ? $hi : $lo}]
}

proc half_nets {half} {
    if {$half eq "a"} { return {mid vss} }
    return {out mid}
}

proc divider_caps {half} {
    lassign [half_nets $half] drain source
    set caps [list [list xcq$half q$half vss 100]]
    set lower [dict get {a 16.73 b 16.64} $half]
    for {set k 0} {$k < 3} {incr k} { lappend caps [list xc4$half$k t$half $source $lower] }
    for {set k 0} {$k < 7} {incr k} { lappend caps [list xc3$half$k t$half $drain 16.9] }
    return $caps
}

# divider half: the lower arm over a well tied to the half's source, then the upper arm and the
# poly plate over one tied to its drain; the mims sit over both
set chain_pitch 1.0
set plate_pitch 2.3
set well_gap 5.6
proc divider_width {half} {
    set lower [expr {($::lower_segments - 1) * $::chain_pitch + 3.0}]
    set upper [expr {($::upper_segments - 1) * $::chain_pitch + 2.5 + $::plate_segments * $::plate_pitch + 1.5}]
    set drawn [expr {$lower + $::well_gap + $upper}]
    return [expr {max($drawn, [mims_width [divider_caps $half]] + 2.0)}]
}

proc divider_height {} {
    return [expr {max(double($::upper_length) / $::upper_segments, double($::lower_length) / $::lower_segments) / 2 + 4.0}]
}

proc draw_divider {half x1 cy} {
    lassign [half_nets $half] drain source
    set tap t$half
    set lu [expr {double($::upper_length) / $::upper_segments}]
    set ll [expr {double($::lower_length) / $::lower_segments}]
    set lp [expr {double($::plate_length) / $::plate_segments}]
    set ends {}

    set x [expr {$x1 + 1.5}]
    lassign [draw_chain $x $::chain_pitch $cy $::divider_width $ll $::lower_segments] yt yb
    set x_lower_end [expr {$x + ($::lower_segments - 1) * $::chain_pitch}]
    draw_ring w $source [expr {$x1 - 0.5}] [expr {$cy - $ll / 2 - 3.0}] [expr {$x_lower_end + 1.5}] [expr {$cy + $ll / 2 + 3.0}]
    chain_end $source $x $yb
    lappend ends $x

    set x [expr {$x_lower_end + $::well_gap}]
    set yb2 [lindex [draw_chain $x $::chain_pitch $cy $::divider_width $lu $::upper_segments] 1]
    # the tap joins the arms on m2, across both wells' rings
    stack12 $x_lower_end $yb
    stack12 $x $yb2
    rect m2 [expr {$x_lower_end - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$yb + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {min($yb, $yb2) - 0.2}] [expr {$x + 0.2}] [expr {max($yb, $yb2) + 0.2}]
    set xj [expr {($x_lower_end + $x) / 2}]
    stack23 $xj $yb
    stub $tap $xj $yb
    lappend ends $xj
    set x_upper [expr {$x}]
    set x [expr {$x + ($::upper_segments - 1) * $::chain_pitch}]
    chain_end $drain $x $yb2
    lappend ends $x

    set x [expr {$x + 2.5}]
    set yb3 [lindex [draw_chain $x $::plate_pitch $cy 1 $lp $::plate_segments] 1]
    chain_end $tap $x $yb3
    set x_plate_end [expr {$x + ($::plate_segments - 1) * $::plate_pitch}]
    chain_end $tap $x_plate_end $yb3
    lappend ends $x $x_plate_end
    set h [expr {max($lu, $lp) / 2 + 3.0}]
    draw_ring w $drain [expr {$x_upper - 1.5}] [expr {$cy - $h}] [expr {$x_plate_end + 1.5}] [expr {$cy + $h}]
    lappend ends [expr {$x1 - 0.5}] [expr {$x_upper - 1.5}]

    # slide the mims until none of their risers lands on a chain terminal
    set caps [divider_caps $half]
    set ytop [expr {$cy + $h - 3.0}]
    set shift 0.0
    while 1 {
        set clash 0
        set probe [expr {$x1 + $shift}]
        set n_top [llength [lsort -unique [lmap c $caps {lindex $c 1}]]]
        set n_bottom [llength [lsort -unique [lmap c $caps {lindex $c 2}]]]
        set width [expr {[mims_width $caps]}]
        set xs {}
        for {set k 0} {$k < $n_top} {incr k} { lappend xs [expr {$probe + 0.5 + ($k + 0.5) * $::pitch_track}] }
        set xr [expr {$probe + 1.6 + $n_top * $::pitch_track + 50 + 1.86 + 1.6}]
        for {set k 0} {$k < $n_bottom} {incr k} { lappend xs [expr {$xr + ($k + 0.5) * $::pitch_track}] }
        foreach xm $xs {
            foreach xe $ends {
                if {abs($xm - $xe) < 0.9} { set clash 1 }
            }
        }
        if {!$clash} break
        set shift [expr {$shift + 0.25}]
        if {$shift > 2.0} { error "divider $half: no place for the mim risers" }
    }
    draw_mims [expr {$x1 + $shift}] $ytop $caps
}

# string half: the base as one segment, the 15 steps stacked beside its top end, taps fanned out
# to m3 risers on the right, all over a well tied to the foot
proc string_width {} { return [expr {2.0 + 1.0 + 2.0 + 1.2 + 2.0 + 17 * 0.8 + 1.0}] }

proc string_height {} { return [expr {$::base_length / 2.0 + 4.0}] }

proc draw_string {half x1 cy} {
    set foot b$half
    set xb [expr {$x1 + 2.0}]
    place_cell [unit_cell r 1 $::base_length 1] $xb $cy
    lappend ::device_area [expr {1.0 * $::base_length}]
    set top [expr {$cy + $::base_length / 2.0 + 1.0}]
    set bottom [expr {$cy - $::base_length / 2.0 - 1.0}]

    set xs [expr {$xb + 3.0}]
    set fan [expr {$xs + $::step_width / 2 + 1.5}]
    # heads of neighbouring steps 0.24 apart, so their implants merge
    set y [expr {$top + 1.0}]
    for {set k 1} {$k <= 15} {incr k} {
        set length $::step_length
        set ys [expr {$y - 1.0 - $length / 2.0 - 1.0}]
        place_cell [unit_cell r $::step_width $length 1] $xs $ys
        lappend ::device_area [expr {$::step_width * $length}]
        set y_end($k) [expr {$ys - $length / 2.0 - 1.0}]
        set y_start($k) [expr {$ys + $length / 2.0 + 1.0}]
        set y [expr {$y - $length - 2 * 2.08 - 0.24}]
    }

    # sa0 joins the base's top to the first step
    rect m1 [expr {$xb - 0.2}] [expr {$top - 0.3}] [expr {$xs + 0.2}] [expr {$top + 0.3}]
    set joints [list [list 0 $xs $top]]
    for {set k 1} {$k <= 15} {incr k} {
        if {$k < 15} {
            rect m1 [expr {$xs - 0.3}] [expr {$y_start([expr {$k + 1}]) - 0.3}] [expr {$xs + 0.3}] [expr {$y_end($k) + 0.3}]
        }
        lappend joints [list $k $xs $y_end($k)]
    }
    foreach joint $joints {
        lassign $joint k x y
        set xf [expr {$fan + $k * 0.8}]
        stack12 $x $y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xf + 0.2}] [expr {$y + 0.2}]
        stack23 $xf $y
        stub s$half$k $xf $y
    }
    set xf [expr {$fan + 16 * 0.8}]
    stack12 $xb $bottom
    rect m2 [expr {$xb - 0.2}] [expr {$bottom - 0.2}] [expr {$xf + 0.2}] [expr {$bottom + 0.2}]
    stack23 $xf $bottom
    stub $foot $xf $bottom
    set h [string_height]
    draw_ring w $foot [expr {$x1 - 0.5}] [expr {$cy - $h + 0.5}] [expr {$x1 + [string_width] + 0.5}] [expr {$cy + $h - 0.5}]
}

# width and half height of a group, from its units
proc group_size {group} {
    lassign $group kind body dir names
    switch $kind {
        divider { return [list [divider_width [lindex $group 1]] [divider_height]] }
        string { return [list [expr {[string_width] + 1.0}] [string_height]] }
    }
    set units [group_units $names $body]
    set width 0
    set half 0
    set wells 1
    foreach u $units {
        if {$u eq "|"} { incr wells; continue }
        lassign [mos_size [lindex $u 0]] slot up
        set width [expr {$width + $slot}]
        set half [expr {max($half, $up)}]
    }
    set pad [expr {2 * $::ring_margin + 1.0}]
    if {$kind eq "iso"} {
        set width [expr {$width + $wells * $pad + ($wells - 1) * $::iso_gap + 2 * 2.5}]
        set half [expr {$half + 2.5}]
    } else {
        set width [expr {$width + $pad}]
    }
    return [list $width [expr {$half + 0.5 + $::ring_margin}]]
}

# draw a group with its left edge at x1 and its centre line at cy
proc draw_group {group x1 cy} {
    lassign $group kind body dir names
    set ::direction $dir
    switch $kind {
        divider { draw_divider $body $x1 $cy; return }
        string { draw_string $body $x1 $cy; return }
    }
    set units [group_units $names $body 1]
    set half 0
    foreach u $units {
        if {$u ne "|"} { set half [expr {max($half, [lindex [mos_size [lindex $u 0]] 1])}] }
    }
    set unit_kind [expr {$kind eq "iso" ? "n" : $kind}]
    set x [expr {$x1 + ($kind eq "iso" ? 2.5 : 0) + $::ring_margin + 0.5}]
    set wells {}
    set stripes {}
    set start $x
    set well_body ""
    set bounds {}
    foreach u $units {
        if {$u eq "|"} {
            lappend wells [list $start $x $well_body]
            lappend stripes {*}[lrange $bounds 0 end-1]
            set x [expr {$x + 2 * $::ring_margin + 1.0 + $::iso_gap}]
            set start $x
            set bounds {}
            continue
        }
        lassign $u unit nets name
        if {$name ne "dummy"} {
            set well_body [lindex $nets 3]
            lappend ::device_area [expr {[lindex $unit 1] * [lindex $unit 2]}]
        }
        draw_mos $unit $x $cy $nets
        set x [expr {$x + [lindex [mos_size $unit] 0]}]
        lappend bounds $x
    }
    lappend wells [list $start $x $well_body]
    lappend stripes {*}[lrange $bounds 0 end-1]
    if {$kind ne "iso"} { set wells [list [list $start $x $body]] }
    set y1 [expr {$cy - $half - 0.5}]
    set y2 [expr {$cy + $half + 0.5}]
    if {2 * ($half - 1.1) > 24} {
        foreach xb $stripes { draw_stripe $unit_kind $xb $y1 $y2 }
    }
    foreach well $wells {
        lassign $well xa xb net
        draw_ring $unit_kind $net [expr {$xa - 0.5}] $y1 [expr {$xb + 0.5}] $y2
    }
    if {$kind eq "iso"} {
        # deep n-well under the p-wells, with an n-well ring and a stripe between the wells
        set ox1 [expr {$x1 + 1.0}]
        set ox2 [expr {$x - 0.5 + 0.5 + $::ring_margin + 1.5}]
        set oy1 [expr {$y1 - 2.0}]
        set oy2 [expr {$y2 + 2.0}]
        draw_ring deep $body $ox1 $oy1 $ox2 $oy2
        rect dnwell [expr {$ox1 - 0.315}] [expr {$oy1 - 0.315}] [expr {$ox2 + 0.315}] [expr {$oy2 + 0.315}]
        foreach well [lrange $wells 0 end-1] {
            set xm [expr {[lindex $well 1] + 0.5 + $::iso_gap / 2 + $::ring_margin}]
            rect nwell [expr {$xm - 1.0}] $oy1 [expr {$xm + 1.0}] $oy2
        }
    }
}

# build
# keep snap internal: with the default snap the generators' contacts come out misshapen
tech unlock *
snap internal
set made_cells {}
set device_area {}
set mim_area {}
foreach {name kind w l nf count d g s b} $devices {
    set dev($name) [list $kind $w $l $nf $count $d $g $s $b]
    set used($name) 0
}

# rows are drawn in cells of their own, each from y 0 and ending at x 0, and stacked once their
# channels are known
foreach stack {left right} {
    set rows($stack) [llength $floorplan($stack)]
    for {set row_index 0} {$row_index < $rows($stack)} {incr row_index} {
        set row [lindex $floorplan($stack) $row_index]
        set cell load_$stack$row_index
        set edit_cell $cell
        load $cell
        set row_stubs {}
        set row_half 0
        set width 0
        foreach group $row {
            lassign [group_size $group] gw gh
            set row_half [expr {max($row_half, $gh)}]
            set width [expr {$width + $gw + $group_gap}]
        }
        set width [expr {$width - $group_gap}]
        set row_x [expr {-$width}]
        set row_cy [expr {$row_half + 2.5}]
        foreach group $row {
            set centre [list $stack $row_index [expr {$row_x + [lindex [group_size $group] 0] / 2}] $row_cy]
            if {[lindex $group 0] eq "string"} { lappend mark_at(strings) $centre }
            if {[lsearch [lindex $group 3] xm9a] >= 0} { lappend mark_at(halves) $centre }
            draw_group $group $row_x $row_cy
            set row_x [expr {$row_x + [lindex [group_size $group] 0] + $group_gap}]
        }
        set row_cell($stack,$row_index) $cell
        set row_width($stack,$row_index) $width
        set row_height($stack,$row_index) [expr {2 * $row_half + 5.0}]
        set row_stub_list($stack,$row_index) $row_stubs
    }
}

foreach name [array names used] {
    lassign $dev($name) kind w l nf count
    if {$used($name) != $count} { error "$name placed $used($name) times, table says $count" }
}

# channels: channel c of a stack lies above its row c (channel -1 below its first row), and takes
# the up wires of row c and the down wires of row c + 1
foreach stack {left right} {
    for {set c -1} {$c < $rows($stack)} {incr c} {
        set channel_nets($stack,$c) {}
        set channel_stubs($stack,$c) {}
    }
    for {set r 0} {$r < $rows($stack)} {incr r} {
        foreach st $row_stub_list($stack,$r) {
            lassign $st net x y dir
            set c [expr {$dir eq "up" ? $r : $r - 1}]
            lappend channel_stubs($stack,$c) [list $net $x $y $r]
            if {[lsearch $channel_nets($stack,$c) $net] < 0} { lappend channel_nets($stack,$c) $net }
        }
    }
}
foreach key [array names channel_nets] {
    foreach net $channel_nets($key) { incr channels_of($net) }
}
set spine_nets {}
foreach net [lsort [array names channels_of]] {
    if {$channels_of($net) > 1 || [lsearch $ports $net] >= 0} { lappend spine_nets $net }
}
foreach port $ports {
    if {[lsearch $spine_nets $port] < 0} { lappend spine_nets $port }
}

# spines in a band between the stacks; rows of the left stack end at its left side, those of the
# right stack at one x past the widest of them
set xs 2.0
foreach net $spine_nets {
    set spine($net) $xs
    set xs [expr {$xs + $pitch_track}]
}
set right_width 0
for {set r 0} {$r < $rows(right)} {incr r} { set right_width [expr {max($right_width, $row_width(right,$r))}] }
set row_end(left) -2.0
set row_end(right) [expr {$xs + 2.0 + $right_width}]

# where a down wire of a row meets an up wire of the row below at the same x, the net from below
# must take the lower track; the nets wired from both rows are ordered to suit, and a row whose
# meetings allow no order is moved away from the band a quarter micron at a time
proc order_nets {nets edges} {
    set order {}
    foreach net $nets { set deg($net) 0 }
    foreach e $edges { incr deg([lindex $e 1]) }
    set ready {}
    foreach net $nets { if {$deg($net) == 0} { lappend ready $net } }
    while {[llength $ready] > 0} {
        set net [lindex $ready 0]
        set ready [lrange $ready 1 end]
        lappend order $net
        foreach e $edges {
            if {[lindex $e 0] eq $net} {
                set next [lindex $e 1]
                incr deg($next) -1
                if {$deg($next) == 0} { lappend ready $next }
            }
        }
    }
    if {[llength $order] < [llength $nets]} { return "" }
    return $order
}

foreach stack {left right} {
    set away [expr {$stack eq "left" ? -0.25 : 0.25}]
    set row_dx($stack,0) 0.0
    for {set c -1} {$c < $rows($stack)} {incr c} {
        set r [expr {$c + 1}]
        set below {}
        set above {}
        set from_below {}
        set from_above {}
        foreach st $channel_stubs($stack,$c) {
            lassign $st net x y from
            if {$from == $r} {
                lappend above [list $net $x]
                lappend from_above $net
            } else {
                lappend below [list $net [expr {$x + $row_dx($stack,$c)}]]
                lappend from_below $net
            }
        }
        set both {}
        foreach net [lsort -unique $from_below] {
            if {[lsearch $from_above $net] >= 0} { lappend both $net }
        }
        set dx 0.0
        while 1 {
            set edges {}
            foreach up $above {
                foreach down $below {
                    lassign $up net_up x_up
                    lassign $down net_down x_down
                    if {$net_up ne $net_down && abs($x_up + $dx - $x_down) < 0.75} {
                        lappend edges [list $net_down $net_up]
                    }
                }
            }
            set inner {}
            foreach e [lsort -unique $edges] {
                if {[lsearch $both [lindex $e 0]] >= 0 && [lsearch $both [lindex $e 1]] >= 0} { lappend inner $e }
            }
            set order [order_nets $both $inner]
            if {[llength $both] == 0 || $order ne ""} break
            set dx [expr {$dx + $away}]
            if {abs($dx) > 20} { error "$stack row $r: no offset clears the row below" }
        }
        set both_order($stack,$c) $order
        if {$r < $rows($stack)} { set row_dx($stack,$r) $dx }
    }
}
proc global_x {stack r x} { return [expr {$::row_end($stack) + $::row_dx($stack,$r) + $x}] }

# tracks: left-edge packing of each net's span; nets whose wires come only from below go lowest,
# so that a wire from above never crosses one from below at the same x
proc pack {stack c} {
    set spans {}
    foreach net $::channel_nets($stack,$c) {
        set xs {}
        set from {}
        foreach st $::channel_stubs($stack,$c) {
            if {[lindex $st 0] eq $net} {
                lappend xs [global_x $stack [lindex $st 3] [lindex $st 1]]
                lappend from [lindex $st 3]
            }
        }
        if {[info exists ::spine($net)]} { lappend xs $::spine($net) }
        set rank [expr {[lsearch $from [expr {$c + 1}]] < 0 ? 0 : ([lsearch $from $c] < 0 ? 2 : 1)}]
        lappend spans [list $net [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs] $rank]
    }
    set tracks {}
    set placed {}
    foreach rank {0 1 2} {
        if {$rank == 1} {
            foreach net $::both_order($stack,$c) {
                foreach span $spans {
                    if {[lindex $span 0] eq $net} {
                        lappend placed [list $net [llength $tracks] [lindex $span 1] [lindex $span 2]]
                        lappend tracks [lindex $span 2]
                    }
                }
            }
            continue
        }
        set rank_tracks {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net xl xr rk
            if {$rk != $rank} continue
            set t 0
            while {$t < [llength $rank_tracks] && [lindex $rank_tracks $t] > $xl - 1.5} { incr t }
            if {$t == [llength $rank_tracks]} { lappend rank_tracks $xr } else { lset rank_tracks $t $xr }
            lappend placed [list $net [expr {[llength $tracks] + $t}] $xl $xr]
        }
        set tracks [concat $tracks $rank_tracks]
    }
    return [list [llength $tracks] $placed]
}

# heights of each stack's rows and tracks from its own bottom
foreach stack {left right} {
    set y 0.0
    set tracks($stack) {}
    for {set c -1} {$c < $rows($stack)} {incr c} {
        if {$c >= 0} {
            set row_y($stack,$c) $y
            set y [expr {$y + $row_height($stack,$c)}]
        }
        if {[llength $channel_nets($stack,$c)] > 0} {
            lassign [pack $stack $c] count placed
            set y0 [expr {$y + 1.0}]
            foreach p $placed {
                lassign $p net t xl xr
                set ty($stack,$c,$net) [expr {$y0 + $t * $pitch_track}]
                lappend tracks($stack) [list $net $ty($stack,$c,$net) $xl $xr]
            }
            set y [expr {$y0 + $count * $pitch_track + 1.0}]
        } elseif {$c >= 0} {
            set y [expr {$y + $row_gap}]
        }
    }
    set stack_height($stack) $y
}

# one stack is raised until no track of its own meets one of the other stack in the band; the
# shorter one is tried first, since raising it costs no height
set slack [expr {$stack_height(right) - $stack_height(left)}]
set shifts {}
for {set k 0} {$k <= 400} {incr k} {
    set step [expr {$k * 0.5}]
    if {$slack > 0 && $step <= $slack} { lappend shifts [list $step 0.0] }
    if {$slack < 0 && $step <= -$slack} { lappend shifts [list 0.0 $step] }
}
for {set k 0} {$k <= 400} {incr k} { lappend shifts [list 0.0 [expr {$k * 0.5}]] [list [expr {$k * 0.5}] 0.0] }
set found 0
foreach shift $shifts {
    lassign $shift lift_left lift_right
    set clash 0
    foreach tl $tracks(left) {
        lassign $tl net_l y_l xl_l xr_l
        foreach tr $tracks(right) {
            lassign $tr net_r y_r xl_r xr_r
            if {$net_l ne $net_r && abs($y_l + $lift_left - $y_r - $lift_right) < 0.8 && $xl_r < $xr_l + 0.8} { set clash 1; break }
        }
        if {$clash} break
    }
    if {!$clash} { set found 1; break }
}
if {!$found} { error "no heights for the two stacks" }
set stack_y(left) $lift_left
set stack_y(right) $lift_right

set edit_cell twila_load
load twila_load
set all_tracks {}
foreach stack {left right} {
    for {set r 0} {$r < $rows($stack)} {incr r} {
        set row_y($stack,$r) [expr {$row_y($stack,$r) + $stack_y($stack)}]
        place_cell $row_cell($stack,$r) [global_x $stack $r 0] $row_y($stack,$r)
    }
    foreach t $tracks($stack) {
        lassign $t net yt xl xr
        lappend all_tracks [list $net [expr {$yt + $stack_y($stack)}] $xl $xr]
    }
    foreach key [array names ty $stack,*] { set ty($key) [expr {$ty($key) + $stack_y($stack)}] }
}

# stubs, then a check that no two wires of different nets share an x in a channel
foreach stack {left right} {
    for {set c -1} {$c < $rows($stack)} {incr c} {
        set drawn {}
        foreach st $channel_stubs($stack,$c) {
            lassign $st net sx sy r
            set sx [global_x $stack $r $sx]
            set gy [expr {$row_y($stack,$r) + $sy}]
            set yt $ty($stack,$c,$net)
            set lo [expr {min($gy, $yt)}]
            set hi [expr {max($gy, $yt)}]
            foreach other $drawn {
                lassign $other onet ox olo ohi
                if {$onet ne $net && abs($ox - $sx) < 0.7 && $lo < $ohi + 0.3 && $olo < $hi + 0.3} {
                    error "$stack channel $c: wires of $net and $onet cross at x $sx"
                }
                # two wires of one net closer than the m3 spacing are joined at their track
                if {$onet eq $net && abs($ox - $sx) < 0.7} {
                    rect m3 [expr {min($ox, $sx) - 0.2}] [expr {$yt - 0.2}] [expr {max($ox, $sx) + 0.2}] [expr {$yt + 0.2}]
                }
            }
            lappend drawn [list $net $sx $lo $hi]
            rect m3 [expr {$sx - 0.2}] [expr {$lo - 0.2}] [expr {$sx + 0.2}] [expr {$hi + 0.2}]
            rect via3 [expr {$sx - 0.16}] [expr {$yt - 0.16}] [expr {$sx + 0.16}] [expr {$yt + 0.16}]
        }
    }
}

# tracks and spines
foreach t $all_tracks {
    lassign $t net yt xl xr
    if {[info exists spine($net)]} {
        rect via3 [expr {$spine($net) - 0.16}] [expr {$yt - 0.16}] [expr {$spine($net) + 0.16}] [expr {$yt + 0.16}]
        lappend spine_y($net) $yt
    }
    rect m4 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xr + 0.2}] [expr {$yt + 0.2}]
}

# ports run down to the block's bottom edge, where the macro picks them up
file mkdir build/layout
set pins [open build/layout/twila_load.pins w]
set port_y -2.0
foreach net $spine_nets {
    set x $spine($net)
    if {[info exists spine_y($net)]} {
        set ylo [::tcl::mathfunc::min {*}$spine_y($net)]
        set yhi [::tcl::mathfunc::max {*}$spine_y($net)]
    } else {
        set ylo $port_y
        set yhi [expr {$port_y + 2.0}]
    }
    if {[lsearch $ports $net] >= 0} { set ylo $port_y }
    rect m3 [expr {$x - 0.2}] [expr {$ylo - 0.2}] [expr {$x + 0.2}] [expr {$yhi + 0.2}]
    if {[lsearch $ports $net] >= 0} {
        box values [iu [expr {$x - 0.2}]] [iu [expr {$ylo - 0.2}]] [iu [expr {$x + 0.2}]] [iu [expr {$ylo + 1.0}]]
        label $net c metal3
        port make
        puts $pins [format "%s metal3 %.3f %.3f %.3f %.3f" $net [expr {$x - 0.2}] [expr {$ylo - 0.2}] \
            [expr {$x + 0.2}] [expr {$ylo + 1.0}]]
    } else {
        box values [iu $x] [iu $ylo] [iu $x] [iu $ylo]
        label $net c metal3
    }
}
close $pins

# centres of the groups that pair with other blocks at the top level
set marks [open build/layout/twila_load.marks w]
foreach mark {halves strings} {
    set xs {}
    set ys {}
    foreach centre $mark_at($mark) {
        lassign $centre stack r x y
        lappend xs [global_x $stack $r $x]
        lappend ys [expr {$row_y($stack,$r) + $y}]
    }
    puts $marks [format "%s %.3f %.3f" $mark [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}] \
        [expr {[::tcl::mathop::+ {*}$ys] / [llength $ys]}]]
}
close $marks

# density
select top cell
lassign [box values] bx1 by1 bx2 by2
set area [expr {($bx2 - $bx1) * ($by2 - $by1) * $grid * $grid}]
puts [format "area_um2 = %.0f" $area]
puts [format "device_um2 = %.0f" [::tcl::mathop::+ {*}$device_area]]
puts [format "mim_um2 = %.0f" [::tcl::mathop::+ {*}$mim_area]]

gds write build/layout/twila_load.gds
quit -noprompt
