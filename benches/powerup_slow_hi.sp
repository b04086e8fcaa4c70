jewdac powerup_slow_hi: power-up of the whole DAC from a 1 ms supply ramp, 64 uA range (S1, V1, V4)
* The slow end of the supply ramps: the supply detector holds the bias in power-down until the supply
* passes its rising threshold (~1.58 V), near the end of the ramp, and the DAC then starts as in a
* wake-up. Runs and figures: benches/powerup.inc (code 255 in the controller's sequence, code 0 at the
* pins; code 0 counts in the overshoot here: the displacement current of this ramp is a thousandth of
* the 1 us ramp's); device voltages: the post script.
.param rng_sel = 1
vcode code 0 255
.options method=gear
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/power_nodes.inc
.control
set range = 1
set ramp = 1e-3
set tstop = 1.08e-3
set tmax = 1e-6
.endc
.include $ROOT/benches/powerup.inc
.end
