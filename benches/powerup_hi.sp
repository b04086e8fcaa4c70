jewdac powerup_hi: power-up of the whole DAC from a 1 us supply ramp, 64 uA range (S1, P3, V3, V5)
* As powerup_lo (benches/powerup.inc; device voltages: the post script), without the displacement run.
.param rng_sel = 1
vcode code 0 255
.options method=gear
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/power_nodes.inc
.control
set range = 1
set ramp = 1e-6
set tstop = 70e-6
set tmax = 100e-9
.endc
.include $ROOT/benches/powerup.inc
.end
