# ------------------------------------------------------------------
# tune.tcl  Simulated refinement of the LNA match
# ------------------------------------------------------------------

namespace eval stelix {
    # The objective is the largest NF in the band (dB) plus penalties
    # past these bounds: largest |S11| and |S22|, least S21 (dB).
    variable tune_s11_bound  0.16
    variable tune_s22_bound  0.2
    variable tune_gain_floor 24.0

    # evaluations of one Nelder-Mead run, and the runs, each restarted
    # from the best point of the one before with a fresh simplex
    variable tune_evaluations 100
    variable tune_restarts    2
}

# ==================================================================
# Nelder-Mead
# ==================================================================

package require math::optimize

namespace eval stelix {
    variable search_count 0
}

# Minimises cost (a command prefix taking a point) from start with
# math::optimize::nelderMead, the first simplex one step from start
# along each axis. Returns the least point seen, its value and the
# evaluations used. The search ends after evaluations, or when the
# simplex values agree to tolerance relative to their size.
proc stelix::nelder_mead {cost start step evaluations {tolerance 1e-5}} {
    variable search_count
    if {![string is integer -strict $evaluations] || $evaluations < 1} {
        error "stelix: nelder_mead needs a whole number of evaluations above 0, not $evaluations"
    }
    set state [namespace current]::search[incr search_count]
    upvar #0 $state search
    set search [dict create cost $cost limit $evaluations count 0 point {} value {}]

    # The search is stopped by an error from search_cost at the
    # evaluation limit. nelderMead counts two iterations a step, and
    # every step evaluates once or more, so its -maxiter never ends
    # the search first.
    try {
        math::optimize::nelderMead [list ::stelix::search_cost $state] $start \
            -scale $step -ftol $tolerance -maxiter [expr {2 * $evaluations}]
    } trap {STELIX SEARCH LIMIT} {} {
    } finally {
        set result [list [dict get $search point] [dict get $search value] [dict get $search count]]
        unset search
    }
    return $result
}

# cost of one point of a nelder_mead search, which nelderMead passes
# as separate numbers
proc stelix::search_cost {state args} {
    upvar #0 $state search
    if {[dict get $search count] >= [dict get $search limit]} {
        return -code error -errorcode {STELIX SEARCH LIMIT} \
            "stelix: nelder_mead reached [dict get $search limit] evaluations"
    }
    set value [{*}[dict get $search cost] $args]
    dict incr search count
    if {[dict get $search value] eq "" || $value < [dict get $search value]} {
        dict set search point $args
        dict set search value $value
    }
    return $value
}

# Runs nelder_mead restarts times, each from the least point of the
# run before with a fresh simplex. Every run evaluates its start
# first and keeps only a lower point, so the last run's point is the
# least of all. Returns that point, its value and the evaluations of
# every run.
proc stelix::restarted_search {cost start step evaluations restarts} {
    if {![string is integer -strict $restarts] || $restarts < 1} {
        error "stelix: restarted_search needs a whole number of restarts above 0, not $restarts"
    }
    set point $start
    set value {}
    set count 0
    for {set run 0} {$run < $restarts} {incr run} {
        lassign [nelder_mead $cost $point $step $evaluations] point value used
        incr count $used
    }
    return [list $point $value $count]
}

# ==================================================================
# Match refinement on the schematic
# ==================================================================
#
# The equations leave S11 off because the resonant interstage load
# moves Q1's input admittance through C_mu, and the spirals and the
# kit's capacitor models differ from ideal elements. The match is
# refined on the whole schematic at tt: the spiral diameters and the
# capacitor sides scale by the factors of one point.

# sizing keys and fields that the refinement moves, per input form
proc stelix::tune_variables {form} {
    set variables {{l_e d} {l_b d} {l_1 d} {c_1 w} {l_2 d} {c_2a w}}
    if {$form eq "pi"} {
        lappend variables {c_b w}
    } else {
        lappend variables {c_in w}
    }
    return $variables
}

proc stelix::tune_apply {sizing variables point} {
    variable spiral_largest
    variable rfmim_range
    foreach variable $variables factor $point {
        lassign $variable key field
        set element [dict get $sizing $key]
        set value [expr {[dict get $element $field] * exp($factor)}]
        if {$field eq "d"} {
            set least [spiral_least_diameter [dict get $element w] [dict get $element s] [dict get $element turns]]
            if {$value < $least} {
                error "stelix: $key falls under the least diameter $least um"
            }
            set outer [dict get [spiral_model [dict get $element w] [dict get $element s] $value [dict get $element turns]] outer_diameter]
            if {$outer > $spiral_largest} {
                error "stelix: $key grows past $spiral_largest um"
            }
            dict set element d [format %.2f $value]
        } else {
            # the capacitance of the scaled side, drawn again so that
            # cap_rfcmim keeps to its range by splitting
            set capacitance [mim_capacitance $value [dict get $element units]]
            set element [mim_for $key $capacitance [expr {[dict get $element device] eq "cap_rfcmim" || $value >= [lindex $rfmim_range 0]}]]
        }
        dict set sizing $key $element
    }
    return $sizing
}

# Decks of the tuning runs at 2.5 V. The sp deck sweeps 15.5 to 19.2
# GHz in 50 MHz steps, which land on the band edges and centre, and
# the noise deck finds NF from .noise as benches/noise.sp does. Each
# deck holds one LNA, because the operating point of two takes three
# times as long.
proc stelix::tune_deck {netlist corner analysis} {
    variable root
    set benches [file join [file dirname $root] benches]
    set deck "* match refinement, $analysis
[spice_header $corner]
$netlist
.param vdd=2.5
.include [file join $benches lna_drive.inc]
"
    if {$analysis eq "sp"} {
        append deck ".include [file join $benches lna_ports.inc]
.control
set num_threads = 1
sp lin 75 15.5g 19.2g
let s11 = mag(s_1_1)
let s22 = mag(s_2_2)
let s21 = db(s_2_1)
let band = (frequency ge 17.149e9) * (frequency le 17.551e9)
let s11_max = vecmax(s11 * band)
let s22_max = vecmax(s22 * band)
let s21_min = vecmin(s21 * band + 1e3 * (1 - band))
let s21_centre = s21\[37\]
let s21_below = s21\[0\]
let s21_above = s21\[74\]
echo \"s11_max = \$&s11_max\"
echo \"s22_max = \$&s22_max\"
echo \"s21_min = \$&s21_min\"
echo \"s21_centre = \$&s21_centre\"
echo \"s21_below = \$&s21_below\"
echo \"s21_above = \$&s21_above\"
.endc
.end"
    } else {
        append deck "Vsource src 0 dc 0 ac 1
Rsource src in 50 noisy=0
Rload out 0 50 noisy=0
.control
set num_threads = 1
noise v(out) vsource lin 3 17.15g 17.55g
setplot previous
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_max = vecmax(10 * log10(factor))
echo \"nf_max = \$&nf_max\"
.endc
.end"
    }
    return $deck
}

proc stelix::tune_figures {writer sizing corner folder} {
    set netlist [{*}$writer $sizing]
    set figures [spice_figures [spice_run $folder tune_sp [tune_deck $netlist $corner sp]] \
        {s11_max s22_max s21_min s21_centre s21_below s21_above}]
    set noise [spice_figures [spice_run $folder tune_noise [tune_deck $netlist $corner noise]] nf_max]
    return [dict merge $figures $noise]
}

proc stelix::tune_cost {writer sizing variables corner folder point} {
    variable tune_s11_bound
    variable tune_s22_bound
    variable tune_gain_floor
    if {[catch {tune_apply $sizing $variables $point} trial]} {
        return 1e3
    }
    if {[catch {tune_figures $writer $trial $corner $folder} figures]} {
        return 1e3
    }
    dict with figures {}

    # the S21 peak must lie between the two outer points
    set tilt [expr {max(0.0, $s21_below - $s21_centre) + max(0.0, $s21_above - $s21_centre)}]
    return [expr {$nf_max + 50 * max(0.0, $s11_max - $tune_s11_bound)
        + 20 * max(0.0, $s22_max - $tune_s22_bound)
        + 0.5 * max(0.0, $tune_gain_floor - $s21_min) + 0.5 * $tilt}]
}

# refined sizing and the figures before and after
proc stelix::lna_tune {writer sizing corner folder} {
    variable tune_evaluations
    variable tune_restarts
    set variables [tune_variables [dict get $sizing form]]
    set before [tune_figures $writer $sizing $corner $folder]
    set point [lrepeat [llength $variables] 0.0]
    set step [lrepeat [llength $variables] 0.15]
    lassign [restarted_search [list stelix::tune_cost $writer $sizing $variables $corner $folder] \
        $point $step $tune_evaluations $tune_restarts] point value count
    set tuned [tune_apply $sizing $variables $point]
    set after [tune_figures $writer $tuned $corner $folder]
    dict set tuned tuning [dict create before $before after $after factors $point evaluations $count]
    return $tuned
}
