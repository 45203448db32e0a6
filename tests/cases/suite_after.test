# ------------------------------------------------------------------
# suite_after.test  A test file run after a failing one
# ------------------------------------------------------------------

case suite-after {a case in the file after the failing set-up} -body {
    expr {1 + 1}
} -result 2
