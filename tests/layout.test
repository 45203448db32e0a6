# ------------------------------------------------------------------
# layout.test  Drawn pairs: centroid, dummies and pin nets
# ------------------------------------------------------------------

set probe_folder [tcltest::makeDirectory layout_probe]
set ::env(STELIX_PROBE) $probe_folder
set magicrc [stelix::kit_path magic ihp-sg13g2.magicrc]
set probe_log [file join $probe_folder magic.log]
catch {exec magic -dnull -noconsole -rcfile $magicrc tests/probe_pair.tcl > $probe_log 2>@1} probe_error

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
