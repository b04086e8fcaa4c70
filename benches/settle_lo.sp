jewdac settle_lo: code 127 to 128 on transistors, 16 uA range, trimmed at 27 C
.param rng_sel = 0
vcode code 0 dc 127 pwl(0 127 200n 127 200.2n 128)
* Gear integration: trapezoidal rings on the charge of the large gates and leaves a standing
* offset of ~0.2 % of iref (failure notes, V-to-I start-up bench).
.options method=gear
.include $ROOT/benches/fixture.inc
.control
set fsnom = 16e-6
.endc
.include $ROOT/benches/trim27.inc
.include $ROOT/benches/settle.inc
.end
