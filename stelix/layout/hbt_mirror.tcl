# ------------------------------------------------------------------
# hbt_mirror.tcl  Common-centroid HBT current mirror with dummies
# ------------------------------------------------------------------

namespace eval stelix {
    # largest output to reference ratio, a row of 20 devices
    variable mirror_ratio_max 8

    # kit model files, under the ngspice models folder of the kit
    variable hbt_model_file  sg13g2_hbt_mod.lib
    variable hbt_corner_file cornerHBT.lib

    # card parameters that the ratio estimate uses
    variable hbt_card_keys {
        tnom is nf tnf ibei nei iben nen ikf ver vef re rth
        ea eaie eane xis xii xin xre
    }
}

# ==================================================================
# Parameters and placement plan
# ==================================================================

proc stelix::hbt_mirror_check {device nx le ratio} {
    variable mirror_ratio_max
    check_device hbt_mirror $device $nx $le
    check_integer hbt_mirror ratio $ratio 1 $mirror_ratio_max
}

proc stelix::hbt_mirror_name {device nx le ratio} {
    return "stx_hbt_mirror_nx${nx}_le[tag $le]_x${ratio}"
}

# One row, left to right: D dummy, R reference, O output. Each half
# holds one R among ratio O units, and the right half is the left
# one reversed, so R and O share one centroid.
proc stelix::hbt_mirror_plan {ratio} {
    set half [linsert [lrepeat $ratio O] [expr {$ratio / 2}] R]
    return [list [concat D $half [lreverse $half] D]]
}

# collector and base net of each role
proc stelix::hbt_mirror_wiring {} {
    return {R {ref ref} O {out ref}}
}

# ==================================================================
# Generator
# ==================================================================

proc stelix::hbt_mirror {device nx le ratio} {
    hbt_mirror_check $device $nx $le $ratio
    set cell [hbt_mirror_name $device $nx $le $ratio]
    return [hbt_rows hbt_mirror $cell $device $nx $le [hbt_mirror_plan $ratio] [hbt_mirror_wiring] {ref out} {ref}]
}

# ==================================================================
# Kit model card
# ==================================================================

proc stelix::hbt_model_folder {} {
    return [kit_path ngspice models]
}

# .param factors of one section of the kit's corner file (hbt_typ,
# hbt_wcs, hbt_bcs)
proc stelix::hbt_corner {section {path ""}} {
    variable hbt_corner_file
    if {$path eq ""} {
        set path [file join [hbt_model_folder] $hbt_corner_file]
    }
    set inside 0
    set factors [dict create]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line - name]} {
            set inside [expr {$name eq $section}]
        } elseif {[regexp -nocase {^\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\.param\s+(vbic_\w+)\s*=\s*(\S+)$} $line - name value]} {
            if {![string is double -strict $value]} {
                error "stelix: $path: $section has a garbled factor: $line"
            }
            dict set factors $name $value
        }
    }
    if {[dict size $factors] == 0} {
        error "stelix: $path has no vbic factors in section $section"
    }
    return $factors
}

# The card parameters of hbt_card_keys for one device as drawn, with
# the expressions of the card evaluated at nx, le and the corner
# factors
proc stelix::hbt_card {device nx le factors {path ""}} {
    variable hbt_model_file
    variable hbt_card_keys
    if {$path eq ""} {
        set path [file join [hbt_model_folder] $hbt_model_file]
    }

    # + key = value lines of the device's .model block
    set raw [dict create]
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.model\\s+${device}_NX_vbic\\s+npn" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {![string match +* $line]} break
        if {![regexp {^\+\s*(\w+)\s*=\s*(.+?)\s*$} $line - key value]} {
            error "stelix: $path: garbled line in the $device card: $line"
        }
        dict set raw [string tolower $key] [string trim $value ']
    }
    if {!$inside} {
        error "stelix: $path has no card for $device"
    }

    # selft at the subcircuit's default, self-heating on
    set names [dict create Nx [expr {double($nx)}] El [expr {double($le)}] selft 1.0]
    dict for {name value} $factors {
        dict set names $name [expr {double($value)}]
    }
    set card [dict create]
    foreach key $hbt_card_keys {
        if {![dict exists $raw $key]} {
            error "stelix: $path: the $device card has no $key"
        }
        set text [dict get $raw $key]
        set mapped [regsub -all {\m([A-Za-z_]\w*)} $text {[hbt_card_name {\1}]}]
        if {[catch {expr [subst -nobackslashes -novariables $mapped]} value]} {
            error "stelix: $path: $device $key '$text' does not evaluate: $value"
        }
        dict set card $key $value
    }
    return $card
}

proc stelix::hbt_card_name {name} {
    upvar 1 names names
    if {![dict exists $names $name]} {
        error "unknown name $name"
    }
    return [dict get $names $name]
}

# ==================================================================
# Ratio estimate
# ==================================================================
#
# First-order figure of I_out / (ratio I_ref) for one reference unit
# carrying current (A) and the outputs at vce, at celsius. The
# reference units and the bases of all 2 + 2 ratio units share the
# reference current, which costs (1 + ratio) / beta. The outputs sit
# vce - V_BE above the diode-connected reference, which raises their
# current through the forward Early voltage and through their own
# heating in rth. Both raise the intrinsic drive, so they are scaled
# down by high injection (ikf) and by the emitter resistance. The
# normalised B-E depletion charge in the reverse Early term is taken
# as V_BE.

proc stelix::mirror_estimate {card ratio current vce celsius} {
    foreach key [dict keys $card] {
        set $key [dict get $card $key]
    }
    set k_over_q [expr {1.380662e-23 / 1.602189e-19}]
    set kelvin [expr {$celsius + 273.15}]
    set rt [expr {$kelvin / ($tnom + 273.15)}]
    set vt [expr {$k_over_q * $kelvin}]

    # card values at temperature
    set is_t [expr {$is * ($rt ** $xis * exp(-$ea * (1 - $rt) / $vt)) ** (1 / $nf)}]
    set ibei_t [expr {$ibei * ($rt ** $xii * exp(-$eaie * (1 - $rt) / $vt)) ** (1 / $nei)}]
    set iben_t [expr {$iben * ($rt ** $xin * exp(-$eane * (1 - $rt) / $vt)) ** (1 / $nen)}]
    set nf_t [expr {$nf * (1 + $tnf * ($kelvin - $tnom - 273.15))}]
    set re_t [expr {$re * $rt ** $xre}]

    # intrinsic V_BE for the collector current, with qb
    set qb 1.0
    for {set step 0} {$step < 50} {incr step} {
        set vbe [expr {$nf_t * $vt * log($current * $qb / $is_t)}]
        set q1 [expr {1 + $vbe / $ver}]
        set q2 [expr {$is_t * exp($vbe / ($nf_t * $vt)) / $ikf}]
        set root [expr {sqrt(1 + 4 * $q2)}]
        set qb [expr {$q1 / 2 * (1 + $root)}]
    }
    set base [expr {$ibei_t * exp($vbe / ($nei * $vt)) + $iben_t * exp($vbe / ($nen * $vt))}]
    set beta [expr {$current / $base}]
    set vbe_pin [expr {$vbe + $current * $re_t}]
    set lift [expr {$vce - $vbe_pin}]

    # drive to current: high injection and emitter degeneration
    set injection [expr {1 - 2 * $q2 / ($root * (1 + $root))}]
    set degeneration [expr {1 / (1 + $injection * $current * $re_t / ($nf_t * $vt))}]

    # Early effect and self-heating of the outputs
    set early [expr {$degeneration * $lift / ($vef * $q1)}]
    set slope [expr {($xis + $ea / $vt) / ($nf * $kelvin) - $vbe / ($nf_t * $vt * $kelvin)
                     - $vbe * $tnf * $nf / ($nf_t ** 2 * $vt)}]
    set gain [expr {$injection * $degeneration * $slope * $rth * $current}]
    set heat [expr {$gain * $lift / (1 - $gain * $vce)}]
    set base_error [expr {(1.0 + $ratio) / $beta}]

    return [dict create beta $beta vbe $vbe_pin early $early heat $heat base $base_error \
        ratio [expr {(1 + $early + $heat) / (1 + $base_error)}]]
}
