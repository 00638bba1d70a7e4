# run from the project root by make layout, which writes build/layout/twila_atest.gds

set cell twila_atest
set prefix atest

# device table: name, kind, total w, l, nf, instances, d g s b; a resistor's d and s are its
# upper and lower ends. the select tree's thirty switches are added below from their pattern.
# the i_diff gates are drawn with a quarter of the schematic's fingers, each four times as
# wide, so that their row is no wider than the replica's
set devices {
    mptat1 p 160 10  2 1  np     vptp  vdd   vdd
    mptatc p 40  4   1 1  t15    vlc   np    vdd
    mgpa   p 2   0.5 1 1  spn    spb   vdd   vdd
    mgpb   p 2   0.5 1 1  spg    pd    spn   vdd
    mgpc   n 1   0.5 1 1  spg    spb   vss   vss
    mgpd   n 1   0.5 1 1  spg    pd    vss   vss
    mgpe   p 2   0.5 1 1  spgb   spg   vdd   vdd
    mgpf   n 1   0.5 1 1  spgb   spg   vss   vss
    mgia   p 2   0.5 1 1  sin    sib   vdd   vdd
    mgib   p 2   0.5 1 1  sig    pd    sin   vdd
    mgic   n 1   0.5 1 1  sig    sib   vss   vss
    mgid   n 1   0.5 1 1  sig    pd    vss   vss
    mgie   p 2   0.5 1 1  sigb   sig   vdd   vdd
    mgif   n 1   0.5 1 1  sigb   sig   vss   vss
    mptatn n 1   0.5 1 1  atest  spg   vsel  vss
    mptatp p 2   0.5 1 1  atest  spgb  vsel  vdd
    mdiffn n 40  0.5 1 1  out    sig   atest vss
    mdiffp p 80  0.5 2 1  out    sigb  atest vdd
    rx0    r 1   335 1 1  vss    -     t0    vss
}
for {set k 1} {$k <= 15} {incr k} {
    lappend devices rx$k r 2 5 1 1 t$k - t[expr {$k - 1}] vss
}

# select tree: level 0 takes the taps, each level pairs the one below, level 3 drives vsel
set tree_levels 4
for {set level 0} {$level < $tree_levels} {incr level} {
    set count [expr {16 >> $level}]
    for {set i 0} {$i < $count} {incr i} {
        if {$level == 0} { set source t$i } else { set source mux[expr {$level - 1}]_$i }
        if {$level == 3} { set drain vsel } else { set drain mux${level}_[expr {$i / 2}] }
        set gate [expr {$i % 2 == 0 ? "s${level}b" : "s$level"}]
        lappend devices msel${level}_$i n 1 0.5 1 1 $drain $gate $source vss
    }
}

set ports {vdd vss out atest vptp vlc sp spb si sib s0 s0b s1 s1b s2 s2b s3 s3b pd pdb}

# rows above the select tree, bottom first; a group is {kind body ring units}. each gating
# chain shares a row with the gate that it drives, so only vsel and the ports leave a row
set floorplan {
    {
        {p vdd one {mptat1 mptatc}}
    }
    {
        {n vss one {mgpc mgpd mgpf mptatn}}
        {p vdd one {mgpa mgpb mgpe mptatp}}
    }
    {
        {n vss one {mgic mgid mgif mdiffn}}
        {p vdd one {mgia mgib mgie mdiffp}}
    }
}

set port_pitch 1.0

# r_x: taps every step_pitch um up the step column, the base beside it along the right edge
set step_pitch 10.0

set grid 0.005
set pitch_track 1.0
set stub_w 0.4
set ring_margin 1.0
set group_gap 2.0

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
    set name [format "%s_%s_w%s_l%s_nf%d" $::prefix $kind $w $l $nf]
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
    }
    load $::cell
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
    }
}

# mos unit: straps for source and drain on m2, gate contacts joined on m1; a single narrow
# finger has no room for two straps across it, so its source and drain run out sideways
proc draw_mos {unit x1 cy nets} {
    lassign $unit kind w l nf
    lassign $nets d g s
    set wf [expr {double($w) / $nf}]
    set slot [lindex [unit_size $unit] 0]
    set x2 [expr {$x1 + $slot}]
    set cx [expr {($x1 + $x2) / 2}]
    place_cell [unit_cell $kind $w $l $nf] $cx $cy

    set col [expr {$l + 0.29}]
    set xs [expr {$x1 + 0.5}]
    set xd [expr {$x2 - 0.5}]
    if {$nf == 1 && $wf < 1.0} {
        set ys $cy
        set yd $cy
        set xc0 [expr {$cx - $col / 2}]
        set xc1 [expr {$cx + $col / 2}]
        rect m2 [expr {$x1 + 0.3}] [expr {$cy - 0.16}] [expr {$xc0 + 0.19}] [expr {$cy + 0.16}]
        rect m2 [expr {$xc1 - 0.19}] [expr {$cy - 0.16}] [expr {$x2 - 0.3}] [expr {$cy + 0.16}]
        foreach xc [list $xc0 $xc1] {
            rect m1 [expr {$xc - 0.13}] [expr {$cy - 0.16}] [expr {$xc + 0.13}] [expr {$cy + 0.16}]
            rect via1 [expr {$xc - 0.13}] [expr {$cy - 0.13}] [expr {$xc + 0.13}] [expr {$cy + 0.13}]
        }
    } else {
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
    rect m2 [expr {$cx - 0.2}] [expr {$yg - 0.2}] [expr {$cx + 0.2}] [expr {$yg + 0.2}]
    stack23 $cx $yg
    stub $g $cx $yg

    stack23 $xs $ys
    stub $s $xs $ys
    stack23 $xd $yd
    stub $d $xd $yd
}

# tap stripe across a ring, for tall units that the ring alone leaves out of latch-up reach
proc draw_stripe {kind x y1 y2} {
    if {$kind eq "p"} { set tap mvnsd; set contact mvnsc } else { set tap mvpsd; set contact mvpsc }
    rect $tap [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

# tree switch, source on the right: source and drain leave sideways on m2 at the device's
# centre line, the gate on m2 just above it
proc draw_switch {name cx cy} {
    lassign $::dev($name) kind w l nf count d g s b
    incr ::used($name)
    place_cell [unit_cell n $w $l 1] $cx $cy
    set col [expr {$l + 0.29}]
    foreach xc [list [expr {$cx - $col / 2}] [expr {$cx + $col / 2}]] {
        rect m1 [expr {$xc - 0.13}] [expr {$cy - 0.16}] [expr {$xc + 0.13}] [expr {$cy + 0.16}]
        rect via1 [expr {$xc - 0.13}] [expr {$cy - 0.13}] [expr {$xc + 0.13}] [expr {$cy + 0.13}]
    }
    set yg1 [expr {$cy + $w / 2.0 + 0.16}]
    set yg [expr {$yg1 + 0.165}]
    rect m1 [expr {$cx - 0.16}] $yg1 [expr {$cx + 0.16}] [expr {$yg + 0.16}]
    rect via1 [expr {$cx - 0.13}] [expr {$yg - 0.13}] [expr {$cx + 0.13}] [expr {$yg + 0.13}]
    rect m2 [expr {$cx - 0.2}] [expr {$yg - 0.2}] [expr {$cx + 0.2}] [expr {$yg + 0.2}]
    return $yg
}

# m2 wire along y between x1 and x2
proc hwire {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.16}]
}

# a point wired to its spine on m4 from an m2 landing
proc spine_tap {net x y} {
    stack23 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lappend ::taps [list $net $y $x]
}

# guard ring around a box, tied on its left side
proc draw_ring {kind body x1 y1 x2 y2 {tie 1}} {
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    if {$kind eq "p"} {
        set extra {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33
            diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38}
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
    if {!$tie} { return }
    set yb [expr {$y2 - 0.8}]
    stack12 $x1 $yb
    stack23 $x1 $yb
    stub $body $x1 $yb
}

# expand a group's unit list into sized units with nets
proc group_units {group} {
    lassign $group kind body ring names
    set units {}
    foreach name $names {
        lassign $::dev($name) dkind w l nf count d g s b
        if {$nf % $count != 0} { error "$name: nf $nf does not split into $count instances" }
        incr ::used($name)
        lappend units [list [list $dkind [expr {double($w) / $count}] $l [expr {$nf / $count}]] \
            [list $d $g $s $b]]
    }
    return $units
}

# build
# keep snap internal: with the default snap the generators' contacts come out misshapen
tech unlock *
snap internal
set made_cells {}
set device_um2 0.0
foreach {name kind w l nf count d g s b} $devices {
    set dev($name) [list $kind $w $l $nf $count $d $g $s $b]
    set used($name) 0
    set device_um2 [expr {$device_um2 + $w * $l}]
}

load $cell
set taps {}
set x_start 10.0

# select tree beside the step column: every switch of level 0 sits level with its tap, and each
# level above sits between the pair that it joins, with its two gate lines on m3 to its right
set y0 2.0
set x_ring [expr {$x_start + 0.5}]
set level_width [expr {3.0 + 0.79 + 1.2}]
set x_step [expr {$x_ring + 1.5 + 1.2 + 0.79 + 3 * $level_width + 4.5}]

for {set k 0} {$k < 16} {incr k} {
    if {$k == 0} {
        set y [expr {$y0 + 1.5}]
    } elseif {$k == 15} {
        set y [expr {$y0 + 14.5 * $step_pitch + 3.5}]
    } else {
        set y [expr {$y0 + $k * $step_pitch}]
    }
    lappend switch_y(0) $y
}
set x_source [expr {$x_step - 4.5}]
set x_lines [list [expr {$x_step - 2.5}] [expr {$x_step - 3.5}]]
for {set level 0} {$level < $tree_levels} {incr level} {
    if {$level > 0} {
        set below $switch_y([expr {$level - 1}])
        for {set i 0} {$i < [llength $below]} {incr i 2} {
            set y [expr {([lindex $below $i] + [lindex $below [expr {$i + 1}]]) / 2}]
            lappend switch_y($level) [expr {round($y * 100) / 100.0}]
        }
    }
    set cx [expr {$x_source - 0.395}]
    set x_drain [expr {$x_source - 0.79}]
    set x_join [expr {$x_drain - 1.2}]
    foreach line $x_lines polarity {b ""} {
        set line_x(s$level$polarity) $line
        set line_top(s$level$polarity) 0.0
    }
    for {set i 0} {$i < [llength $switch_y($level)]} {incr i} {
        set y [lindex $switch_y($level) $i]
        set name msel${level}_$i
        set yg [draw_switch $name $cx $y]
        set gate [lindex $dev($name) 6]
        set xl $line_x($gate)
        hwire $cx $xl $yg
        stack23 $xl $yg
        set line_top($gate) [expr {max($line_top($gate), $yg)}]
        if {$level == 0} {
            hwire $x_source $x_step $y
            rect m1 [expr {$x_step - 0.16}] [expr {$y - 0.16}] [expr {$x_step + 0.16}] [expr {$y + 0.16}]
            rect via1 [expr {$x_step - 0.13}] [expr {$y - 0.13}] [expr {$x_step + 0.13}] [expr {$y + 0.13}]
        } else {
            hwire $x_source $x_previous_join $y
        }
        hwire $x_join $x_drain $y
    }
    for {set i 0} {$i < [llength $switch_y($level)]} {incr i 2} {
        set ya [lindex $switch_y($level) $i]
        set yb [lindex $switch_y($level) [expr {$i + 1}]]
        rect m2 [expr {$x_join - 0.2}] [expr {$ya - 0.16}] [expr {$x_join + 0.2}] [expr {$yb + 0.16}]
    }
    set x_previous_join $x_join
    set x_lines [list [expr {$x_join - 1.0}] [expr {$x_join - 2.0}]]
    set x_source [expr {$x_join - 3.0}]
}
set ys3 $switch_y(3)
spine_tap vsel $x_previous_join [expr {round(([lindex $ys3 0] + [lindex $ys3 1]) * 50) / 100.0}]

# the gate lines are the select ports, down to the bottom edge
set port_y -1.0
foreach net [array names line_x] {
    set x $line_x($net)
    rect m3 [expr {$x - 0.2}] [expr {$port_y - 0.2}] [expr {$x + 0.2}] [expr {$line_top($net) + 0.2}]
    lappend pin_rects [list $net $x]
}

# the tree's ring, tied to vss on its left side
set ring_y1 [expr {$y0 + 1.5 - 1.3 - 0.6}]
set ring_y2 [expr {$y0 + 14.5 * $step_pitch + 3.5 + 1.3 + 0.6}]
set ring_x2 [expr {$x_step - 2.2}]
draw_ring n vss $x_ring $ring_y1 $ring_x2 $ring_y2 0
stack12 $x_ring [expr {$ring_y1 + 1.5}]
spine_tap vss $x_ring [expr {$ring_y1 + 1.5}]

# step column: the steps stand end to end, each junction a tap on m1
for {set k 1} {$k <= 15} {incr k} {
    set name rx$k
    lassign $dev($name) kind w l
    incr used($name)
    set cy [expr {$y0 + ($k - 0.5) * $step_pitch}]
    place_cell [unit_cell r $w $l 1] $x_step $cy
    if {$k < 15} {
        rect m1 [expr {$x_step - 0.3}] [expr {$cy + $l / 2 + 1.0}] [expr {$x_step + 0.3}] \
            [expr {$cy + $step_pitch - $l / 2 - 1.0}]
    }
}
set y_t15 [lindex $switch_y(0) end]
stack12 $x_step $y_t15
spine_tap t15 $x_step $y_t15

# rows
set tracks {}
set y_row [expr {$ring_y2 + 1.5}]
set row_right $x_step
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

        set x [expr {$x + $m + 0.5}]
        set gx1 $x
        set bounds {}
        foreach u $units {
            lassign $u unit nets
            draw_mos $unit $x $cy $nets
            set x [expr {$x + [lindex [unit_size $unit] 0]}]
            lappend bounds $x
        }
        if {2 * ($above - 1.1) > 24} {
            foreach xb [lrange $bounds 0 end-1] {
                draw_stripe $kind $xb [expr {$cy - $below - 0.5}] [expr {$cy + $above + 0.5}]
            }
        }
        draw_ring $kind $body [expr {$gx1 - 0.5}] [expr {$cy - $below - 0.5}] \
            [expr {$x + 0.5}] [expr {$cy + $above + 0.5}]
        set row_right [expr {max($row_right, $x + 0.5 + 0.6)}]
        set x [expr {$x + 0.5 + $m + $group_gap}]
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
set tracks_drawn $tracks

# base of r_x along the right edge, level with the steps at its foot; its upper end, on vss,
# leaves above the rows
lassign $dev(rx0) kind w l
incr used(rx0)
set x_base [expr {max($row_right, $x_step + 1.0 + 0.52) + 1.5}]
set y_foot [expr {$y0 + 1.5}]
set y_base [expr {$y_foot + $l / 2 + 1.0}]
place_cell [unit_cell r $w $l 1] $x_base $y_base
rect m1 $x_step [expr {$y_foot - 0.2}] $x_base [expr {$y_foot + 0.2}]
set y_head [expr {$y_base + $l / 2 + 1.0}]
set y_vss [expr {max($y_head, $y_row)}]
stack12 $x_base $y_head
stack23 $x_base $y_head
rect m3 [expr {$x_base - 0.2}] [expr {$y_head - 0.35}] [expr {$x_base + 0.2}] [expr {$y_vss + 0.35}]
rect via3 [expr {$x_base - 0.16}] [expr {$y_vss - 0.16}] [expr {$x_base + 0.16}] [expr {$y_vss + 0.16}]
lappend taps [list vss $y_vss $x_base]

foreach name [array names used] {
    if {$used($name) != [lindex $dev($name) 4]} { error "$name placed $used($name) times" }
}

# spines: one m3 riser left of the rows for every net on more than one row or tap, and every
# port that is not a gate line; sp, si and pdb reach nothing inside, so theirs are bare stubs
# at the bottom edge beside the step column
foreach t $taps {
    lassign $t net yt xt
    lappend tracks_drawn [list $net $yt $xt $xt]
}
set spine_nets {}
foreach t $tracks_drawn {
    set net [lindex $t 0]
    incr rows_of($net)
}
foreach net [lsort [array names rows_of]] {
    if {$rows_of($net) > 1 || [lsearch $ports $net] >= 0} { lappend spine_nets $net }
}
set x_bare [expr {$x_step + 2.0}]
foreach port $ports {
    if {[lsearch $spine_nets $port] < 0 && ![info exists line_x($port)]} {
        rect m3 [expr {$x_bare - 0.2}] [expr {$port_y - 0.2}] [expr {$x_bare + 0.2}] [expr {$port_y + 1.8}]
        lappend pin_rects [list $port $x_bare]
        set x_bare [expr {$x_bare + 1.0}]
    }
}
# atest runs beside vss and out between vss and vdd, so that an open atest does not follow out
set first {atest vss out vdd}
set spine_nets [concat $first [lsearch -all -inline -not -regexp $spine_nets "^([join $first |])\$"]]
set xs [expr {$x_start - 1.5}]
foreach net $spine_nets {
    set spine($net) $xs
    set spine_y($net) {}
    set xs [expr {$xs - $port_pitch}]
}
foreach t $tracks_drawn {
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
set pins [open build/layout/$cell.pins w]
foreach net $spine_nets {
    set x $spine($net)
    set ylo [::tcl::mathfunc::min {*}$spine_y($net)]
    set yhi [::tcl::mathfunc::max {*}$spine_y($net)]
    if {[lsearch $ports $net] >= 0} {
        set ylo $port_y
        lappend pin_rects [list $net $x]
    }
    rect m3 [expr {$x - 0.2}] [expr {$ylo - 0.2}] [expr {$x + 0.2}] [expr {$yhi + 0.2}]
}
foreach pin [lsort -index 0 $pin_rects] {
    lassign $pin net x
    box values [iu [expr {$x - 0.2}]] [iu [expr {$port_y - 0.2}]] [iu [expr {$x + 0.2}]] [iu [expr {$port_y + 1.0}]]
    label $net c metal3
    port make
    puts $pins [format "%s metal3 %.3f %.3f %.3f %.3f" $net [expr {$x - 0.2}] [expr {$port_y - 0.2}] \
        [expr {$x + 0.2}] [expr {$port_y + 1.0}]]
}
close $pins

# centre of the r_x string, which pairs with r_ptat and r_1 at the top level
set marks [open build/layout/$cell.marks w]
puts $marks [format "string %.3f %.3f" [expr {($x_base + $x_step) / 2}] $y_base]
close $marks

# density
select top cell
lassign [box values] bx1 by1 bx2 by2
set area_um2 [expr {($bx2 - $bx1) * ($by2 - $by1) * $grid * $grid}]
puts [format "area_um2 = %.1f" $area_um2]
puts [format "device_um2 = %.1f" $device_um2]
puts "mim_um2 = 0.0"
puts [format "device_share_pct = %.1f" [expr {100 * $device_um2 / $area_um2}]]

# output
gds write build/layout/$cell.gds
quit -noprompt
