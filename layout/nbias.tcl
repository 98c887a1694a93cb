# nbias, the NMOS cascode bias of dayexcite with its feed pair and start-up follower
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
file mkdir $build
cd $build

source [file join $root layout common.tcl]

# w 4 with nf 6 extracts as six 4 um fingers. Vias at 70% keep the strips' Metal2 clear of the
# gate rows (M2.b) down to the 1 um follower, where 90% leaves them 0.19 um apart.
proc device {type name x y width length fingers} {
    generate $type $name $x $y [list w $width l $length nf $fingers viasrc 70 viadrn 70]
}

# Metal3 stub from y1 to y2, with Via2 from v1 to v2
proc stub {x1 x2 y1 y2 v1 v2} {
    rectangle metal3 $x1 $y1 $x2 $y2
    rectangle via2 $x1 $v1 $x2 $v2
}

# Metal4 lines across the block, over the devices
set lines {
    iref {0.7 1.4}
    vcn  {1.7 2.4}
    vdd  {2.7 3.4}
    feed {3.7 4.4}
}

# Via3 where a Metal3 stub from low to high crosses a line, clear of the stub's ends
proc tap {x1 x2 name low high} {
    global lines
    lassign [dict get $lines $name] y1 y2
    rectangle via3 $x1 [expr {max($y1, $low + 0.05)}] $x2 [expr {min($y2, $high - 0.05)}]
}

# A strip's stub takes Via2 along the strip's Metal2, from bottom to top, and reaches its line.
proc strip {x centre bottom top name} {
    global lines
    set x1 [expr {$x + $centre - 0.1}]
    set x2 [expr {$x + $centre + 0.1}]
    set high [expr {max($top, [lindex [dict get $lines $name] 1])}]
    stub $x1 $x2 $bottom $high [expr {$bottom + 0.05}] [expr {$top - 0.05}]
    tap $x1 $x2 $name $bottom $high
}

# A gate's stub takes Via2 on the device's upper gate row and reaches down to its line.
proc gate {x centre row name} {
    global lines
    set x1 [expr {$x + $centre - 0.1}]
    set x2 [expr {$x + $centre + 0.1}]
    set low [lindex [dict get $lines $name] 0]
    set high [expr {$row + 0.29}]
    stub $x1 $x2 $low $high [expr {$row + 0.045}] [expr {$row + 0.245}]
    tap $x1 $x2 $name $low $high
}

# nwell of the feed pair as the generator draws it, and the tie ring's centre line 1 um below
set well {-0.77 -0.77 28.07 5.95}
set ring_bottom [expr {[lindex $well 1] - 1.0}]

# Metal1 from an NMOS device's substrate ring down to the tie ring
proc ring_strap {x} {
    global ring_bottom
    rectangle metal1 $x [expr {$ring_bottom - 0.1}] [expr {$x + 0.5}] 0.0
}

load nbias_cells
box values 0 0 0 0

# Positions below are measured from a device's placement corner in the generator's drawing at
# these parameters. A strip's centre is 0.51 um plus one finger pitch (l + 0.38 um) per finger,
# and the upper gate row starts 0.075 um above the active area's top at w + 0.59 um.

# feed pair
#
# One row of six 4 um fingers, xpf1 (A) and xpf2 (B) as ABBA between two dummies. The strips
# take feed, feed, vdd, vcn, vdd, feed, feed, so each dummy finger has source, drain and gate
# on feed and carries no current.
set pair_x 0.0
set pitch 4.38
device sg13_hv_pmos xpf $pair_x 0 4 4 6
foreach index {0 1 2 3 4 5 6} name {feed feed vdd vcn vdd feed feed} {
    strip $pair_x [expr {0.51 + $index * $pitch}] 1.195 3.985 $name
}
gate $pair_x 2.7 4.665 feed

# nwell ring to vdd, by a via stack outside its left side
rectangle metal1 -0.9 2.7 0.0 3.4
foreach layer {via1 via2 via3} {
    rectangle $layer -0.85 2.8 -0.35 3.3
}

# bias diode, source to its own substrate ring
set diode_x 30.0
device sg13_hv_nmos xnb $diode_x 0 2.1 4 1
rectangle metal1 [expr {$diode_x + 0.08}] 0.66 [expr {$diode_x + 0.5}] 2.62
strip $diode_x 4.89 0.91 2.37 vcn
gate $diode_x 2.7 2.765 vcn
ring_strap [expr {$diode_x + 2.5}]

# start-up follower
set follower_x 37.5
device sg13_hv_nmos xns $follower_x 0 1 2 1
strip $follower_x 0.51 0.745 1.435 vcn
strip $follower_x 2.89 0.745 1.435 vdd
# Its strips' Metal2 is too short for the minimum area (M2.d), so we widen it.
foreach centre {0.51 2.89} {
    set x [expr {$follower_x + $centre}]
    rectangle metal2 [expr {$x - 0.15}] 0.745 [expr {$x + 0.15}] 1.435
}
gate $follower_x 1.7 1.665 iref
ring_strap [expr {$follower_x + 1.5}]

# lines, from the left edge to past the follower
set left -1.0
set right [expr {$follower_x + 4.0}]
foreach name {iref vcn vdd feed} {
    lassign [dict get $lines $name] y1 y2
    rectangle metal4 $left $y1 $right $y2
}

# substrate tie ring, its centre line 1 um outside the nwell and 1 um past the lines
#
# We draw the kit's thin-oxide ring, as pcore does, to keep it clear of the thick-oxide width
# and space rules.
lassign $well x1 y1 x2 y2
set ring [list [expr {$x1 - 1.0}] $ring_bottom [expr {$right + 1.0}] [expr {$y2 + 1.0}]]
tie_ring {*}$ring

# flatten into the top cell
select top cell
flatten nbias
load nbias

# port labels
set index 1
foreach name {vcn feed iref vdd} {
    lassign [dict get $lines $name] y1 y2
    net_label $name metal4 $left $y1 [expr {$left + 0.5}] $y2 $index
    incr index
}
lassign $ring x1 y1
net_label vss metal1 [expr {$x1 - 0.08}] [expr {$y1 + 1.0}] [expr {$x1 + 0.08}] [expr {$y1 + 2.0}] $index

select top cell
puts "nbias: [box values] um"
gds write nbias.gds
# Magic warns once for each dummy finger, whose source and drain are both feed, so it reports
# 2 warnings.
extract all
merged_netlist nbias
quit -noprompt
