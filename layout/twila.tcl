# run from the project root by make layout after every block's script; writes build/layout/twila.gds
# and its abstract build/layout/twila.lef

# instances: name, cell, row, and the nets on the cell's ports in the subcircuit's order
set instances {
    xload  twila_load  top {vdd vss out ibg vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pdh pdhb}
    xatest twila_atest top {vdd vss out atest vptp vlc sp spb si sib s0 s0b s1 s1b s2 s2b s3 s3b pdh pdhb}
    xptat  twila_ptat  top {vdd vss vptp vptpc vbgp pdh pdhb}
    xdiff  twila_diff  top {vdd vss pin ibias out vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b pdh pdhb ibg}
    xvddl  twila_vddl  bottom {vdd vss vddl vddl_absent vddl_present}
    xshg0  twila_shift bottom {vdd vss vddl gain0 g0 g0b vddl_absent vddl_present}
    xshg1  twila_shift bottom {vdd vss vddl gain1 g1 g1b vddl_absent vddl_present}
    xshg2  twila_shift bottom {vdd vss vddl gain2 g2 g2b vddl_absent vddl_present}
    xshg3  twila_shift bottom {vdd vss vddl gain3 g3 g3b vddl_absent vddl_present}
    xshpd  twila_shift bottom {vdd vss vddl pd pdh pdhb vddl_absent vddl_present}
    xshs0  twila_shift bottom {vdd vss vddl slope0 s0 s0b vddl_absent vddl_present}
    xshs1  twila_shift bottom {vdd vss vddl slope1 s1 s1b vddl_absent vddl_present}
    xshs2  twila_shift bottom {vdd vss vddl slope2 s2 s2b vddl_absent vddl_present}
    xshs3  twila_shift bottom {vdd vss vddl slope3 s3 s3b vddl_absent vddl_present}
    xshp   twila_shift bottom {vdd vss vddl sel_ptat sp spb vddl_absent vddl_present}
    xshi   twila_shift bottom {vdd vss vddl sel_idiff si sib vddl_absent vddl_present}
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

# upper row: the blocks with their pins' lower ends on y = 0, facing down into the channel
set placed {}
set x 0.0
foreach {inst cell row nets} $instances {
    set cell_of($inst) $cell
}
foreach {inst cell row nets} $instances {
    if {$row ne "top"} continue
    lassign $bbox($cell) bx1 by1 bx2 by2
    set ymin 1e9
    dict for {net r} $pins($cell) { set ymin [expr {min($ymin, [lindex $r 1])}] }
    set dx [expr {$x - $bx1}]
    set dy [expr {-$ymin}]
    box values [iu $dx] [iu $dy] [iu $dx] [iu $dy]
    getcell $cell 0 child 0 0
    identify $inst
    lappend placed [list $inst $cell $dx $dy 1]
    set origin($inst) [list $dx $dy 1]
    set x [expr {$x + ($bx2 - $bx1) + $block_gap}]
}
set right_edge [expr {$x - $block_gap}]

# pin ends in macro coordinates, the upper row's
set stubs {}
set taken {}
foreach {inst cell row nets} $instances {
    if {$row ne "top"} continue
    lassign $origin($inst) dx dy
    foreach port [dict get $cell_ports $cell] net $nets {
        lassign [dict get $pins($cell) $port] x1 y1 x2 y2
        lappend stubs [list $net [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y1 + $dy}] top]
        lappend taken [expr {($x1 + $x2) / 2 + $dx}]
    }
}

# channel: one metal4 track a net, below the upper row
set nets_all {}
foreach {inst cell row nets} $instances {
    foreach net $nets { if {[lsearch $nets_all $net] < 0} { lappend nets_all $net } }
}
set nets_all [lsort $nets_all]
set ytrack -2.0
foreach net $nets_all {
    set track($net) $ytrack
    set ytrack [expr {$ytrack - $pitch_track}]
}
set channel_bottom [expr {$ytrack + $pitch_track - 2.0}]

# lower row: the shifters and the vddl detector flipped, so that their pins face up into the
# channel; each slides right until no pin of its own lies within reach of an upper-row riser
proc clear_of {xs} {
    foreach xc $xs {
        foreach xt $::taken {
            if {abs($xc - $xt) < $::pin_clearance} { return 0 }
        }
    }
    return 1
}
set x 0.0
foreach {inst cell row nets} $instances {
    if {$row ne "bottom"} continue
    lassign $bbox($cell) bx1 by1 bx2 by2
    set ymin 1e9
    dict for {net r} $pins($cell) { set ymin [expr {min($ymin, [lindex $r 1])}] }
    while 1 {
        set dx [expr {$x - $bx1}]
        set xs {}
        dict for {net r} $pins($cell) { lappend xs [expr {([lindex $r 0] + [lindex $r 2]) / 2 + $dx}] }
        if {[clear_of $xs]} break
        set x [expr {$x + 0.5}]
    }
    # flipped top to bottom, the pins' lower ends land on the channel's lower edge
    set dy [expr {$channel_bottom + $ymin}]
    box values [iu $dx] [iu $dy] [iu $dx] [iu $dy]
    getcell $cell v child 0 0
    identify $inst
    set origin($inst) [list $dx $dy -1]
    foreach port [dict get $cell_ports $cell] net $nets {
        lassign [dict get $pins($cell) $port] x1 y1 x2 y2
        lappend stubs [list $net [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$dy - $y1}] bottom]
    }
    set x [expr {$x + ($bx2 - $bx1) + $cell_gap}]
}

# risers from each pin to its net's track
foreach stub $stubs {
    lassign $stub net x1 x2 yp side
    set yt $track($net)
    set xc [expr {($x1 + $x2) / 2}]
    if {$side eq "top"} {
        rect m3 $x1 [expr {$yt - 0.2}] $x2 $yp
    } else {
        rect m3 $x1 $yp $x2 [expr {$yt + 0.2}]
    }
    rect via3 [expr {$xc - 0.16}] [expr {$yt - 0.16}] [expr {$xc + 0.16}] [expr {$yt + 0.16}]
    lappend span($net) $xc
}

# tracks; a top port's track runs on to the macro's left edge, where it is labelled
set left_edge -4.0
foreach net $nets_all {
    set yt $track($net)
    set xl [::tcl::mathfunc::min {*}$span($net)]
    set xr [::tcl::mathfunc::max {*}$span($net)]
    if {[lsearch $ports $net] >= 0} { set xl $left_edge }
    rect m4 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xr + 0.2}] [expr {$yt + 0.2}]
    if {[lsearch $ports $net] >= 0} {
        box values [iu [expr {$xl - 0.2}]] [iu [expr {$yt - 0.2}]] [iu [expr {$xl + 1.0}]] [iu [expr {$yt + 0.2}]]
        label $net c metal4
        port make
    }
}
foreach port $ports {
    if {![info exists span($port)]} { error "port $port has no wire" }
}

# pairs that cancel temperature across blocks, centre to centre
set pairs {
    xptat pnp_array  xdiff q1q2_array  "PTAT pnps to the Q1/Q2 array"
    xload halves     xdiff converters  "load halves to the converters"
    xload strings    xptat resistors   "load R_X strings to R_PTAT and R_1"
    xatest string    xptat resistors   "ATEST R_X string to R_PTAT and R_1"
}
proc mark {inst name} {
    set cell $::cell_of($inst)
    set f [open build/layout/$cell.marks]
    set found {}
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq $name} { set found [lrange $line 1 2] }
    }
    close $f
    if {$found eq ""} { error "$cell has no mark $name" }
    lassign $found x y
    lassign $::origin($inst) dx dy flip
    return [list [expr {$x + $dx}] [expr {$flip * $y + $dy}]]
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
