# ------------------------------------------------------------------
# corners.test  Reader of the [[corner]] tables of a limits file
# ------------------------------------------------------------------

set corners_folder [tcltest::makeDirectory corners]

# a limits file of name under the test folder, holding text
proc corners_file {name text} {
    set path [file join $::corners_folder $name.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Corners of made-up values between tables and keys that the reader
# passes over: top-level keys, an inline table, a table header, a
# many-line array and comments, on their own lines and after values.
set corners_good {
kind = "analog"
kit  = "ihp-sg13g2"

# first corner
[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.8
temp    = 25

[vars]
netlist = "x.spice"

[[corner]]
name    = "hot"     # after a value
process = "ss"
hbt     = "wcs"
res     = "bcs"
cap     = "wcs"
vdd     = 1.62
temp    = 125

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 50
at     = {vdd = 1.0}
list   = [
    "a",
    "b",
]

[[corner]]
name    = "cold"
process = "ff"
vdd     = 1.98
temp    = -55
}

case corners-good {a good file gives each corner, typ where hbt, res or cap is left out} -body {
    stelix::read_corners [corners_file good $corners_good]
} -result {typical {process tt vdd 1.8 temp 25 hbt typ res typ cap typ} hot {process ss vdd 1.62 temp 125 hbt wcs res bcs cap wcs} cold {process ff vdd 1.98 temp -55 hbt typ res typ cap typ}}

case corners-missing-file {a missing file is an error that names it} -body {
    set path [file join $corners_folder absent.toml]
    file delete $path
    stelix::read_corners $path
} -returnCodes error -match glob -result {stelix: no limits file at */absent.toml}

case corners-garbled-line {a line of a corner that is not key = value fails with its line} -body {
    stelix::read_corners [corners_file garbled [string map {{temp    = 125} {temp    125}} $corners_good]]
} -returnCodes error -match glob -result {stelix: */garbled.toml line 22: cannot read 'temp    125' in a \[\[corner\]\] table}

case corners-unquoted-string {a string without its quotes fails} -body {
    stelix::read_corners [corners_file unquoted [string map {{"ss"} ss} $corners_good]]
} -returnCodes error -match glob -result {stelix: */unquoted.toml line 17: cannot read 'process = ss' in a \[\[corner\]\] table}

case corners-quoted-number {a quoted temperature fails} -body {
    stelix::read_corners [corners_file quoted [string map {{temp    = 25} {temp    = "25"}} $corners_good]]
} -returnCodes error -match glob -result {stelix: */quoted.toml line 10: temp must be a number}

case corners-missing-key {a corner without vdd fails with the corner's name and line} -body {
    stelix::read_corners [corners_file no_vdd [string map {{vdd     = 1.62} {}} $corners_good]]
} -returnCodes error -match glob -result {stelix: */no_vdd.toml line 15: corner hot has no vdd}

case corners-missing-name {a corner without a name fails} -body {
    stelix::read_corners [corners_file no_name [string map {{name    = "cold"} {}} $corners_good]]
} -returnCodes error -match glob -result {stelix: */no_name.toml line 34: the corner has no name}

case corners-unknown-key {a key the reader does not know fails} -body {
    stelix::read_corners [corners_file unknown [string map {{vdd     = 1.8} {vdd     = 1.8
vddio   = 3.3}} $corners_good]]
} -returnCodes error -match glob -result {stelix: */unknown.toml line 10: a corner has no key vddio}

case corners-twice {a key given twice in one corner fails} -body {
    stelix::read_corners [corners_file twice [string map {{temp    = 25} {temp    = 25
temp    = 26}} $corners_good]]
} -returnCodes error -match glob -result {stelix: */twice.toml line 11: temp given twice in one corner}

case corners-bad-section {a section other than wcs or bcs fails} -body {
    stelix::read_corners [corners_file section [string map {{res     = "bcs"} {res     = "fast"}} $corners_good]]
} -returnCodes error -match glob -result {stelix: */section.toml line 15: res of corner hot is not wcs or bcs}

case corners-none {a file without a corner fails} -body {
    stelix::read_corners [corners_file none "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {stelix: */none.toml holds no \[\[corner\]\] table}

# The runs read the corners of the locked limits file, which the sign-off
# of the LNA reads too.
case corners-limits {the sizing runs take the three corners of signoff/lna.limits.toml} -body {
    set corners [stelix::spice_corners]
    list [dict keys $corners] [lsort -unique [lmap {name settings} $corners {lsort [dict keys $settings]}]]
} -result {{tt slow_hot fast_cold} {{cap hbt process res temp vdd}}}

case corners-unknown {a corner that the file does not hold is an error} -body {
    stelix::spice_corner typical
} -returnCodes error -result {stelix: no corner typical (corners tt slow_hot fast_cold)}

# signoff/primitives.toml holds a copy, because including the limits
# file would bring the LNA's rows
case corners-primitives {signoff/primitives.toml copies the corners of signoff/lna.limits.toml} -body {
    expr {[stelix::read_corners signoff/primitives.toml] eq [stelix::read_corners signoff/lna.limits.toml]}
} -result 1
