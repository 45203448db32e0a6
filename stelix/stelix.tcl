# ------------------------------------------------------------------
# stelix.tcl  RF layout primitives for IHP SG13G2
# ------------------------------------------------------------------

namespace eval stelix {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {common draw guard_ring npn_pair hbt_mirror spiral inspect} {
    source [file join $stelix::root layout $part.tcl]
}
source [file join $stelix::root model spiral.tcl]

package provide stelix 0.1
