jewdac powerup: start-up of the whole DAC from a supply ramp, code 255, low range, trimmed at 27 C (F7)
* The part is trimmed at 27 C (the walk), then the supply source vdd starts at 0 V (the transient's
* operating point is taken there) and ramps linearly to the corner's supply in 1 us, the fast end of
* F7's 1 us .. 100 us ramps: after a fast ramp the bias still has all of its start-up ahead of it, so the
* time after the ramp is the longest; a slow ramp hides it inside the ramp. Every logic input follows
* v(vdd) (fixture), so data, trim and range are valid as the supply comes up; vref is 0.400 V through
* 10 kOhm throughout (the reference is up before the supply). Low range: iref is a quarter of the
* high range's (2 uA), and vbp's ~45 pF comes up about twice as slowly (the same bench in the high range:
* 12.8 us at tt, against 26.9 us; notes on dynamics). Code 255: the full-scale current, the largest in
* LSB to settle. The figure is the time from the end of the ramp until the sensor current stays within
* 0.5 LSB (nominal low-range LSB) of its operating point at the full supply; the run fails if the
* output is outside that band anywhere in the last 200 ns of the 60 us after the ramp.
* Figures: powerup_us, powerup_peak_pct (the largest output current during start-up, in % of the
* operating point); the 27 C trim code trim_lo; then the same ramp at code 0 (the controller's reset
* code): powerup_peak0_lsb, the largest output current on the way up, and powerup_end0_lsb at the end.
.param rng_sel = 0
vcode code 0 255
* Gear integration: trapezoidal rings on the charge of the large gates and leaves a standing
* offset of ~0.2 % of iref (failure notes, V-to-I start-up bench).
.options method=gear
.include $ROOT/benches/fixture.inc
.control
set fsnom = 16e-6
.endc
.include $ROOT/benches/trim27.inc
.control
echo "trim_lo = $trimk"
* The final value: the operating point at the full supply, code 255, trimmed, kept as a vector in the
* const plot (k_ifin), seen from every later plot at full precision (settle_band.inc).
alter vcode dc = 255
op
let vsup = v(vdd)
set vsup = "$&vsup"
let iop = v(outl) / 4000
set opplot = $curplot
setplot const
let k_ifin = {$opplot}.iop
set band_ifin = k_ifin
* The transient starts from the operating point at 0 V supply (the DC value is the PWL's first).
alter vdd dc = 0
alter @vdd[pwl] = [ 0 0 1u $vsup ]
save v(outl)
* tmax 40 ns: against 10 ns, the range-change figures move by less than 5 ns (notes on dynamics).
tran 1n 61u 0 40n
set band_what = "power-up"
set band_t0 = 1e-6
set band_t1 = 61e-6
let lsb = 16e-6 / 255
set band_lsb = "$&lsb"
.endc
.include $ROOT/benches/settle_band.inc
.control
let powerup_us = band_settle * 1e6
let end_lsb = band_endmax
* The largest output current on the way up, in % of the operating point (reported: the sensor sees it).
let powerup_peak_pct = vecmax(v(outl)) / 4000 / k_ifin * 100
echo "end_lsb = $&end_lsb"
echo "powerup_us = $&powerup_us"
echo "powerup_peak_pct = $&powerup_peak_pct"
* ---- The same power-up at code 0, the controller's reset code (rtl/jewdac_ctrl.sv): every element
* steered to dump. The figure is the largest current that reaches the sensor on the way up, in LSB.
alter vcode dc = 0
tran 1n 61u 0 40n
let powerup_peak0_lsb = vecmax(v(outl)) / 4000 / (16e-6 / 255)
let powerup_end0_lsb = v(outl)[length(v(outl)) - 1] / 4000 / (16e-6 / 255)
echo "powerup_peak0_lsb = $&powerup_peak0_lsb"
echo "powerup_end0_lsb = $&powerup_end0_lsb"
.endc
.end
