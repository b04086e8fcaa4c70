jewdac powerup: power-up of the whole DAC from a 1 us supply ramp, both ranges, codes 255 and 0 (S1, P3)
* The fast end of F7's 1 us .. 100 us ramps: the bias has all of its start-up after the ramp. The runs
* and figures are benches/powerup.inc's (every corner): pu_overshoot_lsb, pu_rail_v, pu_release_lsb,
* pu_ready_us, pu_peak0_lsb. The controller's release is ready's rise plus its settle wait, 20 us
* (SETTLE_CYCLES = 200 of rtl/jewdac_ctrl.sv at 10 MHz; a test keeps the two equal).
* Then the displacement share of the code-0 peak: the same 1 us ramp, low range, code 0, with pd held
* high, so that no bias current flows and nothing is steered: what reaches the sensor is the ramp's
* C dV/dt through the output switches' drain junctions and overlap (their wells and the off switches'
* gates rise with vdd). pu_disp0_lsb is its largest output current, in low-range LSB.
.param rng_sel = 0
vcode code 0 255
* Gear integration: trapezoidal rings on the charge of the large gates and leaves a standing
* offset of ~0.2 % of iref (failure notes, V-to-I start-up bench).
.options method=gear
.include $ROOT/benches/fixture.inc
.control
set pu_ramp = 1e-6
set pu_tstop = 58e-6
set pu_tmax = 100e-9
set pu_twait = 20e-6
.endc
.include $ROOT/benches/powerup.inc
.control
alter vrng dc = 0
alter vcode dc = 0
alter vpdsel dc = 1
alter vdd dc = 0
alter @vdd[pwl] = [ 0 0 $pu_ramp $pu_vsup ]
save v(outl)
option reltol=1e-4
tran 1n 3u 0 $pu_tmax
let npts = 0
let npts = length(time)
if npts lt 100
  echo "powerup: the displacement run did not run"
  quit 1
end
let pu_disp0_lsb = vecmax(v(outl)) / 4000 / (16e-6 / 255)
echo "pu_disp0_lsb = $&pu_disp0_lsb"
.endc
.end
