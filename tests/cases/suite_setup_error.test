# ------------------------------------------------------------------
# suite_setup_error.test  A test file whose set-up fails
# ------------------------------------------------------------------

case suite-ahead {a case ahead of the failing set-up} -body {
    expr {1 + 1}
} -result 2

error "set-up of a missing netlist"

case suite-behind {a case the failing set-up never reaches} -body {
    expr {1 + 1}
} -result 2
