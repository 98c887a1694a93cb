# dayexcite, the four drawn blocks and the wires between them
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
set lef [file join $root build lef dayexcite.lef]
file mkdir $build [file dirname $lef]
file delete $lef
cd $build

source [file join $root layout common.tcl]

# the blocks as make layout builds them
foreach block {nmirror nbias pcore control} {
    if {![file exists $block.gds]} {
        puts stderr "dayexcite: build/layout/$block.gds is missing"
        exit 1
    }
    gds read $block.gds
}

load dayexcite_cells
box values 0 0 0 0

# floor plan, each block's origin in the assembly
#
# pcore stands at the right, its gate and bias ports to the left, with control beside it.
# nmirror lies above control and nbias, its switch pins facing down, and the channel between
# them carries the trim lines and the nets that join the blocks. pcore stands high enough that
# its port lines lie in the channel, and the channel's tracks for them run straight into them.
# The instances take the names of the schematic's, so the blocks' labels name their nets as the
# schematic does once flattened.
set origins {
    nmirror {55.15 67.35}
    nbias   {185.35 4.92}
    pcore   {474.5 39.8}
    control {241.45 16.01}
}
dict for {block origin} $origins {
    lassign $origin x y
    box values 0 0 0 0
    getcell $block child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify x$block
}

# a block's own coordinates in the assembly
proc x_in {block x} {
    global origins
    return [expr {[lindex [dict get $origins $block] 0] + $x}]
}
proc y_in {block y} {
    global origins
    return [expr {[lindex [dict get $origins $block] 1] + $y}]
}

# outline, the substrate tie ring's centre line 0.15 um inside it
set width 598.0
set height 306.0
tie_ring 0.15 0.15 [expr {$width - 0.15}] [expr {$height - 0.15}]

# channel
#
# Each net that crosses the channel has a Metal4 track there. Control's risers reach the
# tracks on Metal5 from below, nmirror's pins and collectors on Metal3 from above. The tracks
# of pcore's nets lie on pcore's port lines, which reach its left edge in its bottom unit row,
# and the other nets' tracks fill the gaps between them and end short of pcore.
set tracks {
    range  {26.6 27.0}
    pd     {27.4 27.8}
    trim5  {28.2 28.6}
    trim4  {29.0 29.4}
    trim3  {29.8 30.2}
    trim2  {30.6 31.0}
    trim1  {31.4 31.8}
    trim0  {32.2 32.6}
    enb    {33.0 33.4}
    swap   {33.8 34.2}
    vss    {34.6 35.8}
    vdd    {36.2 37.4}
    vcq    {37.8 38.6}
    iref   {39.0 39.4}
    vcn    {40.2 40.6}
    pg     {41.0 41.8}
    pgh    {42.2 43.0}
    pgb    {43.4 44.2}
    pghb   {44.6 45.4}
    feed   {45.8 46.2}
    steer5 {46.6 47.0}
    dump5  {47.4 47.8}
    steer4 {48.2 48.6}
    dump4  {49.0 49.4}
    steer3 {49.8 50.2}
    vcp    {50.68 51.48}
    vcs    {51.88 52.68}
    dump3  {53.08 53.48}
    steer2 {53.88 54.28}
    dump2  {54.68 55.08}
    outb   {55.88 56.68}
    pgd    {57.08 57.88}
    steer1 {58.28 58.68}
    dump1  {59.08 59.48}
    vcx    {60.36 61.16}
    steer0 {61.56 61.96}
    dump0  {62.36 62.76}
}
set reach {}

proc centre {net} {
    global tracks
    lassign [dict get $tracks $net] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# a via where a vertical wire at x meets a net's track
proc tap {net via x} {
    global reach
    set y [centre $net]
    rectangle $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    dict lappend reach $net $x
}

# Metal5 from control's riser at its top edge, y 10.09, up to the track
proc riser {net x} {
    set x [x_in control $x]
    rectangle metal5 [expr {$x - 0.2}] [y_in control 10.09] [expr {$x + 0.2}] [expr {[centre $net] + 0.2}]
    tap $net via4 $x
}

# Metal3 from nmirror's bottom edge, y -4.15, down to the track, x1 to x2 in nmirror
proc drop {net x1 x2} {
    set x1 [x_in nmirror $x1]
    set x2 [x_in nmirror $x2]
    rectangle metal3 $x1 [expr {[centre $net] - 0.2}] $x2 [y_in nmirror -4.15]
    tap $net via3 [expr {($x1 + $x2) / 2.0}]
}

# nmirror's switch pins
set pins {
    steer5 13.48 dump5 15.88 steer4 64.78 dump4 67.18 steer3 116.08 dump3 118.48
    steer2 167.38 dump2 169.78 steer1 218.68 dump1 221.08 steer0 269.98 dump0 272.38
}
dict for {net x} $pins {
    drop $net [expr {$x - 0.2}] [expr {$x + 0.2}]
}

# control's risers, its ng on iref
set risers {
    range 27.55 pd 23.75 vdd 106.05 vss 92.05 ng 56.11 vcn 50.60 pg 98.01 pgh 53.87 vcp 89.64
    trim5 0.95 trim4 4.75 trim3 8.55 trim2 12.35 trim1 16.15 trim0 19.95
    steer5 2.41 dump5 1.68 steer4 6.21 dump4 5.48 steer3 10.01 dump3 9.28
    steer2 13.81 dump2 13.08 steer1 17.61 dump1 16.88 steer0 21.41 dump0 20.68
    enb 103.89 swap 152.89 pgb 116.78 pghb 144.42 vcq 187.35 vcs 204.09 vcx 173.01 outb 105.35
}
dict for {net x} $risers {
    riser [expr {$net eq "ng" ? "iref" : $net}] $x
}

# logic pins, on Metal3 from their tracks down to the bottom edge left of control
set logic {}
set logic_x 229.6
foreach net {range pd trim5 trim4 trim3 trim2 trim1 trim0 enb swap} {
    rectangle metal3 [expr {$logic_x - 0.2}] 0 [expr {$logic_x + 0.2}] [expr {[centre $net] + 0.2}]
    tap $net via3 $logic_x
    dict set logic $net $logic_x
    set logic_x [expr {$logic_x + 1.0}]
}

# nmirror's collectors: vdd, pgd onto pg, and iref
drop vdd -49.0 -48.0
drop pg 286.19 287.19
drop iref 288.19 289.19

# the ng join, nmirror's ng collector onto the iref track
drop iref -47.0 -46.0

# column between nmirror and pcore
#
# nmirror's vcn, vcp, feed and vcq lines leave its right edge and turn down on Metal3 to their
# tracks.
foreach {net y1 y2 x} {vcn 52.0 52.8 348.4 vcp 64.6 65.4 349.3 feed 66.0 66.8 350.2 vcq 67.4 68.2 351.1} {
    set y1 [y_in nmirror $y1]
    set y2 [y_in nmirror $y2]
    rectangle metal4 [x_in nmirror 292.34] $y1 [expr {$x + 0.3}] $y2
    rectangle via3 [expr {$x - 0.1}] [expr {($y1 + $y2) / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {($y1 + $y2) / 2.0 + 0.1}]
    rectangle metal3 [expr {$x - 0.2}] [expr {[centre $net] - 0.2}] [expr {$x + 0.2}] $y2
    tap $net via3 $x
}

# nbias, its ports at its left edge, from Metal3 beside it onto its lines
foreach {net y1 y2 x} {iref 0.7 1.4 179.6 vcn 1.7 2.4 180.5 vdd 2.7 3.4 181.4 feed 3.7 4.4 182.3} {
    set y1 [y_in nbias $y1]
    set y2 [y_in nbias $y2]
    rectangle metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {[centre $net] + 0.2}]
    tap $net via3 $x
    rectangle metal4 [expr {$x - 0.2}] $y1 [x_in nbias -0.5] $y2
    rectangle via3 [expr {$x - 0.1}] [expr {($y1 + $y2) / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {($y1 + $y2) / 2.0 + 0.1}]
}

# pcore, from its left side: each of its nets' tracks runs on into its port line at the left
# edge, and the pgd join ties its pgd line to the pg track on Metal3 beside it.
set pcore_edge [x_in pcore -14.15]
foreach net {vcq pg pgh pgb pghb vcp vcs outb vcx} {
    dict lappend reach $net [expr {$pcore_edge + 0.2}]
}
set join_x [expr {$pcore_edge - 1.2}]
rectangle metal3 [expr {$join_x - 0.4}] [expr {[centre pg] - 0.3}] [expr {$join_x + 0.4}] [expr {[centre pgd] + 0.3}]
tap pg via3 $join_x
tap pgd via3 $join_x
dict lappend reach pgd [expr {$pcore_edge + 0.2}]

# a stack of vias from Metal1 or Metal4 up to TopMetal1, each metal covering the area and
# each via 0.1 um inside it. TopMetal1 above must reach 0.32 um past the area.
proc stack {from x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4 via5}
    for {set level [lsearch $metals $from]} {$level < 5} {incr level} {
        rectangle [lindex $metals $level] $x1 $y1 $x2 $y2
        rectangle [lindex $vias $level] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# vdd
#
# The pin feeds pcore's TopMetal1 bar at its middle, where pcore's reckoning of its straps
# takes the feed. A branch leaves the pin for the other blocks, on TopMetal1 along the bottom
# and up the column between control and pcore to the vdd track, so their supply never flows in
# the bar.
#
# Extraction is capacitance only, so we work out the drop from the pin to the bar by hand, for
# the worst case of both outputs on the high range, 440 uA into the bar. We take TopMetal1 at
# 21 mOhm/sq, the kit's high resistance corner (18 typical). The pin runs 31.85 um from the
# outline to the bar, and 3 um more to the bar's middle, and is 6.0 um wide, as tall as the bar:
# 5.8 squares or 122 mOhm, so the drop is 440 uA x 122 mOhm = 54 uV, and 62 uV with all 510 uA
# of the source on it. It is common to every unit, so it leaves the mirror's matching alone and
# takes only headroom at the top of the output window. We allow 1 mV there, under 1% of the
# 0.11 V that the headroom row leaves at slow_hot, whose worst headroom is 0.49 V against
# 0.6 V (make compliance).
set pin_x [x_in pcore 58.16]
set bar_y [y_in pcore -4.95]
rectangle metal6 [expr {$pin_x - 3.0}] 0 [expr {$pin_x + 3.0}] $bar_y
set column_x 455.4
rectangle metal6 $column_x 1.0 [expr {$pin_x - 3.0}] 3.0
rectangle metal6 $column_x 1.0 [expr {$column_x + 2.0}] [expr {[lindex [dict get $tracks vdd] 1] + 0.2}]
lassign [dict get $tracks vdd] y1 y2
stack metal4 [expr {$column_x + 0.32}] $y1 [expr {$column_x + 1.68}] $y2
dict lappend reach vdd [expr {$column_x + 1.38}]

# vss
#
# The pin's TopMetal1 trunk, 6 um wide like the vdd pin, runs straight up into nmirror's rail
# over the reference, where nmirror's reckoning of its rail takes the feed. Its 106 um to the
# rail are 0.37 Ohm at 21 mOhm/sq, 27 uV at the 73 uA that leave through vss on the high
# range. At its foot a stack joins the substrate tie ring and a Metal1 strap nbias's ring.
# control comes in on its track, and pcore's ring by a Metal1 strap to the tie ring.
set trunk_x [x_in nmirror 120.89]
set rail_y [y_in nmirror 38.8]
rectangle metal6 [expr {$trunk_x - 3.0}] 0 [expr {$trunk_x + 3.0}] $rail_y
stack metal1 [expr {$trunk_x - 2.68}] 0.07 [expr {$trunk_x + 2.68}] 1.5
rectangle metal1 [expr {$trunk_x - 2.68}] 0.07 [x_in nbias 0.5] 1.5
rectangle metal1 [x_in nbias -0.5] 0.07 [x_in nbias 0.5] [y_in nbias -1.69]
lassign [dict get $tracks vss] y1 y2
stack metal4 [expr {$trunk_x - 2.68}] $y1 [expr {$trunk_x + 2.68}] $y2
dict lappend reach vss [expr {$trunk_x - 2.38}]
rectangle metal1 [x_in pcore 108.0] 0.07 [x_in pcore 108.5] [y_in pcore -7.6]

# out and outb, pcore's port lines of its bottom unit row run on to the right edge side by side
# They are 0.8 um wide like pcore's lines, which carry the same 200 uA.
set out_y1 [y_in pcore 14.88]
set out_y2 [y_in pcore 15.68]
set outb_y1 [y_in pcore 16.08]
set outb_y2 [y_in pcore 16.88]
rectangle metal4 [x_in pcore 119.0] $out_y1 $width $out_y2
rectangle metal4 [x_in pcore 119.0] $outb_y1 $width $outb_y2

# iref, nmirror's iref collector up to the top edge
set iref_x1 [x_in nmirror 288.19]
set iref_x2 [x_in nmirror 289.19]
rectangle metal3 $iref_x1 [y_in nmirror 72.15] $iref_x2 $height

# Metal4 tracks over the span of their taps, once all are drawn
dict for {net xs} $reach {
    lassign [dict get $tracks $net] y1 y2
    rectangle metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y2
}

# flatten into the top cell
select top cell
flatten dayexcite
load dayexcite

# ports in the order of the .subckt line, at the outline
set index 1
net_label vdd metal6 [expr {$pin_x - 3.0}] 0 [expr {$pin_x + 3.0}] 1.0 $index
incr index
net_label vss metal6 [expr {$trunk_x - 3.0}] 0 [expr {$trunk_x + 3.0}] 1.0 $index
incr index
net_label iref metal3 $iref_x1 [expr {$height - 1.0}] $iref_x2 $height $index
incr index
net_label out metal4 [expr {$width - 1.0}] $out_y1 $width $out_y2 $index
incr index
foreach net {range pd trim5 trim4 trim3 trim2 trim1 trim0} {
    set x [dict get $logic $net]
    net_label $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0 $index
    incr index
}
net_label outb metal4 [expr {$width - 1.0}] $outb_y1 $width $outb_y2 $index
incr index
foreach net {enb swap} {
    set x [dict get $logic $net]
    net_label $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0 $index
    incr index
}

select top cell
puts "dayexcite: [box values] um"
gds write dayexcite.gds

# LEF abstract, the pins on their metal at the outline and the rest of each layer hidden as
# one obstruction
lef write $lef -hide
set handle [open $lef]
set text [read $handle]
close $handle
set handle [open $lef w]
puts -nonewline $handle "# dayexcite abstract, written by layout/dayexcite.tcl via make layout\n$text"
close $handle

# Magic warns once for each finger whose source and drain are one net, so it reports the
# blocks' 360 + 28 + 2 + 4 = 394 warnings.
extract all
merged_netlist dayexcite
quit -noprompt
