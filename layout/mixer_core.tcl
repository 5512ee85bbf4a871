# ==============================================================================
# mixer_core.tcl : Magic layout of the Gilbert-cell core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# W is the total width of one schematic device in um, nf its finger count and
# split the number of drawn instances it is divided into.

# gm pair XM1 XM2
set gm_w          200.0
set gm_l          0.5
set gm_nf         20
set gm_split      2

# quad XM3..XM6
set quad_w        150.0
set quad_l        0.35
set quad_nf       15
set quad_split    2

# tail XM7 XM7B XM7C, one instance each
set tail_w        990.0
set tail_l        0.5
set tail_nf       88
set tail_count    3

# bias diode XM8 and bleed bias sink XM11
set bias_w        33.75
set bias_l        0.5
set bias_nf       3

# bleed sources XM9 XM10
set bleed_w       562.5
set bleed_l       0.35
set bleed_nf      75
set bleed_split   2

# bleed diode XM12
set bdiode_w      22.5
set bdiode_l      0.35
set bdiode_nf     3

# dummy fingers at the ends of the gm pair and of the quad
set dummy_nf      2

# gate resistors XRG1..4 and shunt halves XRSH1..2
set rg_w          5.73
set rg_l          1.4
set rsh_w         5.73
set rsh_l         3.13

# degeneration segments XRS1..16, eight a side, and loads XRL1..2
set rs_w          5.73
set rs_l          6.20
set rs_count      8
set rl_w          5.73
set rl_l          7.53

# attenuator bank: MIM plate side and count a side, switch W and nf, holds
set bank_legs     {A 27.03 1 6.03 3 B 22.48 2 8.44 4 C 26.51 2 11.8 5}
set stack_gap     6.0
set hold_w        0.35
set hold_l        50.0

# MIM capacitors
set cb_w          20.0
set cb_l          20.0
set cp_w          20.0
set cp_l          20.0

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
set rail          0.6
set inst_gap      1.2
set res_gap       1.6
set trunk_w       2.0
set tail_trunks   6
set tail_trunk_w  3.0

source layout/common.tcl

open_block mixer_core

# ------------------------------------------------------------------------------
# Derived sizes
# ------------------------------------------------------------------------------
lassign [split_device $gm_w $gm_nf $gm_split] gm_fw gm_fn
lassign [split_device $quad_w $quad_nf $quad_split] quad_fw quad_fn
lassign [split_device $tail_w $tail_nf 1] tail_fw tail_fn
lassign [split_device $bias_w $bias_nf 1] bias_fw bias_fn
lassign [split_device $bleed_w $bleed_nf $bleed_split] bleed_fw bleed_fn
lassign [split_device $bdiode_w $bdiode_nf 1] bdiode_fw bdiode_fn

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# gm pair: dummy, then M1 M2 M2 M1 repeated, then dummy
set gm_inst [list [list DGM1 $nfet $gm_fw $gm_l $dummy_nf VSS VSS dummy]]
for {set i 0} {$i < $gm_split} {incr i} {
    if {$i % 2 == 0} {
        set order {1 2}
    } else {
        set order {2 1}
    }
    foreach side $order {
        if {$side == 1} {
            lappend gm_inst [list XM1_$i $nfet $gm_fw $gm_l $gm_fn src_p gm_p gate_p]
        } else {
            lappend gm_inst [list XM2_$i $nfet $gm_fw $gm_l $gm_fn src_n gm_n gate_n]
        }
    }
}
lappend gm_inst [list DGM2 $nfet $gm_fw $gm_l $dummy_nf VSS VSS dummy]

# quad: dummy, M3 M4 M4 M3 on gm_p, mirrored M6 M5 M5 M6 on gm_n, dummy
set quad_p {}
set quad_n {}
for {set i 0} {$i < $quad_split} {incr i} {
    set m3 [list XM3_$i $nfet $quad_fw $quad_l $quad_fn gm_p OUT_N LOB_P]
    set m4 [list XM4_$i $nfet $quad_fw $quad_l $quad_fn gm_p OUT_P LOB_N]
    set m5 [list XM5_$i $nfet $quad_fw $quad_l $quad_fn gm_n OUT_P LOB_P]
    set m6 [list XM6_$i $nfet $quad_fw $quad_l $quad_fn gm_n OUT_N LOB_N]
    if {$i % 2 == 0} {
        lappend quad_p $m3 $m4
        set quad_n [linsert $quad_n 0 $m6 $m5]
    } else {
        lappend quad_p $m4 $m3
        set quad_n [linsert $quad_n 0 $m5 $m6]
    }
}
set quad_inst [concat [list [list DQ1 $nfet $quad_fw $quad_l $dummy_nf VSS VSS dummy]] \
                      $quad_p [lreverse $quad_n] \
                      [list [list DQ2 $nfet $quad_fw $quad_l $dummy_nf VSS VSS dummy]]]

# bleed sources interleaved about the diode
set bleed_left {}
set bleed_right {}
for {set i 0} {$i < $bleed_split} {incr i} {
    set m9  [list XM9_$i  $pfet $bleed_fw $bleed_l $bleed_fn VDD OUT_P bleed]
    set m10 [list XM10_$i $pfet $bleed_fw $bleed_l $bleed_fn VDD OUT_N bleed]
    if {$i % 2 == 0} {
        lappend bleed_left $m9
        set bleed_right [linsert $bleed_right 0 $m10]
    } else {
        lappend bleed_left $m10
        set bleed_right [linsert $bleed_right 0 $m9]
    }
}
set bleed_inst [concat $bleed_left \
    [list [list XM12 $pfet $bdiode_fw $bdiode_l $bdiode_fn VDD bleed bleed]] $bleed_right]

# tail rows, with the bias diode and the bleed sink beside the middle one
set tail_names {XM7 XM7B XM7C XM7D XM7E XM7F}
set tail_rows {}
set middle [expr {$tail_count / 2}]
for {set i 0} {$i < $tail_count} {incr i} {
    set inst [list [list [lindex $tail_names $i] $nfet $tail_fw $tail_l $tail_fn VSS tail IBIAS]]
    if {$i == $middle} {
        set inst [concat [list [list XM8 $nfet $bias_fw $bias_l $bias_fn VSS IBIAS IBIAS]] $inst \
                         [list [list XM11 $nfet $bias_fw $bias_l $bias_fn VSS bleed IBIAS]]]
    }
    lappend tail_rows $inst
}

# degeneration order: dummy, P N N P repeated, dummy
set rs_order {}
for {set i 0} {$i < $rs_count} {incr i} {
    if {$i % 2 == 0} {
        lappend rs_order p n
    } else {
        lappend rs_order n p
    }
}
set rs_order [concat dummy $rs_order dummy]

# ------------------------------------------------------------------------------
# Core width
# ------------------------------------------------------------------------------
set gm_half    [expr {[row_width $gm_inst $inst_gap] / 2.0}]
set quad_half  [expr {[row_width $quad_inst $inst_gap] / 2.0}]
set bleed_half [expr {[row_width $bleed_inst $inst_gap] / 2.0 + 0.7}]
set tail_half  0.0
foreach inst $tail_rows {
    set tail_half [expr {max($tail_half, [row_width $inst $inst_gap] / 2.0)}]
}
set rs_half    [expr {([llength $rs_order] * $rs_w + ([llength $rs_order] - 1) * $res_gap) / 2.0}]
set side_res   [expr {$rsh_w + 2 * $rg_w + 3 * $res_gap + 1.0}]

set ibias_x    [expr {-($tail_half + 1.5 + $trunk_w / 2.0)}]
set bleed_x    [expr {$tail_half + 1.5 + $trunk_w / 2.0}]
set cap_side   [expr {max([cap_width $cb_w], [cap_width $cp_w] + $trunk_w + 0.6)}]

# bank: switch zone and holds on the axis, then the widest row of plates,
# then the gate trunk
set bank_switch_half 2.6
set bank_hold_pitch  2.0
set bank_inner [expr {$bank_switch_half + 3 * $bank_hold_pitch + 1.4}]
set bank_row_w 0.0
foreach {leg side plates sw_w sw_nf} $bank_legs {
    set bank_row_w [expr {max($bank_row_w, $plates * ([cap_width $side] + $stack_gap))}]
}
set bank_gate_x [grid [expr {$bank_inner + $bank_row_w + 1.5}]]

set half 0.0
foreach need [list [expr {$bank_gate_x + 5.0}] \
                   [expr {$rs_half + 1.0}] \
                   [expr {$tail_half + 1.5 + $trunk_w + 2.0 + $cap_side + 1.0}] \
                   [expr {$gm_half + 1.0 + $side_res}] \
                   [expr {$quad_half + 2.0 + $rl_w + 3.0}] \
                   [expr {$bleed_half + 2.0}]] {
    set half [expr {max($half, $need)}]
}
set x_left  [grid [expr {-$half - $rail}]]
set x_right [grid [expr {$half + $rail}]]
set vdd_x   [expr {$x_right - $rail - 0.5 - $trunk_w / 2.0}]

# trunk positions
set src_x   [list [grid [expr {0.25 * $gm_half}]] [grid [expr {0.75 * $gm_half}]]]
set gmt_x   [grid [expr {0.5 * min($gm_half, $quad_half)}]]
set out_x   [grid [expr {0.85 * $quad_half}]]

proc trunk {x y0 y1 {w 2.0}} {
    rect m3 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# via2 where a trunk at x crosses the band {y0 y1}
proc land {x band {w 2.0}} {
    lassign $band y0 y1
    via via2 [expr {$x - $w / 2.0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x + $w / 2.0 - 0.1}] [expr {$y1 - 0.05}]
}

# metal3 trunk from a band of a lower row to a band of an upper row, labelled
# on the upper band
proc join_rows {net x lower upper {port 0}} {
    trunk $x [expr {[lindex $lower 0] - 0.2}] [expr {[lindex $upper 1] + 0.2}]
    land $x $lower
    land $x $upper
    lassign $upper b0 b1
    place_label $net m3 [expr {$x - 0.5}] $b0 [expr {$x + 0.5}] $b1 $port
}

# metal2 reach for a trunk at x
proc span {x {w 2.0}} {
    return [list [expr {$x - $w / 2.0 - 0.1}] [expr {$x + $w / 2.0 + 0.1}]]
}

# via1 over the part of a band that lies on a resistor pad
proc pad_via {pad band {inset 0.2}} {
    lassign $pad p0 p1 p2 p3
    lassign $band b0 b1
    via via1 [expr {$p0 + $inset}] [expr {max($b0, $p1 + 0.1)}] [expr {$p2 - $inset}] [expr {min($b1, $p3 - 0.1)}]
}

# ==============================================================================
# Tail cell
# ==============================================================================
set y [expr {$rail}]
ladder 0.0
set y [expr {$y + 1.2}]

# tail trunks over the tail instances
set tail_x {}
set tail_span [expr {[instance_width $tail_l $tail_fn] / 2.0 - $tail_trunk_w}]
for {set i 0} {$i < $tail_trunks} {incr i} {
    lappend tail_x [grid [expr {-$tail_span + (2.0 * $tail_span) * $i / ($tail_trunks - 1)}]]
}
set tail_reach {}
foreach tx $tail_x {
    lappend tail_reach {*}[span $tx $tail_trunk_w]
}

set tail_band_y {}
set vss_bands {}
set t 0
foreach inst $tail_rows {
    set yc [expr {$y + $tail_fw / 2.0 + 0.45}]
    set bands {VSS tail}
    set extend [list VSS [list [expr {$x_left + 0.3}] [expr {$x_right - 0.3}]] \
                     IBIAS [span $ibias_x] tail $tail_reach]
    if {[llength $inst] > 1} {
        set bands {VSS tail IBIAS bleed}
        lappend extend bleed [span $bleed_x]
    }
    set row [draw_row tail$t $yc $inst $bands {IBIAS} $inst_gap $extend]
    lappend tail_band_y [dict get $row bands tail]
    lappend vss_bands [dict get $row bands VSS]

    # VSS band to both ladder rails
    lassign [dict get $row bands VSS] b0 b1
    via via1 [expr {$x_left + 0.1}] [expr {$b0 + 0.1}] [expr {$x_left + 0.5}] [expr {$b1 - 0.1}]
    via via1 [expr {$x_right - 0.5}] [expr {$b0 + 0.1}] [expr {$x_right - 0.1}] [expr {$b1 - 0.1}]
    land $ibias_x [dict get $row gates IBIAS]
    if {[dict exists $row bands IBIAS]} {
        land $ibias_x [dict get $row bands IBIAS]
        set bleed_band_t [dict get $row bands bleed]
    }
    set y [expr {[dict get $row top] + 0.8}]
    incr t

    # substrate taps between rows, for latch-up spacing
    if {$t < $tail_count} {
        ladder $y
        set y [expr {$y + $rail + 1.2}]
    }
}
set tail_cell_top $y

# IBIAS trunk and bypass
trunk $ibias_x 1.0 [expr {$tail_cell_top - 0.5}]
place_label IBIAS m3 [expr {$ibias_x - 0.5}] 2.0 [expr {$ibias_x + 0.5}] 3.0 1

set cb_x [expr {$ibias_x - $trunk_w / 2.0 - 1.5 - [cap_width $cb_w] / 2.0}]
set cb_y [expr {1.4 + $rail + ($cb_l + 0.4) / 2.0}]
set cb [place_cap XCB $cb_w $cb_l $cb_x $cb_y 1]
lassign [dict get $cb top] tx ty
rect m4 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$ibias_x + 0.8}] [expr {$ty + 0.5}]
via via3 [expr {$ibias_x - 0.5}] [expr {$ty - 0.4}] [expr {$ibias_x + 0.5}] [expr {$ty + 0.4}]

# XCB bottom plate to the first VSS band through a tab at its left side
lassign [dict get $cb box] c0 c1 c2 c3
lassign [lindex $vss_bands 0] b0 b1
rect m3 [expr {$x_left + 0.8}] [expr {min($c1, $b0)}] [expr {$c0 + 0.5}] [expr {max($c1 + 1.0, $b1)}]
via via2 [expr {$x_left + 0.9}] [expr {$b0 + 0.05}] [expr {$x_left + 1.6}] [expr {$b1 - 0.05}]

# bleed trunk starts at the bias sink
lassign $bleed_band_t bl0 bl1
set bleed_y0 [expr {$bl0 - 0.2}]

# XCP bottom plate on the VDD trunk, top plate to the bleed trunk
set cp_x [expr {$vdd_x + $trunk_w / 2.0 - [cap_width $cp_w] / 2.0}]
set cp_y $cb_y
set cp [place_cap XCP $cp_w $cp_l $cp_x $cp_y]
lassign [dict get $cp top] tx ty
rect m4 [expr {$bleed_x - 0.8}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
via via3 [expr {$bleed_x - 0.5}] [expr {$ty - 0.4}] [expr {$bleed_x + 0.5}] [expr {$ty + 0.4}]
set bleed_y0 [expr {min($bleed_y0, $ty - 0.6)}]
lassign [dict get $cp box] p0 p1 p2 p3
set vdd_y0 $p1

# ==============================================================================
# Degeneration cell
# ==============================================================================
ladder $tail_cell_top
set y [expr {$tail_cell_top + $rail + 1.6}]
set rs_yc [expr {$y + [res_height $rs_l] / 2.0}]

set x [expr {-$rs_half + $rs_w / 2.0}]
set rs_top {}
set rs_bottom {}
set p_index 1
set n_index [expr {$rs_count + 1}]
set dummy_index 1
foreach side $rs_order {
    if {$side eq "p"} {
        set name XRS$p_index
        incr p_index
    } elseif {$side eq "n"} {
        set name XRS$n_index
        incr n_index
    } else {
        set name DRS$dummy_index
        incr dummy_index
    }
    set r [place_res $name $rs_w $rs_l $x $rs_yc]
    lappend rs_top $side [dict get $r top]
    lappend rs_bottom $side [dict get $r bottom]
    set x [expr {$x + $rs_w + $res_gap}]
}

# src bands over the top pads and the tail strap over the bottom pads
lassign [lindex $rs_top 1] q0 q1 q2 q3
set src_band(p) [list [expr {$q1 + 0.1}] [expr {$q1 + 0.85}]]
set src_band(n) [list [expr {$q3 - 0.85}] [expr {$q3 - 0.1}]]
lassign [lindex $rs_bottom 1] q0 q1 q2 q3
set strap [list [expr {$q1 + 0.1}] [expr {$q3 - 0.1}]]
set rs_x0 [lindex $rs_top 3 0]
set rs_x1 [lindex $rs_top end-2 2]
set strap_x0 [expr {[lindex $tail_x 0] - $tail_trunk_w / 2.0 - 0.5}]
set strap_x1 [expr {[lindex $tail_x end] + $tail_trunk_w / 2.0 + 0.5}]
foreach side {p n} {
    lassign $src_band($side) y0 y1
    rect m2 $rs_x0 $y0 $rs_x1 $y1
}
lassign $strap s0 s1
rect m2 $rs_x0 $s0 $rs_x1 $s1
rect m3 $strap_x0 [expr {$s0 - 1.2}] $strap_x1 $s1

set rs_y_top_rail [expr {$rs_yc + [res_height $rs_l] / 2.0 + 1.6}]
set k 0
foreach {side pad} $rs_top {
    lassign $pad p0 p1 p2 p3
    lassign [lindex $rs_bottom [expr {$k + 1}]] d0 d1 d2 d3
    if {$side eq "dummy"} {
        # dummy segment tied to the ladder above and below
        set xm [expr {($p0 + $p2) / 2.0}]
        rect m1 [expr {$xm - 0.3}] $p1 [expr {$xm + 0.3}] [expr {$rs_y_top_rail + 0.3}]
        rect m1 [expr {$xm - 0.3}] [expr {$tail_cell_top + 0.3}] [expr {$xm + 0.3}] $d3
    } else {
        lassign $src_band($side) y0 y1
        via via1 [expr {$p0 + 0.2}] $y0 [expr {$p2 - 0.2}] $y1
        via via1 [expr {$d0 + 0.2}] $s0 [expr {$d2 - 0.2}] $s1
    }
    incr k 2
}

# via2 between the tail straps, in the gaps between segments
for {set k 3} {$k < [llength $rs_bottom] - 4} {incr k 2} {
    set g0 [expr {[lindex $rs_bottom $k 2] + 0.1}]
    set g1 [expr {[lindex $rs_bottom [expr {$k + 2}] 0] - 0.1}]
    if {$g0 > $strap_x0 + 0.1 && $g1 < $strap_x1 - 0.1} {
        via via2 $g0 [expr {$s0 + 0.05}] $g1 [expr {$s1 - 0.05}]
    }
}

# tail trunks from the tail rows up into the strap
foreach tx $tail_x {
    trunk $tx [expr {[lindex $tail_band_y 0 0] - 0.2}] [expr {$s0 - 1.0}] $tail_trunk_w
    foreach band $tail_band_y {
        land $tx $band $tail_trunk_w
    }
}
place_label tail m3 [expr {$strap_x0 + 0.5}] [expr {$s0 - 1.0}] [expr {$strap_x0 + 1.5}] $s0
foreach side {p n} {
    lassign $src_band($side) y0 y1
    place_label src_$side m2 [expr {$rs_x0 + 0.2}] $y0 [expr {$rs_x0 + 1.0}] $y1
}

set rs_cell_top $rs_y_top_rail
ladder $rs_cell_top

# ==============================================================================
# gm cell
# ==============================================================================
set y [expr {$rs_cell_top + $rail + 3.2}]
set gm_yc [expr {$y + $gm_fw / 2.0 + 0.45}]
set gm_extend [list src_p [concat [span [expr {-[lindex $src_x 0]}]] [span [expr {-[lindex $src_x 1]}]]] \
                    src_n [concat [span [lindex $src_x 0]] [span [lindex $src_x 1]]] \
                    gm_p [span [expr {-$gmt_x}]] gm_n [span $gmt_x]]
set gm [draw_row gm $gm_yc $gm_inst {src_p src_n gm_p gm_n} {gate_p gate_n} $inst_gap $gm_extend]
tie_dummy $gm DGM1 left [expr {$rs_cell_top + 0.3}]
tie_dummy $gm DGM2 right [expr {$rs_cell_top + 0.3}]

# src trunks
foreach sx $src_x {
    foreach {side sign} {p -1 n 1} {
        set x [expr {$sign * $sx}]
        lassign $src_band($side) y0 y1
        trunk $x [expr {$y0 - 0.2}] [expr {[lindex [dict get $gm bands src_$side] 1] + 0.2}]
        land $x $src_band($side)
        land $x [dict get $gm bands src_$side]
    }
}

# gate resistors either side, top pads on the gate buses
lassign [dict get $gm gates gate_p] g0 g1
lassign [dict get $gm gates gate_n] h0 h1
set rg_top_y [expr {$h1 + 0.15}]
set rg_yc [expr {$rg_top_y + 0.06 - [res_height $rg_l] / 2.0 + 0.0}]
set rsh_yc [expr {$rg_top_y + 0.06 - [res_height $rsh_l] / 2.0}]
set rfcm_band [list [expr {[dict get $gm bottom] - 1.6}] [expr {[dict get $gm bottom] - 1.0}]]

foreach {sign rsh rg_inner rg_outer rf gate_net gate_band} \
    [list -1 XRSH1 XRG2 XRG1 RF_P gate_p [list $g0 $g1] 1 XRSH2 XRG3 XRG4 RF_N gate_n [list $h0 $h1]] {
    set x [expr {$sign * ($gm_half + 1.0 + $res_gap + $rsh_w / 2.0)}]
    set r [place_res $rsh $rsh_w $rsh_l $x $rsh_yc]
    lassign [dict get $r top] p0 p1 p2 p3
    lassign $gate_band b0 b1
    pad_via [dict get $r top] $gate_band 0.1
    set gate_end $x
    lassign [dict get $r bottom] d0 d1 d2 d3
    set xm [expr {($d0 + $d2) / 2.0}]
    lassign $rfcm_band f0 f1
    rect m1 [expr {$xm - 0.3}] $f0 [expr {$xm + 0.3}] $d3
    via via1 [expr {$xm - 0.2}] $f0 [expr {$xm + 0.2}] $f1
    set rfcm_end($sign) $xm

    set x [expr {$x + $sign * ($rsh_w / 2.0 + $res_gap + $rg_w / 2.0)}]
    set rf_x {}
    foreach name [list $rg_inner $rg_outer] {
        set r [place_res $name $rg_w $rg_l $x $rg_yc]
        pad_via [dict get $r top] $gate_band
        lassign [dict get $r bottom] d0 d1 d2 d3
        via via1 [expr {$d0 + 0.2}] [expr {$d1 + 0.3}] [expr {$d2 - 0.2}] [expr {$d3 - 0.3}]
        lappend rf_x $d0 $d2
        set rf_y [list [expr {$d1 + 0.2}] [expr {$d3 - 0.2}]]
        set gate_end $x
        set x [expr {$x + $sign * ($rg_w + $res_gap)}]
    }
    set rf_x0 [tcl::mathfunc::min {*}$rf_x]
    set rf_x1 [tcl::mathfunc::max {*}$rf_x]
    rect m2 $rf_x0 [lindex $rf_y 0] $rf_x1 [lindex $rf_y 1]
    place_label $rf m2 $rf_x0 [lindex $rf_y 0] [expr {$rf_x0 + 1.0}] [lindex $rf_y 1] 1

    # gate bus out over the pads
    set edge [expr {$gate_end + $sign * ($rg_w / 2.0)}]
    rect m2 0.0 $b0 $edge $b1
    place_label $gate_net m2 [expr {$sign * $gm_half - 0.5}] $b0 [expr {$sign * $gm_half + 0.5}] $b1
}
lassign $rfcm_band f0 f1
rect m2 [expr {$rfcm_end(-1) - 0.3}] $f0 [expr {$rfcm_end(1) + 0.3}] $f1
place_label RFCM m2 -0.5 $f0 0.5 $f1 1

set gm_cell_top [expr {max([dict get $gm top], $rg_top_y) + 1.2}]
ladder $gm_cell_top

# ==============================================================================
# Quad cell
# ==============================================================================
set y [expr {$gm_cell_top + $rail + 1.2}]
set quad_yc [expr {$y + $quad_fw / 2.0 + 0.45}]
set quad_extend [list gm_p [span [expr {-$gmt_x}]] gm_n [span $gmt_x] \
                      OUT_P [span [expr {-$out_x}]] OUT_N [span $out_x]]
set quad [draw_row quad $quad_yc $quad_inst {gm_p OUT_P OUT_N gm_n} {LOB_P LOB_N} $inst_gap $quad_extend]
tie_dummy $quad DQ1 left [expr {$gm_cell_top + 0.3}]
tie_dummy $quad DQ2 right [expr {$gm_cell_top + 0.3}]

# gm trunks
foreach {net sign} {gm_p -1 gm_n 1} {
    join_rows $net [expr {$sign * $gmt_x}] [dict get $gm bands $net] [dict get $quad bands $net]
}

foreach net {LOB_P LOB_N} {
    lassign [dict get $quad gates $net] y0 y1
    set x0 [lindex [dict get $quad spans gate:$net] 0]
    place_label $net m2 $x0 $y0 [expr {$x0 + 0.6}] $y1 1
}

# loads, bottom pads across the boundary of the two OUT bands
lassign [dict get $quad bands OUT_P] o0 o1
lassign [dict get $quad bands OUT_N] n0 n1
set rl_bottom_y [expr {($o1 + $n0) / 2.0}]
set rl_yc [expr {$rl_bottom_y - 1.0825 + [res_height $rl_l] / 2.0}]
set rl_x [grid [expr {$quad_half + 2.0 + $rl_w / 2.0}]]
foreach {name sign net band} [list XRL1 -1 OUT_P [list $o0 $o1] XRL2 1 OUT_N [list $n0 $n1]] {
    set x [expr {$sign * $rl_x}]
    set r [place_res $name $rl_w $rl_l $x $rl_yc]
    lassign [dict get $r bottom] d0 d1 d2 d3
    lassign $band b0 b1
    set v0 [expr {max($b0, $d1 + 0.1)}]
    set v1 [expr {min($b1, $d3 - 0.1)}]
    rect m2 0.0 $b0 [expr {$x + $sign * $rl_w / 2.0}] $b1
    via via1 [expr {$d0 + 0.2}] $v0 [expr {$d2 - 0.2}] $v1
    lassign [dict get $r top] p0 p1 p2 p3
    set rl_top($sign) [list $p0 $p1 $p2 $p3]
    via via1 [expr {$p0 + 0.2}] [expr {$p1 + 0.2}] [expr {$x - 1.4}] [expr {$p3 - 0.2}]
    rect m2 [expr {$p0 + 0.1}] [expr {$p1 + 0.1}] [expr {$p2 - 0.1}] [expr {$p3 - 0.1}]
    via via2 [expr {$x - 0.8}] [expr {$p1 + 0.3}] [expr {$x + 0.8}] [expr {$p3 - 0.3}]
}

set quad_cell_top [expr {[lindex $rl_top(1) 3] + 1.2}]
ladder $quad_cell_top

# ==============================================================================
# Bleed cell
# ==============================================================================
set well_y0 [expr {$quad_cell_top + $rail + 1.0}]
set y [expr {$well_y0 + 0.4 + $rail + 1.2}]
set bleed_yc [expr {$y + $bdiode_fw / 2.0 + 0.45}]
set rl_vdd_x [list [expr {-$rl_x}] $rl_x]
set bleed_reach [expr {$bleed_half + 1.4}]
set bleed_extend [list OUT_P [span [expr {-$out_x}]] OUT_N [span $out_x] bleed [span $bleed_x] \
                       VDD [list [expr {-$bleed_reach}] [expr {$vdd_x + 1.1}] {*}[span [lindex $rl_vdd_x 0]] {*}[span [lindex $rl_vdd_x 1]]]]
set bleed [draw_row bleed $bleed_yc $bleed_inst {VDD OUT_P OUT_N bleed} {bleed} $inst_gap $bleed_extend]
set well_y1 [expr {[dict get $bleed top] + 0.4 + $rail + 0.4}]
set well_x0 [expr {-$bleed_half - 0.4 - $rail - 0.4}]
set well_x1 [expr {$bleed_half + 0.4 + $rail + 0.4}]
rect nwell $well_x0 $well_y0 $well_x1 $well_y1
tap_ring n [expr {$well_x0 + 0.4}] [expr {$well_y0 + 0.4}] [expr {$well_x1 - 0.4}] [expr {$well_y1 - 0.4}] $rail

# VDD band onto the n-well ring at both sides
lassign [dict get $bleed bands VDD] v0 v1
via via1 [expr {$well_x0 + 0.5}] [expr {$v0 + 0.1}] [expr {$well_x0 + 0.9}] [expr {$v1 - 0.1}]
via via1 [expr {$well_x1 - 0.9}] [expr {$v0 + 0.1}] [expr {$well_x1 - 0.5}] [expr {$v1 - 0.1}]
place_label VDD m1 [expr {$well_x0 + 0.5}] [expr {$well_y1 - 0.9}] [expr {$well_x0 + 1.5}] [expr {$well_y1 - 0.5}] 1

# OUT trunks from the quad up to the bleed row
foreach {net sign} {OUT_P -1 OUT_N 1} {
    join_rows $net [expr {$sign * $out_x}] [dict get $quad bands $net] [dict get $bleed bands $net] 1
}

# VDD trunks from the loads and from XCP
foreach sign {-1 1} {
    set x [expr {$sign * $rl_x}]
    trunk $x [expr {[lindex $rl_top($sign) 1] + 0.1}] [expr {$v1 + 0.2}]
    land $x [list $v0 $v1]
}
trunk $vdd_x $vdd_y0 [expr {$v1 + 0.2}]
land $vdd_x [list $v0 $v1]

# bleed trunk from the bias sink to the bleed row
set bb [dict get $bleed bands bleed]
set bg [dict get $bleed gates bleed]
trunk $bleed_x $bleed_y0 [expr {[lindex $bg 1] + 0.2}]
land $bleed_x $bleed_band_t
land $bleed_x $bb
land $bleed_x $bg
place_label bleed m3 [expr {$bleed_x - 0.5}] [lindex $bb 0] [expr {$bleed_x + 0.5}] [lindex $bb 1]

set core_top [expr {$well_y1 + 1.0}]
ladder $core_top

# ==============================================================================
# Attenuator bank
# ==============================================================================
# A row for each leg, C at the bottom. Each row has its switch on the axis,
# the holds beside it, and the stacked plates outwards, P to the left and N
# mirrored to the right. A stack's switch-node strip faces the axis and its
# gate node the gate trunk at the outer edge. Under each row runs its switch-node line
# (metal4), over it its gate line.

# placed hold resistor: metal1 pads widened for via1, pad centres returned
proc place_hold {name xc y0} {
    global hold_w hold_l
    set yc [expr {$y0 + [res_height $hold_l] / 2.0}]
    set r [place_res $name $hold_w $hold_l $xc $yc]
    lassign [dict get $r box] x0 b0 x1 b1
    rect m1 [expr {$xc - 0.3}] [expr {$b1 - 2.1}] [expr {$xc + 0.3}] [expr {$b1 - 0.06}]
    rect m1 [expr {$xc - 0.3}] [expr {$b0 + 0.06}] [expr {$xc + 0.3}] [expr {$b0 + 2.1}]
    return [list [expr {$b1 - 1.1}] [expr {$b0 + 1.1}]]
}

set bank_y0 [expr {$core_top + $rail + 2.0}]
tap_strip p [expr {-$bank_inner + 0.2}] $bank_y0 [expr {$bank_inner - 0.2}] [expr {$bank_y0 + $rail}]
set y [expr {$bank_y0 + $rail + 1.6}]

# holds, one column for each leg, both sides, bottom pads onto the tap strip
set hold_y0 $y
set k 0
foreach {leg side plates sw_w sw_nf} $bank_legs {
    set hx [expr {$bank_switch_half + 0.8 + $k * $bank_hold_pitch}]
    foreach {sign half_name} {-1 p 1 n} {
        set x [grid [expr {$sign * $hx}]]
        set index [expr {$sign < 0 ? 1 : 2}]
        lassign [place_hold XRH$leg$index $x $hold_y0] top_pad bottom_pad
        rect m1 [expr {$x - 0.3}] [expr {$bank_y0 + 0.1}] [expr {$x + 0.3}] $bottom_pad
        set hold_top($leg,$half_name) [list $x $top_pad]
    }
    incr k
}

set gate_lines {}
foreach {leg side plates sw_w sw_nf} $bank_legs {
    # switch on the axis with its tap strip below
    set sw_fw [grid [expr {$sw_w / $sw_nf}]]
    tap_strip p [expr {-$bank_switch_half + 0.2}] $y [expr {$bank_switch_half - 0.2}] [expr {$y + $rail}]
    set sw_yc [expr {$y + $rail + 1.0 + $sw_fw / 2.0 + 0.45}]
    set inst [list [list XMS$leg sky130_fd_pr__nfet_01v8 $sw_fw 0.15 $sw_nf s${leg}_p s${leg}_n LEG_$leg]]
    set sw_reach [expr {$bank_switch_half - 0.3}]
    set row [draw_row sw$leg $sw_yc $inst [list s${leg}_p s${leg}_n] [list LEG_$leg] $inst_gap \
             [list s${leg}_p [list [expr {-$sw_reach}]] s${leg}_n [list $sw_reach]]]
    lassign [dict get $row gates LEG_$leg] l0 l1
    set lx [lindex [dict get $row spans gate:LEG_$leg] 0]
    place_label LEG_$leg m2 $lx $l0 [expr {$lx + 0.4}] $l1 1

    # switch-node lines at the heights of the switch's two bands
    foreach {sign half_name} {-1 p 1 n} {
        lassign [dict get $row bands s${leg}_$half_name] b0 b1
        set ym [grid [expr {($b0 + $b1) / 2.0}]]
        set line_y($half_name) [list [expr {$ym - 0.4}] [expr {$ym + 0.4}]]
        stack_to_m4 [expr {$sign * ($sw_reach - 0.1)}] $ym 2
    }

    # plates above the switch row
    set cell_w [cap_width $side]
    set cell_y0 [expr {[dict get $row top] + 1.0}]
    set cell_yc [expr {$cell_y0 + ($side + 0.4) / 2.0}]
    foreach {sign half_name} {-1 p 1 n} {
        set first [expr {$half_name eq "p" ? 1 : 2 * $plates + 1}]
        set strip_x {}
        set tab_x {}
        for {set j 0} {$j < $plates} {incr j} {
            set xc [expr {$sign * ($bank_inner + 0.8 + $j * ($cell_w + $stack_gap) + $cell_w / 2.0)}]
            set name1 XC$leg[expr {$first + 2 * $j}]
            set name2 XC$leg[expr {$first + 2 * $j + 1}]
            lassign [place_stack $name1 $name2 $side $xc $cell_yc [expr {-$sign}]] c0 c1 c2 c3
            set tx [expr {($c0 + $c2) / 2.0}]
            if {$sign < 0} {
                set sx0 [expr {$c2 - 0.5}]
                set sx1 [expr {$c2 - 0.02}]
            } else {
                set sx0 [expr {$c0 + 0.02}]
                set sx1 [expr {$c0 + 0.5}]
            }
            lassign $line_y($half_name) s0 s1
            rect m4 $sx0 $s0 $sx1 [expr {$c1 + 0.5}]
            lappend strip_x $sx0 $sx1
            rect m4 [expr {$tx - 0.5}] [expr {$c3 - 1.2}] [expr {$tx + 0.5}] [expr {$c3 + 2.0}]
            lappend tab_x $tx
            set cell_top $c3
        }

        # switch-node line from the outermost strip to the axis, with the
        # hold's riser
        lassign $line_y($half_name) s0 s1
        set reach [expr {$sign * ($sw_reach - 0.1)}]
        set far [expr {$sign < 0 ? [tcl::mathfunc::min {*}$strip_x] : [tcl::mathfunc::max {*}$strip_x]}]
        rect m4 [expr {min($far, $reach)}] $s0 [expr {max($far, $reach)}] $s1
        lassign $hold_top($leg,$half_name) hx hy
        stack_to_m4 $hx $hy
        rect m3 [expr {$hx - 0.3}] [expr {min($hy, $s0)}] [expr {$hx + 0.3}] [expr {max($hy, $s1)}]
        via via3 [expr {$hx - 0.16}] [expr {$s0 + 0.24}] [expr {$hx + 0.16}] [expr {$s1 - 0.24}]
        place_label s${leg}_$half_name m4 [expr {$far - 0.2}] $s0 [expr {$far + 0.2}] $s1

        # gate line over the row, out to the gate trunk
        # 1.34 um clear of the MIM2 edge, as Magic's rules ask of other metal4
        set g0 [expr {$cell_top + 1.2}]
        set g1 [expr {$cell_top + 2.0}]
        set near [expr {$sign < 0 ? [tcl::mathfunc::max {*}$tab_x] + 0.5 : [tcl::mathfunc::min {*}$tab_x] - 0.5}]
        rect m4 [expr {min($near, $sign * $bank_gate_x)}] $g0 [expr {max($near, $sign * $bank_gate_x)}] $g1
        set gate_top [expr {$g1}]
    }
    set y [expr {$gate_top + 1.2}]
}

# gate trunks down the outer edges to the gate buses of the gm row
foreach {sign net} {-1 gate_p 1 gate_n} {
    lassign [dict get $gm gates $net] b0 b1
    set x [expr {$sign * $bank_gate_x}]
    rect m2 0.0 $b0 $x $b1
    set ym [grid [expr {($b0 + $b1) / 2.0}]]
    stack_to_m4 $x $ym 2
    rect m4 [expr {$x - 0.75}] $b0 [expr {$x + 0.75}] $gate_top
}

set core_top [expr {$y + 1.0}]
ladder $core_top

# ------------------------------------------------------------------------------
# Ladder sides and ground label
# ------------------------------------------------------------------------------
tap_strip p $x_left 0.0 [expr {$x_left + $rail}] [expr {$core_top + $rail}]
tap_strip p [expr {$x_right - $rail}] 0.0 $x_right [expr {$core_top + $rail}]
place_label VSS m1 [expr {$x_left + 0.1}] 1.0 [expr {$x_left + 0.5}] 2.0 1

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
puts "mixer_core: [format %.2f [expr {$x_right - $x_left}]] x [format %.2f [expr {$core_top + $rail}]] um"
write_block mixer_core
