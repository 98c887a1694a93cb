# nmirror, the NMOS high-swing cascode mirror of dayexcite with its trim ladder
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
file mkdir $build
cd $build

source [file join $root layout common.tcl]

# device kinds: w per finger, l, fingers, via coverage of the strips in %
# The generator's w is per finger, so w 6.25 with nf 4 extracts as four 6.25 um fingers.
# A switch's strips take vias over half their length, since at 90% their Metal2 comes within
# 0.15 um of the gate bars (M2.b).
set kinds {
    mirror  {6.25 8 4 90}
    cascode {6.25 4 2 90}
    leg     {5 8 6 90}
    series  {5 8 3 90}
    end     {5 8 1 90}
    switch  {1 1 1 50}
}

# Metal2 of the source and drain strips, from a device's placement corner, for each finger
# width, measured from the generator's drawing
set strip_span {6.25 {0.925 6.505} 5 {0.86 5.32} 1 {0.83 1.35}}

# Every device sits in its own ring of substrate ties, shared with its neighbour in a row, so
# a device's pitch is its ring's centre-line width: 0.38 um beside each gate and 1.02 um more.
proc size {kind} {
    global kinds
    lassign [dict get $kinds $kind] w l nf
    return [list [expr {$nf * ($l + 0.38) + 1.02}] [expr {$w + 1.18}]]
}

proc device {name kind x y} {
    global kinds
    lassign [dict get $kinds $kind] w l nf coverage
    generate sg13_hv_nmos $name $x $y [list w $w l $l nf $nf viasrc $coverage viadrn $coverage]
}

# Metal4 lines between the rows, from the bottom up
# A net that runs in several channels has a line in each, named after its channel. A local net
# (a unit's inner or shield node, a leg's drain) has a segment of its track for each unit or
# leg, named after the track with the unit's column or the leg's bit.
set tracks {
    ld             {3.0 3.8}
    switch_pgd     {4.4 5.2}
    switch_iref    {5.8 6.6}
    switch_vdd     {7.2 8.0}
    ladder_ng      {15.8 16.6}
    ladder_vss     {17.2 18.0}
    tap3           {18.6 19.4}
    tap2           {20.0 20.8}
    tap1           {21.4 22.2}
    tap0           {22.8 23.6}
    ladder_vdd     {24.2 25.0}
    rail           {32.8 38.8}
    mirror_ng      {39.4 40.2}
    middle_vss     {49.2 50.0}
    inner          {50.6 51.4}
    vcn            {52.0 52.8}
    shield         {61.8 62.6}
    top_iref       {63.2 64.0}
    vcp            {64.6 65.4}
    feed           {66.0 66.8}
    vcq            {67.4 68.2}
    top_vss        {68.8 69.6}
    top_pgd        {70.2 71.0}
    pin            {-2.0 -1.2}
}
set switch_y 0.0
set leg_y 8.8
set series_y 25.8
set mirror_y 41.0
set cascode_y 53.6

# the span of x that each line's taps reach, filled in as they are drawn
set reach {}

proc track {line} {
    global tracks
    regsub {_[0-9]+$} $line {} name
    return [dict get $tracks $name]
}

proc strip_x {kind x k} {
    global kinds
    lassign [dict get $kinds $kind] w l
    return [expr {$x + 0.51 + $k * ($l + 0.38)}]
}

proc gate_x {kind x} {
    global kinds
    lassign [dict get $kinds $kind] w l
    return [expr {$x + 0.7 + $l / 2.0}]
}

# Via3 where a Metal3 stub from x1 to x2 crosses a line
proc tap {x1 x2 line} {
    global reach
    lassign [track $line] y1 y2
    rectangle via3 $x1 $y1 $x2 $y2
    if {[dict exists $reach $line]} {
        lassign [dict get $reach $line] left right
        dict set reach $line [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
    } else {
        dict set reach $line [list $x1 $x2]
    }
}

# Metal3 stub at x from y to just past line far, with Via3 onto each of lines
# Every stub ends 0.1 um past its last via, which V3.c1 counts as the via's endcap.
proc stub {x y far lines} {
    lassign [track $far] y1 y2
    set x1 [expr {$x - 0.1}]
    set x2 [expr {$x + 0.1}]
    if {$y1 > $y} {
        rectangle metal3 $x1 $y $x2 [expr {$y2 + 0.1}]
    } else {
        rectangle metal3 $x1 [expr {$y1 - 0.1}] $x2 $y
    }
    foreach line $lines {tap $x1 $x2 $line}
}

# strip k of a device at x y, joined up to Metal3 by Via2 along its length
proc strip {kind x y k far lines} {
    global kinds strip_span
    lassign [dict get $kinds $kind] w
    lassign [dict get $strip_span $w] b t
    set centre [strip_x $kind $x $k]
    # The switches' short strips need Metal2 as wide as their Metal1 for its area (M2.d).
    rectangle metal2 [expr {$centre - 0.15}] [expr {$y + $b}] [expr {$centre + 0.15}] [expr {$y + $t}]
    rectangle via2 [expr {$centre - 0.1}] [expr {$y + $b + 0.05}] [expr {$centre + 0.1}] \
        [expr {$y + $t - 0.05}]
    lassign [track $far] y1 y2
    if {$y1 > $y} {
        stub $centre [expr {$y + $b}] $far $lines
    } else {
        stub $centre [expr {$y + $t}] $far $lines
    }
}

# gate of a device at x y, from its bottom or top gate bar, over its first finger
proc gate {kind x y side far lines} {
    lassign [size $kind] width height
    set centre [gate_x $kind $x]
    if {$side eq "bottom"} {
        set g1 [expr {$y + 0.225}]
    } else {
        set g1 [expr {$y + $height - 0.515}]
    }
    rectangle via2 [expr {$centre - 0.1}] [expr {$g1 + 0.045}] [expr {$centre + 0.1}] \
        [expr {$g1 + 0.245}]
    if {$side eq "bottom"} {
        stub $centre [expr {$g1 + 0.29}] $far $lines
    } else {
        stub $centre $g1 $far $lines
    }
}

load nmirror_cells
box values 0 0 0 0

# unit row
#
# Each unit is a column: the mirror device in the bottom row, its cascode and shield in the
# row above. Units without a shield draw a dummy in its place, and dummy units close the row
# at both ends, so every unit stack is drawn alike. The reference sits between the two diode
# sinks, so the three share a centroid.
set order {X F D R D B Q X}
lassign [size mirror] unit_pitch
lassign [size cascode] cascode_pitch
set pair_offset [expr {($unit_pitch - 2 * $cascode_pitch) / 2.0}]
set drain_line {R top_iref B vcp Q vcq F feed X top_vss}

# The ladder and the vss label sit under the diode sinks' centroid, where the assembly's vss
# trunk lands and the rail's reckoning below takes its feed, rather than under the row's middle.
set columns [lsearch -all $order D]
set centre [expr {([tcl::mathop::+ {*}$columns] / 2.0 + 0.5) * $unit_pitch}]

set column 0
foreach kind $order {
    set x [expr {$column * $unit_pitch}]
    set cx [expr {$x + $pair_offset}]
    set sx [expr {$cx + $cascode_pitch}]
    device m_$column mirror $x $mirror_y
    device c_$column cascode $cx $cascode_y
    device s_$column cascode $sx $cascode_y
    set dummy [expr {$kind eq "X"}]
    set shield [expr {$kind eq "D"}]

    # mirror: sources to the rail, joined to the guard ring too, drains up to the inner node
    foreach k {0 2 4} {strip mirror $x $mirror_y $k rail rail}
    rectangle metal1 [expr {$x + 0.08}] [expr {$mirror_y + 0.66}] [expr {$x + 0.5}] \
        [expr {$mirror_y + 6.77}]
    rectangle metal1 [expr {$x + $unit_pitch - 0.5}] [expr {$mirror_y + 0.66}] \
        [expr {$x + $unit_pitch - 0.08}] [expr {$mirror_y + 6.77}]
    foreach k {1 3} {
        strip mirror $x $mirror_y $k inner \
            [expr {$dummy ? "inner_$column middle_vss" : "inner_$column"}]
    }
    gate mirror $x $mirror_y bottom rail [expr {$dummy ? "rail" : "mirror_ng"}]

    # cascode: sources down to the inner node, gate down to vcn, drain up to its sink's line
    foreach k {0 2} {strip cascode $cx $cascode_y $k inner inner_$column}
    gate cascode $cx $cascode_y bottom middle_vss [expr {$dummy ? "middle_vss" : "vcn"}]
    strip cascode $cx $cascode_y 1 top_pgd \
        [expr {$shield ? "shield_$column" : [dict get $drain_line $kind]}]

    # shield, a diode on pgd, or a dummy on vss
    foreach k {0 2} {
        strip cascode $sx $cascode_y $k top_pgd \
            [expr {$shield ? "shield_$column" : "shield_$column top_vss"}]
    }
    strip cascode $sx $cascode_y 1 top_pgd [expr {$shield ? "top_pgd" : "top_vss"}]
    gate cascode $sx $cascode_y top top_pgd [expr {$shield ? "top_pgd" : "top_vss"}]
    incr column
}

# trim ladder
#
# Each leg or series element is one device whose fingers share their diffusion strips, with
# Metal only on its end strips, so it extracts as fingers in series. All ladder fingers are
# the same 5/8 device, in two rows of their own under the units with an end finger on vss at
# both ends of each row. The legs lie in the row next to their switches, with the drain end
# (strip 6) down to the switches and the source end up to the taps; the series elements and
# the termination lie in the row above, with both ends down to the taps.
set legs {5 ladder_vss 4 ladder_vss 3 tap3 2 tap2 1 tap1 0 tap0}
set series {s3 {ladder_vss tap3} s2 {tap3 tap2} s1 {tap2 tap1} s0 {tap1 tap0} lt {tap0 ladder_vdd}}
lassign [size leg] leg_pitch
lassign [size series] series_pitch
lassign [size end] end_pitch
lassign [size switch] switch_pitch

set x [expr {$centre - (6 * $leg_pitch + 2 * $end_pitch) / 2.0}]
set ladder_left $x
set ladder_right [expr {$x + 6 * $leg_pitch + 2 * $end_pitch}]
device end_legs_0 end $x $leg_y
foreach k {0 1} {strip end $x $leg_y $k ladder_vss ladder_vss}
gate end $x $leg_y top ladder_vss ladder_vss
set x [expr {$x + $end_pitch}]
set switch_x {}
foreach {bit source} $legs {
    device leg_$bit leg $x $leg_y
    strip leg $x $leg_y 0 $source $source
    gate leg $x $leg_y top ladder_ng ladder_ng
    strip leg $x $leg_y 6 ld ld_$bit
    dict set switch_x $bit [expr {[strip_x leg $x 6] - 0.7 - 2 * $switch_pitch}]
    set x [expr {$x + $leg_pitch}]
}
device end_legs_1 end $x $leg_y
foreach k {0 1} {strip end $x $leg_y $k ladder_vss ladder_vss}
gate end $x $leg_y top ladder_vss ladder_vss

set x [expr {$centre - (4 * $series_pitch + $leg_pitch + 2 * $end_pitch) / 2.0}]
device end_series_0 end $x $series_y
foreach k {0 1} {strip end $x $series_y $k ladder_vss ladder_vss}
gate end $x $series_y bottom ladder_vss ladder_vss
set x [expr {$x + $end_pitch}]
foreach {name ends} $series {
    lassign $ends first last
    set kind [expr {$name eq "lt" ? "leg" : "series"}]
    set fingers [expr {$name eq "lt" ? 6 : 3}]
    device $name $kind $x $series_y
    strip $kind $x $series_y 0 $first $first
    strip $kind $x $series_y $fingers $last $last
    gate $kind $x $series_y bottom ladder_ng ladder_ng
    if {$name eq "lt"} {set termination_x $x}
    set x [expr {$x + ($name eq "lt" ? $leg_pitch : $series_pitch)}]
}
device end_series_1 end $x $series_y
foreach k {0 1} {strip end $x $series_y $k ladder_vss ladder_vss}
gate end $x $series_y bottom ladder_vss ladder_vss

# switches, a pair under each leg's drain end: steer into iref or pgd, dump to vdd
# Their gates end on Metal3 pins at the bottom, which take the port labels.
foreach {bit source} $legs {
    set x [dict get $switch_x $bit]
    device steer_$bit switch $x $switch_y
    strip switch $x $switch_y 0 switch_vdd ld_$bit
    strip switch $x $switch_y 1 switch_vdd [expr {$bit == 5 ? "switch_iref" : "switch_pgd"}]
    gate switch $x $switch_y bottom pin {}
    set x [expr {$x + $switch_pitch}]
    device dump_$bit switch $x $switch_y
    strip switch $x $switch_y 0 switch_vdd ld_$bit
    strip switch $x $switch_y 1 switch_vdd switch_vdd
    gate switch $x $switch_y bottom pin {}
}

# collectors on Metal3 beside the rows, joining a net's lines
set collectors [list \
    vdd  {-49.0 -48.0} {switch_vdd ladder_vdd} \
    ng   {-47.0 -46.0} {ladder_ng mirror_ng} \
    vss  {-45.0 -44.0} {ladder_vss rail middle_vss top_vss} \
    pgd  [list [expr {$ladder_right + 2.0}] [expr {$ladder_right + 3.0}]] {switch_pgd top_pgd} \
    iref [list [expr {$ladder_right + 4.0}] [expr {$ladder_right + 5.0}]] {switch_iref top_iref}]
foreach {name span lines} $collectors {
    lassign $span x1 x2
    set bottom 1e9
    set top -1e9
    foreach line $lines {
        lassign [track $line] y1 y2
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
        tap $x1 $x2 $line
    }
    rectangle metal3 $x1 [expr {$bottom - 2.0}] $x2 [expr {$top + 0.1}]
}

# Metal4 lines over the span of their taps
dict for {line span} $reach {
    lassign $span x1 x2
    lassign [track $line] y1 y2
    rectangle metal4 [expr {$x1 - 0.3}] $y1 [expr {$x2 + 0.3}] $y2
}

# vss rail, Metal5 and TopMetal1 over the Metal4 line
#
# Extraction is capacitance only, so we work out the rail's drop by hand. We take Metal4 and
# Metal5 at 0.11 Ohm/sq, a quarter above the kit's typical 0.088, and TopMetal1 at 21 mOhm/sq
# (18 typical). Over the 6 um rail that is 18.3, 18.3 and 3.5 mOhm per um in parallel, 2.53
# mOhm per um. Units are 34.54 um apart, and each live unit's 10 uA enters the rail at its
# three source stubs, 2.5, 5 and 2.5 uA about its centre. The ladder's 48 steps of 20.8 nA,
# about 1 uA, come in through the vss collector at the left end. In uA x um x mOhm/um, giving
# nV, and counting each span's current as if it flowed over the whole span:
#   fed at the vss label over the reference, as the assembly feeds it:
#     reference to the left diode sink:  (10 + 10 + 1) x 34.54 x 2.53  = 1.8 uV
#     reference to the right diode sink: (10 + 10 + 10) x 34.54 x 2.53 = 2.6 uV
#     reference to the feed sink:        1.8 + 11 x 34.54 x 2.53       = 2.8 uV
#     reference to the MPB sink:         2.6 + 20 x 34.54 x 2.53       = 4.4 uV
#     reference to the Q sink:           4.4 + 10 x 34.54 x 2.53       = 5.2 uV
#   fed at the left end instead:
#     left diode sink to the reference:  (10 + 10 + 10 + 10) x 34.54 x 2.53 = 3.5 uV
#     feed sink to the reference:        3.5 + 50 x 34.54 x 2.53            = 7.9 uV
# Nothing joins the rail at its right end, past the Q sink.
# We allow 10 uV between the reference and any sink. The NMOS unit's gm/Id is at most 8.7/V
# (-40 C), so 10 uV moves a sink's current by 0.009%, under a tenth of the 0.1% sink row. The
# worst drop, 3.5 uV to a diode sink and 7.9 uV to the feed sink from a left end feed, is
# within it. The stubs and vias from each unit to the rail are drawn alike, so their drop is
# common to all units.
lassign [dict get $reach rail] x1 x2
set x1 [expr {$x1 - 0.3}]
set x2 [expr {$x2 + 0.3}]
lassign [track rail] y1 y2
rectangle metal5 $x1 $y1 $x2 $y2
rectangle via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
rectangle metal6 $x1 $y1 $x2 $y2
rectangle via5 [expr {$x1 + 0.42}] [expr {$y1 + 0.42}] [expr {$x2 - 0.42}] [expr {$y2 - 0.42}]

# substrate tie ring around everything
set ring [list -52.0 -4.0 [expr {$ladder_right + 8.0}] 72.0]
tie_ring {*}$ring

# ports out to the outline, where the assembly joins them
#
# The ring's ties reach 0.15 um past its centre line. The vcn, vcp, feed and vcq lines run on
# to the right edge. The switch pins and the vdd, ng, pgd and iref collectors run down to the
# bottom edge, and the iref collector up to the top edge too.
lassign $ring x1 y1 x2 y2
set outline [list [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]]
lassign $outline left bottom right top
foreach line {vcn vcp feed vcq} {
    lassign [dict get $reach $line] x1 x2
    lassign [track $line] y1 y2
    rectangle metal4 [expr {$x2 + 0.3}] $y1 $right $y2
}
lassign [track pin] y1
foreach {bit source} $legs {
    set x [dict get $switch_x $bit]
    foreach name {steer dump} {
        set gate [gate_x switch $x]
        rectangle metal3 [expr {$gate - 0.1}] $bottom [expr {$gate + 0.1}] $y1
        set x [expr {$x + $switch_pitch}]
    }
}
foreach {name span lines} $collectors {
    if {$name eq "vss"} continue
    lassign $span x1 x2
    lassign [track [lindex $lines 0]] y1
    rectangle metal3 $x1 $bottom $x2 [expr {$y1 - 2.0}]
    if {$name eq "iref"} {
        lassign [track [lindex $lines end]] y1 y2
        rectangle metal3 $x1 [expr {$y2 + 0.1}] $x2 $top
    }
}

# flatten into the top cell
select top cell
flatten nmirror
load nmirror

# port labels, in the order of the .subckt line
proc collector_area {name} {
    global collectors
    foreach {key span lines} $collectors {
        if {$key ne $name} continue
        lassign $span x1 x2
        lassign [track [lindex $lines 0]] y1
        return [list $x1 [expr {$y1 - 2.0}] $x2 [expr {$y1 - 1.0}]]
    }
}
proc line_area {line} {
    global reach
    lassign [dict get $reach $line] x1
    lassign [track $line] y1 y2
    return [list [expr {$x1 - 0.3}] $y1 [expr {$x1 + 0.7}] $y2]
}
set index 1
foreach name {iref ng vcn pgd vcp feed vss vdd} {
    switch $name {
        vcn - vcp - feed {net_label $name metal4 {*}[line_area $name] $index}
        vss {
            lassign [track rail] y1 y2
            net_label vss metal6 [expr {$centre - 1.0}] $y1 [expr {$centre + 1.0}] $y2 $index
        }
        default {net_label $name metal3 {*}[collector_area $name] $index}
    }
    incr index
}
lassign [track pin] y1 y2
foreach {bit source} $legs {
    set x [dict get $switch_x $bit]
    foreach name [list steer$bit dump$bit] {
        set gate [gate_x switch $x]
        net_label $name metal3 [expr {$gate - 0.1}] $y1 [expr {$gate + 0.1}] $y2 $index
        set x [expr {$x + $switch_pitch}]
        incr index
    }
}
net_label vcq metal4 {*}[line_area vcq] $index

# labels on the nets that the trim bench gives node sets, on the legs' strip 5
lassign [dict get $strip_span 5] b t
set x [expr {$ladder_left + $end_pitch}]
foreach {bit source} $legs {
    set label_x [strip_x leg $x 5]
    net_label l${bit}e metal2 [expr {$label_x - 0.1}] [expr {$leg_y + $b}] [expr {$label_x + 0.1}] \
        [expr {$leg_y + $t}]
    set x [expr {$x + $leg_pitch}]
}
set label_x [strip_x leg $termination_x 5]
net_label lte metal2 [expr {$label_x - 0.1}] [expr {$series_y + $b}] [expr {$label_x + 0.1}] \
    [expr {$series_y + $t}]

select top cell
puts "nmirror: [box values] um"
gds write nmirror.gds
# Magic warns once for each dummy finger, whose source and drain are both vss, so it reports
# 2 dummy units x 8 fingers + 4 dummy shields x 2 + 4 ladder end fingers = 28 warnings.
extract all
merged_netlist nmirror
quit -noprompt
