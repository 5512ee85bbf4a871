# ==============================================================================
# if_buffer.tcl : Magic layout of the IF source-follower buffer
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# followers XMFP XMFN, one instance each in its own p-well
set follower_w    300.0
set follower_l    0.35
set follower_nf   30

# input diode XMB, on the axis of the sink rows
set diode_w       5.0
set diode_l       0.5
set diode_nf      1

# sinks XMSP XMSN take W, L and nf from the schematic, below
set sink_split    2
set dummy_nf      2

# input resistors XRP XRN
set rin_w         5.73
set rin_l         13.5

# MIMs: CK (XCKP XCKN) and gate shunt (XCP XCN)
set ck_w          22.4
set cg_w          4.0

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
set rail          0.6
set inst_gap      1.2
set band_h        0.8
set band_space    0.4
set trunk_w       2.0
set res_gap       1.6
set ring_w        2.0
set tap_gap       0.5
set well_margin   0.4
set well_space    1.5

source layout/common.tcl

# ------------------------------------------------------------------------------
# Sink size from the schematic
# ------------------------------------------------------------------------------
# The sinks are drawn at the size on the XMSP line, which the schematic
# simulates, so a change there reaches both. The old GDS goes first, so that
# a script stopped here leaves none behind for the build to take.
file delete -force build/layout/if_buffer.gds build/layout/if_buffer.wells
set handle [open cells/if_buffer.spice]
set schematic [read $handle]
close $handle
if {![regexp -line {^XMSP\s.*\sW=(\S+)\s+L=(\S+)\s+nf=(\S+)\s} $schematic -> sink_w sink_l sink_nf]} {
    error "cells/if_buffer.spice: no XMSP line with W, L and nf"
}
foreach value [list $sink_w $sink_l] {
    if {![string is double -strict $value] || $value <= 0} {
        error "cells/if_buffer.spice: XMSP size '$value' is not a positive number"
    }
}
if {![string is integer -strict $sink_nf] || $sink_nf <= 0 || $sink_nf % $sink_split != 0} {
    error "cells/if_buffer.spice: XMSP nf '$sink_nf' does not split into $sink_split instances"
}
puts "if_buffer: sinks W $sink_w L $sink_l nf $sink_nf from cells/if_buffer.spice"

open_block if_buffer

# ------------------------------------------------------------------------------
# Local procedures
# ------------------------------------------------------------------------------
# A row of instances {name device w l nf xc source drain gate} whose diffusions
# start at y_base. Gates are contacted at the top only, so every S/D strip runs
# down in metal1 to a metal2 band under the row, which serves fingers of any
# width. levels lists the band levels from the row downwards, each with the
# nets that share it side by side. Gate "dummy" ties a device to its source
# net and gate "diode" joins its drain strips to the gate bar. extend adds x
# points that a band or gate bus must reach.
proc device_row {y_base instances levels {extend {}}} {
    global band_h band_space
    set band_y {}
    set k 0
    foreach level $levels {
        set y1 [grid [expr {$y_base - 0.6 - $k * ($band_h + $band_space)}]]
        foreach net $level {
            dict set band_y $net [list [expr {$y1 - $band_h}] $y1]
        }
        incr k
    }

    set placed {}
    set bar_top 0.0
    foreach inst $instances {
        lassign $inst name device w l nf xc source drain gate
        set yc [expr {$y_base - 0.13 + ($w + 0.57) / 2.0}]
        lassign [place $device $name $xc $yc w $w l $l nf $nf guard 0 topc 1 botc 0] x0 y0 x1 y1
        set ytop [expr {$y1 - 0.44}]
        set bar_top [expr {max($bar_top, $ytop + 0.435)}]
        lappend placed [list $inst $ytop]
    }
    set g0 [grid [expr {$bar_top + 0.4}]]
    set g1 [grid [expr {$g0 + $band_h}]]

    set extent $extend
    foreach item $placed {
        lassign $item inst ytop
        lassign $inst name device w l nf xc source drain gate
        set pitch [finger_pitch $l]
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips [grid [expr {$xc + ($i - $nf / 2.0) * $pitch}]]
        }
        set bar_lo [expr {$ytop + 0.16}]
        set bar_hi [expr {$ytop + 0.435}]
        rect m1 [lindex $strips 0] $bar_lo [lindex $strips end] $bar_hi

        # strips down to their bands, or up to the bar
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [lindex $strips $i]
            if {$gate eq "dummy" || ($gate eq "diode" && $i % 2 == 1)} {
                rect m1 [expr {$xs - 0.13}] $ytop [expr {$xs + 0.13}] $bar_hi
            }
            if {$gate eq "diode" && $i % 2 == 1} {
                continue
            }
            set net [expr {$i % 2 == 0 || $gate eq "dummy" ? $source : $drain}]
            lassign [dict get $band_y $net] b0 b1
            rect m1 [expr {$xs - 0.13}] [expr {$b0 - 0.1}] [expr {$xs + 0.13}] $ytop
            via via1 [expr {$xs - 0.13}] $b0 [expr {$xs + 0.13}] $b1
            dict lappend extent $net $xs
        }
        if {$gate eq "dummy"} {
            continue
        }
        set gate_net [expr {$gate eq "diode" ? $drain : $gate}]

        # gate stubs, one for every 10 um of bar
        set xs0 [lindex $strips 0]
        set xs1 [lindex $strips end]
        set stubs [expr {max(1, int(ceil(($xs1 - $xs0) / 10.0)))}]
        for {set s 0} {$s < $stubs} {incr s} {
            set xm [grid [expr {$xs0 + ($s + 0.5) * ($xs1 - $xs0) / $stubs}]]
            rect m1 [expr {$xm - 0.2}] $bar_lo [expr {$xm + 0.2}] $g1
            via via1 [expr {$xm - 0.13}] $g0 [expr {$xm + 0.13}] $g1
            dict lappend extent gate:$gate_net $xm
        }
    }

    # bands and gate buses over their extents
    set buses {}
    foreach key [dict keys $extent] {
        set xs [dict get $extent $key]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[string match gate:* $key]} {
            rect m2 $x0 $g0 $x1 $g1
            dict set buses [string range $key 5 end] [list $g0 $g1]
        } elseif {[dict exists $band_y $key]} {
            lassign [dict get $band_y $key] b0 b1
            rect m2 $x0 $b0 $x1 $b1
        }
    }
    return [dict create bands $band_y buses $buses top $g1]
}

proc trunk {x y0 y1} {
    global trunk_w
    rect m3 [expr {$x - $trunk_w / 2.0}] $y0 [expr {$x + $trunk_w / 2.0}] $y1
}

# via2 where a trunk at x crosses the band {y0 y1}
proc land {x band} {
    global trunk_w
    lassign $band y0 y1
    via via2 [expr {$x - $trunk_w / 2.0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x + $trunk_w / 2.0 - 0.1}] [expr {$y1 - 0.05}]
}

# ------------------------------------------------------------------------------
# Sink rows
# ------------------------------------------------------------------------------
# Two rows, each sink split in two: row A holds XMSP, XMB and XMSN, row B
# XMSN, a dummy of XMB's size and XMSP, so each sink's two halves sit
# diagonally about the centre of the pair of rows.
set nfet sky130_fd_pr__nfet_01v8_lvt
lassign [split_device $sink_w $sink_nf $sink_split] sink_fw sink_fn
set sink_width  [instance_width $sink_l $sink_fn]
set dummy_width [instance_width $sink_l $dummy_nf]
set diode_width [instance_width $diode_l $diode_nf]
set row_half    [expr {$diode_width / 2.0 + 2 * $inst_gap + $sink_width + $dummy_width}]

set x_sink   [expr {$diode_width / 2.0 + $inst_gap + $sink_width / 2.0}]
set x_dummy  [expr {$row_half - $dummy_width / 2.0}]

proc sink_row {tag left right middle} {
    global nfet sink_fw sink_l sink_fn dummy_nf diode_w diode_l diode_nf x_sink x_dummy
    lassign $left left_name left_drain
    lassign $right right_name right_drain
    lassign $middle middle_name middle_drain middle_gate
    return [list \
        [list D${tag}1        $nfet $sink_fw $sink_l  $dummy_nf [expr {-$x_dummy}] VSS VSS dummy] \
        [list $left_name      $nfet $sink_fw $sink_l  $sink_fn  [expr {-$x_sink}] VSS $left_drain IBIAS] \
        [list $middle_name    $nfet $diode_w $diode_l $diode_nf 0.0 VSS $middle_drain $middle_gate] \
        [list $right_name     $nfet $sink_fw $sink_l  $sink_fn  $x_sink VSS $right_drain IBIAS] \
        [list D${tag}2        $nfet $sink_fw $sink_l  $dummy_nf $x_dummy VSS VSS dummy]]
}

# ------------------------------------------------------------------------------
# Well and top-row geometry
# ------------------------------------------------------------------------------
set follower_width [instance_width $follower_l $follower_nf]
set follower_fw    [expr {$follower_w / $follower_nf}]

# p-well opening, inside the n-well ring: tap ring, then the follower
set tap_in       [expr {$tap_gap + $rail + $well_margin}]
set open_w       [expr {$follower_width + 2 * $tap_in}]
set bar_half     [expr {$ring_w / 2.0}]
set x_follower   [expr {$bar_half + $open_w / 2.0}]
set well_half    [expr {$bar_half + $open_w + $ring_w}]

set ck_cell      [cap_width $ck_w]
set cg_cell      [cap_width $cg_w]
set x_cg         [expr {1.0 + $cg_cell / 2.0}]
set x_rin        [expr {$x_cg + $cg_cell / 2.0 + $res_gap + $rin_w / 2.0}]
set x_ck         [expr {$x_rin + $rin_w / 2.0 + $res_gap + $ck_cell / 2.0}]
set top_half     [expr {$x_ck + $ck_cell / 2.0}]

set half [expr {max($row_half + 1.0, $well_half + 3.0, $top_half + 1.0)}]
set x_left  [grid [expr {-$half - $rail}]]
set x_right [grid [expr {$half + $rail}]]

# IF trunks under the CK plates and over the followers' source bands
set ck_inner   [expr {$x_ck - $ck_cell / 2.0 + $trunk_w / 2.0 + 0.5}]
set band_outer [expr {$x_follower + $follower_width / 2.0 - $trunk_w / 2.0}]
if {$ck_inner > $band_outer} {
    error "no room for the IF trunks between the CK plates and the follower bands"
}
set x_if [grid [expr {($ck_inner + $band_outer) / 2.0}]]

set trunk_p [list [expr {-$x_if - $trunk_w / 2.0}] [expr {-$x_if + $trunk_w / 2.0}]]
set trunk_n [list [expr {$x_if - $trunk_w / 2.0}] [expr {$x_if + $trunk_w / 2.0}]]

# ==============================================================================
# Sinks and the input diode
# ==============================================================================
ladder 0.0
set y [expr {$rail + 1.0 + 0.6 + 2 * ($band_h + $band_space) + $band_h}]
set vss_reach [list [expr {$x_left + 0.3}] [expr {$x_right - 0.3}]]

set row_b [device_row $y [sink_row B {XMSN_1 IF_N} {XMSP_1 IF_P} {DMB dummy dummy}] \
    {VSS IF_P IF_N} [list VSS $vss_reach IF_P $trunk_p IF_N $trunk_n]]
set y [expr {[dict get $row_b top] + 1.0}]
ladder $y
set y [expr {$y + $rail + 1.0 + 0.6 + ($band_h + $band_space) + $band_h}]

set row_a [device_row $y [sink_row A {XMSP_0 IF_P} {XMSN_0 IF_N} {XMB IBIAS diode}] \
    {VSS {IF_P IF_N}} [list VSS $vss_reach IF_P $trunk_p IF_N $trunk_n \
                            gate:IBIAS [list 0.0]]]
set sink_top [dict get $row_a top]

# VSS bands onto the side taps
foreach row [list $row_a $row_b] {
    lassign [dict get $row bands VSS] b0 b1
    via via1 [expr {$x_left + 0.1}] [expr {$b0 + 0.1}] [expr {$x_left + 0.5}] [expr {$b1 - 0.1}]
    via via1 [expr {$x_right - 0.5}] [expr {$b0 + 0.1}] [expr {$x_right - 0.1}] [expr {$b1 - 0.1}]
}

# IBIAS buses joined on the axis
set bus_b [dict get $row_b buses IBIAS]
set bus_a [dict get $row_a buses IBIAS]
trunk 0.0 [expr {[lindex $bus_b 0] - 0.2}] [expr {[lindex $bus_a 1] + 0.2}]
land 0.0 $bus_b
land 0.0 $bus_a
place_label IBIAS m2 -0.5 [lindex $bus_a 0] 0.5 [lindex $bus_a 1] 1

# ==============================================================================
# Followers over one deep n-well
# ==============================================================================
set y [expr {$sink_top + 1.0}]
ladder $y
set well_y0 [expr {$y + $rail + $well_space}]
set open_y0 [expr {$well_y0 + $ring_w}]
set y_follower [expr {$open_y0 + $tap_in + 0.6 + ($band_h + $band_space) + $band_h + 0.5}]

set follower_inst [list \
    [list XMFP $nfet $follower_fw $follower_l $follower_nf [expr {-$x_follower}] IF_P VDD gate_p] \
    [list XMFN $nfet $follower_fw $follower_l $follower_nf $x_follower IF_N VDD gate_n]]
set ring_x [list [expr {-$x_follower - $open_w / 2.0 + $tap_gap + $rail / 2.0}] \
                 [expr {-$x_follower + $open_w / 2.0 - $tap_gap - $rail / 2.0}] \
                 [expr {$x_follower - $open_w / 2.0 + $tap_gap + $rail / 2.0}] \
                 [expr {$x_follower + $open_w / 2.0 - $tap_gap - $rail / 2.0}]]
set n_tap_x [list [expr {-$well_half + $ring_w / 2.0}] 0.0 [expr {$well_half - $ring_w / 2.0}]]
set follower [device_row $y_follower $follower_inst {VDD {IF_P IF_N}} \
    [list VDD $n_tap_x IF_P [lrange $ring_x 0 1] IF_N [lrange $ring_x 2 3] \
          gate:gate_p [list [expr {-$x_rin}]] gate:gate_n [list $x_rin]]]
set open_y1 [expr {[dict get $follower top] + $tap_in}]
set well_y1 [expr {$open_y1 + $ring_w}]

# deep n-well, its n-well ring and the bar between the two p-wells
set dnw_x0 [expr {-$well_half + 0.4}]
set dnw_x1 [expr {$well_half - 0.4}]
set dnw_y0 [expr {$well_y0 + 0.4}]
set dnw_y1 [expr {$well_y1 - 0.4}]
rect dnwell $dnw_x0 $dnw_y0 $dnw_x1 $dnw_y1
rect nwell -$well_half $well_y0 $well_half $open_y0
rect nwell -$well_half $open_y1 $well_half $well_y1
rect nwell -$well_half $well_y0 [expr {-$well_half + $ring_w}] $well_y1
rect nwell [expr {$well_half - $ring_w}] $well_y0 $well_half $well_y1
rect nwell -$bar_half $well_y0 $bar_half $well_y1
set tap_inset [expr {($ring_w - $rail) / 2.0}]
tap_ring n [expr {-$well_half + $tap_inset}] [expr {$well_y0 + $tap_inset}] \
           [expr {$well_half - $tap_inset}] [expr {$well_y1 - $tap_inset}] $rail
tap_strip n [expr {-$rail / 2.0}] [expr {$well_y0 + $tap_inset}] [expr {$rail / 2.0}] [expr {$well_y1 - $tap_inset}]

# p-tap ring of each p-well, on its follower's source
foreach {sign net} {-1 IF_P 1 IF_N} {
    set xc [expr {$sign * $x_follower}]
    set px0 [expr {$xc - $open_w / 2.0 + $tap_gap}]
    set px1 [expr {$xc + $open_w / 2.0 - $tap_gap}]
    tap_ring p $px0 [expr {$open_y0 + $tap_gap}] $px1 [expr {$open_y1 - $tap_gap}] $rail
    lassign [dict get $follower bands $net] b0 b1
    foreach x [list [expr {$px0 + $rail / 2.0}] [expr {$px1 - $rail / 2.0}]] {
        via via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b1 - 0.1}]
    }
    set open_box($net) [list [expr {$xc - $open_w / 2.0}] $open_y0 [expr {$xc + $open_w / 2.0}] $open_y1]
}

# VDD band onto the n-well ring and bar
lassign [dict get $follower bands VDD] v0 v1
foreach x $n_tap_x {
    via via1 [expr {$x - 0.13}] [expr {$v0 + 0.1}] [expr {$x + 0.13}] [expr {$v1 - 0.1}]
}
place_label VDD m2 -0.5 $v0 0.5 $v1 1

# ==============================================================================
# Input network
# ==============================================================================
set y [expr {$well_y1 + 1.0}]
ladder $y
set y_top [expr {$y + $rail + 1.6}]
set ck_yc [expr {$y_top + ($ck_w + 0.4) / 2.0}]
set rin_yc [expr {$y_top + [res_height $rin_l] / 2.0}]
set cg_yc [expr {$y_top + ($cg_w + 0.4) / 2.0}]

foreach {sign res ck cg in gate out} {-1 XRP XCKP XCP IN_P gate_p IF_P 1 XRN XCKN XCN IN_N gate_n IF_N} {
    set left [expr {$sign < 0}]
    set r [place_res $res $rin_w $rin_l [expr {$sign * $x_rin}] $rin_yc]
    set c [place_cap $ck $ck_w $ck_w [expr {$sign * $x_ck}] $ck_yc $left]
    set g [place_cap $cg $cg_w $cg_w [expr {$sign * $x_cg}] $cg_yc [expr {!$left}]]

    # IN: CK top plate to the resistor's top pad
    lassign [dict get $r top] p0 p1 p2 p3
    set xr [expr {$sign * $x_rin}]
    set yr [grid [expr {($p1 + $p3) / 2.0}]]
    stack_to_m4 $xr $yr
    lassign [dict get $c top] tx ty
    rect m4 [expr {min($tx, $xr) - 0.5}] [expr {$yr - 0.5}] [expr {max($tx, $xr) + 0.5}] [expr {$yr + 0.5}]
    place_label $in m4 [expr {($tx + $xr) / 2.0 - 0.5}] [expr {$yr - 0.5}] [expr {($tx + $xr) / 2.0 + 0.5}] [expr {$yr + 0.5}] 1

    # gate: resistor's bottom pad to the gate bus and the shunt MIM
    lassign [dict get $r bottom] d0 d1 d2 d3
    set yg [grid [expr {($d1 + $d3) / 2.0}]]
    stack_to_m4 $xr $yg
    lassign [dict get $follower buses $gate] g0 g1
    rect m2 [expr {$xr - 0.5}] $g0 [expr {$xr + 0.5}] $yg
    lassign [dict get $g top] tx ty
    rect m4 [expr {min($tx, $xr) - 0.5}] [expr {$ty - 0.5}] [expr {max($tx, $xr) + 0.5}] [expr {$ty + 0.5}]
    rect m4 [expr {$xr - 0.5}] [expr {min($ty, $yg) - 0.5}] [expr {$xr + 0.5}] [expr {max($ty, $yg) + 0.5}]
    place_label $gate m2 [expr {$xr - 0.5}] [expr {$g1 + 1.0}] [expr {$xr + 0.5}] [expr {$g1 + 2.0}]

    # shunt MIM bottom plate down to the ladder
    lassign [dict get $g box] c0 c1 c2 c3
    set xv [expr {($c0 + $c2) / 2.0}]
    set yv [expr {$y + $rail / 2.0}]
    rect m3 [expr {$xv - 0.5}] [expr {$yv - 0.35}] [expr {$xv + 0.5}] [expr {$c1 + 0.5}]
    via via1 [expr {$xv - 0.13}] [expr {$yv - 0.13}] [expr {$xv + 0.13}] [expr {$yv + 0.13}]
    rect m2 [expr {$xv - 0.3}] [expr {$yv - 0.3}] [expr {$xv + 0.3}] [expr {$yv + 0.3}]
    via via2 [expr {$xv - 0.14}] [expr {$yv - 0.14}] [expr {$xv + 0.14}] [expr {$yv + 0.14}]

    # IF trunk: sink bands, follower source band, CK bottom plate
    set x [expr {$sign * $x_if}]
    lassign [dict get $c box] c0 c1 c2 c3
    trunk $x [expr {[lindex [dict get $row_b bands $out] 0] - 0.2}] [expr {$c1 + 1.0}]
    land $x [dict get $row_b bands $out]
    land $x [dict get $row_a bands $out]
    land $x [dict get $follower bands $out]
    place_label $out m3 [expr {$x - 0.5}] [expr {$sink_top + 0.2}] [expr {$x + 0.5}] [expr {$sink_top + 0.8}] 1
    set top_y [expr {max($c3, [lindex [dict get $r box] 3])}]
}

set block_top [expr {$top_y + 1.0}]
ladder $block_top

# ------------------------------------------------------------------------------
# Side taps and ground label
# ------------------------------------------------------------------------------
tap_strip p $x_left 0.0 [expr {$x_left + $rail}] [expr {$block_top + $rail}]
tap_strip p [expr {$x_right - $rail}] 0.0 $x_right [expr {$block_top + $rail}]
place_label VSS m1 [expr {$x_left + 0.1}] 1.0 [expr {$x_left + 0.5}] 2.0 1

# ------------------------------------------------------------------------------
# Well geometry for the junction step
# ------------------------------------------------------------------------------
# Magic extracts no p-well to deep n-well junction, so the drawn openings and
# the deep n-well go to tools/well_junctions.py.
set handle [open ../if_buffer.wells w]
puts $handle "# if_buffer.wells : drawn well junctions, written by layout/if_buffer.tcl"
puts $handle "# junction  anode  cathode  area_um2  perimeter_um"
foreach net {IF_P IF_N} {
    lassign $open_box($net) x0 y0 x1 y1
    puts $handle [format "pw2dn  %-5s  VDD  %.4f  %.4f" $net [expr {($x1 - $x0) * ($y1 - $y0)}] [expr {2 * ($x1 - $x0 + $y1 - $y0)}]]
}
set dnw_w [expr {$dnw_x1 - $dnw_x0}]
set dnw_h [expr {$dnw_y1 - $dnw_y0}]
puts $handle [format "ps2dn  %-5s  VDD  %.4f  %.4f" VSS [expr {$dnw_w * $dnw_h}] [expr {2 * ($dnw_w + $dnw_h)}]]
close $handle

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
puts "if_buffer: [format %.2f [expr {$x_right - $x_left}]] x [format %.2f [expr {$block_top + $rail}]] um"
write_block if_buffer
