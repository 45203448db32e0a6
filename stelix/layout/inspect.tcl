# ------------------------------------------------------------------
# inspect.tcl  Checks on a drawn pair and on bench output
# ------------------------------------------------------------------

namespace eval stelix {
    # A and B centroids must agree to under one grid step
    variable centroid_limit_nm 5
}

# ==================================================================
# Probe files
# ==================================================================
#
# One line per kit device of a drawn cell, as written by
# tests/probe_pair.tcl:
#   device NAME X1 Y1 X2 Y2 c NET b NET e NET      (box in um)

proc stelix::read_probe {path} {
    if {![file readable $path]} {
        error "stelix: probe file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse_probe $text $path]
}

proc stelix::parse_probe {text {where probe}} {
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {[catch {llength $line} count] || $count != 12 || [lindex $line 0] ne "device"
            || [lindex $line 6] ne "c" || [lindex $line 8] ne "b" || [lindex $line 10] ne "e"} {
            error "stelix: $where line $number is garbled: $line"
        }
        lassign $line - name x1 y1 x2 y2 - c - b - e
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "stelix: $where line $number has a bad coordinate: $line"
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "stelix: $where line $number has an empty box: $line"
        }
        lappend devices [dict create name $name box [list $x1 $y1 $x2 $y2] c $c b $b e $e]
    }
    if {[llength $devices] == 0} {
        error "stelix: $where holds no device"
    }
    return $devices
}

# ==================================================================
# Pair checks
# ==================================================================

proc stelix::device_role {device} {
    set nets [list [dict get $device c] [dict get $device b] [dict get $device e]]
    switch -- $nets {
        {ca ba e} { return A }
        {cb bb e} { return B }
        {e e e}   { return D }
    }
    return ?
}

proc stelix::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Largest distance along x or y between the A and B centroids, in nm
proc stelix::pair_centroid_error {devices} {
    foreach half {A B} {
        set sum($half) {0.0 0.0}
        set count($half) 0
    }
    foreach device $devices {
        set role [device_role $device]
        if {$role ni {A B}} continue
        lassign [centre [dict get $device box]] x y
        lassign $sum($role) sx sy
        set sum($role) [list [expr {$sx + $x}] [expr {$sy + $y}]]
        incr count($role)
    }
    if {$count(A) == 0 || $count(B) == 0} {
        error "stelix: the pair has $count(A) devices on A and $count(B) on B"
    }
    if {$count(A) != $count(B)} {
        error "stelix: the pair is unbalanced, $count(A) devices on A and $count(B) on B"
    }
    lassign $sum(A) ax ay
    lassign $sum(B) bx by
    set dx [expr {abs($ax - $bx) / $count(A)}]
    set dy [expr {abs($ay - $by) / $count(A)}]
    return [expr {round(max($dx, $dy) * 1e6) / 1000.0}]
}

proc stelix::pair_centroid_ok {devices} {
    variable centroid_limit_nm
    return [expr {[pair_centroid_error $devices] < $centroid_limit_nm}]
}

# Devices at the left and right end of every row that are not dummies.
# Rows are devices whose centres share one y.
proc stelix::pair_row_end_faults {devices} {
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
            if {[device_role $device] ne "D"} {
                lappend faults [dict get $device name]
            }
        }
    }
    return [lsort -unique $faults]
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
