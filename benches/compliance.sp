jewdac compliance: 64 uA range, code 255, output held from 0 to 0.7 V, trimmed at 27 C
* The row is judged at 1.62 V, slow, -40 C. The part is first trimmed at 27 C to 64 uA (review of the plan,
* second round, case 1), so the stack is judged at the full scale it runs at, not the untrimmed ~55 uA.
* The hold source vhold reaches the load node through rhold: 1 TOhm while trimming (the load is the sensor
* model), 1 mOhm while the output is held.
.param rng_sel = 1
vcode code 0 255
rhold outl hold 1e12
vhold hold 0 0
.include $ROOT/benches/fixture.inc
.control
set fsnom = 64e-6
.endc
.include $ROOT/benches/trim27.inc
.control
let fs27 = $trimerr
echo "fs27_err_lsb = $&fs27"
if abs(fs27) gt 1
  echo "compliance: the 27 C trim leaves I(255) $&fs27 LSB from 64 uA, outside 1 LSB"
  quit 1
end
alter vcode dc = 255
alter rhold = 1e-3
dc vhold 0 0.7 0.05
let iout = i(vsense)
let n = length(iout)
if n lt 15
  echo "compliance: only $&n of 15 output voltages converged"
  quit 1
end
* The curve for the datasheet, in the run's folder: columns hold voltage, output current (A), hold
* voltage, load-node voltage (V).
wrdata compliance_iv.txt iout v(outl)
let delta_lsb = vecmax(abs(iout - iout[0])) / (64e-6/255)
let ifs0_ua = iout[0] * 1e6
echo "ifs0_ua = $&ifs0_ua"
echo "delta_lsb = $&delta_lsb"
.endc
.end
