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
set rl_w           8.0
set rl_l           3.27
set cif_w          30.0
set cif_l          30.0
set cp_w           10.0
set cp_l           10.0

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Widths carry the ff_hot currents of layout/gilbert_core_currents.txt with
# margin; the source buses and risers are sized for the 0.5 ohm budget to
# the coil pins.
set bus_w          0.8
set bus_gap        0.6
set riser_w        1.2
set sw_riser_w     1.0
set via_w          0.5
set cut_inset      0.05
set tab_drop       1.0
set rl_tab         2.4
set channel_gap    1.0
set row_gap        2.0
set top_tab_w      2.8
set top_via_w      1.2
array set wide_bus {
    vdda     7.0
    if_p     8.0
    if_n     8.0
    drain_p  2.0
    drain_n  2.0
    src_p    8.0
    src_n    8.0
}

set top_cell  gilbert_core
set out_gds   [lindex $argv end]
set grid      0.005
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Generated cells and their measured geometry
# ----------------------------------------------------------------------------
load gilbert_core
box 0 0 0 0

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

proc bus_width {net} {
    if {[info exists ::wide_bus($net)]} {
        return $::wide_bus($net)
    }
    return $::bus_w
}

# Cut array over a rectangle, inset so that both metals enclose it
proc cuts {layer x1 y1 x2 y2} {
    set d $::cut_inset
    rect $layer [expr {min($x1, $x2) + $d}] [expr {min($y1, $y2) + $d}] \
                [expr {max($x1, $x2) - $d}] [expr {max($y1, $y2) - $d}]
}

proc metal3_shape {net x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    lappend ::risers [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Metal3 riser from y_from onto the near half of its bus, with a Via3 array
# there. Risers from above and below then stay apart on a shared bus, which
# check_rules.py needs to tell the paths apart; the label names the path.
proc riser {net x y_from width path} {
    set h [expr {$width / 2.0}]
    set hb [expr {[bus_width $net] / 2.0}]
    set yb $::bus_y($net)
    set sign [expr {$yb > $y_from ? 1 : -1}]
    set y_near [expr {$yb - $sign * $hb}]
    set y_to [expr {$yb - $sign * 0.15}]
    metal3_shape $net [expr {$x - $h}] $y_from [expr {$x + $h}] $y_to
    cuts via3 [expr {$x - $h}] $y_near [expr {$x + $h}] $y_to
    set ym [snap [expr {$y_near - $sign * 0.5}]]
    box [snap $x]um ${ym}um [snap $x]um ${ym}um
    label $path c metal3
    lappend ::taps($net) [expr {$x - $h}] [expr {$x + $h}]
}

# Gate line on Metal2 down to its bus, then a Metal3 jog onto it
proc gate_line {net x y_from} {
    set yb $::bus_y($net)
    rect metal2 [expr {$x - 0.4}] $y_from [expr {$x + 0.4}] [expr {$yb - 0.4}]
    square via2 $x $yb $::via_w
    set xv [expr {$x + 0.7}]
    metal3_shape $net [expr {$x - 0.25}] [expr {$yb - 0.25}] [expr {$xv + 0.25}] [expr {$yb + 0.25}]
    square via3 $xv $yb $::via_w
    lappend ::taps($net) $xv
}

# Pick the position nearest to x, within lo and hi, that keeps a riser of
# this width clear of the blocked risers, each given as x and width.
proc clear_x {x lo hi blocked width} {
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set c [expr {$x + $sign * $step * 0.05}]
            if {$c < $lo || $c > $hi} continue
            set ok 1
            foreach {b b_width} $blocked {
                if {abs($c - $b) < ($width + $b_width) / 2.0 + 0.4} {set ok 0; break}
            }
            if {$ok} {return $c}
        }
    }
    error "no clear riser position near $x"
}

# Metal3 shapes of different nets must not touch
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

# The drain riser leaves upwards and the source riser downwards, each from a
# Via2 array on its strap; the gate goes down on Metal2 beside the source.
proc mos_unit {cell inst x y finger_w fingers name drain gate source drain_w source_w {drain_blocked {}}} {
    place $cell $inst $x $y
    lassign [unit_geometry $cell $x $y] x0 pitch yc yg
    set xn [expr {$x0 + $fingers * $pitch}]
    set w [width $cell]
    set xm [expr {$x + $w / 2.0}]

    # drain and source straps
    set drain_y1  [expr {$yc + 0.08 * $finger_w}]
    set drain_y2  [expr {$yc + 0.44 * $finger_w}]
    set source_y1 [expr {$yc - 0.44 * $finger_w}]
    set source_y2 [expr {$yc - 0.08 * $finger_w}]
    set source_x1 [expr {$x0 + $pitch - 0.1}]
    set source_x2 [expr {$xn - $pitch + 0.1}]
    rect metal2 [expr {$x0 - 0.1}] $drain_y1 [expr {$xn + 0.1}] $drain_y2
    rect metal2 $source_x1 $source_y1 $source_x2 $source_y2

    set xg [expr {$xm + $w / 4.0}]
    set tab_bottom [expr {$y - $::tab_drop}]
    if {$drain eq "vss"} {
        # dummy: drain, source and gate joined and tied to the ring
        rect metal2 [expr {$xg - 0.4}] $tab_bottom [expr {$xg + 0.4}] [expr {$yg + 0.1}]
        rect metal2 [expr {$x0 - 0.1}] $tab_bottom [expr {$xn + 0.1}] $drain_y2
        set ring_y [lindex [at $cell B $x $y] 1]
        rect metal1 [expr {$xm - 0.4}] $tab_bottom [expr {$xm + 0.4}] $ring_y
        square via1 $xm [expr {$tab_bottom + 0.3}] $::via_w
        return
    }
    gate_line $gate $xg [expr {$yg + 0.1}]

    set h [expr {$drain_w / 2.0}]
    set xd [clear_x $xm [expr {$x0 + $h}] [expr {$xn - $h}] $drain_blocked $drain_w]
    cuts via2 [expr {$xd - $h}] $drain_y1 [expr {$xd + $h}] $drain_y2
    riser $drain $xd $drain_y1 $drain_w $name.drain

    set hs [expr {$source_w / 2.0}]
    set xs [expr {min(max($xm, $source_x1 + $hs), $source_x2 - $hs)}]
    cuts via2 [expr {$xs - $hs}] $source_y1 [expr {$xs + $hs}] $source_y2
    riser $source $xs $source_y2 $source_w $name.source
    return [list $xd $drain_w $xs $source_w]
}

# ----------------------------------------------------------------------------
# Floorplan: buses in channels between the rows
# ----------------------------------------------------------------------------
# From the bottom: RF and source buses, transconductor row, drain and LO
# buses, quad row, IF buses, load resistors and IF capacitor, supply bus.
# Buses from y upwards, a gap apart; returns the base of the row above them.
proc channel {y nets} {
    foreach net $nets {
        set h [expr {[bus_width $net] / 2.0}]
        set ::bus_y($net) [expr {$y + $h}]
        set y [expr {$y + 2 * $h + $::bus_gap}]
    }
    return [expr {$y - $::bus_gap + 0.5 + $::tab_drop}]
}

set gm_y   [channel 0.0 {rf_gn rf_gp src_n src_p}]
set gm_top [expr {$gm_y + [height $gm_cell]}]

set sw_y   [channel [expr {$gm_top + $channel_gap}] {drain_p drain_n lo_gn lo_gp}]
set sw_top [expr {$sw_y + [height $sw_cell]}]

set rl_y   [channel [expr {$sw_top + $channel_gap}] {if_p if_n}]
set rl_y   [expr {$rl_y + $rl_tab - $tab_drop}]
set rl_top [expr {$rl_y + [height $rl_cell]}]
set bus_y(vdda) [expr {$rl_top + $rl_tab + 0.5 + $wide_bus(vdda) / 2.0}]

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
set sw_sources {}
foreach name {M3 M4 M5 M6} {set count($name) 0}
foreach name $quad {
    lassign $quad_net($name) drain gate source
    lassign [mos_unit $sw_cell ${name}_$count($name) $x $sw_y $sw_finger_w $sw_fingers \
                 $name $drain $gate $source $sw_riser_w $sw_riser_w] - - xs source_w
    lappend sw_sources $xs $source_w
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
        mos_unit $cell dummy_$count(dummy) $x $gm_y $gm_finger_w $dummy_fingers dummy vss vss vss 0 0
    } else {
        set cell $gm_cell
        set side [expr {$name eq "M1" ? "p" : "n"}]
        set gate [expr {$name eq "M1" ? "rf_gp" : "rf_gn"}]
        lassign [unit_geometry $cell $x $gm_y] x0 pitch
        set source_w [expr {($gm_fingers - 2) * $pitch}]
        mos_unit $cell ${name}_$count($name) $x $gm_y $gm_finger_w $gm_fingers \
            $name drain_$side $gate src_$side $riser_w $source_w $sw_sources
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
# Each head's Metal2 widens into a tab beyond the ring, with a Via2 array
# under a riser as wide as the head. RL1 sits over the middle of the quad,
# where its riser down to the lower IF bus passes between the if_n drain
# risers; RL2 lands on the upper bus and crosses none.
set rl_pitch [width $rl_cell]
set x [expr {-[width $rl_cell] / 2.0}]
set rl_left $x
set head_w [expr {$rl_w - 0.14}]
foreach {name net} {RL1 if_p RL2 if_n} {
    place $rl_cell $name $x $rl_y
    lassign [at $rl_cell R1 $x $rl_y] xr y_top
    lassign [at $rl_cell R2 $x $rl_y] - y_bottom
    set h [expr {$head_w / 2.0}]
    set tab_top    [expr {$rl_top + $rl_tab}]
    set tab_bottom [expr {$rl_y - $rl_tab}]
    rect metal2 [expr {$xr - $h}] [expr {$y_top - 0.15}] [expr {$xr + $h}] $tab_top
    rect metal2 [expr {$xr - $h}] [expr {$y_bottom + 0.15}] [expr {$xr + $h}] $tab_bottom
    set via_top    [expr {$y_top + 0.2}]
    set via_bottom [expr {$y_bottom - 0.2}]
    cuts via2 [expr {$xr - $h}] $via_top [expr {$xr + $h}] $tab_top
    cuts via2 [expr {$xr - $h}] $via_bottom [expr {$xr + $h}] $tab_bottom
    riser vdda $xr $via_top $head_w $name.top
    riser $net $xr $via_bottom $head_w $name.bottom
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
    set hb [expr {[bus_width $net] / 2.0}]
    rect metal4 $x1 [expr {$bus_y($net) - $hb}] $x2 [expr {$bus_y($net) + $hb}]
    set pin_x($net) [expr {$x1 + 0.5}]
}

# The coil pins sit at the middle of the source buses, so the units at either
# end see the same bus resistance.
set pin_x(src_p) 0.0
set pin_x(src_n) 0.0

set port_index 0
foreach net {vdda rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n} {
    box [snap $pin_x($net)]um [snap $bus_y($net)]um [snap $pin_x($net)]um [snap $bus_y($net)]um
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
    box [snap $pin_x($net)]um [snap $bus_y($net)]um [snap $pin_x($net)]um [snap $bus_y($net)]um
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
