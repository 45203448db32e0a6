# ------------------------------------------------------------------
# common.tcl  Kit facts, parameter checks and grid arithmetic
# ------------------------------------------------------------------

namespace eval stelix {
    # kit devices: emitter count and emitter length ranges (um)
    variable devices {
        npn13G2  {nx_max 10 le_min 0.9 le_max 0.9}
        npn13G2l {nx_max 4  le_min 1.0 le_max 2.5}
    }

    # manufacturing grid in nm
    variable grid 5

    # Kit limits of inductor2 (um), and the drawn lead from the outer
    # ring to the ports on the marker edge, which the model must know
    # because the kit deck does not measure it
    variable spiral_limits {width 2.0 space 2.1 turns 5}
    variable spiral_lead   10.0

    # the kit's folder under $PDK_ROOT
    variable kit_name ihp-sg13g2

    # cap_cmim area and perimeter capacitance (F/um^2, F/um): CJ of the
    # cap_typ section of cornerCAP.lib and CJSW of the cmim_core card
    variable mim_area      1.5e-15
    variable mim_perimeter 40e-18

    # least rppd width and length (um), the kit PCell's rppd_minW and
    # rppd_minL (sg13g2_tech.json)
    variable rppd_least {w 0.5 l 0.5}
}

# ==================================================================
# Kit
# ==================================================================

# A file or folder of the kit's libs.tech, as kit_path ngspice models
proc stelix::kit_path {args} {
    variable kit_name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "stelix: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $kit_name libs.tech {*}$args]
}

# ==================================================================
# Parameter checks
# ==================================================================

proc stelix::fail {generator parameter message} {
    return -code error -errorcode [list STELIX PARAMETER $parameter] \
        "stelix::$generator: parameter $parameter: $message"
}

proc stelix::check_number {generator parameter value {min ""} {max ""}} {
    if {![string is double -strict $value]} {
        fail $generator $parameter "'$value' is not a number"
    }
    if {$min ne "" && $value < $min} {
        fail $generator $parameter "$value is below the least allowed value $min"
    }
    if {$max ne "" && $value > $max} {
        fail $generator $parameter "$value is above the largest allowed value $max"
    }
}

proc stelix::check_integer {generator parameter value min max} {
    if {![string is integer -strict $value]} {
        fail $generator $parameter "'$value' is not a whole number"
    }
    check_number $generator $parameter $value $min $max
}

proc stelix::check_choice {generator parameter value choices} {
    if {$value ni $choices} {
        fail $generator $parameter "'$value' is not one of [join $choices {, }]"
    }
}

proc stelix::check_device {generator device nx le} {
    variable devices
    check_choice $generator device $device [dict keys $devices]
    set range [dict get $devices $device]
    check_integer $generator Nx $nx 1 [dict get $range nx_max]
    check_number $generator le $le [dict get $range le_min] [dict get $range le_max]
}

# ==================================================================
# Grid and names
# ==================================================================

# um to whole nm, on the manufacturing grid
proc stelix::nm {um} {
    variable grid
    set value [expr {round($um * 1000.0)}]
    if {$value % $grid != 0} {
        error "stelix: $um um is off the $grid nm grid"
    }
    return $value
}

proc stelix::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# 0.9 -> 0p9, 12.25 -> 12p25
proc stelix::tag {um} {
    set text [string trimright [string trimright [format %.3f $um] 0] .]
    return [string map {. p - m} $text]
}
