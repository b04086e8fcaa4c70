* Power-up runs of the whole DAC (design review S1, P3, V1, V3, V5; shared by the powerup and powerup_slow
* benches). For the bench's range, trim at the controller's reset code 28, two runs:
*   code 255 in the controller's sequence: d held at 0 until ready has been high for the settle wait,
*            then stepped to 255 at the pins (benches/controller.inc);
*   code 0 held at the pins from the start.
* The final value is the operating point at the full supply; then the supply starts at 0 V (the
* transient's operating point is taken there) and ramps linearly to the corner's supply in `ramp`.
* Every logic input follows v(vdd) (fixture); vref is 0.400 V through 10 kOhm throughout.
* Needs the control variables ramp (s), tstop (the run's length, s), tmax (the largest time step, s) and
* range (0 low, 1 high). Figures, each the worse of the two runs, in nominal LSB of the range:
*   pu_overshoot_lsb   largest output current above its final value over the whole run (code 0 with a
*                      ramp under 10 us is left out here and printed as pu_peak0_lsb: see powerup_lo.sp)
*   pu_rail_v          largest excursion of a saved node above v(vdd) or below ground
*   pu_release_lsb     largest |output - final| from 2 us after the controller's release (the data gate's
*                      opening) to the end of the run; the run must reach the release with 5 us to spare
*   pu_ready_us        ready's last rise, from the end of the ramp (negative: before it)
*   pu_peak0_lsb       the code-0 run's largest output current
* The node voltages of the element path go to devices_* files for benches/device_voltages.py (the bench's
* post script: dev_v, fwd_v). A run whose ready never rises, or rises too late for the check, prints 999
* for its figures (the rows fail; the run does not stop), so a planted fault fails a row.
.control
set num_threads=1
* No transient fallback for the operating points (tool notes): a failed op fails the run.
optran 1 1 1 0 10u 0
op
let supply = v(vdd)
set supply = "$&supply"
let vhalf = v(vdd) / 2
set vhalf = "$&vhalf"
* the nodes that the runs save: the rails figure judges them all; the device file takes them too
set rail_nodes = ( $power_nodes v(xdut.ibc) v(xdut.xvtoi.ng) v(xdut.xvtoi.nd) v(xdut.xvtoi.fd) v(xdut.xvtoi.oa) v(xdut.xvtoi.ea) )
setplot const
let overshoot = 0
let rail = 0
let release = 0
let ready_us = -1e3
let peak0 = 0
let lsb = 16e-6 / 255 * (1 + 3 * $range)
alter vrng dc = $range
* run 0: code 255 through the controller; run 1: code 0 at the pins
foreach run 0 1
  if $run eq 0
    alter vcode dc = 255
    alter vcontrol dc = 1
    set run_name = "code 255, controller"
  else
    alter vcode dc = 0
    alter vcontrol dc = 0
    set run_name = "code 0, at the pins"
  end
  alter vdd dc = $supply
  op
  let opn = 0
  let opn = length(v(outl))
  if opn ne 1
    echo "powerup: $run_name: the operating point failed"
    quit 1
  end
  if abs(v(vdd) - $supply) gt 1e-6
    echo "powerup: the operating point did not run at the full supply"
    quit 1
  end
  let iop = v(outl) / 4000
  set opplot = $curplot
  setplot const
  let final = {$opplot}.iop
  alter vdd dc = 0
  alter @vdd[pwl] = [ 0 0 $ramp $supply ]
  save v(vdd) v(dgate) v(dump) v(outl) $rail_nodes
  * the transient at reltol 1e-4 (0.03 LSB of full scale; the operating point above keeps the
  * fixture's 1e-6): five times fewer steps than at 1e-6
  option reltol=1e-4
  tran 1n $tstop 0 $tmax
  option reltol=1e-6
  let npts = 0
  let npts = length(time)
  if npts lt 100
    echo "powerup: $run_name: the transient did not run"
    quit 1
  end
  let dev = (v(outl) / 4000 - const.final) / const.lsb
  let over = vecmax(dev)
  * rails: every saved node against v(vdd) and ground
  let run_rail = 0
  set rail_node = "none"
  foreach node $rail_nodes
    let up = vecmax($node - v(vdd))
    let dn = vecmax(-$node)
    if up gt run_rail
      let run_rail = up
      set rail_node = "$node above vdd"
    end
    if dn gt run_rail
      let run_rail = dn
      set rail_node = "$node below ground"
    end
  end
  set wr_singlescale
  set wr_vecnames
  wrdata devices_powerup_$run v(vdd) v(dump) $rail_nodes
  * ready's last rise through half the supply; the release: the data gate's last opening (code 255), or
  * the same wait after ready for code 0, whose code does not change
  let trdy = -1
  meas tran trdy when v(ready)=$vhalf rise=last > /dev/null
  let tend = time[length(time) - 1]
  if trdy lt 0
    echo "powerup: $run_name: ready never rose"
    let rel = 999
    let rdy = 999
  else
    let rdy = (trdy - $ramp) * 1e6
    let trel = trdy + 20e-6
    if $run eq 0
      let trel = -1
      meas tran trel when v(dgate)=0.5 rise=last > /dev/null
    end
    if trel lt trdy
      echo "powerup: $run_name: the controller never released the code"
      let rel = 999
    else
      if trel gt tend - 5e-6
        echo "powerup: $run_name: the release at $&trel s leaves less than 5 us of the run"
        let rel = 999
      else
        let rel = vecmax(abs(dev) * (time ge trel + 2e-6))
      end
    end
  end
  echo "powerup run: range $range (1 high), $run_name: over $&over LSB, rail $&run_rail V ($rail_node), ready $&rdy us, release $&rel LSB"
  if $run eq 1
    if over gt const.peak0
      let const.peak0 = over
    end
    if $ramp lt 1e-5
      let over = 0
    end
  end
  if over gt const.overshoot
    let const.overshoot = over
  end
  if run_rail gt const.rail
    let const.rail = run_rail
  end
  if rel gt const.release
    let const.release = rel
  end
  if rdy gt const.ready_us
    let const.ready_us = rdy
  end
  setplot const
  destroy all
end
setplot const
echo "pu_overshoot_lsb = $&overshoot"
echo "pu_rail_v = $&rail"
echo "pu_release_lsb = $&release"
echo "pu_ready_us = $&ready_us"
echo "pu_peak0_lsb = $&peak0"
.endc
