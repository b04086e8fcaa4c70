jewdac sweep_hi: 256-code DC sweep of the whole DAC on transistors, 64 uA range, trimmed at 27 C
.param rng_sel = 1
vcode code 0 0
.save i(vsense) i(vdump) v(code) i(vhs)
.include $ROOT/benches/fixture.inc
.param fsnom_hold = 64e-6
.include $ROOT/benches/load_hold.inc
.control
set fsnom = 64e-6
.endc
.include $ROOT/benches/trim27.inc
.include $ROOT/benches/sweep.inc
.end
