# SIZES AND FLOORPLAN
# Each sink is split into four columns of ten fingers, tail below cascode, in the order
# p n n p | n p p n about the axis at x = 0. The right half is the left half mirrored with p
# and n exchanged, and both sinks keep their centroid on the axis.
set finger_width 10
set follower_length 0.5
set follower_fingers 4
set cascode_length 1
set tail_length 2
set column_fingers 10
set pitch_follower 0.88
set pitch_cascode 1.38
set pitch_tail 2.38
set column 27.0
set order {p n n p n p p n}
set follower_offset 4.0

# device rows (diffusion centres) and strap offsets
set y_tail 7.0
set y_cascode 22.3
set y_follower 39.6
set strap_low -4.0
set strap_high 4.0

# horizontal tracks on Metal2
# Each signal pair sits between vss tracks, with one more between its two tracks, so p and n
# have the same neighbours.
set track(vbn) 12.55
set track(guard_1) 13.45
set track(ns_p) 14.35
set track(guard_2) 15.25
set track(ns_n) 16.15
set track(guard_3) 17.05
set track(vbc) 27.85
set track(guard_4) 29.15
set track(outp) 30.45
set track(guard_5) 31.75
set track(outn) 33.05
set track(vss) 34.35
set track(gate) 46.15
set guards {guard_1 guard_2 guard_3 guard_4 guard_5 vss}

# lanes on Metal3, as x offsets from the column centre, positive towards the axis
set lane_ns -3.0
set lane_out 3.0

set bottom_tap 0.6
set tap_top 44.8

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
load vga_buffer
snap internal
box 0 0 0 0

proc template {device parameters} {
    set instance [magic::gencell_create $device sg13g2 $parameters]
    set def [instance list celldef $instance]
    select cell $instance
    delete
    return $def
}

set nmos_common [list w $finger_width topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set cell_follower [template sg13_lv_nmos [concat $nmos_common [list l $follower_length nf $follower_fingers]]]
set cell_cascode [template sg13_lv_nmos [concat $nmos_common [list l $cascode_length nf $column_fingers]]]
set cell_tail [template sg13_lv_nmos [concat $nmos_common [list l $tail_length nf $column_fingers]]]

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

# Widens the gate bar into a Metal1 plate under the track above it.
proc gate_plate {x y span top} {
    rect metal1 [expr {$x - $span}] [expr {$y + 5.045}] [expr {$x + $span}] $top
}

proc dummy_mos {def x y x_left x_right} {
    place $def $x $y
    rect metal1 [expr {$x_left + 0.15}] [expr {$y - 5.4}] [expr {$x_right - 0.15}] [expr {$y + 5.4}]
}

# COLUMNS
set columns [expr {[llength $order] + 2}]
set x_origin [expr {-$columns * $column / 2.0}]
proc column_centre {index} {
    global column x_origin
    return [expr {$x_origin + ($index + 0.5) * $column}]
}
proc boundary {index} {
    global column x_origin
    return [expr {$x_origin + $index * $column}]
}
set x_first [boundary 1]
set x_last [boundary [expr {$columns - 1}]]

# SUBSTRATE TAPS
rect psd [expr {[boundary 0] - 0.3}] [expr {$bottom_tap - 0.4}] [expr {[boundary $columns] + 0.3}] [expr {$bottom_tap + 0.4}]
rect psc [expr {[boundary 0] - 0.15}] [expr {$bottom_tap - 0.15}] [expr {[boundary $columns] + 0.15}] [expr {$bottom_tap + 0.15}]
for {set b 0} {$b <= $columns} {incr b} {
    set xb [boundary $b]
    rect psd [expr {$xb - 0.3}] [expr {$bottom_tap - 0.4}] [expr {$xb + 0.3}] $tap_top
    rect psc [expr {$xb - 0.15}] [expr {$bottom_tap + 0.15}] [expr {$xb + 0.15}] [expr {$tap_top - 0.2}]
}

# DUMMY COLUMNS
foreach index [list 0 [expr {$columns - 1}]] {
    set cx [column_centre $index]
    set xl [boundary $index]
    set xr [boundary [expr {$index + 1}]]
    dummy_mos $cell_tail $cx $y_tail $xl $xr
    dummy_mos $cell_cascode $cx $y_cascode $xl $xr
}

# SINK COLUMNS
for {set j 0} {$j < [llength $order]} {incr j} {
    set index [expr {$j + 1}]
    set side [lindex $order $j]
    set cx [column_centre $index]
    set xb [boundary $index]
    set inward [expr {$cx < 0 ? 1 : -1}]

    # tail, sources on vss through the lower strap
    mos $cell_tail $cx $y_tail $pitch_tail $column_fingers
    hwire metal2 [expr {$xb + 0.15}] [expr {$xb + $column - 0.15}] [expr {$y_tail + $strap_low}] 1.0
    gate_plate $cx $y_tail [expr {$column_fingers * $pitch_tail / 2.0}] [expr {$track(vbn) + 0.35}]
    via via1 $cx $track(vbn)

    # cascode
    mos $cell_cascode $cx $y_cascode $pitch_cascode $column_fingers
    gate_plate $cx $y_cascode [expr {$column_fingers * $pitch_cascode / 2.0}] [expr {$track(vbc) + 0.35}]
    via via1 $cx $track(vbc)

    # The cascode's drain takes the five odd stripes, which leaves less junction on the output.
    # Both lanes of a column cross both tracks of their pair and land on their own side's.
    set x_ns [expr {$cx + $inward * $lane_ns}]
    vwire metal3 $x_ns [expr {$y_tail + $strap_high - 0.25}] [expr {$y_cascode + $strap_high + 0.25}]
    via via2 $x_ns [expr {$y_tail + $strap_high}]
    via via2 $x_ns $track(ns_$side)
    via via2 $x_ns [expr {$y_cascode + $strap_high}]

    set x_out [expr {$cx + $inward * $lane_out}]
    vwire metal3 $x_out [expr {$y_cascode + $strap_low - 0.25}] [expr {$track(outn) + 0.25}]
    via via2 $x_out [expr {$y_cascode + $strap_low}]
    via via2 $x_out $track(out$side)
}

# Every track spans the active columns, so the p and n tracks of a pair match. The guard
# between the outputs turns their coupling, which counts twice in the differential load, into
# capacitance to vss.
foreach name [concat {vbn ns_p ns_n vbc outp outn} $guards] {
    hwire metal2 [expr {$x_first + 0.15}] [expr {$x_last - 0.15}] $track($name)
}

# FOLLOWERS
# outp's follower left of the axis and outn's right of it. Each source lane crosses both output
# tracks, so the two lanes match.
set follower_span [expr {$follower_fingers * $pitch_follower / 2.0}]
foreach side {p n} x [list [expr {-$follower_offset}] $follower_offset] {
    mos $cell_follower $x $y_follower $pitch_follower $follower_fingers
    vwire metal3 $x [expr {$track(outp) - 0.25}] [expr {$y_follower + $strap_low + 0.25}]
    via via2 $x $track(out$side)
    via via2 $x [expr {$y_follower + $strap_low}]
    gate_plate $x $y_follower $follower_span [expr {$track(gate) + 0.35}]
    via via1 $x $track(gate)
    hwire metal2 [expr {$x - $follower_span}] [expr {$x + $follower_span}] $track(gate)
}
hwire metal2 [expr {-$follower_offset}] $follower_offset [expr {$y_follower + $strap_high}] 1.0

# VSS TIES
# Metal1 tabs beside each tap strip take the vias, so no via lands on a tap contact. The axis
# strip gets a tab on each side to keep the halves mirrored.
set tie_rows [list [expr {$y_tail + $strap_low}]]
foreach name $guards {
    lappend tie_rows $track($name)
}
for {set b 1} {$b < $columns} {incr b} {
    set xb [boundary $b]
    if {abs($xb) < 0.01} {
        set sides {1 -1}
    } elseif {$xb < 0} {
        set sides {1}
    } else {
        set sides {-1}
    }
    foreach inward $sides {
        foreach y $tie_rows {
            rect metal1 [expr {$xb + $inward * 0.15}] [expr {$y - 0.4}] [expr {$xb + $inward * 0.75}] [expr {$y + 0.4}]
            via via1 [expr {$xb + $inward * 0.45}] $y
        }
    }
}

# PORTS
# in the schematic's order
port_label sp metal2 [expr {-$follower_offset}] $track(gate)
port_label sn metal2 $follower_offset $track(gate)
port_label outp metal2 [expr {$x_first + 1.0}] $track(outp)
port_label outn metal2 [expr {$x_first + 1.0}] $track(outn)
port_label vbn metal2 [expr {$x_first + 1.0}] $track(vbn)
port_label vbc metal2 [expr {$x_first + 1.0}] $track(vbc)
port_label vdda metal2 0 [expr {$y_follower + $strap_high}]
port_label vss metal2 [expr {$x_first + 1.0}] $track(vss)

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/vga_buffer.gds
quit -noprompt
