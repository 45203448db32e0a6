# Stelix

Stelix is a Tcl library of RF layout primitives for the IHP SG13G2 process,
and the 17.35 GHz receiver LNA that is built from them. The primitives are
Magic Tcl generators in the `stelix` package. Kit devices are placed as the
kit's KLayout PCells, read into Magic read-only, and everything between them
(guard rings, wiring, spirals, pads, labels) is drawn by the generators.
This release holds every primitive of the LNA: the substrate guard ring, the
common-centroid npn13G2 pair, the HBT current mirror, the cap_cmim array, the
rppd ladder, the TopMetal2 signal pad and the octagonal TopMetal2 spiral with
its lumped model and its extraction by `extract/pex.tcl`. The LNA is sized by code and exists
as a schematic with its bias, enable and trim, signed off at schematic
level, together with the tile register that drives its control pins; its
layout and the mixer follow.

## 1 Set-up

The project runs on a machine with Tcl 8.6 and tcllib, Magic, KLayout,
ngspice, Verilator, Icarus Verilog, g++, Python 3.12, the IHP SG13G2 kit
under `$PDK_ROOT` and the
sign-off command `signoff`, which the project needs and does not ship. `make kpex` installs KLayout-PEX 0.6.12
into `build/venv/kpex` from Python 3.12 (`KPEX_PYTHON`, by default
`/root/.pyenv/versions/3.12.1/bin/python3.12`). Three commands cover the work:

| command     | what it does                                                    |
|-------------|-----------------------------------------------------------------|
| `make`      | draws every cell into `build/gds/`, extracts the spirals into `build/pex/`, writes `blocks/lna/lna.spice`, builds the tile register's d_cosim library `build/control/control.so` and runs `signoff run signoff/primitives.toml` and `signoff run signoff/lna.toml` |
| `make test` | installs KLayout-PEX and builds the register library if needed, and runs the test suite `tests/all.tcl`, whose last line is `N passed, N failed` |
| `make size` | reruns the LNA sizing steps and rewrites `blocks/lna/sizing.tcl` (about 12 minutes on 8 cores); `make` only reads it |

Only a last line of `SIGNOFF PASS` from `signoff` counts as signed off.
Anything still open is listed in `signoff/pending`, which CI prints.

## 2 Using the package

The package loads in tclsh, where only the parameter checks run, and inside
Magic, where the generators draw:

    lappend auto_path /path/to/stelix/stelix
    package require stelix
    set cell [stelix::npn_pair npn13G2 4 0.9 2]

Each generator draws one cell into the current Magic session and returns its
name, which carries the parameters, so equal calls share one cell. A bad
parameter stops the generator with an error that names it.

## 3 Generators

The generators of this release are listed below.

| generator            | parameters                                      | cell |
|----------------------|-------------------------------------------------|------|
| `stelix::guard_ring` | box {x1 y1 x2 y2} um, width um, kind (ptap, ntap), net, gap um (default 0) | ring of Activ, pSD or nSD, Cont and Metal1 around the box, origin at its lower-left corner, closed or cut by the gap in the middle of its top side |
| `stelix::npn_pair`   | device (npn13G2, npn13G2l), Nx, le um, rows (1, 2) | ABBA or ABBA/BAAB pair of kit devices with a dummy at each row end, inside a ptap ring |
| `stelix::hbt_mirror` | device (npn13G2, npn13G2l), Nx, le um, ratio (1 to 8) | two diode-connected reference units and 2 x ratio output units in one common-centroid row with a dummy at each end, inside a ptap ring, ports ref, out, e, sub |
| `stelix::cmim_array` | w, l um (2.4 to 75), rows (1 to 8), columns (4 to 16, a multiple of 4), dummies (0 to 3) | kit cmim units in A B B A columns inside rings of dummy units, top plates on TopMetal1, bottom plates on one Metal5 sheet, ports a, b, bot |
| `stelix::rppd_ladder`| w, l um, segments (2 to 32), taps (joints, default all) | equal rppd segments in series on Metal1, tap labels t<k> at joints counted from b, a dummy at each row end, inside a ptap ring, ports a, b, t<k>, sub |
| `stelix::pad`        | size um (50 to 120), shield (0, 1)               | square TopMetal2 pad with its passivation opening, over an optional Metal1 shield reaching 10 um beyond it, inside a ptap ring, ports pad, sub |
| `stelix::spiral`     | w, s, d um, turns (1 to 5)                       | octagonal TopMetal2 spiral that the kit deck extracts as `inductor2`, inside a cut ptap ring, ports LA, LB, sub |

npn13G2 takes Nx 1 to 10 at le 0.9 um, and npn13G2l Nx 1 to 4 at le 1.0 to
2.5 um. A guard ring is at least 0.3 um wide. A spiral takes w from 2.0 um
and s from 2.1 um, and its inner diameter d must hold the landings of its
jumpers (`stelix::spiral_least_diameter`). Each primitive has a datasheet
in `doc/` with its ports, its benches and the figures of its signed-off
cells: `guard_ring.rst`, `pair.rst`, `mirror.rst`, `cmim.rst`, `ladder.rst`,
`pad.rst` and `spiral.rst`, which also covers the spiral's model and its
extraction.

## 4 Signed-off cells

`signoff/primitives.toml` signs off the pair at three sizes, an ntap ring
alone, the mirror, the capacitor array and the ladder at two sizes each, the
pad at three and the spiral at one, two and three turns, at the three
corners of the LNA specification (tt; ss with wcs passives and HBTs at 85 C;
ff with bcs at -40 C). `signoff run signoff/primitives.toml`, as `make` ran
it on 2026-12-22, ended in SIGNOFF OPEN with the LVS of the lone ntap ring
and of the three pads open (see `signoff/pending`). Every other cell is
clean in the kit DRC and matches its schematic in LVS. The figures of that
run are given in the datasheets, one for each block:

- The pair's base-emitter offset and current ratio, nominal and over 40
  mismatch samples, are in `doc/pair.rst`.
- The lone ntap ring, which a test holds because signoff's lvs refuses a
  cell with no device, is covered in `doc/guard_ring.rst`.
- The mirror's output ratio at 20 and 300 uA a reference unit is in
  `doc/mirror.rst`.
- The capacitor array's capacitance of each half and their ratio are in
  `doc/cmim.rst`.
- The ladder's tap ratios and resistance are in `doc/ladder.rst`.
- The pads' capacitance against their formula is in `doc/pad.rst`, with the
  probe test that stands in for their LVS.
- The spirals' L, Q and self-resonance on the extraction of
  `extract/pex.tcl` are in `doc/spiral.rst`.

Seven planted faults under `tests/faults/` are run by signoff. lvs catches
a collector strap of the pair on the wrong bus, an extra turn on every
multi-turn spiral (signoff compares nr_r where the kit deck does not), a
dummy ring of the capacitor array left floating and the ladder's tap labels
moved one joint. The test suite catches the pair's dummies moved in from the
row ends, an open ring side and a mirror row whose reference and output
units no longer share a centroid, which lvs cannot see. These faults run
only the test file that guards them (`tclsh tests/all.tcl layout`, for
example). Five more patches under `tests/faults/` are applied to copies by
the test suite itself: three faults of the tile register, which its Icarus
testbench must fail, and two of the LNA's bias (no start-up injector, a trim
decoder on the raw pins), which the wake bench must fail.

## 5 LNA

The 17.35 GHz LNA is sized by code from the noise-parameter equations of
the reference paper, at the collector current density of least NF_min from
an ngspice sweep, and refined on its schematic (`doc/noise_match.rst`). The
kept design has the pi input form, Q1 as 11 npn13G2 of one emitter at 2.0
mA, and a cascode of three npn13G2 Nx 10 under one Nx 10. Its bias
(`stelix/design/bias.tcl`) is a PTAT reference with start-up, one mirror
for each stage, a V_BE stack for the cascode base, an enable and a decoded
2-bit trim. Each control pin has an input stage that reads 1.2 V and 2.5 V
logic and a pull-down, so that an open pin reads low (`doc/lna_control.rst`).
The pins are listed below.

| pin | role |
|-----|------|
| `in`, `out` | RF ports, DC-blocked; `out` returns to ground through 1 kohm |
| `vdd`, `vss` | 2.5 V supply and ground, which is also the substrate |
| `en` | high enables the bias; low or open stops the reference and pulls the base feeds low |
| `trim1`, `trim0` | reference trim; the internal code is the pins XOR 01, so pins 00 or open give the middle code |

`signoff run signoff/lna.toml` holds the schematic to every row through its
`ROW/schematic` items, because the layout is not drawn yet. It ends in
SIGNOFF OPEN. S21, NF, S11, the supply current, S21 at 2.25 V, mu, V_CE at
2.5 and 2.75 V with the bias enabled, the off current, both wake rows and
the ringing row hold on the schematic at the three corners
(`doc/noise_match.rst`, `doc/lna_kick.rst`). At 2.25 V mc_yield reads 40
of 40 samples at tt and at slow_hot, and 34 of 40 at fast_cold, where six
samples fail S11 in the band. It is missed against 95 % and listed with
its reason (`doc/lna_mc.rst`). `benches/kick.sp` kicks the Q1 collector
and the Q3 base and prints the ring ratio, `benches/mc.sp` one mismatch
sample at 2.25 V against the four limits of a pass, read at the state
that a power-up transient settles to, with V_CE of Q1 and Q3, and
`benches/iip3.sp` the two-tone IIP3, a stretch row that reads -20.1 dBm at
tt (`doc/lna_iip3.rst`).

The tile register `blocks/lna/control.v` loads the word {`en`, `trim1`,
`trim0`} on a strobe and resets to 000. `benches/wake.sp` runs it under
d_cosim from the library that `make` builds, with 1.2 V bridges onto the
pins. It prints the off current over the four disabled words and the wake
time from the `en` edge to within 1 % of the enabled operating point's
supply current. `benches/trim.sp` prints the supply current at the four
trim codes and `benches/pins.sp` the input levels. The off current, both
wake rows, the trim steps and the input levels hold on the schematic at the
three corners, and their figures from `signoff sim signoff/lna.toml BENCH
--schematic` on 2026-12-22 are given by corner in `doc/lna_control.rst`.
The RF benches (`sp.sp`, `noise.sp`, `stab.sp`) drive the
pins at 2.5 V, and `tests/trim.test` shows that the LNA draws the same
current within 0.1 % with its pins at 1.2 V.

## 6 Repository

The folders are listed below.

| folder     | contents |
|------------|----------|
| `stelix/`  | the Tcl package, with the generators in `layout/`, the spiral and pad models in `model/` and the LNA sizing steps and bias in `design/` |
| `blocks/lna/` | the generated sizes `sizing.tcl`, the schematic writer `schematic.tcl`, the generated netlist `lna.spice` and the tile register `control.v` |
| `models/`  | `inductor2.lib`, generated by `stelix/model/spiral.tcl` |
| `extract/` | the project's extraction of cells with spirals (`pex.tcl`), and the KLayout-PEX install |
| `cells/`   | parameter sets, build script and schematics of the signed-off cells |
| `benches/` | ngspice benches, with `design/` for the sizing sweeps |
| `signoff/` | sign-off configurations, the copied specification and `pending` |
| `doc/`     | datasheets of the primitives, the LNA sizing and noise match (`noise_match.rst`), the enable and trim control (`lna_control.rst`) and the design review table |
| `tests/`   | `all.tcl`, test files, the register's Icarus testbench `control_tb.v`, `cases/` of inputs written for the tests, `fixtures/` from other tools, `faults/` |
