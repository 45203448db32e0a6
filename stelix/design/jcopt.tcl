# ------------------------------------------------------------------
# jcopt.tcl  Collector current density of least NF_min
# ------------------------------------------------------------------

namespace eval stelix {
    # devices swept by make size: device, Nx, le um
    variable jcopt_devices {
        {npn13G2  1  0.9}
        {npn13G2  4  0.9}
        {npn13G2  10 0.9}
        {npn13G2l 1  2.5}
    }

    # drawn-emitter density grid, mA/um2
    variable jcopt_grid {jc_min 0.3 jc_max 30 points 25}

    # V_CE that every point must sit at, and its tolerance (V)
    variable jcopt_vce           1.2
    variable jcopt_vce_tolerance 0.005

    # how far the refined point may read above the grid's least (dB)
    variable jcopt_refine_tolerance 0.01

    variable jcopt_z0 50.0

    variable jcopt_columns {
        corner device nx le_um jc_ma_um2 ic_ma ic_per_emitter_ma vbe_v
        nfmin_db rn_ohm sopt_mag sopt_deg zopt_re_ohm zopt_im_ohm ft_ghz optimum
    }
    variable jcopt_text_columns {corner device}
}

# ==================================================================
# Bench
# ==================================================================

proc stelix::jcopt_bench_path {} {
    variable root
    return [file join [file dirname $root] benches design jcopt.sp]
}

# Sets one .param line of a deck, which must hold it exactly once.
proc stelix::jcopt_set_param {text name value} {
    set count [regsub -line "^(\\.param\\s+$name\\s*=\\s*)\\S+" $text "\\1$value" text]
    if {$count != 1} {
        error "stelix: the deck has $count .param lines for $name, not one"
    }
    return $text
}

# The bench for one device at a corner, with the kit's model sections
# after the title line. grid may set jc_min, jc_max and points.
proc stelix::jcopt_deck {device nx le corner {grid {}}} {
    variable jcopt_grid
    check_device jcopt $device $nx $le
    set lines [split [read_text [jcopt_bench_path]] \n]
    set body [join [lrange $lines 1 end] \n]

    set body [jcopt_set_param $body long [expr {$device eq "npn13G2l" ? 1 : 0}]]
    set body [jcopt_set_param $body nx $nx]
    set body [jcopt_set_param $body le ${le}u]
    dict for {name value} [dict merge $jcopt_grid $grid] {
        if {$name ni {jc_min jc_max points}} {
            error "stelix: jcopt grid has no setting $name"
        }
        set body [jcopt_set_param $body $name $value]
    }
    return [join [list [lindex $lines 0] [spice_header $corner] $body] \n]
}

# ==================================================================
# Sweep
# ==================================================================

proc stelix::jcopt_bias_ok {vce} {
    variable jcopt_vce
    variable jcopt_vce_tolerance
    return [expr {abs($vce - $jcopt_vce) <= $jcopt_vce_tolerance}]
}

# S_opt to Z_opt in ohm, as {re im}
proc stelix::jcopt_zopt {magnitude degrees} {
    variable jcopt_z0
    set angle [expr {$degrees * acos(-1) / 180.0}]
    set gr [expr {$magnitude * cos($angle)}]
    set gi [expr {$magnitude * sin($angle)}]
    set denominator [expr {(1.0 - $gr) ** 2 + $gi ** 2}]
    if {$denominator == 0.0} {
        error "stelix: S_opt of magnitude 1 at 0 degrees has no finite Z_opt"
    }
    set re [expr {$jcopt_z0 * (1.0 - $gr ** 2 - $gi ** 2) / $denominator}]
    set im [expr {$jcopt_z0 * 2.0 * $gi / $denominator}]
    return [list $re $im]
}

# Rows of one run of the bench, one dict a point in the bench's order
proc stelix::jcopt_rows {output device nx le corner} {
    set figures [bench_figures $output]
    set points [bench_figure $figures points]
    set area [bench_figure $figures area_um2]
    if {![string is integer -strict $points] || $points < 1} {
        error "stelix: the jcopt bench printed points = $points"
    }
    if {$area <= 0} {
        error "stelix: the jcopt bench printed area_um2 = $area"
    }
    set rows {}
    for {set k 0} {$k < $points} {incr k} {
        foreach name {ic_ma vbe_v vce_v nfmin_db rn_ohm sopt_mag sopt_deg ft_ghz} {
            set $name [bench_figure $figures ${name}_$k]
        }
        if {![jcopt_bias_ok $vce_v]} {
            error "stelix: jcopt point $k of $device Nx $nx at $corner sits at V_CE $vce_v V"
        }
        lassign [jcopt_zopt $sopt_mag $sopt_deg] zopt_re zopt_im
        lappend rows [dict create corner $corner device $device nx $nx le_um $le \
            jc_ma_um2 [expr {$ic_ma / $area}] ic_ma $ic_ma \
            ic_per_emitter_ma [expr {$ic_ma / $nx}] vbe_v $vbe_v \
            nfmin_db $nfmin_db rn_ohm $rn_ohm sopt_mag $sopt_mag sopt_deg $sopt_deg \
            zopt_re_ohm $zopt_re zopt_im_ohm $zopt_im ft_ghz $ft_ghz optimum 0]
    }
    return $rows
}

# run names the ngspice folder's deck and log
proc stelix::jcopt_sweep {device nx le {corner tt} {grid {}} {run grid}} {
    variable root
    set deck [jcopt_deck $device $nx $le $corner $grid]
    set name [string tolower "${device}_nx${nx}_le[tag $le]_$run"]
    set folder [file join [file dirname $root] build design jcopt $corner]
    set output [spice_run $folder $name $deck]
    return [jcopt_rows $output $device $nx $le $corner]
}

# ==================================================================
# Least NF_min
# ==================================================================

# The grid minimum, refined by a parabola in ln J through it and its
# two neighbours. A minimum at either end means the grid did not
# bracket it, which is an error.
proc stelix::jcopt_pick {rows} {
    if {[llength $rows] < 3} {
        error "stelix: jcopt pick needs three points or more, not [llength $rows]"
    }
    set points [lsort -real -index 0 [lmap row $rows {
        list [dict get $row jc_ma_um2] [dict get $row nfmin_db]
    }]]
    set least 0
    for {set k 1} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 1] < [lindex $points $least 1]} {
            set least $k
        }
    }
    if {$least == 0 || $least == [llength $points] - 1} {
        set end [expr {$least == 0 ? "lowest" : "highest"}]
        error "stelix: NF_min is least at the $end density of the grid ([lindex $points $least 0] mA/um2), so the grid does not bracket J_C,opt"
    }

    lassign [lindex $points [expr {$least - 1}]] j0 y0
    lassign [lindex $points $least] j1 y1
    lassign [lindex $points [expr {$least + 1}]] j2 y2
    if {$j0 == $j1 || $j1 == $j2} {
        error "stelix: jcopt pick found two points at $j1 mA/um2"
    }
    set x0 [expr {log($j0)}]
    set x1 [expr {log($j1)}]
    set x2 [expr {log($j2)}]

    # vertex of the parabola through the three points; the first of
    # equal least values is taken, so the curvature is positive
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($d12 - $d01) / ($x2 - $x0)}]
    set x [expr {($x0 + $x1) / 2.0 - $d01 / (2.0 * $curvature)}]
    set y [expr {$y1 + $d01 * ($x - $x1) + $curvature * ($x - $x0) * ($x - $x1)}]
    return [dict create jc_ma_um2 [expr {exp($x)}] nfmin_db $y \
        grid_jc_ma_um2 $j1 grid_nfmin_db $y1]
}

proc stelix::jcopt_refined_ok {grid_least refined} {
    variable jcopt_refine_tolerance
    return [expr {$refined <= $grid_least + $jcopt_refine_tolerance}]
}

# Grid rows of one device, and the bench run again at the refined
# density as the optimum row, all in order of density
proc stelix::jcopt_device {device nx le {corner tt} {grid {}}} {
    set rows [jcopt_sweep $device $nx $le $corner $grid]
    set pick [jcopt_pick $rows]
    set jc [dict get $pick jc_ma_um2]
    set optimum [lindex [jcopt_sweep $device $nx $le $corner \
        [dict create jc_min $jc jc_max $jc points 1] optimum] 0]
    set refined [dict get $optimum nfmin_db]
    if {![jcopt_refined_ok [dict get $pick grid_nfmin_db] $refined]} {
        error "stelix: $device Nx $nx at $corner reads NF_min $refined dB at the refined $jc mA/um2, above the grid's least [dict get $pick grid_nfmin_db] dB"
    }
    dict set optimum optimum 1
    lappend rows $optimum
    return [lsort -command jcopt_compare_density $rows]
}

proc stelix::jcopt_compare_density {first second} {
    set a [dict get $first jc_ma_um2]
    set b [dict get $second jc_ma_um2]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# ==================================================================
# CSV file
# ==================================================================

proc stelix::jcopt_write {path rows} {
    variable jcopt_columns
    variable jcopt_text_columns
    set lines [list "# generated by stelix/design/jcopt.tcl from benches/design/jcopt.sp, do not edit"]
    lappend lines [join $jcopt_columns ,]
    foreach row $rows {
        set fields {}
        foreach column $jcopt_columns {
            set value [dict get $row $column]
            if {$column in $jcopt_text_columns || $column in {nx optimum}} {
                lappend fields $value
            } else {
                lappend fields [format %.6g $value]
            }
        }
        lappend lines [join $fields ,]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Rows of a jcopt.csv. Each device at each corner must hold exactly
# one optimum row.
proc stelix::jcopt_read {path} {
    variable jcopt_columns
    variable jcopt_text_columns
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "stelix: $path holds no rows"
    }

    set header [split [lindex $lines 0] ,]
    foreach column $jcopt_columns {
        if {$column ni $header} {
            error "stelix: $path has no column $column"
        }
    }

    set rows {}
    set optima [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "stelix: $path: [llength $fields] fields where the header has [llength $header]: $line"
        }
        set row [dict create]
        foreach column $header value $fields {
            set value [string trim $value]
            if {$column in $jcopt_columns && $column ni $jcopt_text_columns
                && (![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value])} {
                error "stelix: $path: garbled $column '$value' in: $line"
            }
            dict set row $column $value
        }
        if {[dict get $row optimum] ni {0 1}} {
            error "stelix: $path: optimum must be 0 or 1 in: $line"
        }
        set key [jcopt_key $row]
        dict incr optima $key [dict get $row optimum]
        lappend rows $row
    }
    dict for {key count} $optima {
        if {$count != 1} {
            error "stelix: $path holds $count optimum rows for [join $key { }]"
        }
    }
    return $rows
}

proc stelix::jcopt_key {row} {
    return [list [dict get $row corner] [dict get $row device] \
        Nx [dict get $row nx] le [dict get $row le_um]]
}

# The optimum row of one device
proc stelix::jcopt_optimum {rows device nx le {corner tt}} {
    foreach row $rows {
        if {[dict get $row optimum] == 1 && [dict get $row corner] eq $corner
            && [dict get $row device] eq $device && [dict get $row nx] == $nx
            && abs([dict get $row le_um] - $le) < 1e-9} {
            return $row
        }
    }
    error "stelix: no optimum row for $device Nx $nx le $le at $corner"
}

# ==================================================================
# Command line
# ==================================================================

proc stelix::jcopt_main {arguments} {
    variable jcopt_devices
    set path ""
    set corners {}
    foreach {option value} $arguments {
        switch -- $option {
            --write  { set path $value }
            --corner { lappend corners $value }
            default  { set path "" ; break }
        }
    }
    if {$path eq "" || [llength $arguments] % 2} {
        puts stderr "usage: tclsh stelix/design/jcopt.tcl --write PATH ?--corner NAME ...?"
        return 2
    }
    if {![llength $corners]} {
        set corners tt
    }

    set start [clock milliseconds]
    set rows {}
    foreach corner $corners {
        foreach device $jcopt_devices {
            lassign $device name nx le
            set found [jcopt_device $name $nx $le $corner]
            lappend rows {*}$found
            set best [jcopt_optimum $found $name $nx $le $corner]
            puts [format "jcopt: %-9s %-8s Nx %2d le %.1f  J_C,opt %.3g mA/um2  %.3g mA an emitter  NF_min %.3f dB  Rn %.1f ohm  S_opt %.3f at %.1f deg  f_T %.0f GHz" \
                $corner $name $nx $le [dict get $best jc_ma_um2] [dict get $best ic_per_emitter_ma] \
                [dict get $best nfmin_db] [dict get $best rn_ohm] [dict get $best sopt_mag] \
                [dict get $best sopt_deg] [dict get $best ft_ghz]]
        }
    }
    jcopt_write $path $rows
    jcopt_read $path
    puts [format "jcopt: wrote %s in %.1f s" $path [expr {([clock milliseconds] - $start) / 1000.0}]]
    return 0
}

# tclsh stelix/design/jcopt.tcl --write PATH, from the project root.
# The guard stops the package's own source of this file from running
# it a second time.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && ![info exists ::stelix_jcopt_main]} {
    set ::stelix_jcopt_main 1
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require stelix
    if {[catch {stelix::jcopt_main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
