# ------------------------------------------------------------------
# lnabench_attenuator.toml  LNA benches on a stand-in pad
# ------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

# stand-in tests/cases/lnabench_NAME.spice, chosen by -D stand_in=NAME
[vars]
stand_in = "attenuator"

# ------------------------------------------------------------------
# Corners, copied from signoff/lna.limits.toml
# ------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
hbt     = "wcs"
res     = "wcs"
cap     = "wcs"
vdd     = 2.5
temp    = 85

[[corner]]
name    = "fast_cold"
process = "ff"
hbt     = "bcs"
res     = "bcs"
cap     = "bcs"
vdd     = 2.5
temp    = -40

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
