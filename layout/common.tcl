# ==============================================================================
# common.tcl : layout procedures shared by the drawn blocks
# ==============================================================================

# ------------------------------------------------------------------------------
# Row constants (um)
# ------------------------------------------------------------------------------
set band_gap      0.3
set gbus_h        0.8
set max_inst_w    990.0

# ------------------------------------------------------------------------------
# Block files
# ------------------------------------------------------------------------------
# Each block keeps its Magic cells in build/layout/BLOCK and writes its GDS
# beside that folder.
proc open_block {name} {
    set folder build/layout/$name
    file mkdir $folder
    foreach old [glob -nocomplain $folder/*.mag] {
        file delete $old
    }
    cd $folder
    load $name
    units internal
    snap internal
    drc off
}

# The full DRC style switches the CIF output style, so the check runs after
# the GDS is written.
proc write_block {name} {
    cellname delete (UNNAMED)
    select top cell
    writeall force
    gds write ../$name.gds
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "$name: [drc list count total] DRC errors in Magic's full rules"
    quit -noprompt
}

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------
proc iu {x} {
    return [expr {int(round($x * 200.0))}]
}

proc um {i} {
    return [expr {$i / 200.0}]
}

proc grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values [iu $xa] [iu $ya] [iu $xb] [iu $yb]
    paint $layer
}

# Via of one cut layer over the given area, grown to its drawn minimum.
proc via {layer x0 y0 x1 y1} {
    set minimum [dict get {via1 0.26 via2 0.28 via3 0.32} $layer]
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    set hx [expr {max(abs($x1 - $x0), $minimum) / 2.0}]
    set hy [expr {max(abs($y1 - $y0), $minimum) / 2.0}]
    rect $layer [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]
}

proc place_label {name layer x0 y0 x1 y1 {port 0}} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    label $name center $layer
    if {$port} {
        port make
    }
}

# Place a generated cell with its bounding box centred on (xc, yc).
proc place {device name xc yc args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [expr {[iu $xc] - ($x0 + $x1) / 2}]
    set dy [expr {[iu $yc] - ($y0 + $y1) / 2}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [um $x0] [um $y0] [um $x1] [um $y1]]
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
# One tap strip of the given width along a rectangle, with licon, mcon and m1.
proc tap_strip {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x0 $y0 $x1 $y1
    set horizontal [expr {abs($x1 - $x0) > abs($y1 - $y0)}]
    if {$horizontal} {
        set yc [expr {($y0 + $y1) / 2.0}]
        set xa [expr {min($x0, $x1) + 0.2}]
        set xb [expr {max($x0, $x1) - 0.2}]
        rect $cont   $xa [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
        rect li      [expr {$xa - 0.08}] [expr {$yc - 0.165}] [expr {$xb + 0.08}] [expr {$yc + 0.165}]
        rect mcon    $xa [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
        rect m1      [expr {$xa - 0.1}] [expr {$yc - 0.2}] [expr {$xb + 0.1}] [expr {$yc + 0.2}]
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        set ya [expr {min($y0, $y1) + 0.2}]
        set yb [expr {max($y0, $y1) - 0.2}]
        rect $cont   [expr {$xc - 0.085}] $ya [expr {$xc + 0.085}] $yb
        rect li      [expr {$xc - 0.165}] [expr {$ya - 0.08}] [expr {$xc + 0.165}] [expr {$yb + 0.08}]
        rect mcon    [expr {$xc - 0.085}] $ya [expr {$xc + 0.085}] $yb
        rect m1      [expr {$xc - 0.2}] [expr {$ya - 0.1}] [expr {$xc + 0.2}] [expr {$yb + 0.1}]
    }
}

proc tap_ring {kind x0 y0 x1 y1 width} {
    tap_strip $kind $x0 $y0 $x1 [expr {$y0 + $width}]
    tap_strip $kind $x0 [expr {$y1 - $width}] $x1 $y1
    tap_strip $kind $x0 $y0 [expr {$x0 + $width}] $y1
    tap_strip $kind [expr {$x1 - $width}] $y0 $x1 $y1
}

# ------------------------------------------------------------------------------
# Via stacks and tap rows
# ------------------------------------------------------------------------------
# via stack from metal1 (or metal2 with from 2) up to metal4 at (x, y)
proc stack_to_m4 {x y {from 1}} {
    set x [grid $x]
    set y [grid $y]
    if {$from == 1} {
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# horizontal ladder rail of substrate taps across the block
proc ladder {y} {
    global x_left x_right rail
    tap_strip p $x_left $y $x_right [expr {$y + $rail}]
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# A row is a list of instances {name device w l nf source drain gate}, placed
# left to right about x = 0 on the centre line yc. Each instance keeps the
# generator's S/D strips in metal1. The row adds a metal2 band across the
# diffusion for each S/D net, and gate buses above it.

# The generator spaces 0.15 um gates at 0.48 um for their contacts.
proc finger_pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

proc instance_width {l nf} {
    return [expr {$nf * [finger_pitch $l] + 0.29}]
}

proc row_width {instances gap} {
    set total 0.0
    foreach inst $instances {
        lassign $inst name device w l nf
        set total [expr {$total + [instance_width $l $nf]}]
    }
    return [expr {$total + $gap * ([llength $instances] - 1)}]
}

# Split a device into instances of equal fingers, rounding the finger width to
# the 5 nm grid.
proc split_device {w nf split} {
    global max_inst_w
    set per_inst [expr {int(ceil(double($nf) / $split))}]
    set finger [grid [expr {double($w) / ($split * $per_inst)}]]
    if {$finger * $per_inst > $max_inst_w} {
        error "instance width [expr {$finger * $per_inst}] um is over $max_inst_w um"
    }
    return [list $finger $per_inst]
}

proc draw_row {row_name yc instances bands gate_nets gap {extend {}}} {
    global band_gap gbus_h
    set x [expr {-[row_width $instances $gap] / 2.0}]
    set placed {}
    set min_w 1e9
    foreach inst $instances {
        lassign $inst name device w l nf source drain gate
        set width [instance_width $l $nf]
        set xc [expr {$x + $width / 2.0}]
        place $device $name $xc $yc w $w l $l nf $nf guard 0 topc 1 botc 1
        set pitch [finger_pitch $l]
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips [grid [expr {$xc + ($i - $nf / 2.0) * $pitch}]]
        }
        lappend placed [list $name $w $l $nf $source $drain $gate $strips $xc]
        set min_w [expr {min($min_w, $w)}]
        set x [expr {$x + $width + $gap}]
    }

    # S/D bands
    set count [llength $bands]
    set span [expr {$min_w - 0.2}]
    set band_h [expr {($span - $band_gap * ($count - 1)) / $count}]
    set band_y {}
    for {set k 0} {$k < $count} {incr k} {
        set y0 [grid [expr {$yc - $span / 2.0 + $k * ($band_h + $band_gap)}]]
        set y1 [grid [expr {$y0 + $band_h}]]
        dict set band_y [lindex $bands $k] [list $y0 $y1]
    }

    # Gate bars and buses
    set top 0.0
    foreach p $placed {
        lassign $p name w l nf source drain gate strips xc
        set top [expr {max($top, $yc + $w / 2.0 + 0.435)}]
    }
    set gate_y {}
    set k 0
    foreach net $gate_nets {
        set y0 [grid [expr {$top + 0.4 + $k * ($gbus_h + $band_gap)}]]
        dict set gate_y $net [list $y0 [grid [expr {$y0 + $gbus_h}]]]
        incr k
    }

    set extent {}
    foreach p $placed {
        lassign $p name w l nf source drain gate strips xc
        set xs0 [lindex $strips 0]
        set xs1 [lindex $strips end]
        set ytop [expr {$yc + $w / 2.0}]
        set ybot [expr {$yc - $w / 2.0}]

        # widen strips for via1
        foreach xs $strips {
            rect m1 [expr {$xs - 0.13}] $ybot [expr {$xs + 0.13}] $ytop
        }

        # gate bars over the poly contacts
        set bar_lo [expr {$ytop + 0.16}]
        set bar_hi [expr {$ytop + 0.435}]
        set left $xs0
        if {$l < 0.26} {
            # Short gates have their contacts alternately at the top and the
            # bottom, so the two bars are joined by a rail at the left.
            set left [expr {$xs0 - 0.63}]
            rect m1 $left [expr {$ybot - 0.435}] [expr {$left + 0.3}] $bar_hi
        }
        rect m1 $left $bar_lo $xs1 $bar_hi
        rect m1 $left [expr {$ybot - 0.435}] $xs1 [expr {$ybot - 0.16}]

        if {$gate eq "dummy"} {
            continue
        }

        # S/D vias
        for {set i 0} {$i < [llength $strips]} {incr i} {
            set net [expr {$i % 2 == 0 ? $source : $drain}]
            set xs [lindex $strips $i]
            lassign [dict get $band_y $net] y0 y1
            via via1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
            dict lappend extent band:$net $xs
        }

        # gate stubs, one for every 10 um of bar
        lassign [dict get $gate_y $gate] g0 g1
        set stubs [expr {max(1, int(ceil(($xs1 - $xs0) / 10.0)))}]
        for {set s 0} {$s < $stubs} {incr s} {
            set xm [grid [expr {$xs0 + ($s + 0.5) * ($xs1 - $xs0) / $stubs}]]
            rect m1 [expr {$xm - 0.2}] $bar_lo [expr {$xm + 0.2}] $g1
            via via1 [expr {$xm - 0.13}] $g0 [expr {$xm + 0.13}] $g1
            dict lappend extent gate:$gate [expr {$xm - 0.3}] [expr {$xm + 0.3}]
        }
    }

    # metal2 bands and buses, grown to reach the trunks of extend
    foreach {net xs} $extend {
        foreach kind {band gate} {
            if {[dict exists $extent $kind:$net]} {
                dict lappend extent $kind:$net {*}$xs
            }
        }
    }
    set spans {}
    foreach key [dict keys $extent] {
        lassign [split $key :] kind net
        set xs [dict get $extent $key]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$kind eq "band"} {
            lassign [dict get $band_y $net] y0 y1
        } else {
            lassign [dict get $gate_y $net] y0 y1
        }
        rect m2 $x0 $y0 $x1 $y1
        dict set spans $key [list $x0 $x1]
    }

    return [dict create placed $placed bands $band_y gates $gate_y spans $spans yc $yc \
                top [expr {$top + 0.4 + [llength $gate_nets] * ($gbus_h + $band_gap)}] \
                bottom [expr {$yc - $min_w / 2.0 - 0.45}]]
}

# Tie every terminal of a dummy instance to metal1 that runs down to y_tie.
proc tie_dummy {row name side y_tie} {
    foreach p [dict get $row placed] {
        lassign $p pname w l nf source drain gate strips xc
        if {$pname ne $name} {
            continue
        }
        set yc [dict get $row yc]
        set xs0 [lindex $strips 0]
        set xs1 [lindex $strips end]
        set top [expr {$yc + $w / 2.0}]
        if {$side eq "left"} {
            set rx [expr {$xs0 - 0.8}]
        } else {
            set rx [expr {$xs1 + 0.8}]
        }
        rect m1 [expr {min($rx, $xs0)}] [expr {$yc - 0.3}] [expr {max($rx, $xs1)}] [expr {$yc + 0.3}]
        rect m1 [expr {min($rx, $xs0)}] [expr {$top + 0.16}] [expr {max($rx, $xs1)}] [expr {$top + 0.435}]
        rect m1 [expr {$rx - 0.2}] $y_tie [expr {$rx + 0.2}] [expr {$top + 0.435}]
    }
}

# ------------------------------------------------------------------------------
# Resistors and capacitors
# ------------------------------------------------------------------------------
proc res_device {w} {
    return "sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]"
}

# Returns the bounding box and the metal1 terminal pads {x0 y0 x1 y1}.
proc place_res {name w l xc yc} {
    lassign [place [res_device $w] $name $xc $yc w $w l $l guard 0] x0 y0 x1 y1
    set pad_x0 [expr {$x0 + 0.02}]
    set pad_x1 [expr {$x1 - 0.02}]
    set top [list $pad_x0 [expr {$y1 - 2.105}] $pad_x1 [expr {$y1 - 0.06}]]
    set bottom [list $pad_x0 [expr {$y0 + 0.06}] $pad_x1 [expr {$y0 + 2.105}]]
    return [dict create box [list $x0 $y0 $x1 $y1] top $top bottom $bottom]
}

proc res_height {l} {
    return [expr {$l + 4.16}]
}

# Returns the bottom plate (metal3) box and the centre of the top plate.
# The generator lands the bottom plate on metal4 at the right-hand side, so
# flip is used where the top plate must leave to the right.
proc place_cap {name w l xc yc {flip 0}} {
    lassign [place sky130_fd_pr__cap_mim_m3_1 $name $xc $yc w $w l $l] x0 y0 x1 y1
    set tx [expr {$x0 + 0.2 + $w / 2.0}]
    if {$flip} {
        select cell $name
        sideways
        select clear
        set tx [expr {$x1 - 0.2 - $w / 2.0}]
    }
    return [dict create box [list $x0 $y0 $x1 $y1] top [list $tx [expr {($y0 + $y1) / 2.0}]]]
}

proc cap_width {w} {
    return [expr {$w + 1.86}]
}

# A MIM2 stacked on a MIM1 of side w, in parallel. The MIM1's bottom plate
# and the MIM2's top plate (one node) reach the MIM1's bottom strip on the
# inner side (+1 right, -1 left) through via4 on a widened pad. The middle
# metal4 plate is the other node, and the MIM2's own contact column faces
# outwards. The MIM2 is 0.4 um narrower on the inner side, for its spacing
# to the strip, and the two top contacts cover opposite halves, because they
# must not cross. Returns the MIM1's box.
proc place_stack {name1 name2 w xc yc inner} {
    lassign [place sky130_fd_pr__cap_mim_m3_1 $name1 $xc $yc w $w l $w ccov +45] x0 y0 x1 y1
    if {$inner < 0} {
        select cell $name1
        sideways
        select clear
        set cx0 [expr {$x1 - 0.2 - $w}]
    } else {
        set cx0 [expr {$x0 + 0.2}]
    }
    set cx1 [expr {$cx0 + $w}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set w2 [expr {$w - 0.4}]
    set wc2 [expr {$w2 + 3.6}]
    if {$inner > 0} {
        place sky130_fd_pr__cap_mim_m3_2 $name2 [expr {$cx0 + 0.4 + $w2 - $wc2 / 2.0}] $cy w $w2 l $w2 ccov -45
        select cell $name2
        sideways
        select clear
    } else {
        place sky130_fd_pr__cap_mim_m3_2 $name2 [expr {$cx0 + $wc2 / 2.0}] $cy w $w2 l $w2 ccov -45
    }
    set p0 [expr {$cy - 1.0}]
    set p1 [expr {$cy + 1.0}]
    if {$inner > 0} {
        rect m4 [expr {$x1 - 0.5}] $p0 [expr {$x1 + 1.3}] $p1
        rect via4 [expr {$x1 - 0.06}] [expr {$cy - 0.59}] [expr {$x1 + 1.12}] [expr {$cy + 0.59}]
        rect m5 [expr {$cx0 + 0.2}] $p0 [expr {$x1 + 1.3}] $p1
    } else {
        rect m4 [expr {$x0 - 1.3}] $p0 [expr {$x0 + 0.5}] $p1
        rect via4 [expr {$x0 - 1.12}] [expr {$cy - 0.59}] [expr {$x0 + 0.06}] [expr {$cy + 0.59}]
        rect m5 [expr {$x0 - 1.3}] $p0 [expr {$cx1 - 0.2}] $p1
    }
    return [list $x0 $y0 $x1 $y1]
}
