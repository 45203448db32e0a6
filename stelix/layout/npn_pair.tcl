# ------------------------------------------------------------------
# npn_pair.tcl  Common-centroid npn13G2 pair with dummies
# ------------------------------------------------------------------

namespace eval stelix {
    # routing in nm: gap to the device, bus width, bus spacing,
    # strap width, via inset from the metal edge across a strap or bus
    variable hbt_gap         400
    variable hbt_bus_width   600
    variable hbt_bus_space   400
    variable hbt_strap_width 800
    variable hbt_via_inset   60
    variable hbt_via_end     15
    variable hbt_row_gap     400
    variable hbt_ring_margin 600
    variable hbt_ring_width  0.8
}

# ==================================================================
# Parameters and placement plan
# ==================================================================

proc stelix::npn_pair_check {device nx le rows} {
    check_device npn_pair $device $nx $le
    check_integer npn_pair rows $rows 1 2
}

proc stelix::npn_pair_name {device nx le rows} {
    return "stx_npn_pair_nx${nx}_le[tag $le]_r${rows}"
}

# Roles in each row, left to right: D dummy, A and B the pair halves.
# Row 1 is the mirror of row 0, so A and B share one centroid.
proc stelix::npn_pair_plan {rows} {
    set plan {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            lappend plan {D A B B A D}
        } else {
            lappend plan {D B A A B D}
        }
    }
    return $plan
}

# collector and base net of each role
proc stelix::npn_pair_wiring {} {
    return {A {ca ba} B {cb bb}}
}

# ==================================================================
# Generator
# ==================================================================

proc stelix::npn_pair {device nx le {rows 1}} {
    npn_pair_check $device $nx $le $rows
    set cell [npn_pair_name $device $nx $le $rows]
    return [hbt_rows npn_pair $cell $device $nx $le [npn_pair_plan $rows] [npn_pair_wiring] {ca cb} {ba bb}]
}

# ==================================================================
# Rows of kit HBTs
# ==================================================================
#
# Draws cell for generator as the rows of plan, one kit device a role,
# with the collector buses above each row (the first of collectors
# nearest), the base buses below and an emitter bar over the emitters,
# all on Metal3, and returns the cell name. wiring gives the collector
# and base net of each role; a D is a dummy with every terminal on e.
# A net with more than one bus or bar is joined by a Metal4 riser left
# of the rows. A ptap ring on net sub closes the cell.

proc stelix::hbt_rows {generator cell device nx le plan wiring collectors bases} {
    variable hbt_gap
    variable hbt_bus_width
    variable hbt_bus_space
    variable hbt_strap_width
    variable hbt_via_inset
    variable hbt_via_end
    variable hbt_row_gap
    variable hbt_ring_margin
    variable hbt_ring_width

    need_magic $generator
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }
    set kit [kit_cell $device $nx $le]

    lassign [dict get $kit bbox] bx1 by1 bx2 by2
    lassign [dict get $kit ring] rx1 ry1 rx2 ry2
    lassign [dict get $kit C] cx1 cy1 cx2 cy2
    lassign [dict get $kit B] bbx1 bby1 bbx2 bby2
    set pin_e [dict get $kit E]
    set rows [llength $plan]
    set count [llength [lindex $plan 0]]

    # neighbouring PCells share their substrate ring
    set pitch_x [expr {$rx2 - $rx1 - [dict get $kit ring_width]}]
    set bus_pitch [expr {$hbt_bus_width + $hbt_bus_space}]
    set tracks_a_side [expr {max([llength $collectors], [llength $bases])}]
    set channel [expr {$hbt_gap + $tracks_a_side * $bus_pitch - $hbt_bus_space}]
    set pitch_y [expr {$by2 - $by1 + 2 * $channel + $hbt_row_gap}]
    set half_strap [expr {min($hbt_strap_width, $cx2 - $cx1, $bbx2 - $bbx1) / 2}]
    set strap_x [expr {($cx1 + $cx2) / 10 * 5}]

    # Metal3 tracks: emitter bar, collector buses above, base buses below
    set tracks {}
    lassign $pin_e ex1 ey1 ex2 ey2
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set x_end [expr {($count - 1) * $pitch_x}]
        lappend tracks [list $row e e $ex1 [expr {$y + $ey1}] [expr {$x_end + $ex2}] [expr {$y + $ey2}]]
        for {set index 0} {$index < [llength $collectors]} {incr index} {
            set low [expr {$y + $by2 + $hbt_gap + $index * $bus_pitch}]
            lappend tracks [list $row c [lindex $collectors $index] \
                $bx1 $low [expr {$x_end + $bx2}] [expr {$low + $hbt_bus_width}]]
        }
        for {set index 0} {$index < [llength $bases]} {incr index} {
            set high [expr {$y + $by1 - $hbt_gap - $index * $bus_pitch}]
            lappend tracks [list $row b [lindex $bases $index] \
                $bx1 [expr {$high - $hbt_bus_width}] [expr {$x_end + $bx2}] $high]
        }
    }
    foreach track $tracks {
        lassign $track row kind net x1 y1 x2 y2
        dict set bus $row $kind $net [list $y1 $y2]
    }

    load $cell -silent
    set shapes {}

    # devices and their straps
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set index 0
        foreach role [lindex $plan $row] {
            set x [expr {$index * $pitch_x}]
            place [dict get $kit name] $x $y "q${role}_r${row}_$index"
            lappend shapes [shift [dict get $kit bbox] $x $y]
            set sx1 [expr {$x + $strap_x - $half_strap}]
            set sx2 [expr {$x + $strap_x + $half_strap}]
            set vx1 [expr {$sx1 + $hbt_via_inset}]
            set vx2 [expr {$sx2 - $hbt_via_inset}]

            # via1 onto the collector and base strips
            set via_c [list $vx1 [expr {$y + $cy1 + $hbt_via_end}] $vx2 [expr {$y + $cy2 - $hbt_via_end}]]
            set via_b [list $vx1 [expr {$y + $bby1 + $hbt_via_end}] $vx2 [expr {$y + $bby2 - $hbt_via_end}]]

            # emitter to the row's Metal3 bar
            paint_box via2 [shift [grow $pin_e [expr {-$hbt_via_inset}]] $x $y]

            if {$role eq "D"} {
                # dummy: collector and base tied to the emitter on Metal2
                paint_box m2 [list $sx1 [expr {$y + $bby1}] $sx2 [expr {$y + $cy2}]]
                paint_box via1 $via_c
                paint_box via1 $via_b
            } else {
                lassign [dict get $wiring $role] c_net b_net
                lassign [dict get $bus $row c $c_net] c_low c_high
                lassign [dict get $bus $row b $b_net] b_low b_high
                paint_box m2 [list $sx1 [expr {$y + $cy1}] $sx2 $c_high]
                paint_box m2 [list $sx1 $b_low $sx2 [expr {$y + $bby2}]]
                paint_box via1 $via_c
                paint_box via1 $via_b
                paint_box via2 [list $vx1 [expr {$c_low + $hbt_via_inset}] $vx2 [expr {$c_high - $hbt_via_inset}]]
                paint_box via2 [list $vx1 [expr {$b_low + $hbt_via_inset}] $vx2 [expr {$b_high - $hbt_via_inset}]]
            }
            incr index
        }
    }

    # Metal4 risers at the left, one for each net on more than one track
    set nets {}
    foreach track $tracks {
        dict incr nets [lindex $track 2]
    }
    set riser_left {}
    set low [lindex [dict get $bus 0 b [lindex $bases end]] 0]
    set high [lindex [dict get $bus [expr {$rows - 1}] c [lindex $collectors end]] 1]
    set index 0
    dict for {net uses} $nets {
        if {$uses < 2} continue
        set right [expr {$bx1 - $hbt_gap - $index * $bus_pitch}]
        set left [expr {$right - $hbt_bus_width}]
        dict set riser_left $net $left
        paint_box m4 [list $left $low $right $high]
        lappend shapes [list $left $low $right $high]
        incr index
    }

    # Metal3 tracks, reaching the risers, with one port label a net
    set labelled {}
    foreach track $tracks {
        lassign $track row kind net x_start low x_end high
        if {[dict exists $riser_left $net]} {
            set x_start [dict get $riser_left $net]
            set riser [list $x_start $low [expr {$x_start + $hbt_bus_width}] $high]
            paint_box via3 [grow $riser [expr {-$hbt_via_inset}]]
        }
        paint_box m3 [list $x_start $low $x_end $high]
        lappend shapes [list $x_start $low $x_end $high]
        if {$net ni $labelled} {
            lappend labelled $net
            set width [expr {min($hbt_bus_width, $high - $low)}]
            port_label $net m3 [list $x_start $low [expr {$x_start + $width}] [expr {$low + $width}]]
        }
    }

    # substrate ring around everything
    set inside [grow [bound $shapes] $hbt_ring_margin]
    lassign $inside ix1 iy1 ix2 iy2
    set ring [guard_ring [lmap value $inside {um $value}] $hbt_ring_width ptap sub]
    load $cell -silent
    place $ring $ix1 $iy1 ring
    set ring_nm [nm $hbt_ring_width]
    port_label sub m1 [list [expr {$ix1 - $ring_nm}] [expr {$iy1 - $ring_nm}] \
        [expr {$ix1 - $ring_nm + 2 * $ring_nm}] $iy1]
    return $cell
}
