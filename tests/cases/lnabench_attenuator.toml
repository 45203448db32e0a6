# ------------------------------------------------------------------
# lnabench_attenuator.toml  LNA benches on a stand-in pad
# ------------------------------------------------------------------

# corners and rows of the LNA specification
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
