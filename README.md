# Stelix

Stelix is a Tcl library of RF layout primitives for the IHP SG13G2 process,
and the 17.35 GHz receiver LNA that is built from them. The primitives are
Magic Tcl generators in the `stelix` package. Kit devices are placed as the
kit's KLayout PCells, read into Magic read-only, and everything between them
(guard rings, wiring, spirals, pads, labels) is drawn by the generators.
This release holds every primitive of the LNA: the substrate guard ring, the
common-centroid npn13G2 pair, the HBT current mirror, the cap_cmim array, the
rppd ladder, the TopMetal2 signal pad and the octagonal TopMetal2 spiral with
its lumped model and its own extraction. The LNA is sized by code and exists
as a schematic with its bias, enable and trim, signed off at schematic
level, together with the tile register that drives its control pins; its
layout and the mixer follow.

## 1 Set-up

The project runs on a machine with Tcl 8.6 and tcllib, Magic, KLayout,
ngspice, Verilator, Icarus Verilog, g++, Python 3.12, the IHP SG13G2 kit
under `$PDK_ROOT` and the
sign-off command `signoff`, which the project needs and does not ship. `make kpex` installs KLayout-PEX 0.6.12
into `build/venv/kpex` from Python 3.12 (`KPEX_PYTHON`, by default
`/root/.pyenv/versions/3.12.1/bin/python3.12`). Two commands cover the work:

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
| `stelix::guard_ring` | box {x1 y1 x2 y2} um, width um, kind (ptap, ntap), net | closed ring of Activ, pSD or nSD, Cont and Metal1 around the box, origin at its lower-left corner |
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
in `doc/`: `mirror.rst`, `cmim.rst`, `ladder.rst`, `pad.rst` and
`spiral.rst`, which also covers the spiral's model and its extraction.

The pair's ports are listed below.

| port | net |
|------|-----|
| ca   | collector of half A |
| cb   | collector of half B |
| ba   | base of half A |
| bb   | base of half B |
| e    | common emitter, with every dummy terminal |
| sub  | substrate ring |

## 4 Signed-off cells

`signoff/primitives.toml` signs off the pair at three sizes, an ntap ring
alone, the mirror, the capacitor array and the ladder at two sizes each, the
pad at three and the spiral at one, two and three turns, at the three
corners of the LNA specification (tt; ss with wcs passives and HBTs at 85 C;
ff with bcs at -40 C). The bench `benches/pair.sp` prints the base-emitter
offset at equal collector currents and the collector-current ratio at equal
V_BE, and 40 fixed-seed mismatch samples are run at tt. The figures below
are from `signoff run signoff/primitives.toml` as `make` ran it on
2026-12-22, which ended in SIGNOFF OPEN with the LVS of the lone ntap ring
and of the three pads open (see `signoff/pending`). Every other cell is
clean in the kit DRC and matches its schematic in LVS.

| cell                               | device, size          | area um2 | wiring fF | offset sigma mV | ratio sigma |
|------------------------------------|-----------------------|---------:|----------:|----------------:|------------:|
| stx_npn_pair_nx1_le0p9_r1          | npn13G2 Nx 1, 1 row   |    538.7 |      23.2 |           2.26  |      0.0839 |
| stx_npn_pair_nx4_le0p9_r2          | npn13G2 Nx 4, 2 rows  |   1958.4 |     114.2 |           2.38  |      0.0840 |
| stx_npn_pair_nx2_le2p5_r1          | npn13G2l Nx 2, le 2.5 |    964.1 |      55.4 |           2.90  |      0.1041 |
| stx_guard_ring_ntap_w10_h6_r1_well | ntap ring, 1 um wide  |    108.8 |       2.3 |                 |             |

The kit's mismatch library draws the area of each npn13G2 with a one-sigma
spread of 10 %, so the random offset falls only as the square root of the
device count a side. The nominal offset on the extracted netlists is below
1e-11 mV at every corner, because Magic extracts no wire resistance to an
npn13G2.

The spirals are extracted by `extract/pex.tcl` from the kit's LVS deck and
KLayout-PEX, with the model `models/inductor2.lib`, and the bench
`benches/spiral.sp` prints L and Q at 17.35 GHz and the self-resonance. The
figures below are from the same run.

| cell                      | turns, w, s, d um | area um2 | wiring fF | L nH, tt | Q, slow_hot | SRF GHz |
|---------------------------|-------------------|---------:|----------:|---------:|------------:|--------:|
| stx_spiral_w4_s2p1_d26_n1 | 1, 4, 2.1, 26     |     4694 |      18.7 |   0.0514 |        8.98 |     430 |
| stx_spiral_w5_s2p1_d60_n2 | 2, 5, 2.1, 60     |    14214 |      51.9 |    0.491 |        12.4 |    89.2 |
| stx_spiral_w5_s2p1_d66_n3 | 3, 5, 2.1, 66     |    19440 |      69.2 |    1.288 |        14.1 |    50.3 |

The mirror, the array and the ladder have benches of their own:
`benches/mirror.sp` prints I_out / (ratio x I_ref) at 20 and 300 uA a
reference unit with the output at 1.0 V, `benches/cmim.sp` the capacitance
of each half at 100 MHz and their ratio, and `benches/ladder.sp` the tap
ratios and the resistance with a driven and b grounded. Each row's limit and
its reason stand in `signoff/primitives.toml` and in the datasheets. The
figures below are from the same run. A ratio range spans the three corners
and sigma is over 40 samples at tt.

| cell                                 | kind, size                      | area um2 | wiring fF | ratio, three corners | ratio sigma |
|--------------------------------------|---------------------------------|---------:|----------:|----------------------|------------:|
| stx_hbt_mirror_nx1_le0p9_x1          | npn13G2 Nx 1, ratio 1, 20 uA    |    513.1 |      19.3 | 0.9974 to 1.0024     |      0.0788 |
| stx_hbt_mirror_nx2_le0p9_x4          | npn13G2 Nx 2, ratio 4, 20 uA    |   1252.4 |      54.1 | 0.9869 to 1.0004     |      0.0787 |
| stx_cmim_array_w7_l7_r1_c4_d1        | 7 um units, 1 x 4, C_a 164.5 fF |   2577.6 |      53.6 | 1.00042 to 1.00051   |     0.00135 |
| stx_cmim_array_w10_l10_r4_c4_d1      | 10 um units, 4 x 4, C_a 1261 fF |   7206.5 |     157.3 | 1.00006 to 1.00007   |     0.00051 |
| stx_rppd_ladder_w1_l4_n8             | 1 x 4 um, 8 segments, 8795 ohm  |    192.2 |      10.8 | t3: 0.374988 to 0.374990 |  0.00136 |
| stx_rppd_ladder_w2_l10_n16_t13_14_15 | 2 x 10 um, 16 segments, 21261 ohm |  820.4 |      59.1 | t14: 0.875017 to 0.875021 | 0.00024 |

The pads are held to their capacitance formula (`stelix::pad_capacitance`),
which reads about 17 % above both Magic and KLayout-PEX. `benches/pad.sp`
prints C = Im(Y) / omega at 17.35 GHz on the extracted netlist.

| cell            | size, shield   | area um2 | formula fF | extracted fF |
|-----------------|----------------|---------:|-----------:|-------------:|
| stx_pad_w60_sh1 | 60 um, Metal1  |   6733.8 |      24.84 |        21.23 |
| stx_pad_w80_sh1 | 80 um, Metal1  |  10416.2 |      39.99 |        34.26 |
| stx_pad_w80_sh0 | 80 um, none    |  10416.2 |      35.92 |        30.67 |

signoff's lvs refuses a cell with no device, so the lone ring is held by the
test `layout-ring-stx_guard_ring_ntap_w10_h6_r1_well`, which finds all four
sides on the ring's net, and each pad by `pad-probe-*`, which finds the pad
one piece on net pad and the shield and ring on net sub. Seven planted
faults under `tests/faults/` are run by signoff. lvs catches a collector
strap of the pair on the wrong bus, an extra turn on every multi-turn spiral
(signoff compares nr_r where the kit deck does not), a dummy ring of the
capacitor array left floating and the ladder's tap labels moved one joint.
The test suite catches the pair's dummies moved in from the row ends, an
open ring side and a mirror row whose reference and output units no longer
share a centroid, which lvs cannot see. These faults run only the test file
that guards them (`tclsh tests/all.tcl layout`, for example). Five more
patches under `tests/faults/` are applied to copies by the test suite
itself: three faults of the tile register, which its Icarus testbench must
fail, and two of the LNA's bias (no start-up injector, a trim decoder on
the raw pins), which the wake bench must fail.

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
2.5 and 2.75 V, the off current, both wake rows and the ringing row hold on
the schematic at the three corners (`doc/noise_match.rst`,
`doc/lna_kick.rst`). mc_yield reads 37 of 40 samples against 95 % and is
listed with its reason (`doc/lna_mc.rst`). `benches/kick.sp` kicks the Q1
collector and the Q3 base and prints the ring ratio, `benches/mc.sp` one
mismatch sample at 2.25 V against the four limits of a pass, and
`benches/iip3.sp` the two-tone IIP3, a stretch row that reads -20.0 dBm at
tt (`doc/lna_iip3.rst`).

The tile register `blocks/lna/control.v` loads the word {`en`, `trim1`,
`trim0`} on a strobe and resets to 000. `benches/wake.sp` runs it under
d_cosim from the library that `make` builds, with 1.2 V bridges onto the
pins. It prints the off current over the four disabled words and the wake
time from the `en` edge to within 1 % of the enabled operating point's
supply current. `benches/trim.sp` prints the supply current at the four
trim codes and `benches/pins.sp` the input levels. The figures of `signoff sim
signoff/lna.toml BENCH --schematic` on 2026-12-22
are listed below, and `doc/lna_control.rst` gives them by corner.

| figure | limit | tt | slow_hot | fast_cold |
|---|---|---:|---:|---:|
| off current, 2.5 V | at most 10 uA | 0.58 nA | 1.92 nA | 0.41 nA |
| wake, 2.5 V | at most 1000 ns | 230 ns | 256 ns | 191 ns |
| wake, -40 C and 2.25 V | at most 1000 ns | 244 ns | 271 ns | 220 ns |
| trim step, % of code 1 | 4 to 8 % | 5.63 to 6.49 | 5.65 to 6.38 | 5.33 to 6.31 |

VIL is 0.454 V and VIH 0.708 V over the three corners at -40 and 85 C and
2.25 and 2.75 V. The RF benches (`sp.sp`, `noise.sp`, `stab.sp`) drive the
pins at 2.5 V, and `tests/trim.test` shows that the LNA draws the same
current within 0.1 % with its pins at 1.2 V.

## 6 Repository

The folders are listed below.

| folder     | contents |
|------------|----------|
| `stelix/`  | the Tcl package, with the generators in `layout/`, the spiral and pad models in `model/` and the LNA sizing steps and bias in `design/` |
| `blocks/lna/` | the generated sizes `sizing.tcl`, the schematic writer `schematic.tcl`, the generated netlist `lna.spice` and the tile register `control.v` |
| `models/`  | `inductor2.lib`, generated by `stelix/model/spiral.tcl` |
| `extract/` | the own extraction of cells with spirals, and the KLayout-PEX install |
| `cells/`   | parameter sets, build script and schematics of the signed-off cells |
| `benches/` | ngspice benches, with `design/` for the sizing sweeps |
| `signoff/` | sign-off configurations, the copied specification and `pending` |
| `doc/`     | datasheets of the primitives, the LNA sizing and noise match (`noise_match.rst`), the enable and trim control (`lna_control.rst`) and the design review table |
| `tests/`   | `all.tcl`, test files, the register's Icarus testbench `control_tb.v`, `cases/` of own inputs, `fixtures/` from other tools, `faults/` |
