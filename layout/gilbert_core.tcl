# ============================================================================
# gilbert_core.tcl   Magic layout of the Gilbert core
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Every unit is a kit generator cell. A side of the transconductor is
# gm_units units of gm_fingers fingers; each quad device is sw_units units.
set gm_finger_w    4.0
set gm_l           0.13
set gm_fingers     12
set gm_units       4
set dummy_fingers  2
set sw_finger_w    4.0
set sw_l           0.13
set sw_fingers     6
set sw_units       2
set rl_w           4.0
set rl_l           1.3
set cif_w          14.0
set cif_l          14.0
set cp_w           10.0
set cp_l           10.0

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
set bus_w          0.8
set bus_pitch      1.6
set riser_w        0.6
set via_w          0.5
set tab_drop       1.0
set channel_gap    1.0
set row_gap        2.0
set top_tab_w      2.8
set top_via_w      1.2

set out_gds   [lindex $argv end]
set grid      0.005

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
load gilbert_core
box 0 0 0 0

# Generate one cell definition and record its bounding box and the
# positions of the named labels, in the definition's own coordinates.
proc generate {key device labels args} {
    load gilbert_core
    box 0 0 0 0
    magic::gencell sg13g2::$device gen_$key {*}$args
    foreach child [cellname list children gilbert_core] {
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
    load gilbert_core
    box 0 0 0 0
    return $info
}

proc mos_cell {key finger_w l fingers} {
    set labels [list D0 S1 G B]
    return [generate $key sg13_lv_nmos $labels w $finger_w l $l nf $fingers m 1 \
        guard 1 topc 1 botc 1 viasrc +40 viadrn -40 viagate 100 \
        full_metal 1 conn_gates 1 doports 1]
}

set gm_cell    [mos_cell gm    $gm_finger_w $gm_l $gm_fingers]
set dummy_cell [mos_cell dummy $gm_finger_w $gm_l $dummy_fingers]
set sw_cell    [mos_cell sw    $sw_finger_w $sw_l $sw_fingers]
set rl_cell    [generate rl rppd {R1 R2 B} w $rl_w l $rl_l m 1 nx 1 bar 0 guard 1 doports 1]
set cif_cell   [generate cif cap_cmim {C1} w $cif_w l $cif_l doports 1]
set cp_cell    [generate cp cap_cmim {C1} w $cp_w l $cp_l doports 1]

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

# Guard ring inset from the cell edge
proc ring_inset {cell} {
    set b [dict get $cell bbox]
    return [expr {[lindex [dict get $cell B] 1] - [lindex $b 1]}]
}

# Units of a row abut, each in its own ring. Metal1 stubs join the top and
# bottom sides of neighbouring rings; shared rings would merge contacts of
# unequal grids into bars.
proc ring_links {cell y edges} {
    set inset [ring_inset $cell]
    set bottom [expr {$y + $inset}]
    set top [expr {$y + [height $cell] - $inset}]
    foreach x [lrange $edges 1 end-1] {
        foreach ring_y [list $bottom $top] {
            rect metal1 [expr {$x - $inset}] [expr {$ring_y - 0.15}] [expr {$x + $inset}] [expr {$ring_y + 0.15}]
        }
    }
}

# ----------------------------------------------------------------------------
# Bookkeeping of risers and bus taps
# ----------------------------------------------------------------------------
set risers {}
array set taps {}

proc riser {net x y_from y_to {path ""}} {
    set h [expr {$::riser_w / 2.0}]
    rect metal3 [expr {$x - $h}] $y_from [expr {$x + $h}] $y_to
    if {$path ne ""} {
        set ym [snap [expr {($y_from + $y_to) / 2.0}]]
        box [snap $x]um ${ym}um [snap $x]um ${ym}um
        label $path c metal3
    }
    lappend ::risers [list $net [expr {$x - $h}] [expr {min($y_from, $y_to)}] \
                                [expr {$x + $h}] [expr {max($y_from, $y_to)}]]
    square via3 $x $y_to $::via_w
    lappend ::taps($net) $x
}

# Pick the position nearest to x, within lo and hi, that keeps clear of
# the risers that cross the channel from the other row.
proc clear_x {x lo hi blocked} {
    set space [expr {$::riser_w + 0.4}]
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set c [expr {$x + $sign * $step * 0.05}]
            if {$c < $lo || $c > $hi} continue
            set ok 1
            foreach b $blocked {
                if {abs($c - $b) < $space} {set ok 0; break}
            }
            if {$ok} {return $c}
        }
    }
    error "no clear riser position near $x"
}

# Metal3 risers of different nets must not touch
proc check_risers {} {
    set n [llength $::risers]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::risers $i] net_a ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::risers $j] net_b bx1 by1 bx2 by2
            if {$net_a eq $net_b} continue
            set space 0.3
            if {$ax1 < $bx2 + $space && $bx1 < $ax2 + $space &&
                $ay1 < $by2 + $space && $by1 < $ay2 + $space} {
                error "risers of $net_a and $net_b collide near x $ax1"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Transistor units
# ----------------------------------------------------------------------------
# Drain vias sit in the upper part of every finger and source vias in the
# lower part, so one Metal2 strap across each band joins them. Gates are
# contacted at both ends: with the top end open the generator puts the ring
# 0.22 um from the gates, under the deck's 0.3 um (pSD.j).
proc unit_geometry {cell x y} {
    lassign [at $cell D0 $x $y] x0 yc
    lassign [at $cell S1 $x $y] x1 -
    lassign [at $cell G $x $y] - yg
    if {$yg > $yc} {
        set yg [expr {2 * $yc - $yg}]
    }
    set pitch [expr {$x1 - $x0}]
    return [list $x0 $pitch $yc $yg]
}

proc mos_unit {cell inst x y finger_w fingers drain gate source {source_blocked {}} {drain_blocked {}}} {
    place $cell $inst $x $y
    lassign [unit_geometry $cell $x $y] x0 pitch yc yg
    set xn [expr {$x0 + $fingers * $pitch}]
    set w [width $cell]
    set xm [expr {$x + $w / 2.0}]

    # drain and source straps
    set drain_y1  [expr {$yc + 0.12 * $finger_w}]
    set drain_y2  [expr {$yc + 0.40 * $finger_w}]
    set source_y1 [expr {$yc - 0.40 * $finger_w}]
    set source_y2 [expr {$yc - 0.12 * $finger_w}]
    rect metal2 [expr {$x0 - 0.1}] $drain_y1 [expr {$xn + 0.1}] $drain_y2
    rect metal2 [expr {$x0 + $pitch - 0.1}] $source_y1 [expr {$xn - $pitch + 0.1}] $source_y2

    # gate tab out under the guard ring
    set xg [expr {$xm + $w / 4.0}]
    set tab_bottom [expr {$y - $::tab_drop}]
    rect metal2 [expr {$xg - 0.4}] $tab_bottom [expr {$xg + 0.4}] [expr {$yg + 0.1}]

    if {$drain eq "vss"} {
        # dummy: drain, source and gate joined and tied to the ring
        rect metal2 [expr {$x0 - 0.1}] $tab_bottom [expr {$xn + 0.1}] $drain_y2
        set ring_y [lindex [at $cell B $x $y] 1]
        rect metal1 [expr {$xm - 0.4}] $tab_bottom [expr {$xm + 0.4}] $ring_y
        square via1 $xm [expr {$tab_bottom + 0.3}] $::via_w
        return
    }

    set xd [clear_x $xm $x0 $xn $drain_blocked]
    set xs [clear_x [expr {$xm - $w / 4.0}] [expr {$x0 + $pitch}] [expr {$xg - 0.9}] $source_blocked]
    set ymid_d [expr {($drain_y1 + $drain_y2) / 2.0}]
    set ymid_s [expr {($source_y1 + $source_y2) / 2.0}]
    square via2 $xd $ymid_d $::via_w
    square via2 $xs $ymid_s $::via_w
    square via2 $xg [expr {$tab_bottom + 0.3}] $::via_w
    return [list $xd $ymid_d $xs $ymid_s $xg [expr {$tab_bottom + 0.3}]]
}

# ----------------------------------------------------------------------------
# Floorplan: buses in channels between the rows
# ----------------------------------------------------------------------------
# From the bottom: RF and source buses, transconductor row, drain and LO
# buses, quad row, IF buses, load resistors and IF capacitor, supply bus.
# Buses from y upwards, one a pitch; returns the base of the row above them.
proc channel {y nets} {
    foreach net $nets {
        set ::bus_y($net) $y
        set y [expr {$y + $::bus_pitch}]
    }
    return [expr {$::bus_y([lindex $nets end]) + $::bus_w / 2.0 + 0.5 + $::tab_drop}]
}

set gm_y   [channel 0.0 {rf_gn rf_gp src_n src_p}]
set gm_top [expr {$gm_y + [height $gm_cell]}]

set sw_y   [channel [expr {$gm_top + $channel_gap}] {drain_p drain_n lo_gn lo_gp}]
set sw_top [expr {$sw_y + [height $sw_cell]}]

set rl_y   [channel [expr {$sw_top + $channel_gap}] {if_p if_n}]
set rl_top [expr {$rl_y + [height $rl_cell]}]
set bus_y(vdda) [expr {$rl_top + $tab_drop + 0.5}]

# ----------------------------------------------------------------------------
# Switching quad: common centroid M3 M4 M5 M6 M6 M5 M4 M3
# ----------------------------------------------------------------------------
set quad {}
for {set k 0} {$k < $sw_units} {incr k} {
    if {$k % 2 == 0} {
        lappend quad M3 M4 M5 M6
    } else {
        lappend quad M6 M5 M4 M3
    }
}
array set quad_net {
    M3 {if_p lo_gp drain_p}
    M4 {if_n lo_gn drain_p}
    M5 {if_n lo_gp drain_n}
    M6 {if_p lo_gn drain_n}
}
set sw_pitch [width $sw_cell]
set x [expr {-[llength $quad] * $sw_pitch / 2.0}]
set sw_left $x
set sw_edges [list $x]
set sw_drain_x {}
set sw_source_x {}
foreach name {M3 M4 M5 M6} {set count($name) 0}
foreach name $quad {
    lassign $quad_net($name) drain gate source
    lassign [mos_unit $sw_cell ${name}_$count($name) $x $sw_y $sw_finger_w $sw_fingers \
                 $drain $gate $source] xd yd xs ys xg yg
    riser $drain  $xd $yd $bus_y($drain) $name.drain
    lappend sw_drain_x $xd
    riser $source $xs $ys $bus_y($source) $name.source
    lappend sw_source_x $xs
    riser $gate   $xg $yg $bus_y($gate)
    incr count($name)
    set x [expr {$x + $sw_pitch}]
    lappend sw_edges $x
}
set sw_right $x
ring_links $sw_cell $sw_y $sw_edges

# ----------------------------------------------------------------------------
# Transconductor: M1 and M2 interdigitated, a dummy at each end
# ----------------------------------------------------------------------------
# ABBA order, so both sides see the same gradient
set order {dummy}
for {set k 0} {$k < 2 * $gm_units} {incr k} {
    lappend order [expr {(($k + 1) / 2) % 2 == 0 ? "M1" : "M2"}]
}
lappend order dummy

set row_w 0.0
foreach name $order {
    set cell [expr {$name eq "dummy" ? $dummy_cell : $gm_cell}]
    set row_w [expr {$row_w + [width $cell]}]
}
set x [expr {-$row_w / 2.0}]
set gm_left $x
set gm_edges [list $x]
set count(M1) 0
set count(M2) 0
set count(dummy) 0
foreach name $order {
    if {$name eq "dummy"} {
        set cell $dummy_cell
        mos_unit $cell dummy_$count(dummy) $x $gm_y $gm_finger_w $dummy_fingers vss vss vss
    } else {
        set cell $gm_cell
        set side [expr {$name eq "M1" ? "p" : "n"}]
        set gate [expr {$name eq "M1" ? "rf_gp" : "rf_gn"}]
        lassign [mos_unit $cell ${name}_$count($name) $x $gm_y $gm_finger_w $gm_fingers \
                     drain_$side $gate src_$side {} $sw_source_x] xd yd xs ys xg yg
        riser drain_$side $xd $yd $bus_y(drain_$side) $name.drain
        riser src_$side   $xs $ys $bus_y(src_$side) $name.source
        riser $gate       $xg $yg $bus_y($gate)
    }
    incr count($name)
    set x [expr {$x + [width $cell]}]
    lappend gm_edges $x
}
set gm_right $x
ring_links $gm_cell $gm_y $gm_edges

# ----------------------------------------------------------------------------
# Load resistors side by side, IF capacitor to their right
# ----------------------------------------------------------------------------
set rl_pitch [width $rl_cell]
set x [expr {-($rl_pitch + [width $rl_cell]) / 2.0}]
set rl_left $x
foreach {name net} {RL1 if_p RL2 if_n} {
    place $rl_cell $name $x $rl_y
    lassign [at $rl_cell R1 $x $rl_y] xr y_top
    lassign [at $rl_cell R2 $x $rl_y] - y_bottom
    set half [expr {$rl_w / 2.0 - 0.5}]
    set xr [clear_x $xr [expr {$xr - $half}] [expr {$xr + $half}] $sw_drain_x]
    rect metal2 [expr {$xr - 0.4}] [expr {$y_top - 0.15}] [expr {$xr + 0.4}] [expr {$rl_top + $tab_drop}]
    rect metal2 [expr {$xr - 0.4}] [expr {$y_bottom + 0.15}] [expr {$xr + 0.4}] [expr {$rl_y - $tab_drop}]
    square via2 $xr [expr {$rl_top + $tab_drop - 0.3}] $via_w
    square via2 $xr [expr {$rl_y - $tab_drop + 0.3}] $via_w
    riser vdda $xr [expr {$rl_top + $tab_drop - 0.3}] $bus_y(vdda) $name.top
    riser $net $xr [expr {$rl_y - $tab_drop + 0.3}] $bus_y($net) $name.bottom
    set x [expr {$x + $rl_pitch}]
}
set rl_right $x
ring_links $rl_cell $rl_y [list $rl_left [expr {$rl_left + $rl_pitch}] $rl_right]

# MIM capacitor: bottom plate out on Metal5, top plate on TopMetal1 down to a
# Metal5 pad, each onto its Metal4 bus.
proc mim {cell inst x y top_net bottom_net} {
    place $cell $inst $x $y
    lassign [at $cell C1 $x $y] xc yc
    set quarter [expr {[width $cell] / 4.0}]
    set xb [expr {$xc - $quarter}]
    set xt [expr {$xc + $quarter}]
    set yb $::bus_y($bottom_net)
    set yt $::bus_y($top_net)
    rect metal5 [expr {$xb - 0.5}] [expr {$yb - 0.4}] [expr {$xb + 0.5}] [expr {$y + 0.5}]
    square via4 $xb $yb $::via_w
    lappend ::taps($bottom_net) $xb
    set hw [expr {$::top_tab_w / 2.0}]
    rect metal6 [expr {$xt - $hw}] [expr {$yt}] [expr {$xt + $hw}] $yc
    set hv [expr {$::top_via_w / 2.0}]
    rect metal5 [expr {$xt - $hv - 0.1}] [expr {$yt - 0.4}] [expr {$xt + $hv + 0.1}] [expr {$yt + 0.4 + $::top_via_w + 0.4}]
    rect via5 [expr {$xt - $hv}] [expr {$yt + 0.6}] [expr {$xt + $hv}] [expr {$yt + 0.6 + $::top_via_w}]
    square via4 $xt $yt $::via_w
    lappend ::taps($top_net) $xt
}

mim $cif_cell CIF [expr {$rl_right + $row_gap}] $rl_y if_p if_n
set cp_y $gm_y
mim $cp_cell CP1 [expr {$gm_left - $row_gap - [width $cp_cell]}] $cp_y rf_gp src_p
mim $cp_cell CP2 [expr {$gm_right + $row_gap}] $cp_y rf_gn src_n

check_risers

# ----------------------------------------------------------------------------
# Buses and port labels
# ----------------------------------------------------------------------------
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    set x1 [expr {[lindex $xs 0] - 1.0}]
    set x2 [expr {[lindex $xs end] + 1.0}]
    set hb [expr {$bus_w / 2.0}]
    rect metal4 $x1 [expr {$bus_y($net) - $hb}] $x2 [expr {$bus_y($net) + $hb}]
    set bus_left($net) $x1
}

set port_index 0
foreach net {vdda rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n} {
    set lx [expr {$bus_left($net) + 0.5}]
    box [snap $lx]um [snap $bus_y($net)]um [snap $lx]um [snap $bus_y($net)]um
    label $net c metal4
    port make [incr port_index]
}

# ----------------------------------------------------------------------------
# Substrate: every ring joined by a Metal1 spine on the left
# ----------------------------------------------------------------------------
set spine_x [expr {min($gm_left - $row_gap - [width $cp_cell], $sw_left, $rl_left) - 3.0}]
set spine_bottom $gm_y
set spine_top $rl_y
foreach {cell left y} [list $dummy_cell $gm_left $gm_y $sw_cell $sw_left $sw_y $rl_cell $rl_left $rl_y] {
    lassign [at $cell B $left $y] - ring_y
    set edge [expr {$left + [ring_inset $cell]}]
    rect metal1 $spine_x [expr {$ring_y - 0.15}] [expr {$edge + 0.08}] [expr {$ring_y + 0.15}]
    set spine_top [expr {max($spine_top, $ring_y + 0.15)}]
    set spine_bottom [expr {min($spine_bottom, $ring_y - 0.15)}]
}
rect metal1 $spine_x $spine_bottom [expr {$spine_x + 2.0}] $spine_top
box [snap [expr {$spine_x + 1.0}]]um [snap $spine_bottom]um [snap [expr {$spine_x + 1.0}]]um [snap $spine_bottom]um
label vss c metal1
port make [incr port_index]

foreach net {drain_p drain_n} {
    set lx [expr {$bus_left($net) + 0.5}]
    box [snap $lx]um [snap $bus_y($net)]um [snap $lx]um [snap $bus_y($net)]um
    label $net c metal4
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "gilbert_core bbox [box values]"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
