jewdac brownout_fast_hi: supply dip to 1.3 V with 1 us edges, code 255, 64 uA range (design review V2)
* Runs and figures: benches/brownout.inc (reported: the detector's lag shows on a 0.5 V/us edge);
* device voltages: the post script.
.param rng_sel = 1
vcode code 0 255
.options method=gear
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/power_nodes.inc
.control
set range = 1
set edge = 1e-6
set tstop = 90e-6
set tmax = 100e-9
.endc
.include $ROOT/benches/brownout.inc
.end
