jewdac supply_hi: supply sweeps of the whole DAC, code 255, 64 uA range (design review V1)
* Down from the corner's supply to 1.0 V and back, at trim codes 28, the 27 C trimmed code, 0 and 63:
* the output while ready is high, ready's thresholds, and the DAC's floor with the detector's output
* held low (benches/supply.inc).
.param rng_sel = 1
vcode code 0 255
.save i(vsense) v(ready) v(vdd)
.include $ROOT/benches/fixture.inc
.control
set fsnom = 64e-6
.endc
.include $ROOT/benches/trim27.inc
.include $ROOT/benches/supply.inc
.end
