# ------------------------------------------------------------------
# spice.tcl  ngspice runs of the sizing steps
# ------------------------------------------------------------------

namespace eval stelix {
    # the corners of the LNA specification
    variable spice_corners {
        tt        {process tt hbt typ res typ cap typ temp 27}
        slow_hot  {process ss hbt wcs res wcs cap wcs temp 85}
        fast_cold {process ff hbt bcs res bcs cap bcs temp -40}
    }
}

proc stelix::spice_corner {corner} {
    variable spice_corners
    if {![dict exists $spice_corners $corner]} {
        error "stelix: no corner $corner (corners [dict keys $spice_corners])"
    }
    return [dict get $spice_corners $corner]
}

# Model sections and temperature of a corner, as signoff writes them.
# temp overrides the corner's temperature.
proc stelix::spice_header {corner {temp ""}} {
    variable root
    set settings [spice_corner $corner]
    if {$temp eq ""} {
        set temp [dict get $settings temp]
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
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

    # sg13_hv devices and rppd are models compiled for OSDI
    set handle [open [file join $folder .spiceinit] w]
    foreach model {psp103 r3_cmc} {
        puts $handle "osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]"
    }
    close $handle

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
