# ============================================================================
# input_network.tcl   Magic layout of the RF and LO input network
# ============================================================================

set top_cell  input_network
set grid      0.005
set out_gds   [lindex $argv end]
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
set rf_cap_w      52.0
set lo_cap_w      26.0
set res_w         1.0
set rf_res_l      7.4
set lo_res_l      19.0

# ----------------------------------------------------------------------------
# Floorplan and wiring
# ----------------------------------------------------------------------------
set pair_gap      3.0
set half_gap      6.0
set pin_tab_len   3.0
set res_gap       2.5
set north_gap     3.0
set rf_tab_w      10.0
set lo_tab_w      6.0
set rf_strap_w    8.0
set lo_strap_w    6.0
set top_via_w     2.4
set top_pad_w     2.8
set stack_w       1.2
set stack_step    2.4
set wire_w        0.6
set riser_w       1.0
set vss_w         1.0

# ----------------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------------
load $top_cell
box 0 0 0 0

# Magic's generator stops cap_cmim at 30 um a side; the kit's own limit is
# 5625 um2 a device (MIM.g), which 52 x 52 um meets.
set rf_cap [generate rf_cap cap_cmim {C1 C2} w $rf_cap_w l $rf_cap_w \
                wmax 75 lmax 75 doports 1]
set lo_cap [generate lo_cap cap_cmim {C1 C2} w $lo_cap_w l $lo_cap_w doports 1]
set rf_res [generate rf_res rppd {R1 R2 B} w $res_w l $rf_res_l m 1 nx 1 \
                bar 0 guard 1 doports 1]
set lo_res [generate lo_res rppd {R1 R2 B} w $res_w l $lo_res_l m 1 nx 1 \
                bar 0 guard 1 doports 1]

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------
set cap_y  $pin_tab_len
set top_y  0.0
foreach {cap res} [list $rf_cap $rf_res $lo_cap $lo_res] {
    set res_top [expr {$cap_y + [height $cap] + $res_gap + [height $res]}]
    set top_y [expr {max($top_y, $res_top + $north_gap)}]
}
set vss_y [expr {$top_y - $north_gap / 2.0}]

# ----------------------------------------------------------------------------
# One coupling pair
# ----------------------------------------------------------------------------
# The caps sit side by side, bottom plates (Metal5) down to their pins on
# the south edge and top plates (TopMetal1) up to the gate pins on the
# north edge. Both bias resistors sit between the caps in the same
# orientation, gate end down, with the bias bus across their upper ends.
proc gate_landing {x y toward} {
    set hp [expr {$::top_pad_w / 2.0}]
    set xs [expr {$x + $toward * $::stack_step}]
    rect metal5 [expr {$x - $toward * $hp}] [expr {$y - $hp}] \
                [expr {$xs + $toward * $hp}] [expr {$y + $hp}]
    square via5 $x $y $::top_via_w
    foreach via {via4 via3 via2} {
        square $via $xs $y $::stack_w
    }
    return $xs
}

proc coupling_pair {cap res x0 tab_w strap_w pins gates bias} {
    set cap_w [width $cap]
    set res_w [width $res]
    set xm [expr {$x0 + $cap_w + $::pair_gap / 2.0}]
    set res_y [expr {$::cap_y + [height $cap] + $::res_gap}]

    foreach side {0 1} pin $pins gate $gates toward {1 -1} {
        set x [expr {$x0 + $side * ($cap_w + $::pair_gap)}]
        place $cap ${gate}_cap $x $::cap_y
        lassign [at $cap C1 $x $::cap_y] xc yc

        # bottom plate to its pin
        set ht [expr {$tab_w / 2.0}]
        rect metal5 [expr {$xc - $ht}] 0 [expr {$xc + $ht}] [expr {$::cap_y + 1.0}]
        set ::pin_at($pin) [list metal5 $xc 0.5]

        # top plate to its pin
        set hs [expr {$strap_w / 2.0}]
        rect metal6 [expr {$xc - $hs}] $yc [expr {$xc + $hs}] $::top_y
        set ::pin_at($gate) [list metal6 $xc [expr {$::top_y - 1.0}]]

        # bias resistor, gate end to the strap
        set xr [expr {$xm - (1 - $side) * $res_w}]
        place $res ${gate}_res $xr $res_y
        lassign [at $res R2 $xr $res_y] xt yt
        set xs [gate_landing $xc $yt $toward]
        set hw [expr {$::wire_w / 2.0}]
        rect metal2 $xs [expr {$yt - $hw}] $xt [expr {$yt + $hw}]
        lassign [at $res R1 $xr $res_y] xb yb
        lappend bias_ends $xb
    }

    # bias bus and its pin
    set hw [expr {$::wire_w / 2.0}]
    rect metal2 [expr {[lindex $bias_ends 0] - 0.43}] [expr {$yb - $hw}] \
                [expr {[lindex $bias_ends 1] + 0.43}] [expr {$yb + $hw}]
    set hr [expr {$::riser_w / 2.0}]
    rect metal2 [expr {$xm - $hr}] [expr {$yb - $hw}] [expr {$xm + $hr}] $::top_y
    set ::pin_at($bias) [list metal2 $xm [expr {$::top_y - 0.5}]]

    # Guard rings up to the substrate line. Magic's bounding box of the
    # resistor reaches past its ring, so the top of the ring is found by
    # mirroring the bottom label B about the cell centre.
    set ring_y [expr {2 * ($res_y + [height $res] / 2.0) - [lindex [at $res B 0 $res_y] 1]}]
    foreach x [list [expr {$xm - $res_w / 2.0}] [expr {$xm + $res_w / 2.0}]] {
        rect metal1 [expr {$x - 0.5}] [expr {$ring_y - 0.05}] [expr {$x + 0.5}] $::vss_y
    }
    return $xm
}

set rf_x 0.0
set lo_x [expr {2 * [width $rf_cap] + $pair_gap + $half_gap}]
set rf_mid [coupling_pair $rf_cap $rf_res $rf_x $rf_tab_w $rf_strap_w \
                {rf_p rf_n} {rf_gp rf_gn} vb_gm]
set lo_mid [coupling_pair $lo_cap $lo_res $lo_x $lo_tab_w $lo_strap_w \
                {lo_p lo_n} {lo_gp lo_gn} vb_lo]

# ----------------------------------------------------------------------------
# Substrate line and ports
# ----------------------------------------------------------------------------
set hv [expr {$vss_w / 2.0}]
rect metal1 [expr {$rf_mid - [width $rf_res] / 2.0 - 0.5}] [expr {$vss_y - $hv}] \
            [expr {$lo_mid + [width $lo_res] / 2.0 + 0.5}] [expr {$vss_y + $hv}]
set pin_at(vss) [list metal1 [expr {($rf_mid + $lo_mid) / 2.0}] $vss_y]

set port_index 0
foreach net {rf_p rf_n lo_p lo_n rf_gp rf_gn lo_gp lo_gn vb_gm vb_lo vss} {
    lassign $pin_at($net) layer x y
    port_label $net $layer $x $y
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "$top_cell bbox [box values]"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
