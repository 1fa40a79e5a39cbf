# ============================================================================
# common.tcl   drawing helpers shared by the leaf layouts
# ============================================================================
# A script sets top_cell and grid before it sources this file.

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ----------------------------------------------------------------------------
# Generated cells and their measured geometry
# ----------------------------------------------------------------------------
# Generate one cell definition and record its bounding box and the
# positions of the named labels, in the definition's own coordinates.
proc generate {key device labels args} {
    load $::top_cell
    box 0 0 0 0
    magic::gencell sg13g2::$device gen_$key {*}$args
    foreach child [cellname list children $::top_cell] {
        if {![info exists ::seen($child)]} {set def $child}
    }
    set ::seen($def) 1
    select cell gen_$key
    delete
    load $def
    select top cell
    set bbox [box values]
    set info [dict create def $def bbox $bbox]
    foreach name $labels {
        findlabel $name
        set b [box values]
        dict set info $name [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
                                  [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    }
    load $::top_cell
    box 0 0 0 0
    return $info
}

proc width  {cell} {set b [dict get $cell bbox]; return [expr {[lindex $b 2] - [lindex $b 0]}]}
proc height {cell} {set b [dict get $cell bbox]; return [expr {[lindex $b 3] - [lindex $b 1]}]}

# Position of a label of cell placed with its lower left corner at x y
proc at {cell name x y} {
    set b [dict get $cell bbox]
    set p [dict get $cell $name]
    return [list [expr {$x + [lindex $p 0] - [lindex $b 0]}] \
                 [expr {$y + [lindex $p 1] - [lindex $b 1]}]]
}

proc place {cell inst x y} {
    box 0 0 0 0
    getcell [dict get $cell def]
    identify $inst
    select cell $inst
    move to [snap $x]um [snap $y]um
    select clear
}

# Point label made a port, numbered in call order
proc port_label {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make [incr ::port_index]
}
