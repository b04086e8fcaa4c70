jewdac wakeup: power-down and wake-up of the whole DAC, both ranges, code 255 (design review P4, P3, V5)
* For each range, code 255 in the controller's sequence (benches/controller.inc: d falls to 0 with ready
* and is stepped back to 255 after the settle wait), trim at the controller's reset code 28, full supply:
*   1. the final value: the operating point with pd low;
*   2. a transient from that operating point: pd rises at 1 us (10 ns edge) and the DAC goes into power-
*      down from running, as a part does (a node without a defined state keeps its charge, where an
*      operating point would leave it on its leakages); pd stays high to 25 us, so the power-down state
*      has settled (vbp's 45 pF is pulled up in ~5 us), and falls at 25 us: the wake-up starts from the
*      power-down state; the run goes on to 115 us. (An operating point with pd high did not converge
*      at ss_hot, 1.62 V, 85 C: gmin and source stepping failed; design failure notes, entry 52.)
*   3. figures: the supply current and the current out of `out` in power-down, averaged over 20 to 25 us;
*      ready at 24 us must be low; ready's last rise after pd falls, from pd's edge (25.005 us); the
*      largest |output - final| from 2 us after the controller's release (the data gate's opening,
*      ready's rise plus the settle wait) to the end of the run.
*   4. the element path's node voltages to devices_* files for benches/device_voltages.py (post script:
*      dev_v, fwd_v).
* The logic's share of the power-down supply current: a second decoder and its 12 drivers, on their own
* supply source vlog at the same voltage, with the DAC's inputs in power-down (en = ready low, d = 255),
* their outputs on the same switch-gate loads as in the DAC (the DAC's own swcells would need the array:
* the gates' DC current is nil, so the loads are left off). pd_logic_ua is its supply current.
* Figures (the worse range): pd_supply_ua, pd_logic_ua, pd_out_na, wake_ready_us, wake_release_lsb.
* A run whose ready does not rise, or rises too late for the check, prints 999 for its wake figures.
* (Names: wake_* are this bench's control variables.)
.param rng_sel = 0
vcode code 0 255
.options method=gear
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/power_nodes.inc
* the logic alone, as the DAC holds it in power-down: en low, data from the fixture's bits
vlog vlog 0 {vdd}
xldec vlog 0 0 d7 d6 d5 d4 d3 d2 d1 d0 l_b0 l_b1 l_b2 l_b3 l_b4 l_u1 l_u2 l_u3 l_u4 l_u5 l_u6 l_u7
+ jewdac_decoder
xldrv_b0 vlog 0 l_b0 lsw_b0 lswb_b0 jewdac_driver
xldrv_b1 vlog 0 l_b1 lsw_b1 lswb_b1 jewdac_driver
xldrv_b2 vlog 0 l_b2 lsw_b2 lswb_b2 jewdac_driver
xldrv_b3 vlog 0 l_b3 lsw_b3 lswb_b3 jewdac_driver
xldrv_b4 vlog 0 l_b4 lsw_b4 lswb_b4 jewdac_driver
xldrv_u1 vlog 0 l_u1 lsw_u1 lswb_u1 jewdac_driver
xldrv_u2 vlog 0 l_u2 lsw_u2 lswb_u2 jewdac_driver
xldrv_u3 vlog 0 l_u3 lsw_u3 lswb_u3 jewdac_driver
xldrv_u4 vlog 0 l_u4 lsw_u4 lswb_u4 jewdac_driver
xldrv_u5 vlog 0 l_u5 lsw_u5 lswb_u5 jewdac_driver
xldrv_u6 vlog 0 l_u6 lsw_u6 lswb_u6 jewdac_driver
xldrv_u7 vlog 0 l_u7 lsw_u7 lswb_u7 jewdac_driver
.control
set num_threads=1
* No transient fallback for the operating points (tool notes): a failed op fails the run.
optran 1 1 1 0 10u 0
op
let vh = v(vdd) / 2
set wake_vhalf = "$&vh"
setplot const
let wake_supply = 0
let wake_logic = 0
let wake_out = 0
let wake_rangedy = 0
let wake_rangeel = 0
foreach wake_range 0 1
  alter vrng dc = $wake_range
  alter vpdsel dc = 0
  alter vcontrol dc = 1
  op
  let opn = 0
  let opn = length(v(outl))
  if opn ne 1
    echo "wakeup: range $wake_range: the operating point failed"
    quit 1
  end
  let iop = v(outl) / 4000
  set opplot = $curplot
  setplot const
  let final = {$opplot}.iop
  let lsb = 16e-6 / 255 * (1 + 3 * $wake_range)
  alter @vpdsel[pwl] = [ 0 0 1e-6 0 1.01e-6 1 25e-6 1 25.01e-6 0 ]
  save v(outl) v(ready) v(vdd) v(dgate) v(dump) i(vdd) i(vsense) i(vlog) $power_nodes
  * the transient at reltol 1e-4 (0.03 LSB of full scale; the operating point keeps the fixture's 1e-6)
  option reltol=1e-4
  tran 1n 115e-6 0 100e-9
  option reltol=1e-6
  * every figure of the run stays 999 (a failed row) unless the transient ran
  let sup = 999
  let lg = 999
  let ot = 999
  let rdy = 999
  let rel = 999
  let npts = 0
  let npts = length(time)
  if npts lt 100
    echo "wakeup: range $wake_range: the transient did not run"
  else
    let isup = -i(vdd)
    let ilog = -i(vlog)
    let iout = abs(i(vsense))
    meas tran sup1 avg isup from=20e-6 to=25e-6 > /dev/null
    meas tran log1 avg ilog from=20e-6 to=25e-6 > /dev/null
    meas tran out1 avg iout from=20e-6 to=25e-6 > /dev/null
    meas tran rpd find v(ready) at=24e-6 > /dev/null
    let sup = sup1 * 1e6
    let lg = log1 * 1e6
    let ot = out1 * 1e9
    set wr_singlescale
    set wr_vecnames
    wrdata devices_wakeup_$wake_range v(vdd) v(dump) $power_nodes
    let dev = abs(v(outl) / 4000 - const.final) / const.lsb
    let trdy = -1
    meas tran trdy when v(ready)=$wake_vhalf rise=last > /dev/null
    if rpd gt $wake_vhalf
      echo "wakeup: range $wake_range: ready is high in power-down"
    else
      if trdy lt 25e-6
        echo "wakeup: range $wake_range: ready did not rise after pd fell"
      else
        let rdy = (trdy - 25.005e-6) * 1e6
        let trel = -1
        meas tran trel when v(dgate)=0.5 rise=last > /dev/null
        if trel lt trdy
          echo "wakeup: range $wake_range: the controller did not release the code"
        else
          if trel gt 110e-6
            echo "wakeup: range $wake_range: the release at $&trel s leaves less than 5 us of the run"
          else
            let rel = vecmax(dev * (time ge trel + 2e-6))
          end
        end
      end
    end
  end
  echo "wakeup run: range $wake_range (1 high): supply $&sup uA, logic $&lg uA, out $&ot nA, ready $&rdy us, release $&rel LSB"
  if sup gt const.wake_supply
    let const.wake_supply = sup
  end
  if lg gt const.wake_logic
    let const.wake_logic = lg
  end
  if ot gt const.wake_out
    let const.wake_out = ot
  end
  if rdy gt const.wake_rangedy
    let const.wake_rangedy = rdy
  end
  if rel gt const.wake_rangeel
    let const.wake_rangeel = rel
  end
  setplot const
  destroy all
  alter @vpdsel[pwl] = [ 0 0 1 0 ]
end
setplot const
echo "pd_supply_ua = $&wake_supply"
echo "pd_logic_ua = $&wake_logic"
echo "pd_out_na = $&wake_out"
echo "wake_ready_us = $&wake_rangedy"
echo "wake_release_lsb = $&wake_rangeel"
.endc
.end
