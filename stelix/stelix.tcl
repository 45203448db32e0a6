# ------------------------------------------------------------------
# stelix.tcl  RF layout primitives for IHP SG13G2
# ------------------------------------------------------------------

namespace eval stelix {
    variable root [file dirname [file normalize [info script]]]
}

# Complex arithmetic on {real imaginary} comes from tcllib, so + - * /
# as commands in namespace stelix are the complex operators.
package require math::complexnumbers
namespace eval stelix {
    namespace import ::math::complexnumbers::+ ::math::complexnumbers::- \
        ::math::complexnumbers::* ::math::complexnumbers::/ \
        ::math::complexnumbers::conj ::math::complexnumbers::mod
}

foreach part {common draw guard_ring npn_pair hbt_mirror spiral rppd_ladder cmim_array pad inspect} {
    source [file join $stelix::root layout $part.tcl]
}
foreach part {spiral pad} {
    source [file join $stelix::root model $part.tcl]
}
foreach part {spice bias jcopt noise_match match lna_design tune} {
    source [file join $stelix::root design $part.tcl]
}

package provide stelix 0.1
