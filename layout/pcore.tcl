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
    if {[string length $text] != $columns || ![regexp {^[DLlHhX]+$} $text]} {
        puts stderr "pcore.plan: bad row '$text'"
        exit 1
    }
}

# Every device sits in its own ring of nwell ties, shared with its neighbours, so the
# pitch is the ring's outer size less one ring width. The positions below are measured
# from a device's placement corner in the generator's drawing at these parameters.
set pitch_x 14.54
set pitch_y 9.68
set unit_height [expr {3 * $pitch_y}]
set strips {0.51 3.89 7.27 10.65 14.03}
set strip_bottom 1.035
set strip_top 8.645
set gate_row {0.225 0.515}
set gate_x {2.1 2.3}

# A unit stacks its mirror device, its straight cascode and its crossed cascode. Its Metal4
# lines with their nets, from the unit's corner, one device row after the other
set lines {
    pg            {pg 1.2 2.0}
    pgh           {pgh 2.4 3.2}
    pgb           {pgb 3.6 4.4}
    pghb          {pghb 4.8 5.6}
    vdd           {vdd 6.0 8.4}
    inner         {inner 8.9 9.7}
    vcp           {vcp 10.88 11.68}
    vcs           {vcs 12.08 12.88}
    vdd_straight  {vdd 13.28 14.48}
    out           {out 14.88 15.68}
    outb          {outb 16.08 16.88}
    pgd           {pgd 17.28 18.08}
    vcx           {vcx 20.56 21.36}
    vdd_crossed   {vdd 21.96 23.16}
    out_crossed   {out 23.76 24.56}
    outb_crossed  {outb 25.16 25.96}
    pgd_crossed   {pgd 26.56 27.36}
}
# lines of each kind: mirror gate, straight gate and drain, crossed gate and drain
set wiring {
    D {pg vcp pgd vdd_crossed pgd_crossed}
    L {pg vcs out vcx outb_crossed}
    l {pgb vcs outb vcx out_crossed}
    H {pgh vcs out vcx outb_crossed}
    h {pghb vcs outb vcx out_crossed}
    X {vdd vdd_straight vdd_straight vdd_crossed vdd_crossed}
}
# Each device row's gate stub runs up to that row's vdd line, which the dummies take.
set gate_top {6.6 14.0 22.6}

# Metal3 collectors, left of the array from the inside out and right of it, and the lines
# of the bottom unit row that run on to the block's edge as the ports
set left {vcp pg pgh pgb pghb vcs vcx pgd}
set right [expr {($columns - 1) * $pitch_x + 14.69}]
set collectors {}
foreach name $left {
    set x [expr {-3.0 - 1.2 * [lsearch $left $name]}]
    dict set collectors $name [list $x [expr {$x + 0.8}]]
}
dict set collectors out [list [expr {$right + 1.0}] [expr {$right + 2.0}]]
dict set collectors outb [list [expr {$right + 2.4}] [expr {$right + 3.4}]]
set ports {pg pgh pgb pghb vcp vcs pgd vcx out outb}

# cascode bias diodes below the left collectors, sharing one ring, with their own lines
set diode_y -6.0
set mpq_x -12.2
set mpb_x -7.8
set diode_lines {vdd {-4.6 -3.4} vcp {-2.0 -1.2} vcq {-2.0 -1.2}}

# substrate tie ring around the array, the diodes and the collectors, its centre line 1 um
# outside the nwells, which reach 0.77 um past the device corners
#
# We draw the kit's thin-oxide ring: a tie has no gate oxide, and it keeps the ring clear of the
# thick-oxide width and space rules. Its pSD reaches 0.18 um past the centre line, and that is
# the block's edge, where the ports end.
set well 0.77
set ring [list [expr {$mpq_x - $well - 1.0}] [expr {$diode_y - $well - 1.0}] \
    [expr {[lindex [dict get $collectors outb] 1] + 0.5}] \
    [expr {$rows * $unit_height + $well + 1.0}]]
lassign $ring ring_x1 ring_y1 ring_x2 ring_y2
set edge_left [expr {$ring_x1 - 0.18}]
set edge_right [expr {$ring_x2 + 0.18}]
set edge_bottom [expr {$ring_y1 - 0.18}]

# vdd straps on TopMetal1, one over each unit column, and the bar at the bottom edge
set strap {2.5 12.0}
set bar [list $edge_bottom [expr {$edge_bottom + 6.0}]]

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

# Via3 where a Metal3 stub from low to high crosses a line from y1 to y2, clear of the stub's ends
proc tap {x1 x2 y1 y2 {low -1e9} {high 1e9}} {
    rectangle via3 $x1 [expr {max($y1, $low + 0.05)}] $x2 [expr {min($y2, $high - 0.05)}]
}

# span of a unit line above the corner y
proc line {name y} {
    global lines
    lassign [dict get $lines $name] net y1 y2
    return [list [expr {$y + $y1}] [expr {$y + $y2}]]
}

proc strip_x {x index} {
    global strips
    set centre [expr {$x + [lindex $strips $index]}]
    return [list [expr {$centre - 0.1}] [expr {$centre + 0.1}]]
}

# Metal3 on one strip of a unit through device rows first to last, with Via2 in each
proc strip {x y index first last} {
    global pitch_y strip_bottom strip_top
    lassign [strip_x $x $index] x1 x2
    rectangle metal3 $x1 [expr {$y + $first * $pitch_y + $strip_bottom}] \
        $x2 [expr {$y + $last * $pitch_y + $strip_top}]
    for {set level $first} {$level <= $last} {incr level} {
        set base [expr {$y + $level * $pitch_y}]
        rectangle via2 $x1 [expr {$base + $strip_bottom + 0.05}] $x2 [expr {$base + $strip_top - 0.05}]
    }
    return [list $x1 $x2]
}

# gate stub of one device row, from its gate contacts up to top, tapped on the line given
proc gate {x y level top name} {
    global pitch_y gate_row gate_x
    lassign $gate_x x1 x2
    set x1 [expr {$x + $x1}]
    set x2 [expr {$x + $x2}]
    lassign $gate_row g1 g2
    set base [expr {$y + $level * $pitch_y}]
    set top [expr {$y + $top}]
    stub $x1 $x2 [expr {$base + $g1}] $top [expr {$base + $g1 + 0.045}] [expr {$base + $g2 - 0.045}]
    tap $x1 $x2 {*}[line $name $y] [expr {$base + $g1}] $top
}

proc unit {kind row column x y} {
    global pitch_y wiring gate_top
    lassign [dict get $wiring $kind] mirror_gate straight_gate straight_drain crossed_gate crossed_drain
    foreach {name level} {m 0 s 1 c 2} {
        device ${name}_${row}_$column $x [expr {$y + $level * $pitch_y}] 8.5 4
    }

    # mirror guard ring to its outer source strips
    rectangle metal1 [expr {$x + 0.08}] [expr {$y + 0.66}] [expr {$x + 0.5}] [expr {$y + 9.02}]
    rectangle metal1 [expr {$x + 14.04}] [expr {$y + 0.66}] [expr {$x + 14.46}] [expr {$y + 9.02}]

    # mirror sources to vdd
    foreach index {0 2 4} {
        tap {*}[strip $x $y $index 0 0] {*}[line vdd $y]
    }

    # inner node, mirror drains up through both cascodes' sources
    foreach index {1 3} {
        set span [strip $x $y $index 0 2]
        tap {*}$span {*}[line inner $y]
        if {$kind eq "X"} {tap {*}$span {*}[line vdd $y]}
    }
    rectangle metal4 [lindex [strip_x $x 1] 0] [lindex [line inner $y] 0] \
        [lindex [strip_x $x 3] 1] [lindex [line inner $y] 1]

    # cascode drains
    foreach index {0 2 4} {
        tap {*}[strip $x $y $index 1 1] {*}[line $straight_drain $y]
        tap {*}[strip $x $y $index 2 2] {*}[line $crossed_drain $y]
    }

    # gates
    foreach level {0 1 2} name [list $mirror_gate $straight_gate $crossed_gate] {
        gate $x $y $level [lindex $gate_top $level] $name
    }
}

# bias diode with its source on the diodes' vdd line and its drain and gate on its own
proc diode {name x y net} {
    global diode_lines gate_row gate_x
    device $name $x $y 6 1
    rectangle metal1 [expr {$x + 0.08}] [expr {$y + 0.66}] [expr {$x + 0.5}] [expr {$y + 6.52}]
    foreach index {0 1} line [list vdd $net] {
        lassign [strip_x $x $index] x1 x2
        stub $x1 $x2 [expr {$y + 0.91}] [expr {$y + 6.27}] [expr {$y + 0.96}] [expr {$y + 6.22}]
        tap $x1 $x2 {*}[dict get $diode_lines $line]
    }
    lassign $gate_x x1 x2
    lassign $gate_row g1 g2
    lassign [dict get $diode_lines $net] y1 y2
    stub [expr {$x + $x1}] [expr {$x + $x2}] [expr {$y + $g1}] [expr {$y2 + 0.1}] \
        [expr {$y + $g1 + 0.045}] [expr {$y + $g2 - 0.045}]
    tap [expr {$x + $x1}] [expr {$x + $x2}] $y1 $y2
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
set top_line [expr {($rows - 1) * $unit_height}]

# bias diodes, with vdd under the bar, vcp to its collector and vcq to the edge
diode mpq $mpq_x $diode_y vcq
diode mpb $mpb_x $diode_y vcp
lassign [dict get $diode_lines vdd] y1 y2
set vdd_x1 [expr {$mpq_x + 0.31}]
set vdd_x2 [expr {$mpb_x + 0.71}]
rectangle metal4 $vdd_x1 $y1 $vdd_x2 $y2
rectangle metal5 $vdd_x1 $y1 $vdd_x2 $y2
rectangle via4 [expr {$vdd_x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$vdd_x2 - 0.1}] [expr {$y2 - 0.1}]
rectangle via5 [expr {$vdd_x1 + 0.42}] [expr {$y1 + 0.1}] [expr {$vdd_x2 - 0.42}] [expr {$y2 - 0.1}]
lassign [dict get $diode_lines vcp] y1 y2
lassign [dict get $collectors vcp] x1 x2
rectangle metal4 [expr {$mpb_x + 2.0}] $y1 $x2 $y2
tap $x1 $x2 $y1 $y2
lassign [dict get $diode_lines vcq] y1 y2
rectangle metal4 $edge_left $y1 [expr {$mpq_x + 4.09}] $y2

# Metal4 lines along each unit row, each from its collector, or from the edge for a port
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($rows - 1 - $row) * $unit_height}]
    dict for {name spec} $lines {
        set net [lindex $spec 0]
        if {$net eq "inner"} continue
        lassign [line $name $y] y1 y2
        set port [expr {$row == $rows - 1 && $name in $ports}]
        if {$net eq "vdd"} {
            rectangle metal4 -0.5 $y1 [expr {$right - 0.2}] $y2
            continue
        }
        lassign [dict get $collectors $net] x1 x2
        if {$net in {out outb}} {
            # outb's port line runs to the left edge too, where control's shunt joins it
            set start [expr {$port && $net eq "outb" ? $edge_left : -0.5}]
            rectangle metal4 $start $y1 [expr {$port ? $edge_right : $x2}] $y2
        } else {
            rectangle metal4 [expr {$port ? $edge_left : $x1}] $y1 [expr {$right - 0.2}] $y2
        }
        tap $x1 $x2 $y1 $y2
    }
}

# collectors, each from its lowest line to its highest
dict for {net span} $collectors {
    lassign $span x1 x2
    set y1 1e9
    set y2 -1e9
    dict for {name spec} $lines {
        lassign $spec line_net low high
        if {$line_net ne $net} continue
        set y1 [expr {min($y1, $low)}]
        set y2 [expr {max($y2, $top_line + $high)}]
    }
    if {$net eq "vcp"} {set y1 [lindex [dict get $diode_lines vcp] 0]}
    rectangle metal3 $x1 [expr {$y1 - 0.5}] $x2 [expr {$y2 + 0.5}]
}

# vdd straps and bar
#
# Extraction is capacitance only, so we work out the source rail drop by hand, for the worst
# case of both outputs on the high range: 42 live units at 10 uA, 420 uA in all, fed at the
# vdd label in the middle of the bar. We take TopMetal1 at 21 mOhm/sq, the kit's high
# resistance corner (18 is typical), so a 9.5 um strap is 2.21 mOhm per um and the 6 um bar
# 3.50 mOhm per um. We let each strap feed its own column and count no help from the Metal4
# lines across the columns. The via stacks and the Metal4 under a strap are alike in every
# unit, so their drop is common to all units. Columns 1 to 6 hold 7 live units each, a unit's
# tap sits 7.2 um above its corner and the lowest live unit's tap 38.19 um above the bar. The
# two bias diodes draw 20 uA from the bar's left end. In mOhm/um x uA um, giving nV:
#   bar to column 1:           3.50 x (7.29 x 230 + 14.54 x 160 + 14.54 x 90)  = 18.6 uV
#   strap 1 to its top unit:   2.21 x (38.19 x 70 + 29.04 x 210)              = 19.4 uV
#   bar to column 4:           3.50 x 7.25 x 210                              =  5.3 uV
#   strap 4 to its bottom unit: 2.21 x 38.19 x 70                             =  5.9 uV
# The worst drop between two live units is 18.6 + 19.4 - 5.3 - 5.9 = 26.8 uV, under the
# 100 uV (0.9% of a unit's current per mV at gm/Id near 9/V) that we allow.
# pcore can't choose where the level above feeds vdd. Fed at the right-hand end of the bar
# instead, the worse end, the bar carries 440 uA over the 19.29 um to column 6 and then 370,
# 300, 230, 160 and 90 uA over the 14.54 um spans to column 1, so column 6 sits
# 3.50 x 19.29 x 440 = 29.7 uV down and column 1 29.7 + 3.50 x 14.54 x 1150 = 88.2 uV down.
# With the straps the worst drop is 88.2 + 19.4 - 29.7 - 5.9 = 72.0 uV, still under the 100 uV.
lassign $strap s1 s2
lassign $bar b1 b2
set strap_top [expr {$top_line + $unit_height - 1.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x1 [expr {$column * $pitch_x + $s1}]
    set x2 [expr {$column * $pitch_x + $s2}]
    rectangle metal6 $x1 $b1 $x2 $strap_top
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($rows - 1 - $row) * $unit_height}]
        foreach name {vdd vdd_straight vdd_crossed} {
            lassign [line $name $y] y1 y2
            rectangle metal5 $x1 $y1 $x2 $y2
            rectangle via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
            rectangle via5 [expr {$x1 + 0.42}] [expr {$y1 + 0.1}] [expr {$x2 - 0.42}] [expr {$y2 - 0.1}]
        }
    }
}
rectangle metal6 [expr {$vdd_x1 - 0.2}] $b1 [expr {($columns - 1) * $pitch_x + $s2}] $b2

tie_ring {*}$ring

# flatten into the top cell
select top cell
flatten pcore
load pcore

# port labels at the block's edge
set centre [expr {$columns * $pitch_x / 2.0}]
set index 1
foreach name {vdd pgd pg pgh vcp out vss pgb pghb vcq vcs vcx outb} {
    if {$name eq "vdd"} {
        net_label vdd metal6 [expr {$centre - 1.0}] $b1 [expr {$centre + 1.0}] $b2 $index
    } elseif {$name eq "vss"} {
        net_label vss metal1 [expr {$ring_x1 - 0.08}] [expr {$ring_y1 + 1.0}] \
            [expr {$ring_x1 + 0.08}] [expr {$ring_y1 + 2.0}] $index
    } elseif {$name eq "vcq"} {
        lassign [dict get $diode_lines vcq] y1 y2
        net_label vcq metal4 $edge_left $y1 [expr {$edge_left + 1.0}] $y2 $index
    } elseif {$name in {out outb}} {
        lassign [line $name 0] y1 y2
        net_label $name metal4 [expr {$edge_right - 1.0}] $y1 $edge_right $y2 $index
    } else {
        lassign [line $name 0] y1 y2
        net_label $name metal4 $edge_left $y1 [expr {$edge_left + 1.0}] $y2 $index
    }
    incr index
}

# inner nets of the live units, named as spice/pcore.py names them
# Benches set node sets on these nets, and extraction keeps a net's name only where it is
# labelled in the top cell.
set prefixes {D d L la l lb H ha h hb}
set counts {}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($rows - 1 - $row) * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set kind [string index [lindex $plan $row] $column]
        if {$kind eq "X"} continue
        dict incr counts $kind
        set x [expr {$column * $pitch_x}]
        lassign [line inner $y] y1 y2
        net_label s_[dict get $prefixes $kind][dict get $counts $kind] metal4 \
            [lindex [strip_x $x 1] 0] $y1 [lindex [strip_x $x 3] 1] $y2
    }
}

select top cell
puts "pcore: [box values] um"
gds write pcore.gds
# Magic warns once for each dummy finger, whose source and drain are both vdd, so it reports
# 30 units x 3 devices x 4 fingers = 360 warnings.
extract all
merged_netlist pcore
quit -noprompt
