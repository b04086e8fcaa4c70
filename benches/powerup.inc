* Power-up runs of the whole DAC (design review S1, P3; shared by powerup.sp and powerup_slow.sp).
* For each range (low, high) and code (255, 0), held at the pins from the start as a part without the
* controller would see it, trim at the controller's reset code 28: the final value is the operating point
* at the full supply; then the supply source vdd starts at 0 V (the transient's operating point is taken
* there) and ramps linearly to the corner's supply in pu_ramp. Every logic input follows v(vdd) (fixture);
* vref is 0.400 V through 10 kOhm throughout (the reference is up before the supply).
* Needs the control variables pu_ramp (s), pu_tstop (the run's length, s), pu_tmax (the largest time
* step, s) and pu_twait (the controller's settle wait, s: SETTLE_CYCLES of rtl/jewdac_ctrl.sv at 10 MHz).
* Figures, each the worst over the four runs, in nominal LSB of the run's range:
*   pu_overshoot_lsb   largest output current above its final value, over the whole run (code 0 with the
*                      1 us ramp is left out here and printed as pu_peak0_lsb: see powerup.sp)
*   pu_rail_v          largest excursion of a saved node above v(vdd) or below ground
*   pu_release_lsb     largest |output - final| from the controller's release (ready's last rise plus
*                      pu_twait) to the end of the run; the run must reach the release with 5 us to spare
*   pu_ready_us        ready's last rise, from the end of the ramp (negative: before it)
*   pu_peak0_lsb       the code-0 runs' largest output current
* A run whose ready never rises, or rises too late for the check, prints 999 for its figures (the rows
* fail; the run does not stop), so a planted fault fails a row instead of voiding the run.
.control
set num_threads=1
* No transient fallback for the operating points (tool notes): a failed op fails the run.
optran 1 1 1 0 10u 0
op
let pu_vsup = v(vdd)
set pu_vsup = "$&pu_vsup"
let pu_vhalf = v(vdd) / 2
set pu_vhalf = "$&pu_vhalf"
* the nodes that the runs save and the rails figure judges (one list for both)
set pu_nodes = ( v(outl) v(ready) v(xdut.vbp) v(xdut.vbc) v(xdut.er) v(xdut.ibc) v(xdut.eb0) v(xdut.eb1) v(xdut.eb2) v(xdut.eb3) v(xdut.eb4) v(xdut.eu1) v(xdut.eu2) v(xdut.eu3) v(xdut.eu4) v(xdut.eu5) v(xdut.eu6) v(xdut.eu7) v(xdut.xsw_u1.x) v(xdut.xsw_b0.x) v(xdut.xvtoi.ng) v(xdut.xvtoi.nd) v(xdut.xvtoi.fd) v(xdut.xvtoi.oa) v(xdut.xvtoi.ea) v(xdut.xbias.rc) )
setplot const
let pu_over = 0
let pu_rail = 0
let pu_rel = 0
let pu_rdy = -1e3
let pu_peak0 = 0
foreach pu_r 0 1
  alter vrng dc = $pu_r
  foreach pu_c 255 0
    alter vcode dc = $pu_c
    alter vdd dc = $pu_vsup
    op
    let opn = 0
    let opn = length(v(outl))
    if opn ne 1
      echo "powerup: range $pu_r, code $pu_c: the operating point failed"
      quit 1
    end
    if abs(v(vdd) - $pu_vsup) gt 1e-6
      echo "powerup: the operating point did not run at the full supply"
      quit 1
    end
    let iop = v(outl) / 4000
    set opplot = $curplot
    setplot const
    let k_ifin = {$opplot}.iop
    let k_lsb = 16e-6 / 255 * (1 + 3 * $pu_r)
    alter vdd dc = 0
    alter @vdd[pwl] = [ 0 0 $pu_ramp $pu_vsup ]
    save v(vdd) $pu_nodes
    * the transient at reltol 1e-4 (0.03 LSB of full scale; the operating point above keeps the
    * fixture's 1e-6): five times fewer steps than at 1e-6
    option reltol=1e-4
    tran 1n $pu_tstop 0 $pu_tmax
    option reltol=1e-6
    let npts = 0
    let npts = length(time)
    if npts lt 100
      echo "powerup: range $pu_r, code $pu_c: the transient did not run"
      quit 1
    end
    let iout = v(outl) / 4000
    let dev = (iout - const.k_ifin) / const.k_lsb
    let over = vecmax(dev)
    * rails: every saved node against v(vdd) and ground
    let rail = 0
    set railnode = "none"
    foreach pu_n $pu_nodes
      let up = vecmax($pu_n - v(vdd))
      let dn = vecmax(-$pu_n)
      if up gt rail
        let rail = up
        set railnode = "$pu_n above vdd"
      end
      if dn gt rail
        let rail = dn
        set railnode = "$pu_n below ground"
      end
    end
    * ready's last rise through half the supply; the controller releases the code pu_twait later
    let trdy = -1
    meas tran trdy when v(ready)=$pu_vhalf rise=last > /dev/null
    let tend = time[length(time) - 1]
    if trdy lt 0
      echo "powerup: range $pu_r, code $pu_c: ready never rose"
      let rel = 999
      let rdy = 999
    else
      let rdy = (trdy - $pu_ramp) * 1e6
      let trel = trdy + $pu_twait
      if trel gt tend - 5e-6
        echo "powerup: range $pu_r, code $pu_c: the release at $&trel s leaves less than 5 us of the run"
        let rel = 999
      else
        let rel = vecmax(abs(dev) * (time ge trel))
      end
    end
    echo "powerup run: range $pu_r (1 high), code $pu_c: over $&over LSB, rail $&rail V ($railnode), ready $&rdy us, release $&rel LSB"
    if $pu_c eq 0
      if over gt const.pu_peak0
        let const.pu_peak0 = over
      end
      if $pu_ramp lt 1e-5
        let over = 0
      end
    end
    if over gt const.pu_over
      let const.pu_over = over
    end
    if rail gt const.pu_rail
      let const.pu_rail = rail
    end
    if rel gt const.pu_rel
      let const.pu_rel = rel
    end
    if rdy gt const.pu_rdy
      let const.pu_rdy = rdy
    end
    setplot const
    destroy all
  end
end
setplot const
echo "pu_overshoot_lsb = $&pu_over"
echo "pu_rail_v = $&pu_rail"
echo "pu_release_lsb = $&pu_rel"
echo "pu_ready_us = $&pu_rdy"
echo "pu_peak0_lsb = $&pu_peak0"
.endc
