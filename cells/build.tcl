# ------------------------------------------------------------------
# build.tcl  Draws the primitive cells and writes their GDS
# ------------------------------------------------------------------
#
# Run from the project root inside Magic (make cells).

lappend auto_path [file normalize stelix]
package require stelix
source cells/primitives.tcl

file mkdir build/gds
if {[catch {
    foreach entry $stelix_cells {
        set cell [stelix::[lindex $entry 0] {*}[lrange $entry 1 end]]
        load $cell -silent
        select top cell
        gds write build/gds/$cell.gds
        if {![file exists build/gds/$cell.gds]} {
            error "no GDS written for $cell"
        }
        puts "stelix: wrote build/gds/$cell.gds"
    }
} message]} {
    puts stderr "stelix: $message"
    exit 1
}
puts "stelix: done"
quit -noprompt
