* iip3.sp  Two-tone third-order intercept of the LNA

* ------------------------------------------------------------------
* Two tones of pin_dbm each, available power from a 50 ohm source, at
* 17.30 and 17.40 GHz drive in, and out sees a 50 ohm load. The tones
* are two sources in series behind Rsource, so v(src) is their EMF and
* the tone power is read back from it. tests/iip3.test reruns the deck
* at other levels through this parameter. The EMF is written out in
* both source lines, not as a .param of its own, because signoff looks
* for an --at parameter on element lines and misses it in a .param
* expression with spaces.
*
* The step is held to 1 ps. At 2.5 ps the lower IM3 product reads
* 0.5 dB off its 1 ps level, and at 1 ps the intercept is within
* 0.05 dB of a 0.5 ps run.
* The levels take some tens of nanoseconds to settle after the tones
* start, so the spectrum is read on 50 to 60 ns and compared with 40
* to 50 ns.
*
* Each window holds exactly one period of the 100 MHz spacing, so
* every product falls on a bin. spec would apply a Hanning window by
* default, so specwindow is set to none.
* ------------------------------------------------------------------
.param pin_dbm = -40

.include $ROOT/benches/lna_drive.inc
Vtone1  tone  0    dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * 10^(pin_dbm / 10))} 17.3g)
Vtone2  src   tone dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * 10^(pin_dbm / 10))} 17.4g)
Rsource src   in   50
Rload   out   0    50

.control
set num_threads = 1
set specwindow  = none
save v(out) v(src)
tran 1p 60n 40n 1p
set run_plot = $curplot
let run_end  = time[length(time) - 1]
let run_stop = 60n

* ------------------------------------------------------------------
* Spectra at the 28 bins from 16.0 to 18.7 GHz. linearize gives 10001
* points on each window and spec leaves out the first, so it sums
* exactly 10000 points, one period.
* ------------------------------------------------------------------
* earlier window
let lin-tstart = 40n
let lin-tstop  = 50n
linearize v(out)
spec 16g 18.7g 100meg v(out)
set early_plot = $curplot
let early_spectrum = mag(v(out))

* measured window
setplot $run_plot
let lin-tstart = 50n
let lin-tstop  = 60n
linearize v(out) v(src)
spec 16g 18.7g 100meg v(out) v(src)
let out_spectrum    = mag(v(out))
let source_spectrum = mag(v(src))
let early_spectrum  = {$early_plot}.early_spectrum
let run_end         = {$run_plot}.run_end
let run_stop        = {$run_plot}.run_stop

* ------------------------------------------------------------------
* Bins 12 to 15 are 17.2 to 17.5 GHz, the lower IM3 product, the two
* tones and the upper IM3 product. Bins 0 to 6 and 21 to 27 lie seven
* or more bins from both tones, where only products of order 15 and
* up fall, and their greatest level is taken as the numerical floor.
*
* No figure is printed unless the run reached its end, all four
* output levels stand more than 20 dB over the floor (so the floor
* moves an IM3 reading by under 1 dB and the intercept by under
* 0.5 dB) and none moved by more than 0.1 dB from the earlier window.
* tests/iip3.test runs the lines between the two markers on spectra
* of its own, so keep them whole.
* ------------------------------------------------------------------
* iip3 begin
let iip3_bins = (length(out_spectrum) eq 28) * (length(source_spectrum) eq 28) * (length(early_spectrum) eq 28)
if (run_end ge run_stop) * iip3_bins
  let iip3_bin    = vector(28)
  let iip3_floor  = vecmax(out_spectrum * ((iip3_bin le 6) + (iip3_bin ge 21)))
  let iip3_tones  = source_spectrum[13,14]
  let iip3_levels = out_spectrum[12,15]
  let iip3_early  = early_spectrum[12,15]
  let iip3_step   = 10^(0.1 / 20)
  let iip3_clear  = vecmin(iip3_levels) gt 10 * iip3_floor
  let iip3_steady = vecmin((iip3_levels le iip3_early * iip3_step) * (iip3_levels * iip3_step ge iip3_early))
  if (vecmin(iip3_tones) gt 0) * iip3_clear * iip3_steady
    let iip3_pin    = 10 * log10(iip3_tones^2 / (8 * 50) / 1e-3)
    let iip3_out    = 10 * log10(iip3_levels^2 / (2 * 50) / 1e-3)
    let iip3_drift  = vecmax(abs(20 * log10(iip3_levels / iip3_early)))
    let floor_dbm   = 10 * log10(iip3_floor^2 / (2 * 50) / 1e-3)
    let iip3_low    = iip3_pin[0] + (iip3_out[1] - iip3_out[0]) / 2
    let iip3_high   = iip3_pin[1] + (iip3_out[2] - iip3_out[3]) / 2
    let iip3_lower  = iip3_low le iip3_high
    let iip3_worst  = iip3_lower * iip3_low + (1 - iip3_lower) * iip3_high
    let iip3_pin_w  = iip3_lower * iip3_pin[0] + (1 - iip3_lower) * iip3_pin[1]
    let iip3_fund_w = iip3_lower * iip3_out[1] + (1 - iip3_lower) * iip3_out[2]
    let iip3_im3_w  = iip3_lower * iip3_out[0] + (1 - iip3_lower) * iip3_out[3]
    let im3_low     = iip3_out[0]
    let fund_low    = iip3_out[1]
    let fund_high   = iip3_out[2]
    let im3_high    = iip3_out[3]
    echo "iip3_dbm = $&iip3_worst"
    echo "iip3_low_dbm = $&iip3_low"
    echo "iip3_high_dbm = $&iip3_high"
    echo "pin_dbm = $&iip3_pin_w"
    echo "fund_dbm = $&iip3_fund_w"
    echo "im3_dbm = $&iip3_im3_w"
    echo "im3_low_dbm = $&im3_low"
    echo "fund_low_dbm = $&fund_low"
    echo "fund_high_dbm = $&fund_high"
    echo "im3_high_dbm = $&im3_high"
    echo "floor_dbm = $&floor_dbm"
    echo "drift_db = $&iip3_drift"
  else
    echo "iip3: no figures, 17.2 to 17.5 GHz at $&iip3_levels V, 10 ns before at $&iip3_early V, floor $&iip3_floor V, tones $&iip3_tones V"
  end
else
  echo "iip3: no figures, the run ended at $&run_end s of $&run_stop s, or a spectrum does not hold 28 bins"
end
* iip3 end
.endc
.end
