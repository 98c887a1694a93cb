# pcore, the PMOS output array of dayexcite, drawn from spice/pcore.plan
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
file mkdir $build
cd $build

# floor plan
set plan {}
set handle [open [file join $root spice pcore.plan]]
foreach text [split [read $handle] "\n"] {
    set text [string trim $text]
    if {$text eq "" || [string index $text 0] eq "#"} continue
    lappend plan $text
}
close $handle
set rows [llength $plan]
set columns [string length [lindex $plan 0]]
foreach text $plan {
    if {[string length $text] != $columns || ![regexp {^[DLHX]+$} $text]} {
        puts stderr "pcore.plan: bad row '$text'"
        exit 1
    }
}

# Every device sits in its own ring of nwell ties, shared with its neighbours, so the
# pitch is the ring's outer size less one ring width. The positions below are measured
# from a device's placement corner in the generator's drawing at these parameters.
set pitch_x 14.54
set pitch_y 9.68
set unit_height [expr {2 * $pitch_y}]
set strips {0.51 3.89 7.27 10.65 14.03}
set strip_bottom 1.035
set strip_top 8.645
set via_bottom [expr {$strip_bottom + 0.05}]
set via_top [expr {$strip_top - 0.05}]
set gate_row {0.225 0.515}
set gate_x {2.1 2.3}

# Metal4 lines of a unit, from its corner: the mirror row, then the cascode row
set lines {
    pg       {1.4 2.2}
    pgh      {2.8 3.6}
    vdd      {4.2 8.6}
    inner    {9.2 10.0}
    vcp      {10.6 11.4}
    vdd_top  {12.0 14.0}
    out      {14.6 15.8}
    pgd      {16.4 17.2}
}
set gate_line {D pg L pg H pgh X vdd}
set cascode_gate_line {D vcp L vcp H vcp X vdd_top}
set drain_line {D pgd L out H out X vdd_top}

# vdd straps on TopMetal1, one over each unit column
set strap {2.5 12.0}
set bar {-7.0 -1.0}

source [file join $root layout common.tcl]

# w 8.5 with nf 4 extracts as four 8.5 um fingers. Vias at 90% keep the strips' Metal2 clear
# of the gate rows (M2.b).
proc device {name x y width fingers} {
    generate sg13_hv_pmos $name $x $y [list w $width l 3 nf $fingers viasrc 90 viadrn 90]
}

# Metal3 stub from y1 to y2, with Via2 from v1 to v2
proc stub {x1 x2 y1 y2 v1 v2} {
    rectangle metal3 $x1 $y1 $x2 $y2
    rectangle via2 $x1 $v1 $x2 $v2
}

# Via3 where a Metal3 stub from low to high crosses a line, clear of the stub's ends
proc tap {x1 x2 base name {low -1e9} {high 1e9}} {
    global lines
    lassign [dict get $lines $name] y1 y2
    set y1 [expr {max($base + $y1, $low + 0.05)}]
    set y2 [expr {min($base + $y2, $high - 0.05)}]
    rectangle via3 $x1 $y1 $x2 $y2
}

proc strip_x {index} {
    global strips
    set centre [lindex $strips $index]
    return [list [expr {$centre - 0.1}] [expr {$centre + 0.1}]]
}

proc unit {kind row column x y} {
    global pitch_y strip_bottom strip_top via_bottom via_top gate_row gate_x
    global lines gate_line cascode_gate_line drain_line
    device m_${row}_$column $x $y 8.5 4
    device c_${row}_$column $x [expr {$y + $pitch_y}] 8.5 4
    set top [expr {$y + $pitch_y}]

    # mirror guard ring to its outer source strips
    rectangle metal1 [expr {$x + 0.08}] [expr {$y + 0.66}] [expr {$x + 0.5}] [expr {$y + 9.02}]
    rectangle metal1 [expr {$x + 14.04}] [expr {$y + 0.66}] [expr {$x + 14.46}] [expr {$y + 9.02}]

    # mirror sources to vdd
    foreach index {0 2 4} {
        lassign [strip_x $index] x1 x2
        set x1 [expr {$x + $x1}]
        set x2 [expr {$x + $x2}]
        stub $x1 $x2 [expr {$y + $strip_bottom}] [expr {$y + $strip_top}] \
            [expr {$y + $via_bottom}] [expr {$y + $via_top}]
        tap $x1 $x2 $y vdd
    }

    # inner nodes, mirror drains up to cascode sources
    foreach index {1 3} {
        lassign [strip_x $index] x1 x2
        set x1 [expr {$x + $x1}]
        set x2 [expr {$x + $x2}]
        stub $x1 $x2 [expr {$y + $strip_bottom}] [expr {$top + $strip_top}] \
            [expr {$y + $via_bottom}] [expr {$y + $via_top}]
        rectangle via2 $x1 [expr {$top + $via_bottom}] $x2 [expr {$top + $via_top}]
        tap $x1 $x2 $y inner
        if {$kind eq "X"} {tap $x1 $x2 $y vdd}
    }
    lassign [dict get $lines inner] y1 y2
    rectangle metal4 [expr {$x + [lindex [strip_x 1] 0]}] [expr {$y + $y1}] \
        [expr {$x + [lindex [strip_x 3] 1]}] [expr {$y + $y2}]

    # cascode drains
    foreach index {0 2 4} {
        lassign [strip_x $index] x1 x2
        set x1 [expr {$x + $x1}]
        set x2 [expr {$x + $x2}]
        stub $x1 $x2 [expr {$top + $strip_bottom}] [expr {$top + $strip_top}] \
            [expr {$top + $via_bottom}] [expr {$top + $via_top}]
        tap $x1 $x2 $y [dict get $drain_line $kind]
    }

    # gates, each stub long enough for every line it may take
    lassign $gate_x x1 x2
    set x1 [expr {$x + $x1}]
    set x2 [expr {$x + $x2}]
    lassign $gate_row g1 g2
    stub $x1 $x2 [expr {$y + $g1}] [expr {$y + 5.0}] [expr {$y + $g1 + 0.045}] [expr {$y + $g2 - 0.045}]
    tap $x1 $x2 $y [dict get $gate_line $kind] $y [expr {$y + 5.0}]
    stub $x1 $x2 [expr {$top + $g1}] [expr {$y + 12.8}] [expr {$top + $g1 + 0.045}] [expr {$top + $g2 - 0.045}]
    tap $x1 $x2 $y [dict get $cascode_gate_line $kind] $y [expr {$y + 12.8}]
}

load pcore_cells
box values 0 0 0 0

# units
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($rows - 1 - $row) * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set kind [string index [lindex $plan $row] $column]
        unit $kind $row $column [expr {$column * $pitch_x}] $y
    }
}

set right [expr {($columns - 1) * $pitch_x + 14.69}]
set top_line [expr {($rows - 1) * $unit_height}]

# collectors on Metal3 beside the array
set collectors [list \
    vcp {-4.0 -3.0} pg {-6.0 -5.0} pgh {-8.0 -7.0} \
    out [list [expr {$right + 2.0}] [expr {$right + 3.0}]] \
    pgd [list [expr {$right + 4.0}] [expr {$right + 5.0}]]]

# cascode bias diode, left of the collectors in the bottom unit row
set diode_x -14.0
device mpb $diode_x 0 6 1
rectangle metal1 [expr {$diode_x + 0.08}] 0.66 [expr {$diode_x + 0.5}] 6.52
lassign [strip_x 0] x1 x2
stub [expr {$diode_x + $x1}] [expr {$diode_x + $x2}] 0.91 6.27 0.96 6.22
tap [expr {$diode_x + $x1}] [expr {$diode_x + $x2}] 0 vdd 0.91 6.27
lassign [strip_x 1] x1 x2
stub [expr {$diode_x + $x1}] [expr {$diode_x + $x2}] 0.91 11.4 0.96 6.22
tap [expr {$diode_x + $x1}] [expr {$diode_x + $x2}] 0 vcp
lassign $gate_x x1 x2
lassign $gate_row g1 g2
stub [expr {$diode_x + $x1}] [expr {$diode_x + $x2}] $g1 11.4 [expr {$g1 + 0.045}] [expr {$g2 - 0.045}]
tap [expr {$diode_x + $x1}] [expr {$diode_x + $x2}] 0 vcp

# Metal4 lines along each unit row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($rows - 1 - $row) * $unit_height}]
    set start [expr {$row == $rows - 1 ? $diode_x - 0.5 : -0.5}]
    foreach name {vdd vdd_top} {
        lassign [dict get $lines $name] y1 y2
        set left [expr {$name eq "vdd" ? $start : -0.5}]
        rectangle metal4 $left [expr {$y + $y1}] [expr {$right - 0.2}] [expr {$y + $y2}]
    }
    foreach name {pg pgh vcp} {
        lassign [dict get $lines $name] y1 y2
        set left [lindex [dict get $collectors $name] 0]
        if {$name eq "vcp" && $row == $rows - 1} {set left [expr {$diode_x + 1.6}]}
        rectangle metal4 $left [expr {$y + $y1}] [expr {$right - 0.2}] [expr {$y + $y2}]
        lassign [dict get $collectors $name] x1 x2
        tap $x1 $x2 $y $name
    }
    foreach name {out pgd} {
        lassign [dict get $lines $name] y1 y2
        lassign [dict get $collectors $name] x1 x2
        rectangle metal4 -0.5 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
        tap $x1 $x2 $y $name
    }
}
foreach name {vcp pg pgh out pgd} {
    lassign [dict get $collectors $name] x1 x2
    lassign [dict get $lines $name] y1 y2
    rectangle metal3 $x1 [expr {$y1 - 2.0}] $x2 [expr {$top_line + $y2}]
}

# vdd straps and bar
#
# Extraction is capacitance only, so we work out the source rail drop by hand, on the
# high range: 22 live units at 10 uA, 220 uA in all, fed at the vdd label in the middle
# of the bar. We take TopMetal1 at 21 mOhm/sq, the kit's high resistance corner (18 is
# typical), so a 9.5 um strap is 2.21 mOhm per um and the 6 um bar 3.50 mOhm per um.
# We let each strap feed its own column and count no help from the Metal4 buses across
# the columns. The via stacks and the Metal4 under a strap are alike in every unit, so
# their drop is common to all units. Columns 2 to 5 hold 4 live units, 1 and 6 hold 3,
# and a unit's tap sits 6.4 um above its corner. In mOhm/um x uA um, giving nV:
#   bar to column 6:           3.50 x (7.25 x 110 + 14.54 x 70 + 14.54 x 30)  = 7.9 uV
#   strap 6 to its top unit:   2.21 x (46.12 x 30 + 19.36 x 20 + 19.36 x 10)   = 4.3 uV
#   bar to column 4:           3.50 x 7.25 x 110                               = 2.8 uV
#   strap 4 to its bottom unit: 2.21 x 26.76 x 40                              = 2.4 uV
# The worst drop between two live units is 7.9 + 4.3 - 2.8 - 2.4 = 7.0 uV, well under
# the 100 uV (0.9% of a unit's current per mV at gm/Id near 9/V) that we allow.
# pcore can't choose where the level above feeds vdd. Fed at one end of the bar instead,
# the bar carries 220, 190, 150, 110, 70 and 30 uA over its six 14.54 um spans, so column 6
# sits 3.50 x 14.54 x 770 = 39.2 uV down and column 1 11.2 uV down. With the straps
# the worst drop is 39.2 + 4.3 - 11.2 - 1.8 = 30.5 uV, still under the 100 uV.
lassign $strap s1 s2
lassign $bar b1 b2
set strap_top [expr {$top_line + $unit_height - 1.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x1 [expr {$column * $pitch_x + $s1}]
    set x2 [expr {$column * $pitch_x + $s2}]
    rectangle metal6 $x1 $b1 $x2 $strap_top
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($rows - 1 - $row) * $unit_height}]
        foreach name {vdd vdd_top} {
            lassign [dict get $lines $name] y1 y2
            set y1 [expr {$y + $y1}]
            set y2 [expr {$y + $y2}]
            rectangle metal5 $x1 $y1 $x2 $y2
            rectangle via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
            rectangle via5 [expr {$x1 + 0.42}] [expr {$y1 + 0.1}] [expr {$x2 - 0.42}] [expr {$y2 - 0.1}]
        }
    }
}
rectangle metal6 $s1 $b1 [expr {($columns - 1) * $pitch_x + $s2}] $b2

# substrate tie ring around the array and MPB, its centre line 1 um outside their nwells
#
# The nwells reach 0.77 um past the device corners. We draw the kit's thin-oxide ring: a tie
# has no gate oxide, and it keeps the ring clear of the thick-oxide width and space rules.
set well 0.77
set ring [list [expr {$diode_x - $well - 1.0}] [expr {-$well - 1.0}] \
    [expr {$columns * $pitch_x + $well + 1.0}] [expr {$rows * $unit_height + $well + 1.0}]]
tie_ring {*}$ring

# flatten into the top cell
select top cell
flatten pcore
load pcore

# port labels
set centre [expr {$columns * $pitch_x / 2.0}]
set index 1
foreach {name layer} {vdd metal6 pgd metal3 pg metal3 pgh metal3 vcp metal3 out metal3 vss metal1} {
    if {$name eq "vdd"} {
        set area [list [expr {$centre - 1.0}] $b1 [expr {$centre + 1.0}] $b2]
    } elseif {$name eq "vss"} {
        lassign $ring x1 y1
        set area [list [expr {$x1 - 0.08}] [expr {$y1 + 1.0}] [expr {$x1 + 0.08}] [expr {$y1 + 2.0}]]
    } else {
        lassign [dict get $collectors $name] x1 x2
        lassign [dict get $lines $name] y1 y2
        set area [list $x1 [expr {$y1 - 2.0}] $x2 [expr {$y1 - 1.0}]]
    }
    net_label $name $layer {*}$area $index
    incr index
}

select top cell
puts "pcore: [box values] um"
gds write pcore.gds
# Magic warns once for each dummy finger, whose source and drain are both vdd, so it reports
# 26 units x 2 devices x 4 fingers = 208 warnings.
extract all
quit -noprompt
