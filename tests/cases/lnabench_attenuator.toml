# ------------------------------------------------------------------
# lnabench_attenuator.toml  LNA benches on a stand-in pad
# ------------------------------------------------------------------

# kind, kit and the corners of the specification. signoff sim also
# prints the verdicts of its rows, which the tests do not read.
include = "signoff/lna.limits.toml"

# stand-in tests/cases/lnabench_NAME.spice, chosen by -D stand_in=NAME
[vars]
stand_in = "attenuator"

# ------------------------------------------------------------------
# Cell and benches
# ------------------------------------------------------------------

[[cell]]
name      = "lna"
ports     = "in out vdd vss en trim1 trim0"
layout    = ""
schematic = "tests/cases/lnabench_$stand_in.spice"

[[bench]]
name = "sp"
deck = "benches/sp.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "stab"
deck = "benches/stab.sp"
