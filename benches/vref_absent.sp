jewdac vref_absent: power-up with the reference absent, both ranges, code 255 at the pins (design review V1)
* A reference that is absent or comes up after the supply: vref's source at 0 V, supply ramp 0 to the
* corner's supply in 1 us, code 255 at the pins (no controller), trim 28. The supply detector's
* reference check keeps the DAC in power-down: ready stays low and the output near zero.
* Figures (the worse range), from 1 us after the ramp's end (the ramp's displacement current through the
* output switches' junctions has then decayed through the load's 20 ns for 50 time constants):
* va_ready_v (ready's highest voltage), va_out_lsb (largest output current, in nominal LSB of the range).
.param rng_sel = 0
vcode code 0 255
.options method=gear
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let supply = v(vdd)
set supply = "$&supply"
alter vrefs dc = 0
setplot const
let va_ready = 0
let va_out = 0
foreach va_range 0 1
  alter vrng dc = $va_range
  alter vdd dc = 0
  alter @vdd[pwl] = [ 0 0 1e-6 $supply ]
  save v(outl) v(ready)
  option reltol=1e-4
  tran 1n 40e-6 0 100e-9
  option reltol=1e-6
  let npts = 0
  let npts = length(time)
  if npts lt 100
    echo "vref_absent: range $va_range: the transient did not run"
    quit 1
  end
  let after = time ge 2e-6
  let rdy = vecmax(v(ready) * after)
  let out = vecmax(v(outl) * after) / 4000 / (16e-6 / 255 * (1 + 3 * $va_range))
  echo "vref_absent run: range $va_range (1 high): ready at most $&rdy V, output at most $&out LSB"
  if rdy gt const.va_ready
    let const.va_ready = rdy
  end
  if out gt const.va_out
    let const.va_out = out
  end
  setplot const
  destroy all
end
echo "va_ready_v = $&va_ready"
echo "va_out_lsb = $&va_out"
.endc
.end
