# run from the project root by make layout after every block's script; writes build/layout/twila.gds
# and its abstract build/layout/twila.lef

# instances: name, cell, row, orientation, placement, and the nets on the cell's ports in order.
# A placement of "-" follows the row's last block; a triple sets the block's own mark under
# another block's mark, so that pairs that cancel temperature sit together
set instances {
    xdiff  twila_diff  middle 0   -                            {vdd vss pin ibias out vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b pdh pdhb ibg}
    xptat  twila_ptat  lower  180 {pnp_array xdiff q1q2_array} {vdd vss vptp vptpc vbgp pdh pdhb}
    xatest twila_atest lower  180 -                            {vdd vss out atest vptp vlc sp spb si sib s0 s0b s1 s1b s2 s2b s3 s3b pdh pdhb}
    xload  twila_load  lower  180 -                            {vdd vss out ibg vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pdh pdhb}
    xvddl  twila_vddl  upper  0   -                            {vdd vss vddl vddl_absent vddl_present}
    xshg0  twila_shift upper  0   -                            {vdd vss vddl gain0 g0 g0b vddl_absent vddl_present}
    xshg1  twila_shift upper  0   -                            {vdd vss vddl gain1 g1 g1b vddl_absent vddl_present}
    xshg2  twila_shift upper  0   -                            {vdd vss vddl gain2 g2 g2b vddl_absent vddl_present}
    xshg3  twila_shift upper  0   -                            {vdd vss vddl gain3 g3 g3b vddl_absent vddl_present}
    xshpd  twila_shift upper  0   -                            {vdd vss vddl pd pdh pdhb vddl_absent vddl_present}
    xshs0  twila_shift upper  0   -                            {vdd vss vddl slope0 s0 s0b vddl_absent vddl_present}
    xshs1  twila_shift upper  0   -                            {vdd vss vddl slope1 s1 s1b vddl_absent vddl_present}
    xshs2  twila_shift upper  0   -                            {vdd vss vddl slope2 s2 s2b vddl_absent vddl_present}
    xshs3  twila_shift upper  0   -                            {vdd vss vddl slope3 s3 s3b vddl_absent vddl_present}
    xshp   twila_shift upper  0   -                            {vdd vss vddl sel_ptat sp spb vddl_absent vddl_present}
    xshi   twila_shift upper  0   -                            {vdd vss vddl sel_idiff si sib vddl_absent vddl_present}
}

# the cells' port orders, as in their subcircuits
set cell_ports {
    twila_load  {vdd vss out ibias vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pd pdb}
    twila_atest {vdd vss out atest vptp vlc sp spb si sib s0 s0b s1 s1b s2 s2b s3 s3b pd pdb}
    twila_ptat  {vdd vss vptp vptpc vbgp pd pdb}
    twila_diff  {vdd vss pin ibias out vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b pd pdb ibg}
    twila_vddl  {vdd vss vddl absent present}
    twila_shift {vdd vss vddl in out outb absent present}
}

set ports {vdd vss vddl pin ibias out atest gain0 gain1 gain2 gain3 slope0 slope1 slope2 slope3 sel_ptat sel_idiff pd}

set grid 0.005
set block_gap 6.0
set cell_gap 3.0
set pitch_track 1.0
set pin_clearance 1.0

proc iu {um} { return [expr {int(round($um / $::grid))}] }
proc um {iu} { return [expr {$iu * $::grid}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# cell bounding box in um
proc cell_box {cell} {
    load $cell
    select top cell
    set b [box values]
    load twila
    return [list [um [lindex $b 0]] [um [lindex $b 1]] [um [lindex $b 2]] [um [lindex $b 3]]]
}

proc read_pins {cell} {
    set f [open build/layout/$cell.pins]
    set pins {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} continue
        lassign $line net layer x1 y1 x2 y2
        if {$layer ne "metal3"} { error "$cell: pin $net on $layer, the macro takes metal3" }
        dict set pins $net [list $x1 $y1 $x2 $y2]
    }
    close $f
    foreach port [dict get $::cell_ports $cell] {
        if {![dict exists $pins $port]} { error "$cell: port $port has no pin" }
    }
    return $pins
}

# read the blocks
tech unlock *
snap internal
gds readonly true
foreach cell [dict keys $cell_ports] {
    gds read build/layout/$cell.gds
}
load twila
foreach cell [dict keys $cell_ports] {
    set bbox($cell) [cell_box $cell]
    set pins($cell) [read_pins $cell]
}

# a cell's point in the macro, for an instance at (dx, dy) in one of four orientations
proc place_point {orient dx dy x y} {
    switch $orient {
        0   { return [list [expr {$dx + $x}] [expr {$dy + $y}]] }
        180 { return [list [expr {$dx - $x}] [expr {$dy - $y}]] }
        v   { return [list [expr {$dx + $x}] [expr {$dy - $y}]] }
        h   { return [list [expr {$dx - $x}] [expr {$dy + $y}]] }
    }
    error "orientation $orient is not drawn"
}
proc place_box {orient dx dy box} {
    lassign $box x1 y1 x2 y2
    lassign [place_point $orient $dx $dy $x1 $y1] ax ay
    lassign [place_point $orient $dx $dy $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}
proc mark_of {cell name} {
    set f [open build/layout/$cell.marks]
    set found {}
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq $name} { set found [lrange $line 1 2] }
    }
    close $f
    if {$found eq ""} { error "$cell has no mark $name" }
    return $found
}
proc mark {inst name} {
    lassign $::origin($inst) orient dx dy
    lassign [mark_of $::cell_of($inst) $name] x y
    return [place_point $orient $dx $dy $x $y]
}

foreach {inst cell row orient at nets} $instances {
    set cell_of($inst) $cell
}

# three rows around two channels of metal4 tracks, one track a net: the middle row's pins end on
# y = 0 facing down into the main channel, the lower row's on its lower edge facing up, and the
# upper row (the shifters) faces down into a channel of its own above the middle row; nets in
# both channels run between them on metal3 risers in a column left of the middle row
proc row_nets {rows} {
    set found {}
    foreach {inst cell row orient at nets} $::instances {
        if {$row ni $rows} continue
        foreach net $nets { if {[lsearch $found $net] < 0} { lappend found $net } }
    }
    return [lsort $found]
}
set main_nets [row_nets {middle lower}]
set upper_nets [row_nets {upper}]
set riser_nets {}
foreach net $upper_nets {
    if {[lsearch $main_nets $net] >= 0} { lappend riser_nets $net }
}
# supply tracks are wide, to keep the drop between the blocks' grounds under a millivolt
proc track_width {net} { return [expr {$net in {vdd vss} ? 4.0 : 0.4}] }
set ytrack -1.8
foreach net $main_nets {
    set w [track_width $net]
    set track(main,$net) [expr {$ytrack - $w / 2}]
    set ytrack [expr {$ytrack - $w - $pitch_track + 0.4}]
}
set channel_bottom [expr {$ytrack - 1.4}]

# a lower-row block slides right until none of its pins lies within reach of a riser from above
proc clear_of {xs} {
    foreach xc $xs {
        foreach xt $::taken {
            if {abs($xc - $xt) < $::pin_clearance} { return 0 }
        }
    }
    return 1
}

# the lowest point of a cell's pins, which is where they meet a channel
proc pin_floor {cell} {
    set ymin 1e9
    dict for {net r} $::pins($cell) { set ymin [expr {min($ymin, [lindex $r 1])}] }
    return $ymin
}

proc place {inst cell row orient at nets dy} {
    global cursor taken stubs origin placed_box
    lassign [place_box $orient 0 0 $::bbox($cell)] bx1
    if {$at eq "-"} {
        set dx [expr {max($cursor($row), 0.0) - $bx1}]
    } else {
        lassign $at own other other_mark
        lassign [mark $other $other_mark] target
        lassign [place_point $orient 0 0 {*}[mark_of $cell $own]] offset
        set dx [expr {$target - $offset}]
        if {$dx + $bx1 < $cursor($row)} { set dx [expr {$cursor($row) - $bx1}] }
    }
    if {$row eq "lower"} {
        while 1 {
            set xs {}
            dict for {net r} $::pins($cell) {
                lappend xs [lindex [place_point $orient $dx $dy [expr {([lindex $r 0] + [lindex $r 2]) / 2}] 0] 0]
            }
            if {[clear_of $xs]} break
            set dx [expr {$dx + 0.5}]
        }
    }

    box values [iu $dx] [iu $dy] [iu $dx] [iu $dy]
    getcell $cell $orient child 0 0
    identify $inst
    set origin($inst) [list $orient $dx $dy]
    set placed_box($inst) [place_box $orient $dx $dy $::bbox($cell)]
    set gap [expr {$cell eq "twila_shift" || $cell eq "twila_vddl" ? $::cell_gap : $::block_gap}]
    set cursor($row) [expr {[lindex $placed_box($inst) 2] + $gap}]

    set channel [expr {$row eq "upper" ? "upper" : "main"}]
    foreach port [dict get $::cell_ports $cell] net $nets {
        lassign [place_box $orient $dx $dy [dict get $::pins($cell) $port]] x1 y1 x2 y2
        if {$row eq "lower"} {
            lappend stubs [list $channel $net $x1 $x2 $y2 up]
        } else {
            lappend stubs [list $channel $net $x1 $x2 $y1 down]
            if {$row eq "middle"} { lappend taken [expr {($x1 + $x2) / 2}] }
        }
    }
}

set stubs {}
set taken {}
set cursor(middle) 0.0
set cursor(lower) -1e9
set cursor(upper) 0.0
foreach row {middle lower} {
    foreach {inst cell row_of orient at nets} $instances {
        if {$row_of ne $row} continue
        set ymin [pin_floor $cell]
        if {$row eq "middle"} {
            if {$orient ni {0 h}} { error "$inst: the middle row's pins must face down" }
            set dy [expr {-$ymin}]
        } else {
            if {$orient ni {180 v}} { error "$inst: the lower row's pins must face up" }
            set dy [expr {$channel_bottom + $ymin}]
        }
        place $inst $cell $row $orient $at $nets $dy
    }
}

# riser column left of the middle and lower rows
set column_x 1e9
foreach inst [array names placed_box] {
    set column_x [expr {min($column_x, [lindex $placed_box($inst) 0] - 3.0)}]
}
foreach net $riser_nets {
    set riser($net) $column_x
    set column_x [expr {$column_x - $pitch_track}]
}

# upper channel above the middle row's top
set middle_top -1e9
foreach {inst cell row orient at nets} $instances {
    if {$row eq "middle"} { set middle_top [expr {max($middle_top, [lindex $placed_box($inst) 3])}] }
}
set ytrack [expr {$middle_top + 2.8}]
foreach net [lreverse $upper_nets] {
    set w [track_width $net]
    set track(upper,$net) [expr {$ytrack + $w / 2}]
    set ytrack [expr {$ytrack + $w + $pitch_track - 0.4}]
}
set upper_floor [expr {$ytrack + 1.4}]
foreach {inst cell row orient at nets} $instances {
    if {$row ne "upper"} continue
    if {$orient ni {0 h}} { error "$inst: the upper row's pins must face down" }
    set ymin [pin_floor $cell]
    place $inst $cell upper $orient $at $nets [expr {$upper_floor - $ymin}]
}

# risers from each pin to its net's track
foreach stub $stubs {
    lassign $stub channel net x1 x2 yp dir
    set yt $track($channel,$net)
    set xc [expr {($x1 + $x2) / 2}]
    if {$dir eq "down"} {
        rect m3 $x1 [expr {$yt - 0.2}] $x2 $yp
    } else {
        rect m3 $x1 $yp $x2 [expr {$yt + 0.2}]
    }
    rect via3 [expr {$xc - 0.16}] [expr {$yt - 0.16}] [expr {$xc + 0.16}] [expr {$yt + 0.16}]
    lappend span($channel,$net) $xc
}
foreach net $riser_nets {
    set x $riser($net)
    set ylo $track(main,$net)
    set yhi $track(upper,$net)
    rect m3 [expr {$x - 0.2}] [expr {$ylo - 0.2}] [expr {$x + 0.2}] [expr {$yhi + 0.2}]
    foreach channel {main upper} {
        set yt $track($channel,$net)
        rect via3 [expr {$x - 0.16}] [expr {$yt - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}]
        lappend span($channel,$net) $x
    }
}

# tracks; a top port's track runs on to the macro's left edge, where it is labelled once
set left_edge [expr {$column_x - 3.0}]
foreach channel {main upper} nets [list $main_nets $upper_nets] {
    foreach net $nets {
        set yt $track($channel,$net)
        set xl [::tcl::mathfunc::min {*}$span($channel,$net)]
        set xr [::tcl::mathfunc::max {*}$span($channel,$net)]
        set labelled [expr {[lsearch $ports $net] >= 0 && ($channel eq "main" || [lsearch $main_nets $net] < 0)}]
        if {$labelled} { set xl $left_edge }
        set h [expr {[track_width $net] / 2}]
        rect m4 [expr {$xl - 0.2}] [expr {$yt - $h}] [expr {$xr + 0.2}] [expr {$yt + $h}]
        if {$labelled} {
            box values [iu [expr {$xl - 0.2}]] [iu [expr {$yt - $h}]] [iu [expr {$xl + 1.0}]] [iu [expr {$yt + $h}]]
            label $net c metal4
            port make
            set port_done($net) 1
        }
    }
}
foreach port $ports {
    if {![info exists port_done($port)]} { error "port $port has no wire" }
}

# pairs that cancel temperature across blocks, centre to centre
set pairs {
    xptat pnp_array  xdiff q1q2_array  "PTAT pnps to the Q1/Q2 array"
    xload halves     xdiff converters  "load halves to the converters"
    xload strings    xptat resistors   "load R_X strings to R_PTAT and R_1"
    xatest string    xptat resistors   "ATEST R_X string to R_PTAT and R_1"
}
foreach {inst_a mark_a inst_b mark_b text} $pairs {
    lassign [mark $inst_a $mark_a] xa ya
    lassign [mark $inst_b $mark_b] xb yb
    puts [format "distance: %s = %.0f um" $text [expr {hypot($xa - $xb, $ya - $yb)}]]
}

# output
load twila
select top cell
puts "area_um2 = [format %.0f [expr {[um [expr {[lindex [box values] 2] - [lindex [box values] 0]}]] * [um [expr {[lindex [box values] 3] - [lindex [box values] 1]}]]}]]"
file mkdir build/layout
gds write build/layout/twila.gds
lef write build/layout/twila.lef -hide
quit -noprompt
