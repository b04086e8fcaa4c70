jewdac powerup_slow: power-up of the whole DAC from a 1 ms supply ramp, both ranges, codes 255 and 0 (S1)
* The slow end of the supply ramps: the bias comes up while the supply is still rising, so ready rises
* before the ramp ends and the controller's release (ready plus 20 us: SETTLE_CYCLES = 200 of
* rtl/jewdac_ctrl.sv at 10 MHz) can fall inside the ramp. The runs and figures are benches/powerup.inc's:
* pu_overshoot_lsb (code 0 included: with this ramp the displacement current is a thousandth of the
* 1 us ramp's), pu_rail_v, pu_release_lsb (to 45 us after the ramp), pu_ready_us (negative: before the
* end of the ramp), pu_peak0_lsb (the code-0 runs' largest output current, row <= 0.5 LSB).
.param rng_sel = 0
vcode code 0 255
.options method=gear
.include $ROOT/benches/fixture.inc
.control
set pu_ramp = 1e-3
set pu_tstop = 1.045e-3
set pu_tmax = 1e-6
set pu_twait = 20e-6
.endc
.include $ROOT/benches/powerup.inc
.end
