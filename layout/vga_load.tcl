# SIZES
# fixed loads: 720/1 in 10 um fingers, four devices of 18 fingers a side
set load_w 10
set load_l 1
set fixed_fingers 18
# controlled loads: 100/1 in 10 um fingers, two devices of 5 fingers a side
set control_fingers 5
# CMFB inputs: 1/4 in two 0.5 um fingers, one device each, so the pair can be common-centroid
set input_w 0.5
set input_l 4
# CMFB tail: 8/2
set tail_w 8
set tail_l 2
# CMFB mirror: 10/1
set mirror_w 10
set mirror_l 1
# load resistor: two rppd halves of 2/28
set load_res_w 2
set load_res_l 28
# degeneration: rppd 0.5/57 a side
set degen_res_w 0.5
set degen_res_l 57
# compensation: rppd 0.5/60 in series with two 40 x 40 MIMs
set zero_res_w 0.5
set zero_res_l 60
set comp_cap_w 40
set comp_cap_l 40

# FLOORPLAN
# The loads stand in four rows about the summing pair, which runs through the middle:
# controlled C, fixed A, the pair, fixed B, controlled D. A and B hold columns P N N P and
# N P P N, C and D hold P N and N P, so every load of a side has its centroid on the pair's
# centre. B and D are mirror images of A and C with their gates outward. The CMFB mirror
# sits at the end of C and D. Right of the loads stand the CMFB lanes, the load resistor
# split about its sense tap on the pair's axis, the degeneration and zero resistors with
# the amplifier's inputs above and its tail below, then the two MIMs.
set load_pitch [expr {$load_l + 0.38}]
set column [expr {$fixed_fingers * $load_pitch + 3.16}]
set columns 4
set y_fixed [expr {5.0 + $load_w / 2.0}]
set y_control [expr {$y_fixed + $load_w + 2.0}]
set strap [expr {$load_w / 2.0 - 1.0}]
set gate_track [expr {$load_w / 2.0 + 0.55}]

# summing pair on Metal4 between vss shields, under a vss Metal5 cover
set bus(shield_low) -4.0
set bus(sn) -2.0
set bus(shield_mid) 0.0
set bus(sp) 2.0
set bus(shield_high) 4.0
set bus_edge 4.5

# lanes from the drain straps to the pair, as x offsets from the column centre
set lane(A) -6.0
set lane(B) 6.0
set lane(C) -2.0
set lane(D) 2.0

# supply rails on Metal4
set rail(vdda) 44.5
set rail(vss) -44.5

# right field, x of each lane and resistor
set x_nwell [expr {$columns * $column + 1.4}]
set x_tap [expr {$x_nwell + 1.2}]
set x_vctl [expr {$x_tap + 0.4}]
set x_oa1 [expr {$x_vctl + 1.5}]
set x_load_res [expr {$x_oa1 + 3.5}]
set x_degen(1) [expr {$x_load_res + 3.5}]
set x_degen(2) [expr {$x_degen(1) + 2.0}]
set x_zero [expr {$x_degen(2) + 3.0}]
set x_nz [expr {$x_zero + 10.1}]
set x_field_end [expr {$x_nz + 2.0}]

# amplifier rows and tracks
set y_input 39.5
set track(oas2) 34.5
set track(oas1) 35.5
set track(vctl_in) 36.5
set track(oa1_in) 37.5
set track(cmin) 41.0
set track(vocm) 42.0
set y_tail -36.0
set track(vbn) -41.5
set y_field_tap 43.8

# DRAWING PRIMITIVES
proc um {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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

proc stack {x y top} {
    foreach type {via1 via2 via3 via4} {
        via $type $x $y
        if {$type == $top} { return }
    }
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
load vga_load
snap internal
box 0 0 0 0

proc template {device parameters} {
    set instance [magic::gencell_create $device sg13g2 $parameters]
    set def [instance list celldef $instance]
    select cell $instance
    delete
    return $def
}

set mos_common {topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0}
set cell_fixed [template sg13_lv_pmos [concat $mos_common w $load_w l $load_l nf $fixed_fingers]]
set cell_control [template sg13_lv_pmos [concat $mos_common w $load_w l $load_l nf $control_fingers]]
set cell_mirror [template sg13_lv_pmos [concat $mos_common w $mirror_w l $mirror_l nf 1]]
set cell_input [template sg13_lv_nmos [concat $mos_common w $input_w l $input_l nf 1]]
set cell_tail [template sg13_lv_nmos [concat $mos_common w $tail_w l $tail_l nf 1]]
set cell_load_res [template rppd [list w $load_res_w l $load_res_l bar 0 guard 0]]
set cell_degen_res [template rppd [list w $degen_res_w l $degen_res_l bar 0 guard 0]]
set cell_zero_res [template rppd [list w $zero_res_w l $zero_res_l bar 0 guard 0]]
# The generator stops a cmim at 30 um unless its limits are raised. MIM.g allows 5625 um2.
set cell_cap [template cap_cmim [list w $comp_cap_w l $comp_cap_l wmax $comp_cap_w lmax $comp_cap_l]]

# A side of 1 places the gate bar above the device, -1 mirrors it below.
proc place {def x y {side 1}} {
    box 0 0 0 0
    if {$side > 0} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def v child 0 0 parent [um $x] [um $y]
    }
}

# MOS WITH STRAPS
# Even stripes (sources) go to the strap on the gate side, odd stripes (drains) to the other.
proc mos {def x y l w fingers side} {
    place $def $x $y $side
    set pitch [expr {$l + 0.38}]
    set offset [expr {$w / 2.0 - 1.0}]
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set last [expr {$x + $fingers * $pitch / 2.0}]
    set y_source [expr {$y + $side * $offset}]
    set y_drain [expr {$y - $side * $offset}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$first + $k * $pitch}]
        if {$k % 2} {
            via via1 $stripe $y_drain
        } else {
            via via1 $stripe $y_source
        }
    }
    hwire metal2 [expr {$first - 0.25}] [expr {$last + 0.25}] $y_drain 1.0
    hwire metal2 [expr {$first - 0.25}] [expr {$last + 0.25}] $y_source 1.0
    return [list $first $last $y_source $y_drain]
}

# Widens the gate bar into a Metal1 plate that reaches a track beyond it.
proc gate_plate {x y w span track side} {
    rect metal1 [expr {$x - $span}] [expr {$y + $side * ($w / 2.0 + 0.045)}] \
        [expr {$x + $span}] [expr {$track + $side * 0.35}]
}

proc column_centre {index} {
    global column
    return [expr {($index + 0.5) * $column}]
}

# LOAD ARRAY
# row name, centre, side, then for each column the device and the net of its drain
set rows [list \
    [list C $y_control 1 {{} {} control sp control sn mirror oa1}] \
    [list A $y_fixed 1 {fixed sp fixed sn fixed sn fixed sp}] \
    [list B [expr {-$y_fixed}] -1 {fixed sn fixed sp fixed sp fixed sn}] \
    [list D [expr {-$y_control}] -1 {{} {} control sn control sp mirror vctl}]]

set source_straps {}
foreach row $rows {
    lassign $row name y side devices
    set fingers(fixed) $fixed_fingers
    set fingers(control) $control_fingers
    set fingers(mirror) 1
    set y_track [expr {$y + $side * $gate_track}]
    set y_second [expr {$y_track + $side * 1.0}]
    lappend source_straps [expr {$y + $side * $strap}]
    set gate_xs {}

    set index 0
    foreach {device drain} $devices {
        set cx [column_centre $index]
        incr index
        if {$device == ""} { continue }
        if {$device == "mirror"} {
            lassign [mos $cell_mirror $cx $y $mirror_l $mirror_w 1 $side] first last y_source y_drain
            set span [expr {($mirror_l + 0.38) / 2.0}]
            # gate on the second track, drain jumps to its own track on Metal3
            gate_plate $cx $y $mirror_w $span $y_second $side
            via via1 $cx $y_second
            set x_mirror $cx
            set x_jump [expr {$cx + 0.5}]
            if {$drain == "oa1"} {
                set y_target $y_second
            } else {
                set y_target $y_track
            }
            vwire metal3 $x_jump [expr {min($y_drain, $y_target) - 0.25}] [expr {max($y_drain, $y_target) + 0.25}]
            via via2 $x_jump $y_drain
            via via2 $x_jump $y_target
            continue
        }

        lassign [mos [set cell_$device] $cx $y $load_l $load_w $fingers($device) $side] first last y_source y_drain
        set span [expr {$fingers($device) * $load_pitch / 2.0}]
        gate_plate $cx $y $load_w $span $y_track $side
        via via1 $cx $y_track
        lappend gate_xs [expr {$cx - $span}] [expr {$cx + $span}]

        # drain lane through the whole pair, landing on its own line
        set x_lane [expr {$cx + $lane($name)}]
        set y_far [expr {-$side * ($bus_edge + 0.25)}]
        vwire metal3 $x_lane [expr {min($y_drain, $y_far) - 0.25}] [expr {max($y_drain, $y_far) + 0.25}]
        via via2 $x_lane $y_drain
        via via3 $x_lane $bus($drain)
    }

    # gate tracks: vbp leaves to the left, vctl and oa1 to the right
    set gate_xs [lsort -real $gate_xs]
    if {$name == "A" || $name == "B"} {
        hwire metal2 -3.25 [expr {[lindex $gate_xs end] + 0.25}] $y_track
        via via2 -3.0 $y_track
    } else {
        hwire metal2 [expr {[lindex $gate_xs 0] - 0.25}] [expr {$x_vctl + 0.25}] $y_track
        via via2 $x_vctl $y_track
        hwire metal2 [expr {$x_mirror - 0.25}] [expr {$x_oa1 + 0.25}] $y_second
        via via2 $x_oa1 $y_second
    }
}
vwire metal3 -3.0 [expr {-$y_fixed - $gate_track - 0.25}] [expr {$y_fixed + $gate_track + 0.25}]

# NWELL AND ITS TIES
# An n+ strip on every column boundary keeps each p+ region within 14 um of a tie. Each
# source strap runs the width of the array and takes a via beside every strip, and each
# strip rises on Metal1 to the vdda rail.
set x_array_end [expr {$columns * $column}]
set tap_high [expr {$y_control + $load_w / 2.0 - 0.2}]
rect nwell -1.5 [expr {-$tap_high - 1.5}] $x_nwell [expr {$tap_high + 1.5}]
for {set b 0} {$b <= $columns} {incr b} {
    set xb [expr {$b * $column}]
    set inward [expr {$b < $columns ? 1 : -1}]
    rect nsd [expr {$xb - 0.3}] [expr {-$tap_high}] [expr {$xb + 0.3}] $tap_high
    rect nsc [expr {$xb - 0.15}] [expr {-$tap_high + 0.15}] [expr {$xb + 0.15}] [expr {$tap_high - 0.15}]
    foreach y $source_straps {
        rect metal1 [expr {$xb + $inward * 0.15}] [expr {$y - 0.4}] [expr {$xb + $inward * 0.75}] [expr {$y + 0.4}]
        via via1 [expr {$xb + $inward * 0.45}] $y
    }
    vwire metal1 $xb [expr {$tap_high - 0.3}] [expr {$rail(vdda) + 0.25}] 0.3
    stack $xb $rail(vdda) via3
}
foreach y $source_straps {
    hwire metal2 0.15 [expr {$x_array_end - 0.15}] $y 1.0
}

# SUMMING PAIR
foreach name {shield_low shield_mid shield_high} {
    hwire metal4 -5.5 [expr {$x_load_res + 0.5}] $bus($name) 1.0
}
foreach name {sn sp} {
    hwire metal4 0.0 [expr {$x_load_res + 0.5}] $bus($name) 1.0
}
rect metal5 -5.5 [expr {-$bus_edge}] [expr {$x_load_res + 0.5}] $bus_edge
vwire metal3 -5.0 [expr {$rail(vss) - 0.25}] [expr {$bus(shield_high) + 0.25}]
foreach name {shield_low shield_mid shield_high} {
    via via3 -5.0 $bus($name)
    via via4 -5.0 $bus($name)
}
via via3 -5.0 $rail(vss)

# CMFB LANES
# vctl and oa1 join the rows' tracks on Metal3 and rise to the amplifier.
vwire metal3 $x_vctl [expr {-$y_control - $gate_track - 0.25}] [expr {$track(vctl_in) + 0.25}]
vwire metal3 $x_oa1 [expr {-$y_control - $gate_track - 1.25}] [expr {$track(oa1_in) + 0.25}]
via via2 $x_vctl $track(vctl_in)
via via2 $x_oa1 $track(oa1_in)

# LOAD RESISTOR
# The halves meet at the sense tap on the pair's axis and mirror each other about it, so
# the sp and sn leads are alike too.
set head_load [expr {$load_res_l / 2.0 + 0.26}]
set y_half [expr {1.0 + $head_load}]
place $cell_load_res $x_load_res $y_half
place $cell_load_res $x_load_res [expr {-$y_half}]
rect metal2 [expr {$x_load_res - $load_res_w / 2.0 + 0.07}] -1.2 [expr {$x_load_res + $load_res_w / 2.0 - 0.07}] 1.2
foreach name {sp sn} sign {1 -1} {
    set y_end [expr {$sign * ($y_half + $head_load)}]
    vwire metal3 $x_load_res [expr {min($y_end, $bus($name)) - 0.25}] [expr {max($y_end, $bus($name)) + 0.25}]
    via via2 $x_load_res $y_end
    via via3 $x_load_res $bus($name)
}

# DEGENERATION AND ZERO RESISTORS
set head_degen [expr {$degen_res_l / 2.0 + 0.26}]
set head_zero [expr {$zero_res_l / 2.0 + 0.26}]
place $cell_degen_res $x_degen(1) 0
place $cell_degen_res $x_degen(2) 0
place $cell_zero_res $x_zero 0
hwire metal2 [expr {$x_degen(1) - 0.2}] [expr {$x_degen(2) + 0.2}] [expr {-$head_degen}] 0.4
foreach side {1 2} track_name {oas1 oas2} {
    vwire metal3 $x_degen($side) [expr {$head_degen - 0.25}] [expr {$track($track_name) + 0.25}]
    via via2 $x_degen($side) $head_degen
    via via2 $x_degen($side) $track($track_name)
}
vwire metal3 $x_zero [expr {$head_zero - 0.25}] [expr {$track(vctl_in) + 0.25}]
via via2 $x_zero $head_zero
via via2 $x_zero $track(vctl_in)

# CMFB INPUT PAIR
# A B B A, the outer two mirrored, so both inputs share one centroid.
set input_pitch 5.5
set x_input_centre [expr {$x_degen(2) + 1.75}]
set input_stripe [expr {$input_l / 2.0 + 0.19}]
set input_span [expr {$input_l / 2.0 - 0.2}]
set y_stripe_low [expr {$y_input - $input_w / 2.0 - 0.025}]
set input_devices {
    {-1.5 cmin oa1_in oas1}
    {-0.5 vocm vctl_in oas2}
    {0.5 vocm oas2 vctl_in}
    {1.5 cmin oas1 oa1_in}
}
foreach device $input_devices {
    lassign $device slot gate left right
    set x [expr {$x_input_centre + $slot * $input_pitch}]
    place $cell_input $x $y_input
    foreach net [list $left $right] sign {-1 1} {
        set x_stripe [expr {$x + $sign * $input_stripe}]
        vwire metal1 $x_stripe [expr {$track($net) - 0.25}] [expr {$y_stripe_low + 0.2}] 0.26
        via via1 $x_stripe $track($net)
        lappend reach($net) $x_stripe
    }
    gate_plate $x $y_input $input_w $input_span $track($gate) 1
    via via1 $x $track($gate)
    lappend reach($gate) $x
}
lappend reach(oas1) $x_degen(1)
lappend reach(oas2) $x_degen(2)
lappend reach(vctl_in) $x_vctl $x_zero
lappend reach(oa1_in) $x_oa1
lappend reach(cmin) [expr {$x_oa1 + 1.0}]
lappend reach(vocm) [expr {$x_oa1 + 1.0}]
foreach net {oas1 oas2 vctl_in oa1_in cmin vocm} {
    set xs [lsort -real $reach($net)]
    hwire metal2 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $track($net)
}

# CMFB TAIL
# mirrored, gate below on vbn, drain up to the degeneration's lower heads, source down to vss
set x_tail [expr {($x_degen(1) + $x_degen(2)) / 2.0}]
lassign [mos $cell_tail $x_tail $y_tail $tail_l $tail_w 1 -1] first last y_source y_drain
gate_plate $x_tail $y_tail $tail_w [expr {$tail_l / 2.0}] $track(vbn) -1
via via1 $x_tail $track(vbn)
hwire metal2 [expr {$x_oa1 + 0.75}] [expr {$x_tail + 0.25}] $track(vbn)
vwire metal3 $x_tail [expr {$y_drain - 0.25}] [expr {-$head_degen + 0.25}]
via via2 $x_tail $y_drain
via via2 $x_tail [expr {-$head_degen}]
vwire metal3 $x_tail [expr {$rail(vss) - 0.25}] [expr {$y_source + 0.25}]
via via2 $x_tail $y_source
via via3 $x_tail $rail(vss)

# SUBSTRATE TIES
# A p+ ring round the right field keeps the amplifier's devices near a tie. Metal1 tabs
# below it take the vias down to the vss rail.
set ring_left $x_tap
set ring_right [expr {$x_field_end - 0.6}]
set ring_low [expr {$rail(vss) + 1.2}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_low $ring_right $ring_low \
        $ring_left $y_field_tap $ring_right $y_field_tap \
        $ring_left $ring_low $ring_left $y_field_tap \
        $ring_right $ring_low $ring_right $y_field_tap] {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psc [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
foreach x [list [expr {$ring_left + 2.0}] [expr {$x_tail + 4.0}] [expr {$ring_right - 2.0}]] {
    vwire metal1 $x [expr {$rail(vss) - 0.25}] [expr {$ring_low - 0.1}]
    stack $x $rail(vss) via3
}

# COMPENSATION
# Both top plates are nz and meet on TopMetal1, which drops to the zero resistor beside them.
set cap_half [expr {$comp_cap_w / 2.0 + 0.6}]
set x_cap [expr {$x_field_end + 1.5 + $cap_half}]
set y_cap [expr {$cap_half + 0.9}]
place $cell_cap $x_cap $y_cap
place $cell_cap $x_cap [expr {-$y_cap}]
rect metal6 [expr {$x_nz - 0.9}] -2.5 [expr {$x_cap}] 2.5
rect metal5 [expr {$x_nz - 0.75}] -0.75 [expr {$x_nz + 0.75}] 0.75
rect via5 [expr {$x_nz - 0.45}] -0.45 [expr {$x_nz + 0.45}] 0.45
via via4 $x_nz 0
via via3 $x_nz 0
vwire metal3 $x_nz [expr {-$head_zero - 0.25}] 0.25
via via2 $x_nz [expr {-$head_zero}]
hwire metal2 [expr {$x_zero - 0.2}] [expr {$x_nz + 0.25}] [expr {-$head_zero}]

# bottom plates on tabs out to the rails
foreach rail_name {vdda vss} sign {1 -1} {
    set edge [expr {$sign * ($y_cap + $cap_half)}]
    rect metal5 [expr {$x_cap - $cap_half + 2.0}] $edge [expr {$x_cap + $cap_half - 2.0}] [expr {$rail($rail_name) + $sign * 1.0}]
    for {set x [expr {$x_cap - $cap_half + 3.0}]} {$x < $x_cap + $cap_half - 2.5} {set x [expr {$x + 2.0}]} {
        via via4 $x $rail($rail_name)
    }
}

# SUPPLY RAILS
set x_block_end [expr {$x_cap + $cap_half}]
hwire metal4 -5.5 $x_block_end $rail(vdda) 2.0
hwire metal4 -5.5 $x_block_end $rail(vss) 2.0

# PORTS
port_label sp metal4 1.0 $bus(sp)
port_label sn metal4 1.0 $bus(sn)
port_label cmsense metal2 $x_load_res 0
port_label cmin metal2 [expr {$x_oa1 + 1.0}] $track(cmin)
port_label vbp metal2 -2.5 [expr {$y_fixed + $gate_track}]
port_label vocm metal2 [expr {$x_oa1 + 1.0}] $track(vocm)
port_label vbn metal2 [expr {$x_oa1 + 1.0}] $track(vbn)
port_label vdda metal4 0.0 $rail(vdda)
port_label vss metal4 0.0 $rail(vss)

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/vga_load.gds
quit -noprompt
