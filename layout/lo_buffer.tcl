# ==============================================================================
# lo_buffer.tcl : Magic layout of the limiting LO buffer
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# {W nf split}: total width of one schematic device in um, its finger count
# and the number of drawn instances it is divided into.

# bias mirrors, L = 0.5
set bias_l        0.5
set diode_size    {4    1   1}
set tail1_size    {32   8   1}
set tail2_size    {48   12  1}
set tail3_size    {128  32  2}
set tail4_size    {192  48  4}
set tailc_size    {448  112 8}
set taile_size    {2    1   1}

# input mux and limiting stages, L = 0.15
set sig_l         0.15
set switch_size   {8    2   1}
set lo_pair_size  {16   4   2}
set test_size     {4    1   1}
set hold2_size    {4    1   1}
set hold3_size    {8    2   1}
set stage2_size   {8    2   2}
set stage3_size   {24   6   2}
set out_size      {40   8   2}
set dummy_nf      1

# select and test inverters, L = 0.15
set inv_n_w       1
set inv_p_w       2

# common-mode amplifier, L = 0.5
set amp_size      {4    1   1}
set amp_load_size {2    1   1}

# resistors {w l}
set rterm_res     {5.73 0.51}
set rbias_res     {0.35 19.1}
set rdivt_res     {0.35 19.1}
set rdivb_res     {0.35 51.22}
set r1_res        {1.41 5.3}
set r2_res        {1.41 3.13}
set r3_res        {2.85 3.13}
set r4_res        {5.73 1.81}
set rtop_res      {5.73 0.51}
set rtop_count    8
set rcm_res       {0.35 19.1}
set rcmb_res      {0.35 38.00}

# MIM capacitors
set cac_w         20.0
set cac_l         20.0
set cdec_w        20.0
set cdec_l        20.0

# ------------------------------------------------------------------------------
# Floorplan constants (um)
# ------------------------------------------------------------------------------
set rail          0.6
set inst_gap      1.2
set res_gap       1.6
set col_w         1.0
set vdd_w         2.0
set margin_pitch  2.0

# metal3 columns: each net that joins rows runs on its own column, and nets
# whose spans do not overlap share one
set columns {
    stage1_p -1.5   stage1_n 1.5   stage2_p -1.5   stage2_n 1.5
    stage3_p -1.5   stage3_n 1.5   tail4 {-1.5 1.5}
    test_p_n -4.0   test_n_n 4.0   LOB_P -4.0      LOB_N 4.0
    select_n -6.5   select_p 6.5   control -6.5    amp_mirror 6.5
    tail1 -9.0      sink2 9.0      amp_tail -9.0   cm_sense 9.0
    IBIAS -11.5     sink3 11.5     gate_p -14.0    gate_n 14.0
    load_top 0.0
}

source layout/common.tcl

open_block lo_buffer

set nfet  sky130_fd_pr__nfet_01v8
set pfet  sky130_fd_pr__pfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set plvt  sky130_fd_pr__pfet_01v8_lvt

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------
# row instances {name device fw l nf source drain gate}, one for each drawn
# piece of a device
proc pieces {name device size l source drain gate} {
    lassign $size w nf split
    lassign [split_device $w $nf $split] fw fn
    set out {}
    for {set i 0} {$i < $split} {incr i} {
        lappend out [list ${name}_$i $device $fw $l $fn $source $drain $gate]
    }
    return $out
}

proc dummy {name device fw l} {
    global dummy_nf
    return [list $name $device $fw $l $dummy_nf VSS VSS dummy]
}

# Interleave two devices of equal pieces as A B B A A B ...
proc interleave {a b} {
    set out {}
    for {set i 0} {$i < [llength $a]} {incr i} {
        if {$i % 2 == 0} {
            lappend out [lindex $a $i] [lindex $b $i]
        } else {
            lappend out [lindex $b $i] [lindex $a $i]
        }
    }
    return $out
}

# ------------------------------------------------------------------------------
# Column routing
# ------------------------------------------------------------------------------
set hooks [dict create]

proc col_x {net} {
    global columns
    return [dict get $columns $net]
}

proc col_span {net} {
    global col_w
    set out {}
    foreach x [col_x $net] {
        lappend out [expr {$x - $col_w / 2.0 - 0.1}] [expr {$x + $col_w / 2.0 + 0.1}]
    }
    return $out
}

# extend list for draw_row: every net of the row that has a column
proc row_extend {nets {more {}}} {
    global columns
    set out $more
    foreach net $nets {
        if {[dict exists $columns $net]} {
            lappend out $net [col_span $net]
        }
    }
    return $out
}

# Each column is kept as net@x with the y ranges that it must reach.
proc reach {net y0 y1 {xs {}}} {
    global hooks
    if {$xs eq ""} {
        set xs [col_x $net]
    }
    foreach x $xs {
        dict lappend hooks $net@$x $y0 $y1
    }
}

# via2 from a metal2 band {y0 y1} onto the net's columns
proc hook {net band} {
    global col_w
    lassign $band y0 y1
    foreach x [col_x $net] {
        via via2 [expr {$x - $col_w / 2.0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x + $col_w / 2.0 - 0.1}] [expr {$y1 - 0.05}]
    }
    reach $net $y0 $y1
}

# via3 from a metal4 track {y0 y1} onto the net's columns
proc hook4 {net band} {
    global col_w
    lassign $band y0 y1
    foreach x [col_x $net] {
        via via3 [expr {$x - $col_w / 2.0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x + $col_w / 2.0 - 0.1}] [expr {$y1 - 0.05}]
    }
    reach $net $y0 $y1
}

proc draw_columns {} {
    global hooks col_w vdd_w
    dict for {key ys} $hooks {
        lassign [split $key @] net x
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.1}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.1}]
        set w [expr {$net eq "VDD" ? $vdd_w : $col_w}]
        rect m3 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
    }
}

proc column_label {net {port 0}} {
    global hooks
    set ys [dict get $hooks $net@[lindex [col_x $net] 0]]
    set ym [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set x [lindex [col_x $net] 0]
    place_label $net m3 [expr {$x - 0.4}] [expr {$ym - 0.4}] [expr {$x + 0.4}] [expr {$ym + 0.4}] $port
}

# ------------------------------------------------------------------------------
# Rows and rails
# ------------------------------------------------------------------------------
# central width, set by the rows of the output tail
set tail_row [concat [lrange [pieces XMTAILC $nfet $tailc_size $bias_l VSS tail4 control] 0 1] \
                     [lrange [pieces XMTAIL4 $nfet $tail4_size $bias_l VSS tail4 IBIAS] 0 0]]
set half [grid [expr {[row_width $tail_row $inst_gap] / 2.0 + 1.0}]]
set x_left  [expr {-$half - $rail}]
set x_right [expr {$half + $rail}]
set vdd_x   [expr {$x_right + 0.6 + $vdd_w / 2.0}]
set margin_x [expr {$vdd_x + $vdd_w / 2.0 + 1.6}]
dict set columns VDD [list [expr {-$vdd_x}] $vdd_x]

# VSS band onto the side tap strips
proc vss_sides {band} {
    global x_left x_right
    lassign $band b0 b1
    via via1 [expr {$x_left + 0.1}] [expr {$b0 + 0.1}] [expr {$x_left + 0.5}] [expr {$b1 - 0.1}]
    via via1 [expr {$x_right - 0.5}] [expr {$b0 + 0.1}] [expr {$x_right - 0.1}] [expr {$b1 - 0.1}]
}

# VDD band onto the VDD columns, on both sides or on one
proc vdd_hook {band {sides {-1 1}}} {
    global vdd_x vdd_w
    lassign $band y0 y1
    foreach sign $sides {
        set x [expr {$sign * $vdd_x}]
        via via2 [expr {$x - $vdd_w / 2.0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x + $vdd_w / 2.0 - 0.1}] [expr {$y1 - 0.05}]
        reach VDD $y0 $y1 [list $x]
    }
}

proc vdd_reach {} {
    global vdd_x vdd_w
    return [list [expr {-$vdd_x - $vdd_w / 2.0 - 0.1}] [expr {$vdd_x + $vdd_w / 2.0 + 0.1}]]
}

proc vss_reach {} {
    global x_left x_right
    return [list [expr {$x_left + 0.1}] [expr {$x_right - 0.1}]]
}

# n-well with an n-tap strip along its top. The tap reaches VDD in metal2,
# because the side tap strips cross its height in metal1.
proc pmos_well {x0 y0 x1 y1} {
    global vdd_x vdd_w rail
    rect nwell $x0 $y0 $x1 $y1
    set ty0 [expr {$y1 - 0.4 - $rail}]
    tap_strip n [expr {$x0 + 0.4}] $ty0 [expr {$x1 - 0.4}] [expr {$y1 - 0.4}]
    set yt [expr {$ty0 + $rail / 2.0}]
    rect m2 [expr {-$vdd_x - $vdd_w / 2.0 - 0.1}] [expr {$yt - 0.3}] [expr {$vdd_x + $vdd_w / 2.0 + 0.1}] [expr {$yt + 0.3}]
    via via1 [expr {$x0 + 0.7}] [expr {$yt - 0.13}] [expr {$x1 - 0.7}] [expr {$yt + 0.13}]
    vdd_hook [list [expr {$yt - 0.3}] [expr {$yt + 0.3}]]
}

# transistor row hooked onto the columns of its nets
proc row {name y instances bands gates {vss 0} {vdd 0}} {
    global inst_gap rail
    set fw 1e9
    foreach inst $instances {
        set fw [expr {min($fw, [lindex $inst 2])}]
    }
    set yc [expr {$y + $fw / 2.0 + 0.45}]
    set more {}
    if {$vss} {
        lappend more VSS [vss_reach]
    }
    if {$vdd} {
        lappend more VDD [vdd_reach]
    }
    set r [draw_row $name $yc $instances $bands $gates $inst_gap [row_extend [concat $bands $gates] $more]]
    foreach net $bands {
        if {$net eq "VSS"} {
            vss_sides [dict get $r bands VSS]
        } elseif {$net eq "VDD"} {
            vdd_hook [dict get $r bands VDD]
        } elseif {[dict exists $::columns $net]} {
            hook $net [dict get $r bands $net]
        }
    }
    foreach net $gates {
        if {[dict exists $::columns $net]} {
            hook $net [dict get $r gates $net]
        }
    }
    return $r
}

proc tie_dummies {r y_tie} {
    foreach p [dict get $r placed] {
        lassign $p name w l nf source drain gate strips xc
        if {$gate ne "dummy"} {
            continue
        }
        set side [expr {$xc < 0 ? "left" : "right"}]
        tie_dummy $r $name $side [expr {$y_tie + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# Resistor {w l} with its bottom edge at y0. The pads of 0.35 um bodies are
# widened to 0.6 um of metal1 for their vias.
proc resistor {name size xc y0} {
    lassign $size w l
    set r [place_res $name $w $l $xc [expr {$y0 + [res_height $l] / 2.0}]]
    if {$w < 1.0} {
        foreach end {top bottom} {
            lassign [dict get $r $end] p0 p1 p2 p3
            rect m1 [expr {$xc - 0.3}] $p1 [expr {$xc + 0.3}] $p3
            dict set r $end [list [expr {$xc - 0.3}] $p1 [expr {$xc + 0.3}] $p3]
        }
    }
    return $r
}

proc pad_centre {pad} {
    lassign $pad p0 p1 p2 p3
    return [list [expr {($p0 + $p2) / 2.0}] [expr {($p1 + $p3) / 2.0}]]
}

# metal2 strap over a pad, via1 onto it, and the strap's y range
proc pad_strap {pad x0 x1 {h 0.8}} {
    lassign [pad_centre $pad] xc yc
    lassign $pad p0 p1 p2 p3
    set y0 [expr {$yc - $h / 2.0}]
    set y1 [expr {$yc + $h / 2.0}]
    rect m2 [expr {min($x0, $p0)}] $y0 [expr {max($x1, $p2)}] $y1
    via via1 [expr {$p0 + 0.1}] [expr {$y0 + 0.1}] [expr {$p2 - 0.1}] [expr {$y1 - 0.1}]
    return [list $y0 $y1]
}

# metal4 track from a pad to the net's column
proc pad_track {net pad} {
    lassign [pad_centre $pad] xc yc
    stack_to_m4 $xc $yc
    set x [lindex [col_x $net] 0]
    rect m4 [expr {min($xc, $x - 0.6)}] [expr {$yc - 0.4}] [expr {max($xc, $x + 0.6)}] [expr {$yc + 0.4}]
    hook4 $net [list [expr {$yc - 0.4}] [expr {$yc + 0.4}]]
}

# stage load pair, top pads to the stage nets and bottom pads to VDD
proc load_pair {names size nets y0} {
    global vdd_x vdd_w
    lassign $size w l
    set x [expr {2.1 + $w / 2.0}]
    foreach name $names net $nets sign {-1 1} {
        set r [resistor $name $size [expr {$sign * $x}] $y0]
        set cx [lindex [col_x $net] 0]
        hook $net [pad_strap [dict get $r top] [expr {$cx - 0.6}] [expr {$cx + 0.6}]]
        set vx [expr {$sign * ($vdd_x + $vdd_w / 2.0 + 0.1)}]
        vdd_hook [pad_strap [dict get $r bottom] $vx $vx] $sign
        set top [lindex [dict get $r box] 3]
    }
    return $top
}

# ------------------------------------------------------------------------------
# Select and test inverters
# ------------------------------------------------------------------------------
# Each inverter is an NMOS under a PMOS with their gates joined in metal1 at
# xc. The drains meet on a metal1 riser at the right, the sources leave to
# the left for the ladder below and the n-tap above. Input and output reach
# metal2 on three levels between the two devices.
proc inverter {index xc yn in out in_level out_level} {
    global nfet pfet sig_l inv_n_w inv_p_w
    set yp [expr {$yn + 4.0}]
    place $nfet XMINVN$index $xc $yn w $inv_n_w l $sig_l nf 1 guard 0 topc 1 botc 1
    place $pfet XMINVP$index $xc $yp w $inv_p_w l $sig_l nf 1 guard 0 topc 1 botc 1
    set hn [expr {$inv_n_w / 2.0}]
    set hp [expr {$inv_p_w / 2.0}]

    # gates, with the outer contacts grown to the metal1 minimum area
    rect m1 [expr {$xc - 0.2}] [expr {$yn + $hn + 0.16}] [expr {$xc + 0.2}] [expr {$yp - $hp - 0.205}]
    rect m1 [expr {$xc - 0.2}] [expr {$yn - $hn - 0.75}] [expr {$xc + 0.2}] [expr {$yn - $hn - 0.16}]
    rect m1 [expr {$xc - 0.2}] [expr {$yp + $hp + 0.205}] [expr {$xc + 0.2}] [expr {$yp + $hp + 0.6}]

    # drains
    rect m1 [expr {$xc + 0.105}] [expr {$yn - $hn}] [expr {$xc + 0.95}] [expr {$yn + $hn}]
    rect m1 [expr {$xc + 0.105}] [expr {$yp - $hp}] [expr {$xc + 0.95}] [expr {$yp + $hp}]
    rect m1 [expr {$xc + 0.55}] [expr {$yn - $hn}] [expr {$xc + 0.95}] [expr {$yp + $hp}]

    # sources
    rect m1 [expr {$xc - 0.95}] [expr {$yn - $hn}] [expr {$xc - 0.105}] [expr {$yn + $hn}]
    rect m1 [expr {$xc - 0.95}] [expr {$yn - 3.0}] [expr {$xc - 0.55}] [expr {$yn + $hn}]
    rect m1 [expr {$xc - 0.95}] [expr {$yp - $hp}] [expr {$xc - 0.105}] [expr {$yp + $hp}]
    rect m1 [expr {$xc - 0.95}] [expr {$yp - $hp}] [expr {$xc - 0.55}] [expr {$yp + 2.2}]

    # input and output on metal2
    set levels [list [expr {$yn + 1.35}] [expr {$yn + 1.95}] [expr {$yn + 2.55}]]
    set y_in [lindex $levels $in_level]
    set y_out [lindex $levels $out_level]
    if {$in ne ""} {
        via via1 [expr {$xc - 0.13}] [expr {$y_in - 0.13}] [expr {$xc + 0.13}] [expr {$y_in + 0.13}]
        set cx [lindex [col_x $in] 0]
        rect m2 [expr {min($xc, $cx) - 0.6}] [expr {$y_in - 0.2}] [expr {max($xc, $cx) + 0.6}] [expr {$y_in + 0.2}]
        hook $in [list [expr {$y_in - 0.2}] [expr {$y_in + 0.2}]]
    }
    set xo [expr {$xc + 0.75}]
    via via1 [expr {$xo - 0.13}] [expr {$y_out - 0.13}] [expr {$xo + 0.13}] [expr {$y_out + 0.13}]
    set cx [lindex [col_x $out] 0]
    rect m2 [expr {min($xo, $cx) - 0.6}] [expr {$y_out - 0.2}] [expr {max($xo, $cx) + 0.6}] [expr {$y_out + 0.2}]
    hook $out [list [expr {$y_out - 0.2}] [expr {$y_out + 0.2}]]
    return $yp
}

# ==============================================================================
# Output tail
# ==============================================================================
ladder 0.0
set y [expr {$rail + 1.2}]

# four rows of TAILC TAIL4 TAILC
set tailc [pieces XMTAILC $nfet $tailc_size $bias_l VSS tail4 control]
set tail4 [pieces XMTAIL4 $nfet $tail4_size $bias_l VSS tail4 IBIAS]
foreach k {0 1 2 3} {
    set inst [list [lindex $tailc [expr {2 * $k}]] [lindex $tail4 $k] [lindex $tailc [expr {2 * $k + 1}]]]
    set r [row tail$k $y $inst {VSS tail4} {control IBIAS} 1]
    set y [dict get $r top]
    ladder [expr {$y + 0.4}]
    set y [expr {$y + 0.4 + $rail + 1.2}]
}

# ==============================================================================
# Common-mode loop
# ==============================================================================
set r [row amp_sink $y [pieces XMTAILE $nfet $taile_size $bias_l VSS amp_tail IBIAS] {VSS amp_tail} {IBIAS} 1]
set y [dict get $r top]
ladder [expr {$y + 0.4}]
set y [expr {$y + 0.4 + $rail + 1.2}]

set amp [concat [pieces XMAMPS $nlvt $amp_size $bias_l amp_tail amp_mirror cm_sense] \
                [pieces XMAMPR $nlvt $amp_size $bias_l amp_tail control RFCM]]
set r [row amp $y $amp {amp_tail amp_mirror control} {cm_sense RFCM}]
set amp_row $r
lassign [dict get $r gates RFCM] g0 g1
set gx [lindex [dict get $r spans gate:RFCM] 1]
place_label RFCM m2 [expr {$gx - 0.6}] $g0 $gx $g1 1
set y [dict get $r top]

# PMOS loads in their own well, n-tap above
set well_y0 [expr {$y + 0.6}]
set y [expr {$well_y0 + 1.0}]
set loads [concat [pieces XMLOADD $plvt $amp_load_size $bias_l VDD amp_mirror amp_mirror] \
                  [pieces XMLOADO $plvt $amp_load_size $bias_l VDD control amp_mirror]]
set r [row amp_load $y $loads {VDD amp_mirror control} {amp_mirror} 0 1]
set well_y1 [expr {[dict get $r top] + 0.4 + $rail + 0.4}]
pmos_well -7.0 $well_y0 7.0 $well_y1
set y [expr {$well_y1 + 1.0}]
ladder $y
set y [expr {$y + $rail + 1.2}]

# ==============================================================================
# Output loads
# ==============================================================================
# Two rows of four top resistors, then the output loads mirrored about the
# axis. The lower row is flipped, so both rows share one VDD strap, and its
# load_top pads reach the plate under the loads on the axis column.
set pitch [expr {[lindex $rtop_res 0] + $res_gap}]
set half_row [expr {$rtop_count / 4}]
set rtop_x {}
for {set k [expr {-$half_row}]} {$k < $half_row} {incr k} {
    lappend rtop_x [expr {($k + 0.5) * $pitch}]
}
set lower {}
set upper {}
foreach x $rtop_x {
    set r [resistor XRTOP[expr {[llength $lower] / 2 + 1}] $rtop_res $x $y]
    lappend lower [dict get $r top] [dict get $r bottom]
}
lassign [lindex $lower 1] q0 q1 q2 q3
set lower_band [list [expr {$q1 + 0.3}] [expr {$q3 - 0.3}]]
set y [expr {[lindex [lindex $lower 0] 3] + 0.06 + 1.4}]
foreach x $rtop_x {
    set r [resistor XRTOP[expr {$rtop_count / 2 + [llength $upper] / 2 + 1}] $rtop_res $x $y]
    lappend upper [dict get $r top] [dict get $r bottom]
}
set rx0 [expr {-$half_row * $pitch}]
set rx1 [expr {$half_row * $pitch}]

# load_top under the lower row, onto the axis column
rect m2 [expr {$rx0 + 0.3}] [lindex $lower_band 0] [expr {$rx1 - 0.3}] [lindex $lower_band 1]
foreach {top bottom} $lower {
    lassign $bottom q0 q1 q2 q3
    via via1 [expr {$q0 + 0.1}] [lindex $lower_band 0] [expr {$q2 - 0.1}] [lindex $lower_band 1]
}
hook load_top $lower_band

# VDD strap over the lower row's top pads and the upper row's bottom pads
lassign [lindex $lower 0] q0 q1 q2 q3
lassign [lindex $upper 1] u0 u1 u2 u3
set vdd_band [list [expr {$q1 + 0.3}] [expr {$u3 - 0.3}]]
rect m2 [expr {-$vdd_x - $vdd_w / 2.0 - 0.1}] [lindex $vdd_band 0] [expr {$vdd_x + $vdd_w / 2.0 + 0.1}] [lindex $vdd_band 1]
vdd_hook $vdd_band
foreach {top bottom} $lower {
    lassign $top q0 q1 q2 q3
    via via1 [expr {$q0 + 0.2}] [expr {$q1 + 0.4}] [expr {$q2 - 0.2}] [expr {$q3 - 0.2}]
}
foreach {top bottom} $upper {
    lassign $bottom q0 q1 q2 q3
    via via1 [expr {$q0 + 0.2}] [expr {$q1 + 0.2}] [expr {$q2 - 0.2}] [expr {$q3 - 0.4}]
}
set rtop_pads $upper
lassign [lindex $rtop_pads 0] q0 q1 q2 q3
set plate_y0 [expr {$q1 + 0.3}]

set y [expr {$q3 + 1.4}]
set r4 {XR4P1 -2 LOB_P XR4P2 -1 LOB_P XR4N2 1 LOB_N XR4N1 2 LOB_N}
set lob_pads {}
foreach {name k net} $r4 {
    set x [expr {($k < 0 ? $k + 0.5 : $k - 0.5) * $pitch}]
    set r [resistor $name $r4_res $x $y]
    dict lappend lob_pads $net [dict get $r top]
    lassign [dict get $r bottom] q0 q1 q2 q3
    set plate_y1 [expr {$q3 - 0.3}]
}
rect m2 [expr {$rx0 + 0.3}] $plate_y0 [expr {$rx1 - 0.3}] $plate_y1
foreach {top bottom} $rtop_pads {
    lassign $top q0 q1 q2 q3
    via via1 [expr {$q0 + 0.1}] [expr {$q1 + 0.4}] [expr {$q2 - 0.1}] [expr {$q3 - 0.1}]
}
foreach {name k net} $r4 {
    set x [expr {($k < 0 ? $k + 0.5 : $k - 0.5) * $pitch}]
    via via1 [expr {$x - [lindex $r4_res 0] / 2.0 + 0.1}] [expr {$y + 0.16}] [expr {$x + [lindex $r4_res 0] / 2.0 - 0.1}] [expr {$plate_y1 - 0.1}]
}
hook load_top [list $plate_y0 $plate_y1]

# LOB straps over the top pads
foreach net {LOB_P LOB_N} {
    set pads [dict get $lob_pads $net]
    lassign [lindex $pads 0] a0 a1 a2 a3
    lassign [lindex $pads 1] b0 b1 b2 b3
    set band [list [expr {$a1 + 0.3}] [expr {$a3 - 0.3}]]
    rect m2 [expr {min($a0, $b0)}] [lindex $band 0] [expr {max($a2, $b2)}] [lindex $band 1]
    foreach pad $pads {
        lassign $pad q0 q1 q2 q3
        via via1 [expr {$q0 + 0.1}] [lindex $band 0] [expr {$q2 - 0.1}] [lindex $band 1]
    }
    hook $net $band
    set lob_top [expr {$a3 + 0.6}]
}

# ==============================================================================
# Output stage
# ==============================================================================
set y [expr {$lob_top + 0.6}]
ladder $y
set y [expr {$y + $rail + 1.2}]
set out [concat [list [dummy DOUT1 $nfet [lindex [split_device {*}$out_size] 0] $sig_l]] \
                [interleave [pieces XM4P $nfet $out_size $sig_l tail4 LOB_N stage3_p] \
                            [pieces XM4N $nfet $out_size $sig_l tail4 LOB_P stage3_n]] \
                [list [dummy DOUT2 $nfet [lindex [split_device {*}$out_size] 0] $sig_l]]]
set r [row out $y $out {tail4 LOB_P LOB_N} {stage3_p stage3_n}]
tie_dummies $r [expr {$y - 1.2 - $rail}]
set y [expr {[dict get $r top] + 0.6}]

# ==============================================================================
# Limiting stages
# ==============================================================================
set y [expr {[load_pair {XR3P XR3N} $r3_res {stage3_p stage3_n} $y] + 0.6}]
ladder $y
set y [expr {$y + $rail + 1.2}]

proc stage_row {name y pair_p pair_n holds sink tail in_p in_n out_p out_n} {
    global nfet sig_l
    set fw [lindex [lindex $pair_p 0] 2]
    set inst [concat [list [dummy D${name}1 $nfet $fw $sig_l]] \
                     [lrange $holds 0 0] [lrange [interleave $pair_p $pair_n] 0 1] \
                     [lrange $holds 1 1] [lrange [interleave $pair_p $pair_n] 2 3] \
                     [lrange $holds 2 2] [list [dummy D${name}2 $nfet $fw $sig_l]]]
    set r [row $name $y $inst [list $sink $tail $out_p $out_n] [list $in_p $in_n select_n test_p_n test_n_n]]
    tie_dummies $r [expr {$y - 1.2 - $::rail}]
    return $r
}

# stage k, then the loads of the stage before it, which drive its gates
foreach {k j} {3 2 2 1} {
    set hold_size  [set hold${k}_size]
    set pair_size  [set stage${k}_size]
    set holds [concat [pieces XMHOLD${k}P $nfet $hold_size $sig_l sink$k tail$k test_p_n] \
                      [pieces XMHOLD${k}S $nfet $hold_size $sig_l sink$k tail$k select_n] \
                      [pieces XMHOLD${k}N $nfet $hold_size $sig_l sink$k tail$k test_n_n]]
    set r [stage_row s$k $y [pieces XM${k}P $nfet $pair_size $sig_l tail$k stage${k}_n stage${j}_p] \
                            [pieces XM${k}N $nfet $pair_size $sig_l tail$k stage${k}_p stage${j}_n] \
                            $holds sink$k tail$k stage${j}_p stage${j}_n stage${k}_p stage${k}_n]
    set y [expr {[dict get $r top] + 0.6}]

    set y [expr {[load_pair [list XR${j}P XR${j}N] [set r${j}_res] [list stage${j}_p stage${j}_n] $y] + 0.6}]
    ladder $y
    set y [expr {$y + $rail + 1.2}]
}

# ==============================================================================
# Input mux
# ==============================================================================
set fw [lindex [split_device {*}$lo_pair_size] 0]
set inst [concat [list [dummy DIN1 $nfet $fw $sig_l]] \
                 [pieces XMSWTST $nfet $switch_size $sig_l tail1 test_source select_p] \
                 [pieces XMTSTP $nfet $test_size $sig_l test_source stage1_p test_p_n] \
                 [interleave [pieces XMLOP $nfet $lo_pair_size $sig_l lo_source stage1_n gate_p] \
                             [pieces XMLON $nfet $lo_pair_size $sig_l lo_source stage1_p gate_n]] \
                 [pieces XMTSTN $nfet $test_size $sig_l test_source stage1_n test_n_n] \
                 [pieces XMSWLO $nfet $switch_size $sig_l tail1 lo_source select_n] \
                 [list [dummy DIN2 $nfet $fw $sig_l]]]
set r [row in $y $inst {tail1 lo_source test_source stage1_p stage1_n} \
           {gate_p gate_n test_p_n test_n_n select_n select_p}]
tie_dummies $r [expr {$y - 1.2 - $rail}]
set y [expr {[dict get $r top] + 0.6}]
ladder $y
set y [expr {$y + $rail + 1.2}]

# ==============================================================================
# Bias mirrors of the first three stages
# ==============================================================================
set r [row bias3 $y [pieces XMTAIL3 $nfet $tail3_size $bias_l VSS sink3 IBIAS] {VSS sink3} {IBIAS} 1]
set y [expr {[dict get $r top] + 0.6}]
ladder $y
set y [expr {$y + $rail + 1.2}]

set inst [concat [pieces XMTAIL2 $nfet $tail2_size $bias_l VSS sink2 IBIAS] \
                 [pieces XMBIAS $nfet $diode_size $bias_l VSS IBIAS IBIAS] \
                 [pieces XMTAIL1 $nfet $tail1_size $bias_l VSS tail1 IBIAS]]
set r [row bias $y $inst {VSS sink2 tail1 IBIAS} {IBIAS} 1]
set y [expr {[dict get $r top] + 0.6}]
ladder $y
set y [expr {$y + $rail + 2.2}]

# ==============================================================================
# Inverters
# ==============================================================================
set yn [expr {$y + 0.5}]
inverter 1 -9.0 $yn "" select_n 0 1
inverter 2 9.0 $yn select_n select_p 0 1
inverter 3 -12.5 $yn "" test_p_n 0 2
set yp [inverter 4 12.5 $yn "" test_n_n 0 2]
foreach {net xc} {LO_SEL -9.0 TEST_P -12.5 TEST_N 12.5} {
    place_label $net m1 [expr {$xc - 0.2}] [expr {$yn + 1.0}] [expr {$xc + 0.2}] [expr {$yn + 1.4}] 1
}
pmos_well -14.5 [expr {$yp - 1.6}] 14.5 [expr {$yp + 2.9}]
set y [expr {$yp + 2.9 + 1.0}]
ladder $y
set y [expr {$y + $rail}]

# side tap strips over the whole height of the rows
tap_strip p $x_left 0.0 [expr {$x_left + $rail}] $y
tap_strip p [expr {$x_right - $rail}] 0.0 $x_right $y
place_label VSS m1 [expr {$x_left + 0.1}] 1.0 [expr {$x_left + 0.5}] 2.0 1
set rows_top $y

# ==============================================================================
# Input bias and decoupling
# ==============================================================================
# XCDEC sits on the axis over the inverters. The lo_bias track runs in metal4
# above it, and the four bias resistors hang from the track in the margins.
set cdec_yc [expr {$rows_top + 1.0 + ($cdec_l + 0.4) / 2.0}]
set cdec [place_cap XCDEC $cdec_w $cdec_l 0.0 $cdec_yc]
lassign [dict get $cdec box] c0 c1 c2 c3
set lb_y [expr {$c3 + 1.4}]

# bottom plate down to the ladder under it, top plate up to the track
set tab_x [expr {$c2 - 3.0}]
set vss_y [expr {$rows_top - $rail / 2.0}]
rect m3 [expr {$tab_x - 0.5}] [expr {$vss_y - 0.35}] [expr {$tab_x + 0.5}] [expr {$c1 + 0.5}]
rect m2 [expr {$tab_x - 0.5}] [expr {$vss_y - 0.3}] [expr {$tab_x + 0.5}] [expr {$vss_y + 0.3}]
via via2 [expr {$tab_x - 0.4}] [expr {$vss_y - 0.2}] [expr {$tab_x + 0.4}] [expr {$vss_y + 0.2}]
via via1 [expr {$tab_x - 0.4}] [expr {$vss_y - 0.13}] [expr {$tab_x + 0.4}] [expr {$vss_y + 0.13}]
rect m4 -0.5 [expr {$c3 - 2.0}] 0.5 [expr {$lb_y + 0.4}]

set margin_l [expr {-$margin_x}]
set margin_r $margin_x
set x_rbiasp $margin_l
set x_rdivb  [expr {$margin_l - $margin_pitch}]
set x_rdivt  $margin_r
set x_rbiasn [expr {$margin_r + $margin_pitch}]

proc hang {name size xc y_pad} {
    lassign $size w l
    set y1 [expr {$y_pad + 1.0825}]
    return [resistor $name $size $xc [expr {$y1 - [res_height $l]}]]
}

set rbiasp [hang XRBIASP $rbias_res $x_rbiasp $lb_y]
set rbiasn [hang XRBIASN $rbias_res $x_rbiasn $lb_y]
set rdivb  [hang XRDIVB  $rdivb_res $x_rdivb $lb_y]
set rdivt  [hang XRDIVT  $rdivt_res $x_rdivt $lb_y]
foreach r [list $rbiasp $rbiasn $rdivb $rdivt] {
    lassign [pad_centre [dict get $r top]] px py
    stack_to_m4 $px $py
}
rect m4 [expr {$x_rdivb - 0.4}] [expr {$lb_y - 0.4}] [expr {$x_rbiasn + 0.4}] [expr {$lb_y + 0.4}]
place_label lo_bias m4 -0.4 [expr {$lb_y - 0.4}] 0.4 [expr {$lb_y + 0.4}]

pad_track gate_p [dict get $rbiasp bottom]
pad_track gate_n [dict get $rbiasn bottom]

# RDIVT to the right VDD column, RDIVB to the left side tap strip
lassign [dict get $rdivt bottom] q0 q1 q2 q3
vdd_hook [pad_strap [dict get $rdivt bottom] [expr {$vdd_x - $vdd_w / 2.0 - 0.1}] $q2] 1
lassign [pad_centre [dict get $rdivb bottom]] px py
rect m1 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$x_left + 0.5}] [expr {$py + 0.3}]

# ==============================================================================
# Termination and AC coupling
# ==============================================================================
set cap_y0 [expr {$lb_y + 2.0}]
set cap_yc [expr {$cap_y0 + ($cac_l + 0.4) / 2.0}]
set term_w [lindex $rterm_res 0]
set cac_x [expr {$term_w / 2.0 + 2.0 + [cap_width $cac_w] / 2.0}]
set cacp [place_cap XCACP $cac_w $cac_l [expr {-$cac_x}] $cap_yc 1]
set cacn [place_cap XCACN $cac_w $cac_l $cac_x $cap_yc]

# AC-coupled gates leave the bottom plates on their columns
foreach net {gate_p gate_n} {
    reach $net [expr {$cap_y0 + 0.5}] [expr {$cap_y0 + 1.5}]
}

# termination, top pad to XCACP and bottom pad to XCACN
set rterm [place_res XRTERM {*}$rterm_res 0.0 $cap_yc]
foreach {net end cap sign} [list LO_P top $cacp -1 LO_N bottom $cacn 1] {
    lassign [pad_centre [dict get $rterm $end]] px py
    stack_to_m4 $px $py
    lassign [dict get $cap box] c0 c1 c2 c3
    set edge [expr {$sign < 0 ? $c2 - 1.0 : $c0 + 1.0}]
    rect m4 [expr {min($px, $edge)}] [expr {$py - 0.5}] [expr {max($px, $edge)}] [expr {$py + 0.5}]
    place_label $net m4 [expr {$sign * 2.0 - 0.4}] [expr {$py - 0.4}] [expr {$sign * 2.0 + 0.4}] [expr {$py + 0.4}] 1
}
set block_top [expr {$c3 + 1.0}]

# ==============================================================================
# Common-mode sense resistors
# ==============================================================================
# RCMP and RCMN stand in the margins on the cm_sense track, level with the
# amplifier. RCMB stands on it further out, one pitch more where it would
# reach RDIVB, and its top pad is tied to VSS.
lassign [dict get $amp_row gates cm_sense] g0 g1
set cs_y [expr {($g0 + $g1) / 2.0}]
set x_rcmb [expr {$margin_l - $margin_pitch}]
lassign [dict get $rdivb box] d0 d1 d2 d3
if {$cs_y - 1.0825 + [res_height [lindex $rcmb_res 1]] > $d1 - 1.0} {
    set x_rcmb [expr {$x_rcmb - $margin_pitch}]
}
set rcmp [resistor XRCMP $rcm_res $margin_l [expr {$cs_y - 1.0825}]]
set rcmn [resistor XRCMN $rcm_res $margin_r [expr {$cs_y - 1.0825}]]
set rcmb [resistor XRCMB $rcmb_res $x_rcmb [expr {$cs_y - 1.0825}]]
foreach r [list $rcmp $rcmn $rcmb] {
    lassign [pad_centre [dict get $r bottom]] px py
    stack_to_m4 $px $py
}
rect m4 [expr {$x_rcmb - 0.4}] [expr {$cs_y - 0.4}] [expr {$margin_r + 0.4}] [expr {$cs_y + 0.4}]
hook4 cm_sense [list [expr {$cs_y - 0.4}] [expr {$cs_y + 0.4}]]
pad_track LOB_P [dict get $rcmp top]
pad_track LOB_N [dict get $rcmn top]
lassign [pad_centre [dict get $rcmb top]] px py
rect m1 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$x_left + 0.5}] [expr {$py + 0.3}]

# ==============================================================================
# Columns and labels
# ==============================================================================
foreach net {LOB_P LOB_N} {
    reach $net 0.8 1.8
}
draw_columns
foreach net {LOB_P LOB_N} {
    set x [lindex [col_x $net] 0]
    place_label $net m3 [expr {$x - 0.4}] 0.9 [expr {$x + 0.4}] 1.7 1
}
column_label IBIAS 1
place_label VDD m3 [expr {$vdd_x - 0.5}] [expr {$rows_top - 3.0}] [expr {$vdd_x + 0.5}] [expr {$rows_top - 2.0}] 1
foreach net {cm_sense control amp_tail amp_mirror} {
    column_label $net
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
set block_x0 [expr {min(-$cac_x - [cap_width $cac_w] / 2.0, $x_rcmb - 1.0, $x_rdivb - 1.0)}]
set block_x1 [expr {max($cac_x + [cap_width $cac_w] / 2.0, $x_rbiasn + 1.0)}]
puts "lo_buffer: [format %.2f [expr {$block_x1 - $block_x0}]] x [format %.2f $block_top] um"
write_block lo_buffer
