# FLOORPLAN
# Every half is split into its two sides, one column each, and each column carries ten
# of the twenty fingers of the half's tail and cascode. A cell holds the columns
# A1 B1 B2 A2, so the centroids of A and B coincide. Cells sit centre-out in
# thermometer order, with a dummy column at each row end.
set column 27.0
set order {7 5 3 1 0 2 4 6}
set pitch_1u 1.38
set pitch_2u 2.38

# device rows (diffusion centres) and strap offsets
set y_tail 7.0
set y_cascode 21.5
set y_res 37.5
set y_input 51.0
set y_quad 64.0
set strap_low -4.0
set strap_high 4.0

# horizontal tracks on Metal2
set track(vbn) 12.55
set track(tc_A) 13.85
set track(tc_B) 14.85
set track(vbc) 27.05
set track(tail_A) 28.35
set track(tail_B) 29.35
set track(inp) 56.55
set track(inn) 57.55
set track(vdrv) 69.55
set track(vss) 70.55
set track(gate_s) 71.55
set track(gate_x) 72.55

# summing pair on Metal4, shielded by vss lines and a Metal5 cover
# The middle shield turns the sp to sn coupling, which counts twice in the differential load, into
# capacitance to vss.
set bus(shield_low) 74.5
set bus(sn) 76.5
set bus(shield_mid) 78.5
set bus(sp) 80.5
set bus(shield_high) 82.5
set bus_top 83.0

# lanes on Metal3, as x offsets from the column centre
set lane_tc -3.0
set lane_tail 3.0
set quad_offset 6.17

# DRAWING PRIMITIVES
proc um {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

set below(via1) metal1
set above(via1) metal2
set below(via2) metal2
set above(via2) metal3
set below(via3) metal3
set above(via3) metal4
set below(via4) metal4
set above(via4) metal5

proc via {type x y} {
    global below above
    rect $below($type) [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $above($type) [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc hwire {layer x1 x2 y {width 0.5}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# DEVICE TEMPLATES
load vga_core
snap internal
box 0 0 0 0

proc template {device parameters} {
    set instance [magic::gencell_create $device sg13g2 $parameters]
    set def [instance list celldef $instance]
    select cell $instance
    delete
    return $def
}

set nmos_common {w 10 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0}
set cell_tail [template sg13_lv_nmos [concat $nmos_common {l 2 nf 10}]]
set cell_cascode [template sg13_lv_nmos [concat $nmos_common {l 1 nf 10}]]
set cell_switch [template sg13_lv_nmos [concat $nmos_common {l 1 nf 8}]]
set cell_res [template rppd {w 1 l 12 bar 0 guard 0}]

proc place {def x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
}

# MOS WITH STRAPS
# Odd stripes go to the lower Metal2 strap, even stripes to the upper one.
proc mos {def x y pitch fingers} {
    global strap_low strap_high
    place $def $x $y
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set last [expr {$x + $fingers * $pitch / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$first + $k * $pitch}]
        if {$k % 2} {
            via via1 $stripe [expr {$y + $strap_low}]
        } else {
            via via1 $stripe [expr {$y + $strap_high}]
        }
    }
    hwire metal2 [expr {$first - 0.25}] [expr {$last + 0.25}] [expr {$y + $strap_low}] 1.0
    hwire metal2 [expr {$first - 0.25}] [expr {$last + 0.25}] [expr {$y + $strap_high}] 1.0
    return [list $first $last]
}

# Widens the gate bar into a Metal1 plate under the tracks above it.
proc gate_plate {x y span top} {
    rect metal1 [expr {$x - $span}] [expr {$y + 5.045}] [expr {$x + $span}] $top
}

proc dummy_mos {def x y x_left x_right} {
    place $def $x $y
    rect metal1 [expr {$x_left + 0.15}] [expr {$y - 5.4}] [expr {$x_right - 0.15}] [expr {$y + 5.4}]
}

# COLUMNS
set real_columns [expr {4 * [llength $order]}]
set columns [expr {$real_columns + 2}]
set x_origin 0.0
proc column_centre {index} {
    global column x_origin
    return [expr {$x_origin + ($index + 0.5) * $column}]
}
proc boundary {index} {
    global column x_origin
    return [expr {$x_origin + $index * $column}]
}

set bottom_tap 0.6
set tap_top 71.2
set x_first [boundary 1]
set x_last [boundary [expr {$columns - 1}]]

# SUBSTRATE TAPS
# A comb of p+ taps along the bottom and at every column boundary keeps each
# n+ region within 14 um of a tap.
rect psd [expr {[boundary 0] - 0.3}] [expr {$bottom_tap - 0.4}] [expr {[boundary $columns] + 0.3}] [expr {$bottom_tap + 0.4}]
for {set b 0} {$b <= $columns} {incr b} {
    set xb [boundary $b]
    rect psd [expr {$xb - 0.3}] [expr {$bottom_tap - 0.4}] [expr {$xb + 0.3}] $tap_top
}
rect psc [expr {[boundary 0] - 0.15}] [expr {$bottom_tap - 0.15}] [expr {[boundary $columns] + 0.15}] [expr {$bottom_tap + 0.15}]
for {set b 0} {$b <= $columns} {incr b} {
    set xb [boundary $b]
    rect psc [expr {$xb - 0.15}] [expr {$bottom_tap + 0.15}] [expr {$xb + 0.15}] [expr {$tap_top - 0.2}]
}

# DUMMY COLUMNS
# Every dummy terminal is on vss. The resistor dummy is bare poly, so it extracts as no device.
foreach index [list 0 [expr {$columns - 1}]] {
    set cx [column_centre $index]
    set xl [boundary $index]
    set xr [boundary [expr {$index + 1}]]
    dummy_mos $cell_tail $cx $y_tail $xl $xr
    dummy_mos $cell_cascode $cx $y_cascode $xl $xr
    dummy_mos $cell_switch $cx $y_input $xl $xr
    dummy_mos $cell_switch [expr {$cx - $quad_offset}] $y_quad $xl [expr {$cx - 0.35}]
    dummy_mos $cell_switch [expr {$cx + $quad_offset}] $y_quad [expr {$cx + 0.35}] $xr
    rect metal1 [expr {$cx - 0.5}] [expr {$y_quad - 5.4}] [expr {$cx + 0.5}] [expr {$y_quad + 5.4}]
    rect poly [expr {$cx + $lane_tail - 0.5}] [expr {$y_res - 6.0}] [expr {$cx + $lane_tail + 0.5}] [expr {$y_res + 6.0}]
}

# ACTIVE COLUMNS
set centroid_file [open layout/vga_core_centroids.csv w]
puts $centroid_file "# generated by layout/vga_core.tcl"
puts $centroid_file "cell,a_x_um,a_y_um,b_x_um,b_y_um"
set y_centroid [expr {($y_tail + $y_cascode + $y_res + $y_input + $y_quad) / 5.0}]

set position 0
foreach cell $order {
    set halves {A B B A}
    set sides {1 1 2 2}
    set first_column [expr {1 + 4 * $position}]
    set lanes(tc_A) {}
    set lanes(tc_B) {}
    set lanes(tail_A) {}
    set lanes(tail_B) {}
    set centre(A) {}
    set centre(B) {}
    for {set j 0} {$j < 4} {incr j} {
        set index [expr {$first_column + $j}]
        set half [lindex $halves $j]
        set side [lindex $sides $j]
        set cx [column_centre $index]
        set xb [boundary $index]
        lappend centre($half) $cx

        # tail and cascode
        lassign [mos $cell_tail $cx $y_tail $pitch_2u 10] first last
        hwire metal2 [expr {$xb + 0.15}] [expr {$xb + $column - 0.15}] [expr {$y_tail + $strap_low}] 1.0
        gate_plate $cx $y_tail [expr {5 * $pitch_2u}] [expr {$track(vbn) + 0.35}]
        via via1 $cx $track(vbn)
        lassign [mos $cell_cascode $cx $y_cascode $pitch_1u 10] first last
        gate_plate $cx $y_cascode [expr {5 * $pitch_1u}] [expr {$track(vbc) + 0.35}]
        via via1 $cx $track(vbc)

        set x_tc [expr {$cx + $lane_tc}]
        vwire metal3 $x_tc [expr {$y_tail + $strap_high - 0.5}] [expr {$y_cascode + $strap_low + 0.5}]
        via via2 $x_tc [expr {$y_tail + $strap_high}]
        via via2 $x_tc $track(tc_$half)
        via via2 $x_tc [expr {$y_cascode + $strap_low}]
        lappend lanes(tc_$half) $x_tc

        # degeneration resistor
        set x_res [expr {$cx + $lane_tail}]
        place $cell_res $x_res $y_res
        set pad_low [expr {$y_res - 6.26}]
        set pad_high [expr {$y_res + 6.26}]
        vwire metal3 $x_res [expr {$y_cascode + $strap_high - 0.5}] [expr {$pad_low + 0.3}]
        via via2 $x_res [expr {$y_cascode + $strap_high}]
        via via2 $x_res $track(tail_$half)
        via via2 $x_res $pad_low
        lappend lanes(tail_$half) $x_res

        # input device
        lassign [mos $cell_switch $cx $y_input $pitch_1u 8] first last
        gate_plate $cx $y_input [expr {4 * $pitch_1u}] [expr {$track(inn) + 0.35}]
        if {$side == 1} {
            via via1 $cx $track(inp)
        } else {
            via via1 $cx $track(inn)
        }
        vwire metal3 $x_res [expr {$pad_high - 0.3}] [expr {$y_input + $strap_low + 0.5}]
        via via2 $x_res $pad_high
        via via2 $x_res [expr {$y_input + $strap_low}]

        # quad: straight device on the left, crossed on the right, same orientation
        set x_straight [expr {$cx - $quad_offset}]
        set x_crossed [expr {$cx + $quad_offset}]
        lassign [mos $cell_switch $x_straight $y_quad $pitch_1u 8] first_s last_s
        lassign [mos $cell_switch $x_crossed $y_quad $pitch_1u 8] first_x last_x
        hwire metal2 $last_s $first_x [expr {$y_quad + $strap_low}] 1.0
        vwire metal3 $cx [expr {$y_input + $strap_high - 0.5}] [expr {$y_quad + $strap_low + 0.5}]
        via via2 $cx [expr {$y_input + $strap_high}]
        via via2 $cx [expr {$y_quad + $strap_low}]

        gate_plate $x_straight $y_quad [expr {4 * $pitch_1u}] [expr {$track(gate_x) + 0.35}]
        gate_plate $x_crossed $y_quad [expr {4 * $pitch_1u}] [expr {$track(gate_x) + 0.35}]
        if {$half == "A"} {
            via via1 $x_straight $track(vdrv)
            via via1 $x_crossed $track(vss)
        } else {
            via via1 $x_straight $track(gate_s)
            via via1 $x_crossed $track(gate_x)
        }

        # Straight and crossed drains rise through the whole pair, so both paths have
        # the same length, layers and vias whichever bus they land on.
        if {$side == 1} {
            set targets [list sn sp]
        } else {
            set targets [list sp sn]
        }
        foreach x_drain [list $x_straight $x_crossed] target $targets {
            vwire metal3 $x_drain [expr {$y_quad + $strap_high - 0.5}] $bus_top
            via via2 $x_drain [expr {$y_quad + $strap_high}]
            via via3 $x_drain $bus($target)
        }
    }

    # tracks local to the cell
    foreach name {tc_A tc_B tail_A tail_B} {
        set xs [lsort -real $lanes($name)]
        hwire metal2 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $track($name)
    }
    set x_gate_first [expr {[column_centre [expr {$first_column + 1}]] - $quad_offset - 0.25}]
    set x_gate_last [expr {[column_centre [expr {$first_column + 2}]] + $quad_offset + 0.25}]
    hwire metal2 $x_gate_first $x_gate_last $track(gate_s)
    hwire metal2 $x_gate_first $x_gate_last $track(gate_x)
    port_label s$cell metal2 [expr {($x_gate_first + $x_gate_last) / 2}] $track(gate_s)
    port_label x$cell metal2 [expr {($x_gate_first + $x_gate_last) / 2}] $track(gate_x)

    set a_x [expr {([lindex $centre(A) 0] + [lindex $centre(A) 1]) / 2.0}]
    set b_x [expr {([lindex $centre(B) 0] + [lindex $centre(B) 1]) / 2.0}]
    puts $centroid_file [format "%d,%.3f,%.3f,%.3f,%.3f" $cell $a_x $y_centroid $b_x $y_centroid]
    incr position
}
close $centroid_file

# GLOBAL TRACKS
foreach name {vbn vbc inp inn vdrv vss} {
    hwire metal2 [expr {$x_first + 0.15}] [expr {$x_last - 0.15}] $track($name)
    port_label $name metal2 [expr {$x_first + 1.0}] $track($name)
}

# VSS TIES
# Metal1 tabs beside each tap strip take the vias, so no via lands on a tap contact.
# The last boundary takes its tie from the inside, like the others.
for {set b 1} {$b < $columns} {incr b} {
    set xb [boundary $b]
    set inward [expr {$b < $columns - 1 ? 1 : -1}]
    foreach y [list [expr {$y_tail + $strap_low}] $track(vss)] {
        rect metal1 [expr {$xb + $inward * 0.15}] [expr {$y - 0.4}] [expr {$xb + $inward * 0.75}] [expr {$y + 0.4}]
        via via1 [expr {$xb + $inward * 0.45}] $y
    }
    set x_lane [expr {$xb + $inward * 1.2}]
    vwire metal3 $x_lane [expr {$track(vss) - 0.25}] $bus_top
    via via2 $x_lane $track(vss)
    foreach shield {shield_low shield_mid shield_high} {
        via via3 $x_lane $bus($shield)
        via via4 $x_lane $bus($shield)
    }
}

# SUMMING PAIR
foreach name {shield_low sn shield_mid sp shield_high} {
    hwire metal4 [expr {$x_first + 0.15}] [expr {$x_last - 0.15}] $bus($name) 1.0
}
rect metal5 [expr {$x_first + 0.15}] [expr {$bus(shield_low) - 0.5}] [expr {$x_last - 0.15}] [expr {$bus(shield_high) + 0.5}]
port_label sn metal4 [expr {$x_first + 1.0}] $bus(sn)
port_label sp metal4 [expr {$x_first + 1.0}] $bus(sp)

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/vga_core.gds
quit -noprompt
