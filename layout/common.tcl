# drawing procedures shared by the block scripts

proc rectangle {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A kit device with its corner at x y, in its own guard ring, with its gates joined and its
# labels left out, and the generator's other parameters changed as given. The generator's w is
# per finger.
proc generate {model name x y changes} {
    set parameters [sg13g2::${model}_defaults]
    foreach {key value} [concat {guard 1 conn_gates 1 doports 0} $changes] {
        dict set parameters $key $value
    }
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$model $name {*}$parameters
}

# substrate tie ring on vss, its centre line on the rectangle given
proc tie_ring {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sg13g2::subconn_guard_draw
}

# A label on drawn metal of the top cell names its net in the extraction. With index it is a
# port too.
proc net_label {name layer x1 y1 x2 y2 {index ""}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$index ne ""} {
        select area label
        port make $index
    }
}

# The extracted netlist that the benches simulate, written after extract all
# Each finger of a generated device extracts as a device of its own, so the whole source came to
# 1186 instances, 360 of them pcore's dummy fingers. Merged, the fingers of a device become one
# instance with m, as the schematic's ng has them, and the kit's mismatch scales with m.
proc merged_netlist {cell} {
    ext2spice format ngspice
    ext2spice merge aggressive
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
}
