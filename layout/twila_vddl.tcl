# run from the project root by make layout, which writes build/layout/twila_vddl.gds

set cell twila_vddl
set prefix vddl

# device table: name, kind, total w, l, nf, instances, d g s b; a capacitor's d is its top plate
# and s its bottom plate
set devices {
    mpu1   p 0.42 20  1 1  pull1   vddl    vdd     vdd
    mpu2   p 0.42 20  1 1  pull2   vddl    pull1   vdd
    mpu3   p 0.42 20  1 1  pull3   vddl    pull2   vdd
    mpu4   p 0.42 20  1 1  pull4   vddl    pull3   vdd
    mpu5   p 0.42 20  1 1  pull5   vddl    pull4   vdd
    mpu6   p 0.42 20  1 1  pull6   vddl    pull5   vdd
    mpu7   p 0.42 20  1 1  pull7   vddl    pull6   vdd
    mpu8   p 0.42 20  1 1  pull8   vddl    pull7   vdd
    mpu9   p 0.42 20  1 1  pull9   vddl    pull8   vdd
    mpu10  p 0.42 20  1 1  pull10  vddl    pull9   vdd
    mpu11  p 0.42 20  1 1  pull11  vddl    pull10  vdd
    mpu12  p 0.42 20  1 1  sense   vddl    pull11  vdd
    mdet   n 0.42 4   1 1  sense   vddl    vss     vss
    mclamp n 0.42 4   1 1  vddl    absent  vss     vss
    mnp    n 1    0.5 1 1  present sense   vss     vss
    mna    n 1    0.5 1 1  absent  present vss     vss
    mpp    p 0.42 0.5 1 1  present sense   vdd     vdd
    mpa    p 2    0.5 1 1  absent  present vdd     vdd
    csense c 4    4   1 1  vdd     -       sense   -
    cvddl  c 20   21  1 1  vddl    -       vss     -
}

set ports {vdd vss vddl absent present}

# floorplan, bottom row first; a group is {kind body ring units}, ring "stack" puts its
# units one above the other in series, the first one's source on the ring, and ring "over"
# lays a mim over the group before it
set floorplan {
    {
        {p vdd stack {mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpu7 mpu8 mpu9 mpu10 mpu11 mpu12}}
        {c vss over {cvddl}}
        {c vdd none {csense}}
    }
    {
        {n vss one {mdet mclamp mnp mna}}
        {p vdd one {mpp mpa}}
    }
}

set port_pitch 1.0
set stack_pitch 2.0

set grid 0.005
set pitch_track 0.8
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
        c {
            set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
            sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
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
        c {
            return [list [expr {$w + 4.6}] [expr {$l / 2 + 0.8}] [expr {$l / 2 + 0.8}]]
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

# mim unit: the bottom plate's own m3 takes its stub beside the plate's m4 contact strip, and the
# top plate leaves on m4 to the left, past the bottom plate, where it drops to m3
proc draw_cap {unit x1 cy nets} {
    lassign $unit kind w l nf
    set top [lindex $nets 0]
    set bottom [lindex $nets 2]
    set cx [expr {$x1 + $w / 2 + 3.2}]
    place_cell [unit_cell c $w $l 1] $cx $cy
    set xt [expr {$cx - $w / 2 - 2.8}]
    rect m4 [expr {$xt - 0.2}] [expr {$cy - 0.3}] [expr {$cx - $w / 2 - 0.3}] [expr {$cy + 0.3}]
    rect via3 [expr {$xt - 0.16}] [expr {$cy - 0.16}] [expr {$xt + 0.16}] [expr {$cy + 0.16}]
    rect m3 [expr {$xt - 0.2}] [expr {$cy - 0.2}] [expr {$xt + 0.2}] [expr {$cy + 0.2}]
    stub $top $xt $cy
    stub $bottom [expr {$cx + $w / 2 + 0.67}] [expr {$cy + $l / 2}]
}

# series stack: one unit above the next, joined on alternate sides on m2, every gate on one m2
# riser; the first source is tied to the ring, so only the gate and the last drain get stubs
proc draw_stack {kind body names x1 ybase} {
    set first [lindex $names 0]
    lassign $::dev($first) dkind w l nf
    set unit [list $kind $w $l 1]
    set count [llength $names]
    set slot [lindex [unit_size $unit] 0]
    set cx [expr {$x1 + $slot / 2}]
    set col [expr {$l + 0.29}]
    set xl [expr {$cx - $col / 2}]
    set xr [expr {$cx + $col / 2}]
    set off [expr {$kind eq "p" ? 0.205 : 0.16}]
    set previous ""
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $names $k]
        lassign $::dev($name) dkind dw dl dnf dcount d g s b
        if {$dw != $w || $dl != $l} { error "$name: a stack needs units of one size" }
        if {$k == 0 && $s ne $body} { error "$name: the stack's first source must be its body" }
        if {$k > 0 && $s ne $previous} { error "$name: source $s does not follow $previous" }
        if {$k > 0 && $g ne $gate} { error "$name: a stack shares one gate" }
        set gate $g
        set previous $d
        incr ::used($name)

        set cy [expr {$ybase + $k * $::stack_pitch}]
        lappend centres $cy
        place_cell [unit_cell $kind $w $l 1] $cx $cy
        foreach xc [list $xl $xr] {
            rect m1 [expr {$xc - 0.13}] [expr {$cy - 0.16}] [expr {$xc + 0.13}] [expr {$cy + 0.16}]
            rect via1 [expr {$xc - 0.13}] [expr {$cy - 0.13}] [expr {$xc + 0.13}] [expr {$cy + 0.13}]
        }
        set yg1 [expr {$cy + $w / 2.0 + $off}]
        set yg [expr {$yg1 + 0.165}]
        rect m1 [expr {$cx - $l / 2 + 0.02}] $yg1 [expr {$cx + $l / 2 - 0.02}] [expr {$yg1 + 0.23}]
        rect m1 [expr {$cx - 0.16}] $yg1 [expr {$cx + 0.16}] [expr {$yg + 0.16}]
        rect via1 [expr {$cx - 0.13}] [expr {$yg - 0.13}] [expr {$cx + 0.13}] [expr {$yg + 0.13}]
        lappend gates $yg
    }

    # joins, right after the first unit, then left, and so on
    for {set k 0} {$k < $count - 1} {incr k} {
        set xc [expr {$k % 2 == 0 ? $xr : $xl}]
        rect m2 [expr {$xc - 0.2}] [expr {[lindex $centres $k] - 0.16}] [expr {$xc + 0.2}] \
            [expr {[lindex $centres [expr {$k + 1}]] + 0.16}]
    }
    set xlast [expr {($count - 2) % 2 == 0 ? $xl : $xr}]
    set ylast [lindex $centres end]
    stack23 $xlast $ylast
    stub $previous $xlast $ylast

    rect m2 [expr {$cx - 0.2}] [expr {[lindex $gates 0] - 0.2}] [expr {$cx + 0.2}] [expr {[lindex $gates end] + 0.2}]
    stack23 $cx [lindex $gates end]
    stub $gate $cx [lindex $gates end]

    set rx1 [expr {$x1 - 0.5}]
    set ry1 [expr {$ybase - 1.1 - 0.5}]
    set ry2 [expr {$ylast + 1.1 + 0.5}]
    draw_ring $kind $body $rx1 $ry1 [expr {$x1 + $slot + 0.5}] $ry2
    set ::over_site [list $cx $ry1 [expr {$ylast - 0.8}]]
    set y0 [lindex $centres 0]
    stack12 $rx1 $y0
    rect m2 $rx1 [expr {$y0 - 0.16}] [expr {$xl + 0.13}] [expr {$y0 + 0.16}]
    return [list [expr {$x1 + $slot}] [expr {$ry2 + 0.5}]]
}

# guard ring around a box, tied on its left side
proc draw_ring {kind body x1 y1 x2 y2} {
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
        if {$dkind eq "c"} {
            incr ::used($name)
            lappend units [list [list $dkind $w $l 1] [list $d $g $s $b]]
        } else {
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
set device_um2 0.0
set mim_um2 0.0
foreach {name kind w l nf count d g s b} $devices {
    set dev($name) [list $kind $w $l $nf $count $d $g $s $b]
    set used($name) 0
    if {$kind eq "c"} {
        set mim_um2 [expr {$mim_um2 + $w * $l}]
    } else {
        set device_um2 [expr {$device_um2 + $w * $l}]
    }
}

load $cell
set tracks {}
set y_row 0.0
set x_start 10.0

foreach row $floorplan {
    set row_stubs {}
    set x $x_start
    set top $y_row

    foreach group $row {
        lassign $group kind body ring names
        if {$ring eq "over"} {
            lassign [lindex [group_units $group] 0] unit nets
            lassign $unit ckind cw cl
            lassign $over_site ox oy1 oy2
            if {$cl + 0.4 > $oy2 - $oy1} { error "$names: no room over the group before it" }
            draw_cap $unit [expr {$ox - $cw / 2.0 - 3.2}] [expr {($oy1 + $oy2) / 2}] $nets
            continue
        }
        if {$ring eq "stack"} {
            set x [expr {$x + $ring_margin + 0.5}]
            lassign [draw_stack $kind $body $names $x [expr {$y_row + $ring_margin + 0.5 + 1.1}]] x ytop
            set x [expr {$x + 0.5 + $ring_margin + $group_gap}]
            set top [expr {max($top, $ytop + $ring_margin)}]
            continue
        }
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
        foreach u $units {
            lassign $u unit nets
            set slot [lindex [unit_size $unit] 0]
            switch [lindex $unit 0] {
                p - n { draw_mos $unit $x $cy $nets }
                c { draw_cap $unit $x $cy $nets }
            }
            set x [expr {$x + $slot}]
        }
        if {$ring eq "one"} {
            draw_ring $kind $body [expr {$gx1 - 0.5}] [expr {$cy - $below - 0.5}] \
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

foreach name [array names used] {
    if {$used($name) != [lindex $dev($name) 4]} { error "$name placed $used($name) times" }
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
    if {[lsearch $ports $net] >= 0} {
        set xs [expr {$xs - $port_pitch}]
    } else {
        set xs [expr {$xs - $pitch_track}]
    }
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
set pins [open build/layout/$cell.pins w]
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

# density
select top cell
lassign [box values] bx1 by1 bx2 by2
set area_um2 [expr {($bx2 - $bx1) * ($by2 - $by1) * $grid * $grid}]
puts [format "area_um2 = %.1f" $area_um2]
puts [format "device_um2 = %.1f" $device_um2]
puts [format "mim_um2 = %.1f" $mim_um2]
puts [format "device_share_pct = %.1f" [expr {100 * $device_um2 / $area_um2}]]

# output
gds write build/layout/$cell.gds
quit -noprompt
