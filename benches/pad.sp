* pad.sp  Capacitance of the signal pads at 17.35 GHz

* ------------------------------------------------------------------
* Each pad is driven by a 1 V AC source with its ring grounded, so
* the source current is the pad's admittance Y, and C = Im(Y) / omega.
* The current of a source flows from its + node through it, so the
* pad's current is the negative of i(V).
* ------------------------------------------------------------------
Xw60_sh1 pad1 0 stx_pad_w60_sh1
Xw80_sh1 pad2 0 stx_pad_w80_sh1
Xw80_sh0 pad3 0 stx_pad_w80_sh0
Vdrive1  pad1 0 dc 0 ac 1
Vdrive2  pad2 0 dc 0 ac 1
Vdrive3  pad3 0 dc 0 ac 1

.control
set num_threads = 1
ac lin 1 17.35e9 17.35e9
let omega = 2 * pi * 17.35e9
let c_w60_sh1 = -imag(i(vdrive1)) / omega * 1e15
let c_w80_sh1 = -imag(i(vdrive2)) / omega * 1e15
let c_w80_sh0 = -imag(i(vdrive3)) / omega * 1e15
echo "c_w60_sh1_ff = $&c_w60_sh1"
echo "c_w80_sh1_ff = $&c_w80_sh1"
echo "c_w80_sh0_ff = $&c_w80_sh0"
.endc
.end
