# ------------------------------------------------------------------
# spice.tcl  ngspice runs of the sizing steps
# ------------------------------------------------------------------

namespace eval stelix {
    # The corners of the LNA specification are read from its locked
    # limits file, relative to the project's root.
    variable spice_limits [file join signoff lna.limits.toml]

    # corners read so far, by path
    variable spice_corners_read [dict create]

    # keys of a [[corner]] table: those it must hold, and those that
    # pick a kit section other than the typical one
    variable corner_keys     {name process vdd temp}
    variable corner_sections {hbt res cap}

    # models compiled for OSDI that every run loads: sg13_hv devices
    # (psp103) and rppd (r3_cmc)
    variable spice_osdi {psp103 r3_cmc}
}

# ==================================================================
# Corners
# ==================================================================

# The [[corner]] tables of a limits file, as a dict from name to
# {process vdd temp hbt res cap}; hbt, res and cap are typ where the
# table leaves them out. Only [[corner]] tables are read, and in them
# only lines of key = "string" or key = number.
proc stelix::read_corners {path} {
    variable corner_keys
    variable corner_sections
    if {![file isfile $path]} {
        error "stelix: no limits file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set tables {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set bare [string trim [regsub {^\s*#.*$} $line {}]]
        if {$bare eq ""} continue
        if {[regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $bare]} {
            lappend tables [list $number [dict create]]
            set inside 1
            continue
        }
        if {[regexp {^\[} $bare]} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*("[^"\\]*"|[-+]?[0-9][0-9.eE+-]*)\s*(#.*)?$} $bare - key value]} {
            error "stelix: $path line $number: cannot read '[string trim $line]' in a \[\[corner\]\] table"
        }
        set quoted [expr {[string index $value 0] eq "\""}]
        if {$quoted} {
            set value [string range $value 1 end-1]
        } elseif {![string is double -strict $value]} {
            error "stelix: $path line $number: '$value' is not a number"
        }
        if {$key ni [concat $corner_keys $corner_sections]} {
            error "stelix: $path line $number: a corner has no key $key"
        }
        if {$quoted != ($key ni {vdd temp})} {
            error "stelix: $path line $number: $key must be [expr {$quoted ? "a number" : "a string"}]"
        }
        lassign [lindex $tables end] start fields
        if {[dict exists $fields $key]} {
            error "stelix: $path line $number: $key given twice in one corner"
        }
        dict set fields $key $value
        lset tables end [list $start $fields]
    }

    set corners [dict create]
    foreach table $tables {
        lassign $table start fields
        foreach key $corner_keys {
            if {![dict exists $fields $key]} {
                set name [expr {[dict exists $fields name] ? "corner [dict get $fields name]" : "the corner"}]
                error "stelix: $path line $start: $name has no $key"
            }
        }
        set name [dict get $fields name]
        if {[dict exists $corners $name]} {
            error "stelix: $path line $start: corner $name given twice"
        }
        if {[dict get $fields process] ni {tt ss ff sf fs}} {
            error "stelix: $path line $start: process of corner $name is not tt, ss, ff, sf or fs"
        }
        set settings [dict create process [dict get $fields process] \
            vdd [dict get $fields vdd] temp [dict get $fields temp]]
        foreach key $corner_sections {
            set section [expr {[dict exists $fields $key] ? [dict get $fields $key] : "typ"}]
            if {$section ni {wcs bcs typ}} {
                error "stelix: $path line $start: $key of corner $name is not wcs or bcs"
            }
            dict set settings $key $section
        }
        dict set corners $name $settings
    }
    if {![dict size $corners]} {
        error "stelix: $path holds no \[\[corner\]\] table"
    }
    return $corners
}

# corners of the LNA specification, by name
proc stelix::spice_corners {} {
    variable root
    variable spice_limits
    variable spice_corners_read
    set path [file join [file dirname $root] $spice_limits]
    if {![dict exists $spice_corners_read $path]} {
        dict set spice_corners_read $path [read_corners $path]
    }
    return [dict get $spice_corners_read $path]
}

proc stelix::spice_corner {corner} {
    set corners [spice_corners]
    if {![dict exists $corners $corner]} {
        error "stelix: no corner $corner (corners [dict keys $corners])"
    }
    return [dict get $corners $corner]
}

# Model sections and temperature of a corner, as signoff writes them.
# temp overrides the corner's temperature.
proc stelix::spice_header {corner {temp ""}} {
    variable root
    set settings [spice_corner $corner]
    if {$temp eq ""} {
        set temp [dict get $settings temp]
    }
    set models [kit_path ngspice models]
    set process [dict get $settings process]
    set lines [list "* $corner at $temp C"]
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_[dict get $settings res]"
    lappend lines ".lib $models/cornerCAP.lib cap_[dict get $settings cap]"
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $settings hbt]"
    lappend lines ".temp $temp"
    lappend lines ".include [file join [file dirname $root] models inductor2.lib]"
    return [join $lines \n]
}

# Runs deck text in folder and returns what ngspice printed. An exit
# code, an error line or a run that prints nothing stops the caller.
proc stelix::spice_run {folder name deck} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    spice_init $folder

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    if {$failed} {
        error "stelix: ngspice failed on $path: [spice_error_lines $output]"
    }
    set errors [spice_error_lines $output]
    if {$errors ne ""} {
        error "stelix: ngspice reported errors on $path: $errors"
    }
    return $output
}

# .spiceinit of a run folder, which loads the OSDI models; ngspice
# reads it from the folder it starts in
proc stelix::spice_init {folder} {
    variable spice_osdi
    set handle [open [file join $folder .spiceinit] w]
    foreach model $spice_osdi {
        puts $handle "osdi [kit_path ngspice osdi $model.osdi]"
    }
    close $handle
}

proc stelix::spice_error_lines {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation interrupted|aborted|no simulations run|failed to converge|\ymeas\y.*\yfailed|singular matrix|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return [join [lrange $found 0 4] "; "]
}

# name = number figures of a run, which must hold every name asked for
proc stelix::spice_figures {output names} {
    set figures [bench_figures $output]
    foreach name $names {
        bench_figure $figures $name
    }
    return $figures
}
