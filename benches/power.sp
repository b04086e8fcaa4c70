jewdac power: static supply power less the array current to out and dump, both ranges, trimmed at 27 C
* Taken from a transient (a failed operating point would silently become a transient one), averaged over
* its last microsecond at code 128. Power = VDD x (supply current - out current - dump current);
* the row takes the worse range. Each range is trimmed at 27 C before it is measured.
.param rng_sel = 0
vcode code 0 128
* Gear integration: trapezoidal rings on the charge of the large gates and leaves a standing
* offset of ~0.2 % of iref (failure notes, V-to-I start-up bench).
.options method=gear
.include $ROOT/benches/fixture.inc
.control
set fsnom = 16e-6
.endc
.include $ROOT/benches/trim27.inc
.control
alter vcode dc = 128
tran 10n 2u 0 10n
meas tran vsup avg v(vdd) from=1u to=2u > /dev/null
meas tran isup avg i(vdd) from=1u to=2u > /dev/null
meas tran iout avg i(vsense) from=1u to=2u > /dev/null
meas tran idump avg i(vdump) from=1u to=2u > /dev/null
let p_lo = vsup * (-isup - iout - idump) * 1e6
set p_lo = "$&p_lo"
set vsup = "$&vsup"
echo "power_lo_uw = $p_lo"
* the high range from the circuit's initial state: its first operating point, solved from the low
* range's running state, found a DAC that did not run (design failure notes, entry 67); reset keeps the
* run's mismatch draw and drops the alters, which trim27.inc sets again
reset
alter vrng dc = 1
set fsnom = 64e-6
.endc
.include $ROOT/benches/trim27.inc
.control
alter vcode dc = 128
tran 10n 2u 0 10n
meas tran vsup avg v(vdd) from=1u to=2u > /dev/null
meas tran isup avg i(vdd) from=1u to=2u > /dev/null
meas tran iout avg i(vsense) from=1u to=2u > /dev/null
meas tran idump avg i(vdump) from=1u to=2u > /dev/null
let p_hi = vsup * (-isup - iout - idump) * 1e6
echo "power_hi_uw = $&p_hi"
let p_lo = $p_lo
let power_uw = p_lo
if p_hi gt p_lo
  let power_uw = p_hi
end
echo "power_uw = $&power_uw"
.endc
.end
