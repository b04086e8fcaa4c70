* Supply sweeps of the whole DAC (design review V1; shared by supply_lo.sp and supply_hi.sp).
* Code 255; for each trim code (28, the controller's reset code; the code that the trim search picks at
* 27 C for this part and corner, from trim27.inc; then 0 and 63, reported) a DC sweep of vdd from the
* corner's supply down to 1.0 V and one back up. Each sweep carries the detector's and ready's state from
* point to point (a DC sweep starts each point from the last), so the two sweeps show both thresholds.
* Figures, in nominal LSB of the range:
*   supply_err_lsb     largest |output - output at the corner's supply| while ready is high, trims 28 and
*                      the trimmed code, both sweeps
*   supply_ready       1 if ready is high at the corner's supply at the start and at the end of every
*                      sweep pair, else 0
*   supply_fall_v      the supply at which ready falls (down sweep, trim 28)
*   supply_rise_v      the supply at which ready rises (up sweep, trim 28)
*   supply_err_t0_lsb, supply_err_t63_lsb   as supply_err_lsb, at trim codes 0 and 63 (down sweep only)
*   supply_floor_v     the DAC's own floor: the highest supply at which the output is more than 0.5 LSB
*                      from its value at the corner's supply, with the detector's output pdi held low
*                      (the fixture's rpdi, 1 mOhm, against its NAND), trims 28 and the trimmed code;
*                      supply_fall_v - supply_floor_v is the detector's margin
* Needs the control variable fsnom (nominal full scale, A).
.control
set num_threads=1
optran 1 1 1 0 10u 0
* trim27.inc held pdi for the trim walk: the sweeps let it free
alter rpdi = 1e15
let vsup = @vdd[dc]
set vsup = "$&vsup"
let lsb = $fsnom / 255
set lsb = "$&lsb"
setplot const
let supply_err = 0
let supply_ready = 1
let supply_fall = 0
let supply_rise = 0
let supply_floor = 0
let supply_err_t0 = 0
let supply_err_t63 = 0
set trim_list = ( 28 $trimk 0 63 )
foreach trim_code $trim_list
  * codes 0 and 63 (reported): the down sweep only
  set directions = ( 0 1 )
  if $trim_code eq 0
    set directions = ( 0 )
  end
  if $trim_code eq 63
    set directions = ( 0 )
  end
  alter vtrim dc = $trim_code
  alter vcode dc = 255
  let sweep_err = 0
  * direction 0: down from the corner's supply; 1: back up
  foreach direction $directions
    destroy all
    if $direction eq 0
      dc vdd $vsup 1.0 -0.005
    else
      * The up sweep's first point is the DAC in power-down at 1.0 V, where most nodes sit on leakage
      * and Newton's ladder can fail (design failure notes, entry 52): that one operating point may come
      * from a transient (there is no latch to choose from below both of the detector's thresholds).
      optran 1 1 1 100n 20u 0
      dc vdd 1.0 $vsup 0.005
      optran 1 1 1 0 10u 0
    end
    let npts = 0
    let npts = length(v(vdd))
    if npts lt 10
      echo "supply: trim $trim_code, sweep $direction (1 up): the sweep did not run"
      quit 1
    end
    * the reference: the output at the corner's supply (first point down, last point up)
    if $direction eq 0
      let iref_out = i(vsense)[0]
      set iref_out = "$&iref_out"
    end
    let err = abs(i(vsense) - $iref_out) / $lsb
    let high = v(ready) gt 0.5 * v(vdd)
    let worst = vecmax(err * high)
    if worst gt sweep_err
      let sweep_err = worst
    end
    * ready at the corner's supply
    if $direction eq 0
      let at_supply = high[0]
    else
      let at_supply = high[npts - 1]
    end
    if at_supply lt 0.5
      echo "supply: trim $trim_code, sweep $direction (1 up): ready is low at the corner's supply"
      let const.supply_ready = 0
    end
    * ready's threshold: the highest supply with ready low (down), the lowest with ready high (up)
    if $direction eq 0
      let threshold = vecmax((1 - high) * v(vdd))
    else
      let threshold = vecmin(high * v(vdd) + (1 - high) * 99)
    end
    echo "supply run: trim $trim_code, sweep $direction (1 up): error while ready is high $&worst LSB, ready changes at $&threshold V"
    if $trim_code eq 28
      if $direction eq 0
        let const.supply_fall = threshold
      else
        let const.supply_rise = threshold
      end
    end
    setplot const
  end
  if $trim_code eq 0
    let supply_err_t0 = sweep_err
  else
    if $trim_code eq 63
      let supply_err_t63 = sweep_err
    else
      if sweep_err gt supply_err
        let supply_err = sweep_err
      end
    end
  end
end
* the DAC's own floor, pdi held low
alter rpdi = 1m
foreach trim_code 28 $trimk
  alter vtrim dc = $trim_code
  destroy all
  dc vdd $vsup 1.2 -0.005
  let npts = 0
  let npts = length(v(vdd))
  if npts lt 10
    echo "supply: trim $trim_code, pdi held low: the sweep did not run"
    quit 1
  end
  let err = abs(i(vsense) - i(vsense)[0]) / $lsb
  let off = err gt 0.5
  let fl = vecmax(off * v(vdd))
  echo "supply run: trim $trim_code, pdi held low: the output leaves 0.5 LSB at $&fl V"
  if fl gt const.supply_floor
    let const.supply_floor = fl
  end
  setplot const
end
alter rpdi = 1e15
echo "trim_code = $trimk"
echo "supply_err_lsb = $&supply_err"
echo "supply_ready = $&supply_ready"
echo "supply_fall_v = $&supply_fall"
echo "supply_rise_v = $&supply_rise"
echo "supply_floor_v = $&supply_floor"
echo "supply_err_t0_lsb = $&supply_err_t0"
echo "supply_err_t63_lsb = $&supply_err_t63"
.endc
