jewdac trim_step: trim-code steps of 32 codes and of one code at code 255, low range
* The trim search (F8) starts at the unity-gain code 28 (rct measures there), jumps to the predicted
* code (up to ~28 codes away for a +-20 % error) and then steps one code at a time. Steps that lower
* the current settle slower than those that raise it (the reference units' gm at the new, smaller
* current sets vbp's recovery): a first run of both directions, at each corner, had 28 -> 60 settle
* 4 to 7 % faster than 60 -> 28 (notes on dynamics). So the 32-code step is 60 -> 28 (t5 alone changes),
* and the one-code steps go both ways (28 -> 29, 29 -> 28). No trim walk: the codes are the search's own.
* Low range: its vbp node carries a quarter of the high range's current, so it recovers slowest
* (range_step: high to low takes 1.75 to 1.9 times as long as low to high).
* One transient at code 255: trim 60 until 0.5 us, 28 until 20.5 us, 29 until 28.5 us, 28 until
* 36.5 us; edges of 0.2 ns (50 % at 0.1 ns after each). The trim source ramps through the codes
* between (fixture), so the 32-code step makes 63 bit edges within its 0.2 ns: most of the run time.
* Each figure is the time from the edge to the last exit from +-0.5 LSB (nominal low-range LSB) of the
* new code's operating point; the run fails if the output is outside that band in the last 200 ns
* before the next edge or the end.
* Figures: trim_dn32_us, trim_up1_us, trim_dn1_us; the rows' trim_32_us (= trim_dn32_us) and
* trim_1_us (the worse one-code step).
.param rng_sel = 0
vcode code 0 255
* Gear integration: trapezoidal rings on the charge of the large gates and leaves a standing
* offset of ~0.2 % of iref (failure notes, V-to-I start-up bench).
.options method=gear
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
* No transient fallback for the operating points (failure notes, entry 6).
optran 1 1 1 0 10u 0
* Final values: the operating point at each trim code, code 255, kept as vectors in the const plot
* (k_i28, k_i29), seen from every later plot at full precision (settle_band.inc).
alter vtrim dc = 29
op
let iop = v(outl) / 4000
set opplot = $curplot
setplot const
let k_i29 = {$opplot}.iop
alter vtrim dc = 28
op
let iop = v(outl) / 4000
set opplot = $curplot
setplot const
let k_i28 = {$opplot}.iop
let lsb = 16e-6 / 255
set band_lsb = "$&lsb"
* The transient starts from the operating point at trim 60 (its DC value is the PWL's first).
alter vtrim dc = 60
alter @vtrim[pwl] = [ 0 60 0.5u 60 0.5002u 28 20.5u 28 20.5002u 29 28.5u 29 28.5002u 28 ]
save v(outl)
* tmax 40 ns: against 10 ns, the range-change figures move by less than 5 ns (notes on dynamics).
tran 1n 36.5u 0 40n
set band_what = "trim 60 to 28"
set band_t0 = 0.5001e-6
set band_t1 = 20.5e-6
set band_ifin = k_i28
.endc
.include $ROOT/benches/settle_band.inc
.control
let trim_dn32_us = band_settle * 1e6
set band_what = "trim 28 to 29"
set band_t0 = 20.5001e-6
set band_t1 = 28.5e-6
set band_ifin = k_i29
.endc
.include $ROOT/benches/settle_band.inc
.control
let trim_up1_us = band_settle * 1e6
set band_what = "trim 29 to 28"
set band_t0 = 28.5001e-6
set band_t1 = 36.5e-6
set band_ifin = k_i28
.endc
.include $ROOT/benches/settle_band.inc
.control
let trim_dn1_us = band_settle * 1e6
let trim_1_us = trim_up1_us
if trim_dn1_us gt trim_up1_us
  let trim_1_us = trim_dn1_us
end
let trim_32_us = trim_dn32_us
echo "trim_dn32_us = $&trim_dn32_us"
echo "trim_up1_us = $&trim_up1_us"
echo "trim_dn1_us = $&trim_dn1_us"
echo "trim_32_us = $&trim_32_us"
echo "trim_1_us = $&trim_1_us"
.endc
.end
