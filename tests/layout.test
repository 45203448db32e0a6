# ------------------------------------------------------------------
# layout.test  Drawn pairs: centroid, dummies and pin nets
# ------------------------------------------------------------------

set probe_folder [tcltest::makeDirectory layout_probe]
set ::env(STELIX_PROBE) $probe_folder
set magicrc [stelix::kit_path magic ihp-sg13g2.magicrc]
set probe_log [file join $probe_folder magic.log]
catch {exec magic -dnull -noconsole -rcfile $magicrc tests/probe_pair.tcl > $probe_log 2>@1} probe_error

set pair_shapes [dict create]

# Metal1 box and the Metal4 boxes, left to right, of a pair GDS that
# the probe wrote, in um; KLayout reads each GDS once
proc pair_gds {folder cell} {
    if {[dict exists $::pair_shapes $cell]} {
        return [dict get $::pair_shapes $cell]
    }
    set gds [file join $folder $cell.gds]
    if {![file exists $gds]} {
        error "no GDS written for $cell"
    }
    set report [stelix::klayout_run 0 -zz -rd gds=$gds -r [file join $::root tests pair_gds.py]]
    set shapes [dict create metal1 none metal4 {}]
    foreach line [split $report \n] {
        switch -- [lindex $line 0] {
            metal1 {dict set shapes metal1 [lrange $line 1 end]}
            metal4 {dict lappend shapes metal4 [lrange $line 1 end]}
        }
    }
    if {[dict get $shapes metal1] eq "none"} {
        error "pair_gds.py printed no Metal1 box: $report"
    }
    dict set ::pair_shapes $cell $shapes
    return $shapes
}

# Riser spans {x1 x2}, left to right, and the width over the ring (um)
# of a pair, from the kit pin file that the probe wrote and the
# routing of npn_pair.tcl. Every row holds one track each of e, ca,
# cb, ba and bb, so two rows need five risers and one row none. Riser
# 0 is the nearest to the devices. Metal1 ends at the ring's outer
# edge, while the pSD that Magic writes reaches past it.
proc pair_expected {folder device nx le rows} {
    set kit [stelix::read_pins [file join $folder kit [stelix::kit_cell_name $device $nx $le].tcl] {bbox ring ring_width}]
    lassign [dict get $kit bbox] kit_x1 - kit_x2
    lassign [dict get $kit ring] ring_x1 - ring_x2
    set pitch_x [expr {$ring_x2 - $ring_x1 - [dict get $kit ring_width]}]
    set bus_pitch [expr {$stelix::hbt_bus_width + $stelix::hbt_bus_space}]
    set count [expr {$rows > 1 ? 5 : 0}]

    set risers {}
    set left $kit_x1
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set right [expr {$kit_x1 - $stelix::hbt_gap - $index * $bus_pitch}]
        set left [expr {min($left, $right - $stelix::hbt_bus_width)}]
        lappend risers [list [format %.3f [expr {($right - $stelix::hbt_bus_width) / 1000.0}]] \
            [format %.3f [expr {$right / 1000.0}]]]
    }

    # six devices a row
    set right [expr {5 * $pitch_x + $kit_x2}]
    set width [expr {($right - $left + 2 * $stelix::hbt_ring_margin) / 1000.0 + 2 * $stelix::hbt_ring_width}]
    return [dict create risers $risers width $width]
}

source cells/primitives.tcl
foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "npn_pair"} continue
    lassign $entry - device nx le rows
    set cell [stelix::npn_pair_name $device $nx $le $rows]
    set probe [file join $probe_folder $cell.probe]

    case layout-centroid-$cell "A and B share one centroid in $cell" -body {
        set devices [stelix::read_probe $probe]
        set error [stelix::pair_centroid_error $devices]
        expr {[stelix::pair_centroid_ok $devices] ? "ok" : "centroids $error nm apart"}
    } -result ok

    case layout-ends-$cell "a dummy at every row end of $cell" -body {
        stelix::pair_row_end_faults [stelix::read_probe $probe]
    } -result {}

    case layout-roles-$cell "every device of $cell is A, B or a dummy" -body {
        set counts [dict create A 0 B 0 D 0]
        foreach one [stelix::read_probe $probe] {
            dict incr counts [stelix::device_role $one]
        }
        set counts
    } -result [dict create A [expr {2 * $rows}] B [expr {2 * $rows}] D [expr {2 * $rows}]]

    # 600 nm margin and the 0.8 um ring
    case layout-grown-ring-$cell "the ring of $cell is 0.6 um clear of its devices and Metal3 and Metal4" -body {
        box_near [grown_box $probe_folder $cell ring] [widened [grown_box $probe_folder $cell core] 1.4]
    } -result ok

    case layout-risers-$cell "Metal4 risers of $cell on the bus pitch left of the devices" -body {
        set found [lmap box [dict get [pair_gds $probe_folder $cell] metal4] {
            lassign $box x1 - x2
            list $x1 $x2
        }]
        set expected [dict get [pair_expected $probe_folder $device $nx $le $rows] risers]
        expr {$found eq $expected ? "ok" : "found $found, expected $expected"}
    } -result ok

    case layout-width-$cell "$cell is as wide as its devices, risers, margin and ring" -body {
        lassign [dict get [pair_gds $probe_folder $cell] metal1] x1 - x2
        near [expr {$x2 - $x1}] [dict get [pair_expected $probe_folder $device $nx $le $rows] width] 0.001
    } -result ok
}

# ==================================================================
# Guard rings: every side on the labelled net
# ==================================================================

foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "guard_ring"} continue
    lassign $entry - box width kind net
    set cell [stelix::guard_ring_name $box $width $kind $net]

    case layout-ring-$cell "every side of $cell is on net $net" -body {
        set handle [open [file join $probe_folder $cell.sides]]
        set sides [read $handle]
        close $handle
        set sides
    } -result "bottom $net\ntop $net\nleft $net\nright $net\n"

    # NWell 0.31 um past the nSD of the ring, from the box's corner
    if {$kind eq "ntap"} {
        case layout-grown-nwell-$cell "NWell of $cell reaches 0.31 um past the ring" -body {
            lassign $box x1 y1 x2 y2
            set reach [expr {$width + 0.31}]
            box_near [grown_box $probe_folder $cell nwell] \
                [list -$reach -$reach [expr {$x2 - $x1 + $reach}] [expr {$y2 - $y1 + $reach}]]
        } -result ok
    }
}
