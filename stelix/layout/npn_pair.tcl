# ------------------------------------------------------------------
# npn_pair.tcl  Common-centroid npn13G2 pair with dummies
# ------------------------------------------------------------------

namespace eval stelix {
    # routing in nm: gap to the device, bus width, bus spacing,
    # strap width, via inset from the metal edge across a strap or bus
    variable pair_gap         400
    variable pair_bus_width   600
    variable pair_bus_space   400
    variable pair_strap_width 800
    variable pair_via_inset   60
    variable pair_via_end     15
    variable pair_row_gap     400
    variable pair_ring_margin 600
    variable pair_ring_width  0.8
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

# ==================================================================
# Generator
# ==================================================================

proc stelix::npn_pair {device nx le {rows 1}} {
    variable pair_gap
    variable pair_bus_width
    variable pair_bus_space
    variable pair_strap_width
    variable pair_via_inset
    variable pair_via_end
    variable pair_row_gap
    variable pair_ring_margin
    variable pair_ring_width

    npn_pair_check $device $nx $le $rows
    need_magic npn_pair
    set cell [npn_pair_name $device $nx $le $rows]
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }

    set kit [kit_cell $device $nx $le]
    lassign [dict get $kit bbox] bx1 by1 bx2 by2
    lassign [dict get $kit ring] rx1 ry1 rx2 ry2
    lassign [dict get $kit C] cx1 cy1 cx2 cy2
    lassign [dict get $kit B] bbx1 bby1 bbx2 bby2
    set pin_e [dict get $kit E]

    # neighbouring PCells share their substrate ring
    set pitch_x [expr {$rx2 - $rx1 - [dict get $kit ring_width]}]
    set channel [expr {$pair_gap + 2 * $pair_bus_width + $pair_bus_space}]
    set pitch_y [expr {$by2 - $by1 + 2 * $channel + $pair_row_gap}]
    set half_strap [expr {min($pair_strap_width, $cx2 - $cx1, $bbx2 - $bbx1) / 2}]
    set strap_x [expr {($cx1 + $cx2) / 10 * 5}]
    set plan [npn_pair_plan $rows]
    set count [llength [lindex $plan 0]]

    load $cell -silent
    set shapes {}

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]

        # buses: c above the devices, b below, index 0 nearest
        foreach half {A B} index {0 1} {
            set top [expr {$y + $by2 + $pair_gap + $index * ($pair_bus_width + $pair_bus_space)}]
            set bottom [expr {$y + $by1 - $pair_gap - $index * ($pair_bus_width + $pair_bus_space)}]
            dict set bus $row c$half [list $top [expr {$top + $pair_bus_width}]]
            dict set bus $row b$half [list [expr {$bottom - $pair_bus_width}] $bottom]
        }
        set row_left  $bx1
        set row_right [expr {($count - 1) * $pitch_x + $bx2}]
        dict set ends $row [list $row_left $row_right]

        set index 0
        foreach role [lindex $plan $row] {
            set x [expr {$index * $pitch_x}]
            place [dict get $kit name] $x $y "q${role}_r${row}_$index"
            lappend shapes [shift [dict get $kit bbox] $x $y]
            set sx1 [expr {$x + $strap_x - $half_strap}]
            set sx2 [expr {$x + $strap_x + $half_strap}]
            set vx1 [expr {$sx1 + $pair_via_inset}]
            set vx2 [expr {$sx2 - $pair_via_inset}]

            # via1 onto the collector and base strips
            set via_c [list $vx1 [expr {$y + $cy1 + $pair_via_end}] $vx2 [expr {$y + $cy2 - $pair_via_end}]]
            set via_b [list $vx1 [expr {$y + $bby1 + $pair_via_end}] $vx2 [expr {$y + $bby2 - $pair_via_end}]]

            # emitter to the row's Metal3 bar
            paint_box via2 [shift [grow $pin_e [expr {-$pair_via_inset}]] $x $y]

            if {$role eq "D"} {
                # dummy: collector and base tied to the emitter on Metal2
                paint_box m2 [list $sx1 [expr {$y + $bby1}] $sx2 [expr {$y + $cy2}]]
                paint_box via1 $via_c
                paint_box via1 $via_b
            } else {
                lassign [dict get $bus $row c$role] c_low c_high
                lassign [dict get $bus $row b$role] b_low b_high
                paint_box m2 [list $sx1 [expr {$y + $cy1}] $sx2 $c_high]
                paint_box m2 [list $sx1 $b_low $sx2 [expr {$y + $bby2}]]
                paint_box via1 $via_c
                paint_box via1 $via_b
                paint_box via2 [list $vx1 [expr {$c_low + $pair_via_inset}] $vx2 [expr {$c_high - $pair_via_inset}]]
                paint_box via2 [list $vx1 [expr {$b_low + $pair_via_inset}] $vx2 [expr {$b_high - $pair_via_inset}]]
            }
            incr index
        }
    }

    # Metal4 risers at the left join the rows
    set nets {e cA cB bA bB}
    set riser_left {}
    if {$rows > 1} {
        set riser_pitch [expr {$pair_bus_width + $pair_bus_space}]
        set low [lindex [dict get $bus 0 bB] 0]
        set high [lindex [dict get $bus [expr {$rows - 1}] cB] 1]
        foreach net $nets index {0 1 2 3 4} {
            set right [expr {$bx1 - $pair_gap - $index * $riser_pitch}]
            set left [expr {$right - $pair_bus_width}]
            dict set riser_left $net $left
            paint_box m4 [list $left $low $right $high]
            lappend shapes [list $left $low $right $high]
        }
    }

    # Metal3 buses and emitter bars, reaching the risers
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        lassign [dict get $ends $row] row_left row_right
        foreach net $nets {
            if {$net eq "e"} {
                lassign $pin_e ex1 ey1 ex2 ey2
                set low [expr {$y + $ey1}]
                set high [expr {$y + $ey2}]
                set x_start [expr {$ex1}]
                set x_end [expr {($count - 1) * $pitch_x + $ex2}]
            } else {
                lassign [dict get $bus $row $net] low high
                set x_start $row_left
                set x_end $row_right
            }
            if {[dict exists $riser_left $net]} {
                set x_start [dict get $riser_left $net]
                set riser [list $x_start $low [expr {$x_start + $pair_bus_width}] $high]
                paint_box m3 [list $x_start $low $x_end $high]
                paint_box via3 [grow $riser [expr {-$pair_via_inset}]]
            } else {
                paint_box m3 [list $x_start $low $x_end $high]
            }
            lappend shapes [list $x_start $low $x_end $high]
            if {$row == 0} {
                set port [string map {cA ca cB cb bA ba bB bb} $net]
                set width [expr {min($pair_bus_width, $high - $low)}]
                port_label $port m3 [list $x_start $low [expr {$x_start + $width}] [expr {$low + $width}]]
            }
        }
    }

    # substrate ring around everything
    set inside [grow [bound $shapes] $pair_ring_margin]
    lassign $inside ix1 iy1 ix2 iy2
    set ring [guard_ring [lmap value $inside {um $value}] $pair_ring_width ptap sub]
    load $cell -silent
    place $ring $ix1 $iy1 ring
    set ring_nm [nm $pair_ring_width]
    port_label sub m1 [list [expr {$ix1 - $ring_nm}] [expr {$iy1 - $ring_nm}] \
        [expr {$ix1 - $ring_nm + 2 * $ring_nm}] $iy1]

    return $cell
}
