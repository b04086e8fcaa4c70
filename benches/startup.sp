jewdac_vtoi: start-up of the V-to-I alone from a supply ramp, iref pin held at 0.25 V (part of F7)
* What runs: the V-to-I cell only. Its iref pin is held at 0.25 V by a source, so the bias generator and
* the array (vbp, ~45 pF) are not simulated and the pin does not rise with them: this shows that the
* op-amp's bias, the loop, the fold and the mirror's regulator come up to their DC state from a ramped
* supply, not that the DAC does. The whole DAC's power-up is another bench (review finding R7).
* Supply ramps from 0 to {vdd} in 1 us and in 100 us, then 20 us to settle; both ranges, trim 0
* and 63. vref is 0.400 V through 10 kOhm throughout (the reference is up before the supply);
* logic inputs follow the supply.
* For each case, iref at the end of ramp + settle against iref from .op at the full supply:
* startup_<range>_k<code>_<ramp>_pct, and startup_err_pct, the largest |difference| in % of
* the .op value (F7: <= 0.5); startup_settle_us, over the cases, the time from the end of the
* ramp to iref's last exit from 1 % of its .op value.
* Gear integration: the trapezoidal rule left a standing 0.2 % offset on the sink's current
* (node voltages within 1 uV of .op) from ringing on the large gates' charge.
.param tramp = 1u
.param dcmode = 1
.param krng = 1
.param kcode = 0
bvdd vdd 0 v = {vdd}*(dcmode + (1 - dcmode)*min(time/tramp, 1))
vss vss 0 0
vsrc vsrc 0 0.4
rsrc vsrc vref 10k
erng rng 0 vdd 0 {krng}
et5 t5 0 vdd 0 {kcode}
et4 t4 0 vdd 0 {kcode}
et3 t3 0 vdd 0 {kcode}
et2 t2 0 vdd 0 {kcode}
et1 t1 0 vdd 0 {kcode}
et0 t0 0 vdd 0 {kcode}
viref iref 0 0.25
.include $ROOT/cells/jewdac_vtoi.spice
* pd held low (running); ibc, the bias block's 4 LSB, into a 0.5 V source (the bias block's NMOS
* diode sits near there)
vibc ibc vss 0.5
xvtoi vdd vss vref rng vss t5 t4 t3 t2 t1 t0 iref ibc jewdac_vtoi
.options reltol=1e-5 method=gear
.control
set num_threads=1
set emax = 0
set tmax = 0
* ---- hi_k0
alterparam krng = 1
alterparam kcode = 0
alterparam dcmode = 1
reset
op
let iop = -i(viref)
set iop = "$&iop"
alterparam dcmode = 0
alterparam tramp = 1u
reset
tran 10n 21u 0 20n
let il = -i(viref)
let e = (il[length(il) - 1]/$iop - 1)*100
echo "startup_hi_k0_r1us_pct = $&e"
let a = (abs(e) + $emax + abs(abs(e) - $emax))/2
set emax = "$&a"
let dev = abs(il/$iop - 1)
let tt = time
let i = length(dev) - 1
let ts = 0
while i >= 0
  if dev[i] > 0.01
    let ts = tt[i]*1e6
    let i = -1
  end
  let i = i - 1
end
let ts = ts - 1
let ts = (ts + abs(ts))/2
let a = (ts + $tmax + abs(ts - $tmax))/2
set tmax = "$&a"
alterparam dcmode = 0
alterparam tramp = 100u
reset
tran 10n 120u 0 100n
let il = -i(viref)
let e = (il[length(il) - 1]/$iop - 1)*100
echo "startup_hi_k0_r100us_pct = $&e"
let a = (abs(e) + $emax + abs(abs(e) - $emax))/2
set emax = "$&a"
let dev = abs(il/$iop - 1)
let tt = time
let i = length(dev) - 1
let ts = 0
while i >= 0
  if dev[i] > 0.01
    let ts = tt[i]*1e6
    let i = -1
  end
  let i = i - 1
end
let ts = ts - 100
let ts = (ts + abs(ts))/2
let a = (ts + $tmax + abs(ts - $tmax))/2
set tmax = "$&a"
* ---- hi_k63
alterparam krng = 1
alterparam kcode = 1
alterparam dcmode = 1
reset
op
let iop = -i(viref)
set iop = "$&iop"
alterparam dcmode = 0
alterparam tramp = 1u
reset
tran 10n 21u 0 20n
let il = -i(viref)
let e = (il[length(il) - 1]/$iop - 1)*100
echo "startup_hi_k63_r1us_pct = $&e"
let a = (abs(e) + $emax + abs(abs(e) - $emax))/2
set emax = "$&a"
let dev = abs(il/$iop - 1)
let tt = time
let i = length(dev) - 1
let ts = 0
while i >= 0
  if dev[i] > 0.01
    let ts = tt[i]*1e6
    let i = -1
  end
  let i = i - 1
end
let ts = ts - 1
let ts = (ts + abs(ts))/2
let a = (ts + $tmax + abs(ts - $tmax))/2
set tmax = "$&a"
alterparam dcmode = 0
alterparam tramp = 100u
reset
tran 10n 120u 0 100n
let il = -i(viref)
let e = (il[length(il) - 1]/$iop - 1)*100
echo "startup_hi_k63_r100us_pct = $&e"
let a = (abs(e) + $emax + abs(abs(e) - $emax))/2
set emax = "$&a"
let dev = abs(il/$iop - 1)
let tt = time
let i = length(dev) - 1
let ts = 0
while i >= 0
  if dev[i] > 0.01
    let ts = tt[i]*1e6
    let i = -1
  end
  let i = i - 1
end
let ts = ts - 100
let ts = (ts + abs(ts))/2
let a = (ts + $tmax + abs(ts - $tmax))/2
set tmax = "$&a"
* ---- lo_k0
alterparam krng = 0
alterparam kcode = 0
alterparam dcmode = 1
reset
op
let iop = -i(viref)
set iop = "$&iop"
alterparam dcmode = 0
alterparam tramp = 1u
reset
tran 10n 21u 0 20n
let il = -i(viref)
let e = (il[length(il) - 1]/$iop - 1)*100
echo "startup_lo_k0_r1us_pct = $&e"
let a = (abs(e) + $emax + abs(abs(e) - $emax))/2
set emax = "$&a"
let dev = abs(il/$iop - 1)
let tt = time
let i = length(dev) - 1
let ts = 0
while i >= 0
  if dev[i] > 0.01
    let ts = tt[i]*1e6
    let i = -1
  end
  let i = i - 1
end
let ts = ts - 1
let ts = (ts + abs(ts))/2
let a = (ts + $tmax + abs(ts - $tmax))/2
set tmax = "$&a"
alterparam dcmode = 0
alterparam tramp = 100u
reset
tran 10n 120u 0 100n
let il = -i(viref)
let e = (il[length(il) - 1]/$iop - 1)*100
echo "startup_lo_k0_r100us_pct = $&e"
let a = (abs(e) + $emax + abs(abs(e) - $emax))/2
set emax = "$&a"
let dev = abs(il/$iop - 1)
let tt = time
let i = length(dev) - 1
let ts = 0
while i >= 0
  if dev[i] > 0.01
    let ts = tt[i]*1e6
    let i = -1
  end
  let i = i - 1
end
let ts = ts - 100
let ts = (ts + abs(ts))/2
let a = (ts + $tmax + abs(ts - $tmax))/2
set tmax = "$&a"
* ---- lo_k63
alterparam krng = 0
alterparam kcode = 1
alterparam dcmode = 1
reset
op
let iop = -i(viref)
set iop = "$&iop"
alterparam dcmode = 0
alterparam tramp = 1u
reset
tran 10n 21u 0 20n
let il = -i(viref)
let e = (il[length(il) - 1]/$iop - 1)*100
echo "startup_lo_k63_r1us_pct = $&e"
let a = (abs(e) + $emax + abs(abs(e) - $emax))/2
set emax = "$&a"
let dev = abs(il/$iop - 1)
let tt = time
let i = length(dev) - 1
let ts = 0
while i >= 0
  if dev[i] > 0.01
    let ts = tt[i]*1e6
    let i = -1
  end
  let i = i - 1
end
let ts = ts - 1
let ts = (ts + abs(ts))/2
let a = (ts + $tmax + abs(ts - $tmax))/2
set tmax = "$&a"
alterparam dcmode = 0
alterparam tramp = 100u
reset
tran 10n 120u 0 100n
let il = -i(viref)
let e = (il[length(il) - 1]/$iop - 1)*100
echo "startup_lo_k63_r100us_pct = $&e"
let a = (abs(e) + $emax + abs(abs(e) - $emax))/2
set emax = "$&a"
let dev = abs(il/$iop - 1)
let tt = time
let i = length(dev) - 1
let ts = 0
while i >= 0
  if dev[i] > 0.01
    let ts = tt[i]*1e6
    let i = -1
  end
  let i = i - 1
end
let ts = ts - 100
let ts = (ts + abs(ts))/2
let a = (ts + $tmax + abs(ts - $tmax))/2
set tmax = "$&a"
echo "startup_err_pct = $emax"
echo "startup_settle_us = $tmax"
.endc
.end
