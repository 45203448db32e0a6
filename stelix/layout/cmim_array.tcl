# ------------------------------------------------------------------
# cmim_array.tcl  Common-centroid cap_cmim array with dummy rings
# ------------------------------------------------------------------

namespace eval stelix {
    # Unit sizes in um. The kit's techparams allow 1.14 um (cmim_minLW),
    # but under 2.4 um the PCell draws a single Vmim column and a
    # TopMetal1 plate 1.26 um wide, which breaks TM1.a (1.64 um), so
    # the generator starts at 2.4 um. The largest is MIM.g, 5625 um2
    # for one MIM device, taken as 75 um a side.
    variable cmim_limits {
        w_min 2.4 w_max 75.0
        rows_min 1 rows_max 8
        columns_min 4 columns_max 16
        dummies_max 3
    }

    # Spacing in nm. Each column gap holds a TopMetal1 shield on bot,
    # 1.64 um wide and 1.64 um from the plates beside it, so that every
    # active column sees bot on both sides as the outer columns see the
    # dummy ring. Without it the A columns alone face the ring, and the
    # sidewall coupling put C_a 0.5 % over C_b in Magic's extraction
    # of the 10 um cell. The row gap keeps
    # TopMetal1 plates and joints 1.64 um apart (TM1.b) when the PCell
    # plate overhangs its MIM by the largest 60 nm. The bus gap runs
    # from the outer MIM edge to the TopMetal1 bus, clear of the Metal5
    # sheet. A landing holds two rows of TopVia2.
    #
    # Risers of neighbouring columns stand 8.5 um apart where the unit
    # is wide enough, beyond Magic's side halo of 8 um, so that a riser
    # beside another of its own half extracts like one that stands
    # alone. Risers stay within the 30 um that TopMetal2 may be wide
    # without slits (Slt.c.TM2).
    variable cmim_gap_x         5100
    variable cmim_gap_y         2200
    variable cmim_shield_width  1640
    variable cmim_bus_gap       2200
    variable cmim_bus_width     3860
    variable cmim_landing       3860
    variable cmim_riser_space   8500
    variable cmim_riser_min     2000
    variable cmim_riser_max     30000
    variable cmim_overhang_max  60
    variable cmim_via5_width    620
    variable cmim_via5_inset    320
}

# ==================================================================
# Parameters and placement plan
# ==================================================================

proc stelix::cmim_array_check {w l rows columns dummies} {
    variable cmim_limits
    set limits $cmim_limits

    foreach parameter {w l} {
        set value [set $parameter]
        check_number cmim_array $parameter $value [dict get $limits w_min] [dict get $limits w_max]
        if {[catch {nm $value}]} {
            fail cmim_array $parameter "$value um is off the 5 nm grid"
        }
    }
    check_integer cmim_array rows $rows [dict get $limits rows_min] [dict get $limits rows_max]
    check_integer cmim_array columns $columns [dict get $limits columns_min] [dict get $limits columns_max]
    if {$columns % 4 != 0} {
        fail cmim_array columns "$columns is no multiple of 4, which ABBA columns need for a common centroid"
    }
    check_integer cmim_array dummies $dummies 0 [dict get $limits dummies_max]
}

proc stelix::cmim_array_name {w l rows columns dummies} {
    return "stx_cmim_array_w[tag $w]_l[tag $l]_r${rows}_c${columns}_d${dummies}"
}

# the kit unit, read into Magic once
proc stelix::cmim_kit {w l} {
    return [kit_device cmim "stx_kit_cmim_w[tag $w]_l[tag $l]" [dict create w $w l $l]]
}

# Role of each unit, by column left to right, then by row from the
# bottom: D dummy, A and B the two halves. Active columns run ABBA.
proc stelix::cmim_array_plan {rows columns dummies} {
    set width [expr {$columns + 2 * $dummies}]
    set height [expr {$rows + 2 * $dummies}]
    set plan {}
    for {set column 0} {$column < $width} {incr column} {
        set line {}
        for {set row 0} {$row < $height} {incr row} {
            set inner [expr {$column - $dummies}]
            if {$inner < 0 || $inner >= $columns || $row < $dummies || $row >= $dummies + $rows} {
                lappend line D
            } elseif {$inner % 4 in {0 3}} {
                lappend line A
            } else {
                lappend line B
            }
        }
        lappend plan $line
    }
    return $plan
}

# Closed-form capacitance (fF) of one unit and of one half from the
# kit's cmim_core card: CJ per um2 over the area and CJSW per um over
# the perimeter, mim_area and mim_perimeter unless given.
proc stelix::cmim_unit_ff {w l {cj ""} {cjsw ""}} {
    variable mim_area
    variable mim_perimeter
    if {$cj eq ""} {
        set cj $mim_area
    }
    if {$cjsw eq ""} {
        set cjsw $mim_perimeter
    }
    return [expr {($cj * $w * $l + $cjsw * 2.0 * ($w + $l)) * 1e15}]
}

proc stelix::cmim_half_ff {w l rows columns {cj ""} {cjsw ""}} {
    return [expr {$rows * $columns / 2 * [cmim_unit_ff $w $l $cj $cjsw]}]
}

# ==================================================================
# Generator
# ==================================================================

proc stelix::cmim_array {w l rows columns {dummies 1}} {
    variable cmim_gap_x
    variable cmim_gap_y
    variable cmim_shield_width
    variable cmim_bus_gap
    variable cmim_bus_width
    variable cmim_landing
    variable cmim_riser_space
    variable cmim_riser_min
    variable cmim_riser_max
    variable cmim_overhang_max
    variable cmim_via5_width
    variable cmim_via5_inset

    cmim_array_check $w $l $rows $columns $dummies
    need_magic cmim_array
    set cell [cmim_array_name $w $l $rows $columns $dummies]
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }

    set kit [cmim_kit $w $l]
    lassign [dict get $kit MIM] mx1 my1 mx2 my2
    lassign [dict get $kit PLUS] px1 py1 px2 py2
    set overhang [expr {max($mx1 - $px1, $my1 - $py1, $px2 - $mx2, $py2 - $my2)}]
    if {$overhang > $cmim_overhang_max} {
        error "stelix::cmim_array: the kit plate overhangs its MIM by $overhang nm, over the $cmim_overhang_max nm planned for"
    }

    set pitch_x [expr {$mx2 - $mx1 + $cmim_gap_x}]
    set pitch_y [expr {$my2 - $my1 + $cmim_gap_y}]
    set plan [cmim_array_plan $rows $columns $dummies]
    set width [llength $plan]
    set height [llength [lindex $plan 0]]

    load $cell -silent

    # units
    for {set column 0} {$column < $width} {incr column} {
        for {set row 0} {$row < $height} {incr row} {
            set role [lindex $plan $column $row]
            place [dict get $kit name] [expr {$column * $pitch_x}] [expr {$row * $pitch_y}] \
                "c${role}_${column}_$row"
        }
    }

    # top plates of each active column on TopMetal1
    set first [expr {$dummies}]
    set last [expr {$dummies + $rows - 1}]
    for {set column $dummies} {$column < $dummies + $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        for {set row $first} {$row < $last} {incr row} {
            set y [expr {$row * $pitch_y}]
            paint_box m6 [list [expr {$x + $px1}] [expr {$y + $py2}] [expr {$x + $px2}] [expr {$y + $pitch_y + $py1}]]
        }
    }

    # TopMetal1 shields in the column gaps beside the active columns
    set half_via [expr {$cmim_via5_width / 2}]
    set half_shield [expr {$cmim_shield_width / 2}]
    set low [expr {$first * $pitch_y + $py1}]
    set high [expr {$last * $pitch_y + $py2}]
    set shields {}
    for {set column [expr {$dummies - 1}]} {$column < $dummies + $columns} {incr column} {
        set middle [expr {$column * $pitch_x + $mx2 + $cmim_gap_x / 2}]
        lappend shields [list [expr {$middle - $half_shield}] $low [expr {$middle + $half_shield}] $high]
    }

    # Metal5 sheet under every bottom plate and shield. Without a ring
    # the outer shields stand past the plates, so the sheet is widened
    # to hold their TopVia1 (TV1.c).
    lassign [dict get $kit MINUS] nx1 ny1 nx2 ny2
    set plates [list $nx1 $ny1 [expr {($width - 1) * $pitch_x + $nx2}] [expr {($height - 1) * $pitch_y + $ny2}]]
    set sheet [bound [concat [list $plates] [lmap shield $shields {grow $shield $cmim_via5_inset}]]]
    paint_box m5 $sheet

    # shields tied to the sheet along their length
    foreach shield $shields {
        lassign $shield x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        paint_box m6 $shield
        paint_box via5 [list [expr {$middle - $half_via}] [expr {$y1 + $cmim_via5_inset}] \
            [expr {$middle + $half_via}] [expr {$y2 - $cmim_via5_inset}]]
    }

    # TopMetal1 buses above (a) and below (b) the rings
    set bus_x1 [expr {$dummies * $pitch_x + $px1}]
    set bus_x2 [expr {($dummies + $columns - 1) * $pitch_x + $px2}]
    set top_low [expr {($height - 1) * $pitch_y + $my2 + $cmim_bus_gap}]
    set bottom_high [expr {$my1 - $cmim_bus_gap}]
    set bus(A) [list $bus_x1 $top_low $bus_x2 [expr {$top_low + $cmim_bus_width}]]
    set bus(B) [list $bus_x1 [expr {$bottom_high - $cmim_bus_width}] $bus_x2 $bottom_high]
    paint_box m6 $bus(A)
    paint_box m6 $bus(B)

    # TopMetal2 risers over the rings, from the end plate to the bus
    set landing [expr {min($cmim_landing, $py2 - $py1)}]
    set riser_w [expr {max($cmim_riser_min, min($px2 - $px1, $pitch_x - $cmim_riser_space, $cmim_riser_max)) / 10 * 10}]
    set rx1 [expr {($px1 + $px2 - $riser_w) / 10 * 5}]
    set rx2 [expr {$rx1 + $riser_w}]
    for {set column $dummies} {$column < $dummies + $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set role [lindex $plan $column $dummies]
        if {$role eq "A"} {
            set y [expr {$last * $pitch_y}]
            set land [list [expr {$x + $rx1}] [expr {$y + $py2 - $landing}] [expr {$x + $rx2}] [expr {$y + $py2}]]
            set riser [list [expr {$x + $rx1}] [lindex $land 1] [expr {$x + $rx2}] [lindex $bus(A) 3]]
            set drop [list [expr {$x + $rx1}] [lindex $bus(A) 1] [expr {$x + $rx2}] [lindex $bus(A) 3]]
        } else {
            set y [expr {$first * $pitch_y}]
            set land [list [expr {$x + $rx1}] [expr {$y + $py1}] [expr {$x + $rx2}] [expr {$y + $py1 + $landing}]]
            set riser [list [expr {$x + $rx1}] [lindex $bus(B) 1] [expr {$x + $rx2}] [lindex $land 3]]
            set drop [list [expr {$x + $rx1}] [lindex $bus(B) 1] [expr {$x + $rx2}] [lindex $bus(B) 3]]
        }
        paint_box m7 $riser
        paint_box via6 $land
        paint_box via6 $drop
    }

    # Dummy plates joined to their dummy neighbours on TopMetal1, with
    # TopVia1 down to the sheet in every joint
    for {set column 0} {$column < $width} {incr column} {
        for {set row 0} {$row < $height} {incr row} {
            if {[lindex $plan $column $row] ne "D"} continue
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            if {$column + 1 < $width && [lindex $plan [expr {$column + 1}] $row] eq "D"} {
                set joint [list [expr {$x + $px2}] [expr {$y + $py1}] [expr {$x + $pitch_x + $px1}] [expr {$y + $py2}]]
                set middle [expr {$x + $mx2 + $cmim_gap_x / 2}]
                paint_box m6 $joint
                paint_box via5 [list [expr {$middle - $half_via}] [expr {$y + $py1 + $cmim_via5_inset}] \
                    [expr {$middle + $half_via}] [expr {$y + $py2 - $cmim_via5_inset}]]
            }
            if {$row + 1 < $height && [lindex $plan $column [expr {$row + 1}]] eq "D"} {
                set joint [list [expr {$x + $px1}] [expr {$y + $py2}] [expr {$x + $px2}] [expr {$y + $pitch_y + $py1}]]
                set middle [expr {$y + $my2 + $cmim_gap_y / 2}]
                paint_box m6 $joint
                paint_box via5 [list [expr {$x + $px1 + $cmim_via5_inset}] [expr {$middle - $half_via}] \
                    [expr {$x + $px2 - $cmim_via5_inset}] [expr {$middle + $half_via}]]
            }
        }
    }

    # ports, labelled between the first two columns clear of the bus vias
    set label_x1 [expr {$dummies * $pitch_x + $px2}]
    set label_x2 [expr {($dummies + 1) * $pitch_x + $px1}]
    foreach port {a b} half {A B} {
        lassign $bus($half) - y1 - y2
        port_label $port m6 [list $label_x1 $y1 $label_x2 $y2]
    }
    lassign $sheet sx1 sy1
    set corner [expr {-$ny1}]
    port_label bot m5 [list $sx1 $sy1 [expr {$sx1 + $corner}] [expr {$sy1 + $corner}]]

    return $cell
}

# ==================================================================
# Checks on a drawn array
# ==================================================================
#
# One line per unit, as written by tests/probe_cmim.tcl:
#   unit NAME X1 Y1 X2 Y2 top NET bot NET      (MIM box in um)

proc stelix::read_cmim_probe {path} {
    return [parse_cmim_probe [read_text $path] $path]
}

proc stelix::parse_cmim_probe {text {where probe}} {
    return [parse_boxes $text $where unit {top bot}]
}

proc stelix::cmim_role {unit} {
    switch -- [list [dict get $unit top] [dict get $unit bot]] {
        {a bot}   { return A }
        {b bot}   { return B }
        {bot bot} { return D }
    }
    return ?
}

proc stelix::cmim_role_counts {units} {
    set counts [dict create A 0 B 0 D 0 ? 0]
    foreach unit $units {
        dict incr counts [cmim_role $unit]
    }
    return $counts
}

# Largest distance along x or y between the A and B centroids, in nm
proc stelix::cmim_centroid_error {units} {
    foreach half {A B} {
        set sum($half) {0.0 0.0}
        set count($half) 0
    }
    foreach unit $units {
        set role [cmim_role $unit]
        if {$role ni {A B}} continue
        lassign [centre [dict get $unit box]] x y
        lassign $sum($role) sx sy
        set sum($role) [list [expr {$sx + $x}] [expr {$sy + $y}]]
        incr count($role)
    }
    if {$count(A) == 0 || $count(B) == 0} {
        error "stelix: the array has $count(A) units on a and $count(B) on b"
    }
    if {$count(A) != $count(B)} {
        error "stelix: the array is unbalanced, $count(A) units on a and $count(B) on b"
    }
    lassign $sum(A) ax ay
    lassign $sum(B) bx by
    set dx [expr {abs($ax - $bx) / $count(A)}]
    set dy [expr {abs($ay - $by) / $count(A)}]
    return [expr {round(max($dx, $dy) * 1e6) / 1000.0}]
}

proc stelix::cmim_centroid_ok {units} {
    variable centroid_limit_nm
    return [expr {[cmim_centroid_error $units] < $centroid_limit_nm}]
}

# Grid index of each value: values within 0.1 um share a line, and the
# lines must be evenly spaced to 10 nm.
proc stelix::cmim_grid_lines {values} {
    set lines {}
    foreach value [lsort -real $values] {
        if {[llength $lines] == 0 || $value - [lindex $lines end] > 0.1} {
            lappend lines $value
        }
    }
    if {[llength $lines] < 2} {
        return [list $lines 0.0]
    }
    set pitch [expr {([lindex $lines end] - [lindex $lines 0]) / ([llength $lines] - 1)}]
    foreach value $lines index [lsearch -all $lines *] {
        if {abs($value - [lindex $lines 0] - $index * $pitch) > 0.01} {
            error "stelix: unit centres at $value um are off an even grid of pitch $pitch um"
        }
    }
    return [list $lines $pitch]
}

# Faults of the dummy ring: every grid place within dummies of the
# edge must hold a dummy, every other place a unit of a or b, and no
# place may be empty or held twice.
proc stelix::cmim_ring_faults {units dummies} {
    set xs {}
    set ys {}
    foreach unit $units {
        lassign [centre [dict get $unit box]] x y
        lappend xs $x
        lappend ys $y
    }
    lassign [cmim_grid_lines $xs] columns pitch_x
    lassign [cmim_grid_lines $ys] rows pitch_y
    set width [llength $columns]
    set height [llength $rows]
    if {$width <= 2 * $dummies || $height <= 2 * $dummies} {
        error "stelix: a grid of $width by $height units holds no array inside $dummies rings"
    }

    set faults {}
    set held [dict create]
    foreach unit $units {
        lassign [centre [dict get $unit box]] x y
        set column [expr {$pitch_x > 0 ? round(($x - [lindex $columns 0]) / $pitch_x) : 0}]
        set row [expr {$pitch_y > 0 ? round(($y - [lindex $rows 0]) / $pitch_y) : 0}]
        if {[dict exists $held $column,$row]} {
            lappend faults "[dict get $unit name] on [dict get $held $column,$row]"
            continue
        }
        dict set held $column,$row [dict get $unit name]
        set ring [expr {$column < $dummies || $column >= $width - $dummies
                        || $row < $dummies || $row >= $height - $dummies}]
        set role [cmim_role $unit]
        if {($ring && $role ne "D") || (!$ring && $role ni {A B})} {
            lappend faults [dict get $unit name]
        }
    }
    for {set column 0} {$column < $width} {incr column} {
        for {set row 0} {$row < $height} {incr row} {
            if {![dict exists $held $column,$row]} {
                lappend faults "empty at column $column row $row"
            }
        }
    }
    return $faults
}
