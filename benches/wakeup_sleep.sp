jewdac wakeup_sleep: wake-up after a long sleep, both ranges, code 255 (design review V5)
* The power-down state settled on its leakages: the operating point with pd high (every high-impedance
* node at its clamp or its leakage balance), then pd falls at 1 us (10 ns edge); code 255 in the
* controller's sequence (benches/controller.inc), trim at the reset code 28. The final value is the
* operating point with pd low. (The power-down operating point does not converge at ss_hot: design
* failure notes, entry 52; this bench runs at tt and ff_hot, where it does.)
* Figures (the worse range): sleep_ready_us (pd falling to ready's rise), sleep_release_lsb (largest
* |output - final| from 2 us after the controller's release to the end of the run); device voltages:
* the post script. A run whose ready does not rise, or rises too late for the check, prints 999.
.param rng_sel = 0
vcode code 0 255
.options method=gear
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/power_nodes.inc
.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let vh = v(vdd) / 2
set sleep_vhalf = "$&vh"
setplot const
let sleep_ready = 0
let sleep_release = 0
alter vcontrol dc = 1
foreach sleep_range 0 1
  alter vrng dc = $sleep_range
  alter vpdsel dc = 0
  op
  let opn = 0
  let opn = length(v(outl))
  if opn ne 1
    echo "wakeup_sleep: range $sleep_range: the running operating point failed"
    quit 1
  end
  let iop = v(outl) / 4000
  set opplot = $curplot
  setplot const
  let final = {$opplot}.iop
  let lsb = 16e-6 / 255 * (1 + 3 * $sleep_range)
  * the sleep: pd high from the operating point on; it falls at 1 us
  alter @vpdsel[pwl] = [ 0 1 1e-6 1 1.01e-6 0 ]
  save v(outl) v(vdd) v(dgate) v(dump) $power_nodes
  option reltol=1e-4
  tran 1n 80e-6 0 100e-9
  option reltol=1e-6
  let rdy = 999
  let rel = 999
  let npts = 0
  let npts = length(time)
  if npts lt 100
    echo "wakeup_sleep: range $sleep_range: the transient did not run"
  else
    set wr_singlescale
    set wr_vecnames
    wrdata devices_sleep_$sleep_range v(vdd) v(dump) $power_nodes
    let dev = abs(v(outl) / 4000 - const.final) / const.lsb
    let trdy = -1
    meas tran trdy when v(ready)=$sleep_vhalf rise=last > /dev/null
    meas tran ready_sleep find v(ready) at=0.9e-6 > /dev/null
    if ready_sleep gt $sleep_vhalf
      echo "wakeup_sleep: range $sleep_range: ready is high in power-down"
    else
      if trdy lt 1e-6
        echo "wakeup_sleep: range $sleep_range: ready did not rise after pd fell"
      else
        let rdy = (trdy - 1.005e-6) * 1e6
        let trel = -1
        meas tran trel when v(dgate)=0.5 rise=last > /dev/null
        if trel lt trdy
          echo "wakeup_sleep: range $sleep_range: the controller did not release the code"
        else
          if trel gt 75e-6
            echo "wakeup_sleep: range $sleep_range: the release at $&trel s leaves less than 5 us of the run"
          else
            let rel = vecmax(dev * (time ge trel + 2e-6))
          end
        end
      end
    end
  end
  echo "wakeup_sleep run: range $sleep_range (1 high): ready $&rdy us after pd fell, release $&rel LSB"
  if rdy gt const.sleep_ready
    let const.sleep_ready = rdy
  end
  if rel gt const.sleep_release
    let const.sleep_release = rel
  end
  setplot const
  destroy all
  alter @vpdsel[pwl] = [ 0 0 1 0 ]
end
setplot const
echo "sleep_ready_us = $&sleep_ready"
echo "sleep_release_lsb = $&sleep_release"
.endc
.end
