jewdac powerup_lo: power-up of the whole DAC from a 1 us supply ramp, 16 uA range (S1, P3, V3, V5)
* The fast end of the supply ramps: the supply detector holds the bias in power-down until the supply
* passes its rising threshold, then the DAC starts as in a wake-up. Runs and figures: benches/powerup.inc
* (code 255 in the controller's sequence, code 0 at the pins); device voltages: the post script.
* Then the displacement share of the code-0 peak: the same 1 us ramp, code 0, with pd held high, so that
* no bias current flows and nothing is steered: what reaches the sensor is the ramp's C dV/dt through
* the output switches' drain junctions and overlap (their wells and the off switches' gates rise with
* vdd). pu_disp0_lsb is its largest output current, in low-range LSB.
.param rng_sel = 0
vcode code 0 255
* Gear integration: trapezoidal rings on the charge of the large gates and leaves a standing
* offset of ~0.2 % of iref (failure notes, V-to-I start-up bench).
.options method=gear
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/power_nodes.inc
.control
set range = 0
set ramp = 1e-6
set tstop = 90e-6
set tmax = 100e-9
.endc
.include $ROOT/benches/powerup.inc
.control
alter vrng dc = 0
alter vcode dc = 0
alter vcontrol dc = 0
alter vpdsel dc = 1
alter vdd dc = 0
alter @vdd[pwl] = [ 0 0 $ramp $supply ]
save v(outl)
option reltol=1e-4
tran 1n 3u 0 $tmax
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
