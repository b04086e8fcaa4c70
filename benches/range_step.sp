jewdac range_step: range change at code 255, high to low and back, each range at its own 27 C trim code
* The product holds a trim register for each range and the V-to-I sees the selected range's code, so the
* range select and the trim code change on the same edge. Both 27 C codes come from the trim walk run
* in each range first. One transient at code 255: high range (its code) until 0.5 us, low range (its
* code) until 30.5 us, high range again until 50.5 us; edges of 0.2 ns (50 % at 0.1 ns after each).
* Each figure is the time from the edge to the last exit from +-0.5 LSB of the new range's operating
* point (its nominal LSB); the run fails if the output is outside that band in the last 200 ns before
* the next edge or the end (vbp holds ~45 pF).
* Figures: range_hilo_us, range_lohi_us; the 27 C codes trim_lo and trim_hi.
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
set tk_lo = $trimk
alter vrng dc = 1
set fsnom = 64e-6
.endc
.include $ROOT/benches/trim27.inc
.control
set tk_hi = $trimk
echo "trim_lo = $tk_lo"
echo "trim_hi = $tk_hi"
* Final values: the operating point of each state at code 255, kept as vectors in the const plot
* (k_ilo, k_ihi), seen from every later plot at full precision (settle_band.inc).
alter vcode dc = 255
alter vrng dc = 0
alter vtrim dc = $tk_lo
op
let iop = v(outl) / 4000
set opplot = $curplot
setplot const
let k_ilo = {$opplot}.iop
alter vrng dc = 1
alter vtrim dc = $tk_hi
op
let iop = v(outl) / 4000
set opplot = $curplot
setplot const
let k_ihi = {$opplot}.iop
* The transient starts from the high range's operating point.
alter @vrng[pwl] = [ 0 1 0.5u 1 0.5002u 0 30.5u 0 30.5002u 1 ]
alter @vtrim[pwl] = [ 0 $tk_hi 0.5u $tk_hi 0.5002u $tk_lo 30.5u $tk_lo 30.5002u $tk_hi ]
save v(outl) v(ready) v(vdd)
* tmax 40 ns: against 10 ns, the figures move by less than 5 ns (notes on dynamics).
tran 1n 50.5u 0 40n
set band_what = "high to low"
set band_t0 = 0.5001e-6
set band_t1 = 30.5e-6
set band_ifin = k_ilo
let lsb = 16e-6 / 255
set band_lsb = "$&lsb"
.endc
.include $ROOT/benches/settle_band.inc
.control
let range_hilo_us = band_settle * 1e6
let end_hilo_lsb = band_endmax
echo "end_hilo_lsb = $&end_hilo_lsb"
echo "range_hilo_us = $&range_hilo_us"
set band_what = "low to high"
set band_t0 = 30.5001e-6
set band_t1 = 50.5e-6
set band_ifin = k_ihi
let lsb = 64e-6 / 255
set band_lsb = "$&lsb"
.endc
.include $ROOT/benches/settle_band.inc
.control
let range_lohi_us = band_settle * 1e6
let end_lohi_lsb = band_endmax
echo "end_lohi_lsb = $&end_lohi_lsb"
echo "range_lohi_us = $&range_lohi_us"
* ready during each change (design notes on the power sequence, section "ready"): the
* time it spends below half the supply after each edge, in us (0: it stays high)
let rlow = v(ready) lt (v(vdd) / 2)
let rlow_hilo = integ(rlow * (time ge 0.5e-6) * (time le 30.5e-6))
let rlow_lohi = integ(rlow * (time ge 30.5e-6))
let ready_low_hilo_us = rlow_hilo[length(rlow_hilo) - 1] * 1e6
let ready_low_lohi_us = rlow_lohi[length(rlow_lohi) - 1] * 1e6
echo "ready_low_hilo_us = $&ready_low_hilo_us"
echo "ready_low_lohi_us = $&ready_low_lohi_us"
.endc
.end
