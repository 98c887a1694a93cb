# control, the range, power-down, trim and second output logic of dayexcite, drawn from spice/control.spice
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
file mkdir $build
cd $build

source [file join $root layout common.tcl]

# Devices, left to right, each as name, width per finger, length, fingers, the nets of its
# source and drain strips from the left, and its gate net. The PMOS row sits above the NMOS
# row. Both start with the trim inverters, so that each bit's three nets share their tracks
# with the other bits', go on with the logic, the switches and the release capacitor, and end
# with the second output's logic and switches.
set pmos_row {}
set nmos_row {}
foreach bit {5 4 3 2 1 0} {
    lappend pmos_row dump${bit}_p 2 0.5 1 [list dump$bit vdd] trim$bit
    lappend pmos_row steer${bit}_p 2 0.5 1 [list steer$bit vdd] dump$bit
    lappend nmos_row dump${bit}_n 1 0.5 1 [list dump$bit vss] trim$bit
    lappend nmos_row steer${bit}_n 1 0.5 1 [list steer$bit vss] dump$bit
}
lappend pmos_row {*}{
    enable_p         2    0.5 1 {enable vdd}                 pd
    disable_p        2    0.5 1 {disable vdd}                enable
    range_p          2    0.5 1 {range_inverted vdd}         range
    high_p1          4    0.5 1 {high_stack vdd}             disable
    high_p2          4    0.5 1 {high high_stack}            range_inverted
    low_p            2    0.5 1 {low vdd}                    high
    pass_gate_p1     2    0.5 1 {pass_gate vdd}              high
    pass_gate_p2     2    0.5 1 {pass_gate vdd}              pullup_delayed
    pullup_gate_p1   2    0.5 1 {pullup_gate vdd}            low
    pullup_gate_p2   2    0.5 1 {pullup_gate vdd}            pass_delayed
    pass_sense_p     2    0.5 1 {pass_sensed vdd}            pass_gate
    pass_delay_p     2    0.5 1 {pass_delayed vdd}           pass_sensed
    pullup_sense_p   2    0.5 1 {pullup_sensed vdd}          pullup_gate
    pullup_delay_p   2    0.5 1 {pullup_delayed vdd}         pullup_sensed
    pass             5    1   4 {pg pgh pg pgh pg}           pass_gate
    pullup           2    1   1 {pgh vdd}                    pullup_gate
    vcn_load         0.15 10  1 {vcn_low vdd}                vss
    release_charge   0.15 10  1 {pg_release vdd}             vcn_low
    pg_pullup        4    1   4 {vdd pg vdd pg vdd}          pg_release
    vcp_pullup       4    1   2 {vdd vcp vdd}                enable
}
lappend nmos_row {*}{
    enable_n         1    0.5 1 {enable vss}                 pd
    disable_n        1    0.5 1 {disable vss}                enable
    range_n          1    0.5 1 {range_inverted vss}         range
    high_n1          1    0.5 1 {high vss}                   disable
    high_n2          1    0.5 1 {high vss}                   range_inverted
    low_n            1    0.5 1 {low vss}                    high
    pass_gate_n1     2    0.5 1 {pass_gate pass_stack}       high
    pass_gate_n2     2    0.5 1 {pass_stack vss}             pullup_delayed
    pullup_gate_n1   2    0.5 1 {pullup_gate pullup_stack}   low
    pullup_gate_n2   2    0.5 1 {pullup_stack vss}           pass_delayed
    pass_sense_n     1    0.5 1 {pass_sensed vss}            pass_gate
    pass_delay_n     1    0.5 1 {pass_delayed vss}           pass_sensed
    pullup_sense_n   1    0.5 1 {pullup_sensed vss}          pullup_gate
    pullup_delay_n   1    0.5 1 {pullup_delayed vss}         pullup_sensed
    vcn_sense        2    1   1 {vcn_low vss}                vcn
    release_hold     1    0.5 1 {pg_release vss}             vcn_low
    release_off      1    0.5 1 {pg_release vss}             disable
    ng_pulldown      4    1   1 {ng vss}                     disable
    vcn_pulldown     2    1   1 {vcn vss}                    disable
    release_cap      10   10  4 {vss vss vss vss vss}        pg_release
}

# The second output's logic, each gate before the latch that it drives, and each latch as the
# range switch's with its pass switch and pull-up. Each of the four nets comes with the nets
# that its latch reads, its pass switch's size and source, and the gates that come before it.
# The shunt sits by the enb inverter.
lappend pmos_row {*}{
    enb_p            2    0.5 1 {enb_inverted vdd}           enb
    b_off_p1         2    0.5 1 {b_off vdd}                  enb
    b_off_p2         2    0.5 1 {b_off vdd}                  enable
    b_on_p           2    0.5 1 {b_on vdd}                   b_off
}
lappend nmos_row {*}{
    enb_n            1    0.5 1 {enb_inverted vss}           enb
    outb_shunt       1    2   1 {outb vss}                   enb_inverted
    b_off_n1         2    0.5 1 {b_off b_off_stack}          enb
    b_off_n2         2    0.5 1 {b_off_stack vss}            enable
    b_on_n           1    0.5 1 {b_on vss}                   b_off
}
set pullups {pgb {2 1 1} pghb {2 1 1} vcx {1 5 1} vcs {1 5 1}}
foreach {net on off pass pmos nmos} {
    pgb  b_on        b_off           {4 1 1 {pg pgb}} {} {}
    pghb b_high      b_high_inverted {5 1 4 {pg pghb pg pghb pg}} {
        b_high_inverted_p1 2  0.5 1 {b_high_inverted vdd}    b_on
        b_high_inverted_p2 2  0.5 1 {b_high_inverted vdd}    high
        b_high_p         2    0.5 1 {b_high vdd}             b_high_inverted
    } {
        b_high_inverted_n1 2  0.5 1 {b_high_inverted b_high_stack} b_on
        b_high_inverted_n2 2  0.5 1 {b_high_stack vss}       high
        b_high_n         1    0.5 1 {b_high vss}             b_high_inverted
    }
    vcx  cross_on    cross_off       {4 1 2 {vcq vcx vcq}} {
        cross_off_p1     2    0.5 1 {cross_off vdd}          b_on
        cross_off_p2     2    0.5 1 {cross_off vdd}          swap
        cross_on_p       2    0.5 1 {cross_on vdd}           cross_off
    } {
        cross_off_n1     2    0.5 1 {cross_off cross_stack}  b_on
        cross_off_n2     2    0.5 1 {cross_stack vss}        swap
        cross_on_n       1    0.5 1 {cross_on vss}           cross_off
    }
    vcs  straight_on straight_off    {4 1 2 {vcq vcs vcq}} {
        straight_off_p1  2    0.5 1 {straight_off vdd}       enable
        straight_off_p2  2    0.5 1 {straight_off vdd}       cross_off
        straight_on_p    2    0.5 1 {straight_on vdd}        straight_off
    } {
        straight_off_n1  2    0.5 1 {straight_off straight_stack} enable
        straight_off_n2  2    0.5 1 {straight_stack vss}     cross_off
        straight_on_n    1    0.5 1 {straight_on vss}        straight_off
    }
} {
    lappend pmos_row {*}$pmos {*}[subst {
        ${net}_pass_gate_p1     2 0.5 1 {${net}_pass_gate vdd}      $on
        ${net}_pass_gate_p2     2 0.5 1 {${net}_pass_gate vdd}      ${net}_pullup_delayed
        ${net}_pullup_gate_p1   2 0.5 1 {${net}_pullup_gate vdd}    $off
        ${net}_pullup_gate_p2   2 0.5 1 {${net}_pullup_gate vdd}    ${net}_pass_delayed
        ${net}_pass_sense_p     2 0.5 1 {${net}_pass_sensed vdd}    ${net}_pass_gate
        ${net}_pass_delay_p     2 0.5 1 {${net}_pass_delayed vdd}   ${net}_pass_sensed
        ${net}_pullup_sense_p   2 0.5 1 {${net}_pullup_sensed vdd}  ${net}_pullup_gate
        ${net}_pullup_delay_p   2 0.5 1 {${net}_pullup_delayed vdd} ${net}_pullup_sensed
        ${net}_pass             $pass                               ${net}_pass_gate
        ${net}_pullup           [dict get $pullups $net] {$net vdd} ${net}_pullup_gate
    }]
    lappend nmos_row {*}$nmos {*}[subst {
        ${net}_pass_gate_n1     2 0.5 1 {${net}_pass_gate ${net}_pass_stack}     $on
        ${net}_pass_gate_n2     2 0.5 1 {${net}_pass_stack vss}                  ${net}_pullup_delayed
        ${net}_pullup_gate_n1   2 0.5 1 {${net}_pullup_gate ${net}_pullup_stack} $off
        ${net}_pullup_gate_n2   2 0.5 1 {${net}_pullup_stack vss}                ${net}_pass_delayed
        ${net}_pass_sense_n     1 0.5 1 {${net}_pass_sensed vss}                 ${net}_pass_gate
        ${net}_pass_delay_n     1 0.5 1 {${net}_pass_delayed vss}                ${net}_pass_sensed
        ${net}_pullup_sense_n   1 0.5 1 {${net}_pullup_sensed vss}               ${net}_pullup_gate
        ${net}_pullup_delay_n   1 0.5 1 {${net}_pullup_delayed vss}              ${net}_pullup_sensed
    }]
}

# Metal4 tracks above the NMOS row, numbered upwards, each net on one. vss and vdd run the
# whole length on the lowest two. The other nets take their tracks once the rows have been
# walked without drawing, each the lowest track whose nets lie 0.3 um clear of its span.
set tracks {vss 0 vdd 1}

# The generator's ring centre lines: a device placed at its corner spans 1.02 um plus its
# finger pitch for each finger, and 1.4 um more than its width. The gate contacts sit 0.33 um
# past the channel, not 0.22, so that their Metal2 clears the strips' by 0.21 um (M2.b).
# Devices 0.15 um wide get 0.43 um, because their contacts are wider than the channel.
set thin 0.3
proc pitch {w l} {
    global thin
    return [expr {$l + ($w < $thin ? 0.44 : 0.38)}]
}
proc ring_width {w l nf} {return [expr {1.02 + $nf * [pitch $w $l]}]}
proc ring_height {w} {
    global thin
    return [expr {$w + ($w < $thin ? 1.6 : 1.4)}]
}

# nothing is drawn while planning the tracks
set planning 1
rename rectangle paint_rectangle
proc rectangle {layer x1 y1 x2 y2} {
    global planning
    if {!$planning} {paint_rectangle $layer $x1 $y1 $x2 $y2}
}

proc device {kind name x y w l nf} {
    global thin planning
    if {$planning} return
    generate sg13_hv_$kind $name $x $y \
        [list w $w l $l nf $nf gate_to_polycont [expr {$w < $thin ? 0.43 : 0.33}]]
}

set track_base 0.6
set track_pitch 0.6
proc track_y {net} {
    global tracks track_base track_pitch
    return [expr {$track_base + [dict get $tracks $net] * $track_pitch}]
}

# stub ends on each net's track, for its span
set stub_ends {}
proc reach {net x} {
    global stub_ends
    dict lappend stub_ends $net $x
}

# Metal3 stub from Via2 at y down or up to its track, for the PMOS row
proc stub3 {net x y} {
    global planning
    reach $net $x
    if {$planning} return
    set t [track_y $net]
    rectangle via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    # at least 0.75 um long for the minimum area (M3.d)
    set y1 [expr {min($y, $t) - 0.15}]
    set y2 [expr {max($y, $t) + 0.15}]
    set short [expr {max(0.0, 0.75 - ($y2 - $y1)) / 2.0}]
    rectangle metal3 [expr {$x - 0.1}] [expr {$y1 - $short}] [expr {$x + 0.1}] [expr {$y2 + $short}]
    rectangle via3 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
}

# Via2 to Via4 stacked at y, then a Metal5 stub up to its track, for the NMOS row. The
# Metal3 and Metal4 pads reach 0.15 um2 for the minimum area (M3.d, M4.d).
proc stub5 {net x y} {
    global planning metal5
    reach $net $x
    if {$planning} return
    set t [track_y $net]
    foreach via {via2 via3 via4} {
        rectangle $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    foreach metal {metal3 metal4} {
        rectangle $metal [expr {$x - 0.1}] [expr {$y - 0.55}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    }
    rectangle metal5 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$t + 0.15}]
    rectangle via4 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    lappend metal5 $net $x [expr {$t + 0.15}]
}

# ring tap where two rings meet, Via1 on a Metal1 patch with a Metal2 pad below it
proc ring_tap {net x y stub} {
    rectangle metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rectangle via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rectangle metal2 [expr {$x - 0.1}] [expr {$y - 0.55}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    $stub $net $x $y
}

# A row of devices whose rings overlap their neighbours'. The PMOS row stands on its ring
# bottoms and taps its gates from below, the NMOS row hangs from its ring tops and taps its
# gates from above, so both face the tracks between them.
proc row {kind devices x edge} {
    global thin
    set stub [expr {$kind eq "pmos" ? "stub3" : "stub5"}]
    set supply [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set bottoms {}
    foreach {name w l nf strips gate} $devices {
        set width [ring_width $w $l $nf]
        set height [ring_height $w]
        set y [expr {$kind eq "pmos" ? $edge : $edge - $height}]
        device $kind $name $x $y $w $l $nf
        lappend bottoms $x $y
        ring_tap $supply $x $edge $stub
        set p [pitch $w $l]
        set centre [expr {$y + $height / 2.0}]
        set index 0
        foreach net $strips {
            set sx [expr {$x + 0.51 + $index * $p}]
            if {$w < $thin} {
                # Metal1 and Metal2 inwards over the gate, for the minimum areas (M1.d, M2.d)
                set inward [expr {$index == 0 ? 1 : -1}]
                set x1 $sx
                set x2 [expr {$sx + $inward * 0.75}]
                rectangle metal1 [expr {min($x1, $x2)}] [expr {$centre - 0.105}] [expr {max($x1, $x2)}] [expr {$centre + 0.105}]
                rectangle metal2 [expr {min($x1, $x2)}] [expr {$centre - 0.1}] [expr {max($x1, $x2)}] [expr {$centre + 0.1}]
                set sy $centre
            } elseif {$kind eq "pmos"} {
                set sy [expr {$centre - $w / 2.0 + 0.18}]
            } else {
                set sy [expr {$centre + $w / 2.0 - 0.18}]
            }
            $stub $net $sx $sy
            incr index
        }
        set gx [expr {$x + 0.51 + 0.5 * $p}]
        set gy [expr {$kind eq "pmos" ? $y + 0.37 : $y + $height - 0.37}]
        $stub $gate $gx $gy
        set x [expr {$x + $width}]
    }
    ring_tap $supply $x $edge $stub
    lappend bottoms $x $y
    return [list $x $bottoms]
}

load control_cells
box values 0 0 0 0
set metal5 {}

# a track's span over its stub ends, at least 0.5 um long for the minimum area (M4.d)
proc span {xs} {
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.2, [tcl::mathfunc::max {*}$xs] - 0.3)}]
    return [list $x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.5)}]]
}

# rows, the NMOS ring tops at y 0 and the PMOS rings 1 um clear of them in nwell
set pmos_edge 1.77
proc rows {} {
    global nmos_row pmos_row pmos_edge
    lassign [row nmos $nmos_row 0 0] nmos_right nmos_bottoms
    lassign [row pmos $pmos_row 0 $pmos_edge] pmos_right pmos_bottoms
    return [list $nmos_right $nmos_bottoms $pmos_right $pmos_bottoms]
}

# track planning, from the left
rows
set starts [lsort -real -index 1 [lmap {net xs} $stub_ends {list $net [lindex [span $xs] 0]}]]
set track_ends {}
foreach start $starts {
    lassign $start net x1
    if {[dict exists $tracks $net]} continue
    set track 2
    while {[dict exists $track_ends $track] && [dict get $track_ends $track] + 0.3 > $x1} {
        incr track
    }
    dict set tracks $net $track
    dict set track_ends $track [lindex [span [dict get $stub_ends $net]] 1]
}
puts "control: [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}] tracks"
set stub_ends {}
set planning 0
lassign [rows] nmos_right nmos_bottoms pmos_right pmos_bottoms

# tracks
set spans {}
dict for {net xs} $stub_ends {
    lassign [span $xs] x1 x2
    set t [track_y $net]
    rectangle metal4 $x1 [expr {$t - 0.15}] $x2 [expr {$t + 0.15}]
    dict set spans $net [list $x1 $x2]
}
foreach net [dict keys $spans] {
    lassign [dict get $spans $net] a1 a2
    foreach other [dict keys $spans] {
        if {$other eq $net || [dict get $tracks $other] != [dict get $tracks $net]} continue
        lassign [dict get $spans $other] b1 b2
        if {$a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
            puts stderr "control: $net and $other overlap on track [dict get $tracks $net]"
            exit 1
        }
    }
}

# substrate tie ring around the rows, its centre line 1 um outside the nwells and the NMOS
# rings' thick oxide, joined to the NMOS rings from below
set nmos_bottom [tcl::mathfunc::min {*}[lmap {x y} $nmos_bottoms {set y}]]
set right [expr {max($nmos_right + 0.46, $pmos_right + 0.77) + 1.0}]
set top [expr {$pmos_edge + [tcl::mathfunc::max {*}[lmap {name w l nf strips gate} $pmos_row {ring_height $w}]] + 1.77}]
set ring [list -1.77 [expr {$nmos_bottom - 1.46}] $right $top]
tie_ring {*}$ring
set previous 0
foreach {x y} $nmos_bottoms {
    rectangle metal1 [expr {$x - 0.15}] [lindex $ring 1] [expr {$x + 0.15}] [expr {min($y, $previous)}]
    set previous $y
}

# Metal5 risers from the ports' tracks to the top edge, where the assembly joins them
#
# A riser stands on a Metal5 stub of its own net where it can, else on its track. It keeps
# 0.22 um from every other stub that reaches its track's level, and 0.7 um between centres
# from the other risers, so that the assembly can widen them to 0.4 um.
set ports {range pd vdd vss ng vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0
    steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0
    enb swap pgb pghb vcq vcs vcx outb}
set edge [expr {$top + 0.15}]
set risers {}
proc clear {net x} {
    global metal5 risers
    set bottom [expr {[track_y $net] - 0.15}]
    foreach {other stub stub_top} $metal5 {
        if {$other eq $net && abs($stub - $x) < 0.001} continue
        if {$stub_top > $bottom - 0.22 && abs($stub - $x) < 0.42} {return 0}
    }
    dict for {other riser} $risers {
        if {abs($riser - $x) < 0.7} {return 0}
    }
    return 1
}
proc nearest {xs centre} {
    return [lmap pair [lsort -real -index 0 [lmap x $xs {list [expr {abs($x - $centre)}] $x}]] {lindex $pair 1}]
}
# outb's track spans the shunt alone, so its riser is placed first.
foreach net [concat outb [lsearch -all -inline -not -exact $ports outb]] {
    lassign [dict get $spans $net] x1 x2
    set centre [expr {($x1 + $x2) / 2.0}]
    set own {}
    foreach {other stub stub_top} $metal5 {
        if {$other eq $net} {lappend own $stub}
    }
    set along {}
    set count [expr {int(($x2 - $x1 - 0.3) / 0.01) + 1}]
    for {set step 0} {$step < $count} {incr step} {
        lappend along [expr {$x1 + 0.15 + 0.01 * $step}]
    }
    set found ""
    foreach x [concat [nearest $own $centre] [nearest $along $centre]] {
        if {[clear $net $x]} {
            set found $x
            break
        }
    }
    if {$found eq ""} {
        puts stderr "control: no room for the riser of $net"
        exit 1
    }
    dict set risers $net $found
    set t [track_y $net]
    rectangle metal5 [expr {$found - 0.1}] [expr {$t - 0.15}] [expr {$found + 0.1}] $edge
    rectangle via4 [expr {$found - 0.1}] [expr {$t - 0.1}] [expr {$found + 0.1}] [expr {$t + 0.1}]
    puts [format "riser %s at %.3f um" $net $found]
}

# flatten into the top cell
select top cell
flatten control
load control

# ports in the order of the subcircuit, then the inner nets that the benches name
set index 1
foreach net $ports {
    lassign [dict get $spans $net] x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    set t [track_y $net]
    net_label $net metal4 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}] $index
    incr index
}
foreach net {enable disable range_inverted high_stack high low pass_gate pullup_gate pass_stack
        pullup_stack pass_sensed pullup_sensed pass_delayed pullup_delayed vcn_low pg_release
        pgb_pass_gate pgb_pullup_gate pghb_pass_gate pghb_pullup_gate
        vcs_pass_gate vcs_pullup_gate vcx_pass_gate vcx_pullup_gate} {
    lassign [dict get $spans $net] x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    set t [track_y $net]
    net_label $net metal4 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
}

select top cell
puts "control: [box values] um"
gds write control.gds
# Magic warns once for each finger of the release capacitor, whose source and drain are
# both vss, so it reports 4 warnings.
extract all
merged_netlist control
quit -noprompt
