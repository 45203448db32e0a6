# ------------------------------------------------------------------
# inspect.tcl  Checks on drawn HBT rows and on bench output
# ------------------------------------------------------------------

namespace eval stelix {
    # centroids of two roles must agree to under one grid step
    variable centroid_limit_nm 5

    # collector, base and emitter net of each role
    variable pair_roles   {A {ca ba e} B {cb bb e} D {e e e}}
    variable mirror_roles {R {ref ref e} O {out ref e} D {e e e}}
}

# ==================================================================
# Probe files
# ==================================================================
#
# One line per kit device of a drawn cell, as written by
# tests/probe_pair.tcl:
#   device NAME X1 Y1 X2 Y2 c NET b NET e NET      (box in um)

proc stelix::read_text {path} {
    if {![file readable $path]} {
        error "stelix: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc stelix::read_probe {path} {
    return [parse_probe [read_text $path] $path]
}

proc stelix::parse_probe {text {where probe}} {
    return [parse_boxes $text $where device {c b e}]
}

# Lines of KIND NAME X1 Y1 X2 Y2 followed by each key and its net, as
# dicts of name, box and the keys
proc stelix::parse_boxes {text where kind keys} {
    set found {}
    set number 0
    set count [expr {6 + 2 * [llength $keys]}]
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match #* $trimmed]} continue
        if {[catch {llength $line} length] || $length != $count || [lindex $line 0] ne $kind
                || [lmap {key -} [lrange $line 6 end] {set key}] ne $keys} {
            error "stelix: $where line $number is garbled: $line"
        }
        lassign $line - name x1 y1 x2 y2
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "stelix: $where line $number has a bad coordinate: $line"
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "stelix: $where line $number has an empty box: $line"
        }
        lappend found [dict merge [dict create name $name box [list $x1 $y1 $x2 $y2]] [lrange $line 6 end]]
    }
    if {[llength $found] == 0} {
        error "stelix: $where holds no $kind"
    }
    return $found
}

# ==================================================================
# Row checks
# ==================================================================

# Role of a device by its pin nets, ? where no role matches. roles
# defaults to the pair's.
proc stelix::device_role {device {roles ""}} {
    variable pair_roles
    if {$roles eq ""} {
        set roles $pair_roles
    }
    set nets [list [dict get $device c] [dict get $device b] [dict get $device e]]
    dict for {role pins} $roles {
        if {$nets eq $pins} {
            return $role
        }
    }
    return ?
}

proc stelix::role_counts {devices roles} {
    set counts [dict create]
    foreach role [dict keys $roles] {
        dict set counts $role 0
    }
    foreach device $devices {
        dict incr counts [device_role $device $roles]
    }
    return $counts
}

proc stelix::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Largest distance along x or y between the centroids of the roles
# first and second, in nm
proc stelix::centroid_error {devices roles first second} {
    foreach role [list $first $second] {
        set sum($role) {0.0 0.0}
        set count($role) 0
    }
    foreach device $devices {
        set role [device_role $device $roles]
        if {$role ni [list $first $second]} continue
        lassign [centre [dict get $device box]] x y
        lassign $sum($role) sx sy
        set sum($role) [list [expr {$sx + $x}] [expr {$sy + $y}]]
        incr count($role)
    }
    if {$count($first) == 0 || $count($second) == 0} {
        error "stelix: the row has $count($first) devices on $first and $count($second) on $second"
    }
    lassign $sum($first) ax ay
    lassign $sum($second) bx by
    set dx [expr {abs($ax / $count($first) - $bx / $count($second))}]
    set dy [expr {abs($ay / $count($first) - $by / $count($second))}]
    return [expr {round(max($dx, $dy) * 1e6) / 1000.0}]
}

proc stelix::pair_centroid_error {devices} {
    variable pair_roles
    set counts [role_counts $devices $pair_roles]
    if {[dict get $counts A] != [dict get $counts B]} {
        error "stelix: the pair is unbalanced, [dict get $counts A] devices on A and [dict get $counts B] on B"
    }
    return [centroid_error $devices $pair_roles A B]
}

proc stelix::pair_centroid_ok {devices} {
    variable centroid_limit_nm
    return [expr {[pair_centroid_error $devices] < $centroid_limit_nm}]
}

proc stelix::mirror_centroid_error {devices} {
    variable mirror_roles
    return [centroid_error $devices $mirror_roles R O]
}

proc stelix::mirror_centroid_ok {devices} {
    variable centroid_limit_nm
    return [expr {[mirror_centroid_error $devices] < $centroid_limit_nm}]
}

# Devices at the left and right end of every row that are not dummies.
# Rows are devices whose centres share one y.
proc stelix::row_end_faults {devices {roles ""}} {
    set rows [dict create]
    foreach device $devices {
        lassign [centre [dict get $device box]] x y
        dict lappend rows [format %.3f $y] [list $x $device]
    }
    set faults {}
    dict for {y members} $rows {
        set sorted [lsort -real -index 0 $members]
        foreach end [list [lindex $sorted 0] [lindex $sorted end]] {
            set device [lindex $end 1]
            if {[device_role $device $roles] ne "D"} {
                lappend faults [dict get $device name]
            }
        }
    }
    return [lsort -unique $faults]
}

proc stelix::pair_row_end_faults {devices} {
    return [row_end_faults $devices]
}

proc stelix::mirror_row_end_faults {devices} {
    variable mirror_roles
    return [row_end_faults $devices $mirror_roles]
}

# ==================================================================
# Bench output
# ==================================================================

# name = number lines of an ngspice log
proc stelix::bench_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line - name value]} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "stelix: garbled figure in '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc stelix::bench_figure {figures name} {
    if {![dict exists $figures $name]} {
        error "stelix: the bench printed no $name"
    }
    return [dict get $figures $name]
}
