jewdac sweep_lo: 256-code DC sweep of the whole DAC on transistors, 16 uA range, trimmed at 27 C
.param rng_sel = 0
vcode code 0 0
.save i(vsense) i(vdump) v(code) i(vhs)
.include $ROOT/benches/fixture.inc
.param fsnom_hold = 16e-6
.include $ROOT/benches/load_hold.inc
.control
set fsnom = 16e-6
.endc
.include $ROOT/benches/trim27.inc
.include $ROOT/benches/sweep.inc
.end
