# ------------------------------------------------------------------
# pkgIndex.tcl  Package index of stelix
# ------------------------------------------------------------------

package ifneeded stelix 0.1 [list source [file join $dir stelix.tcl]]
