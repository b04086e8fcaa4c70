* Midscale step 127 -> 128 (shared by settle_lo and settle_hi), trimmed at 27 C first.
* vcode steps at 200 ns (its 50 % point, code 127.5, is the input edge at 200.1 ns; all bits change
* together). The currents I127 and I128 are the operating points at codes 127 and 128.
* Settling (settle_ns): from the input edge to the last exit of the sensor current v(outl)/4k from
*   +-0.5 LSB (nominal LSB) of I128; the run fails if the output is outside that band anywhere in the
*   last 200 ns of the 2.7 us run (settle_band.inc), or if it did not start from I127.
* Glitch (design review R2): the output is compared with the ideal response of the load, 4 kOhm || 5 pF
*   (tau 20 ns), to a step of current from I127 to I128 at the input edge:
*     v_ideal(t) = 4k x (I127 + (I128 - I127) (1 - exp(-(t - t_edge)/tau))), t > t_edge.
*   glitch_pvs: integral of |v(outl) - v_ideal| over the run, pV*s (the area beyond the load's own
*     response; the specification's straight step would count the load's 1 LSB x 4k x tau as glitch).
*   glitch_signed_pvs: the same integral, signed (positive: more output than the ideal step).
*   glitch_charge_fc: the charge that the DAC delivered to the load beyond an ideal current step,
*     integral of (i_out - i_ideal) = glitch_signed / 4k + 5 pF x (departure at the end - at the start), fC.
*   glitch_step_pvs: the earlier figure, integral of |v(outl) - straight step| (the step at the edge), pV*s.
* Needs the control variable fsnom (nominal full scale, A).
.control
let lsbnom = $fsnom / 255
set band_lsb = "$&lsbnom"
* No transient fallback for the operating points (failure notes, entry 6).
optran 1 1 1 0 10u 0
* I127 and I128 are kept as vectors in the const plot (k_i127, k_i128), seen from every later plot at
* full precision (a number in a variable keeps 6 digits: settle_band.inc).
alter vcode dc = 127
op
let iop = v(outl) / 4000
set opplot = $curplot
setplot const
let k_i127 = {$opplot}.iop
alter vcode dc = 128
op
let iop = v(outl) / 4000
set opplot = $curplot
setplot const
let k_i128 = {$opplot}.iop
save v(outl)
tran 0.2n 2.7u 0 1n
let tedge = 200.1e-9
let tau = 4000 * 5e-12
* The run must start from the operating point at code 127 (within 0.01 LSB, well before the edge).
let istart = -1
meas tran istart find v(outl) at=150e-9 > /dev/null
let dstart = abs(istart/4000 - k_i127) / lsbnom
if dstart gt 0.01
  echo "settle: the run did not start from the operating point at code 127 ($&dstart LSB off)"
  quit 1
end
let post = time gt tedge
let videal = 4000 * (k_i127 + (k_i128 - k_i127) * post * (1 - exp(-(time - tedge) * post / tau)))
let gdev = v(outl) - videal
let garea = integ(abs(gdev))
let gsign = integ(gdev)
let vstep = 4000 * (k_i127 + (k_i128 - k_i127) * post)
let sarea = integ(abs(v(outl) - vstep))
let nend = length(gdev) - 1
let glitch_pvs = garea[nend] * 1e12
let glitch_signed_pvs = gsign[nend] * 1e12
let glitch_charge_fc = (gsign[nend] / 4000 + 5e-12 * (gdev[nend] - gdev[0])) * 1e15
let glitch_step_pvs = sarea[nend] * 1e12
* The step for the datasheet (settle_step.txt in the run's folder), from 180 ns to 400 ns: columns
* time (s), output current less I128 (LSB), time, the ideal response less I128 (LSB). Written from a
* plot of its own (wrdata pairs every vector with its plot's scale); the transient's plot is restored.
let ds_dev = (v(outl) / 4000 - k_i128) / lsbnom
let ds_ideal = (videal / 4000 - k_i128) / lsbnom
let ds_n0 = floor(mean(time lt 180e-9) * length(time) + 0.5)
let ds_n1 = floor(mean(time le 400e-9) * length(time) + 0.5) - 1
set ds_tran = $curplot
setplot new
let ds_time = {$ds_tran}.time[{$ds_tran}.ds_n0,{$ds_tran}.ds_n1]
let ds_out = {$ds_tran}.ds_dev[{$ds_tran}.ds_n0,{$ds_tran}.ds_n1]
let ds_ref = {$ds_tran}.ds_ideal[{$ds_tran}.ds_n0,{$ds_tran}.ds_n1]
setscale ds_time
wrdata settle_step.txt ds_out ds_ref
setplot $ds_tran
set band_what = "code 127 to 128"
set band_t0 = 200.1e-9
set band_t1 = 2.7e-6
set band_ifin = k_i128
.endc
.include $ROOT/benches/settle_band.inc
.control
let settle_ns = band_settle * 1e9
let end_dev_lsb = band_endmax
echo "end_dev_lsb = $&end_dev_lsb"
echo "settle_ns = $&settle_ns"
echo "glitch_pvs = $&glitch_pvs"
echo "glitch_signed_pvs = $&glitch_signed_pvs"
echo "glitch_charge_fc = $&glitch_charge_fc"
echo "glitch_step_pvs = $&glitch_step_pvs"
.endc
