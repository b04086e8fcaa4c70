* Brown-out runs of the whole DAC (design review V2; shared by the brownout benches). For the bench's
* range, code 255 in the controller's sequence (benches/controller.inc), trim at the reset code 28: from
* the running operating point the supply falls from the corner's supply to 1.3 V in `edge`, stays there
* 20 us and returns in `edge`. The supply detector sends the DAC into power-down; ready falls, the
* controller holds d at 0, and after the return the DAC wakes up and the controller releases the code
* again after its settle wait.
* Needs the control variables edge (s), tstop (s), tmax (s) and range (0 low, 1 high). Figures, in
* nominal LSB of the range:
*   bo_err_lsb       largest |output - final| while ready is still high after the supply starts to fall
*                    (the whole run if ready never falls): what a host that trusts ready would read
*   bo_release_lsb   largest |output - final| from 2 us after the controller's last release to the end
*   bo_ready_low_v   the supply when ready fell (999: it never fell)
* The element path's node voltages go to devices_* files for benches/device_voltages.py (post script).
.control
set num_threads=1
optran 1 1 1 0 10u 0
setplot const
let lsb = 16e-6 / 255 * (1 + 3 * $range)
alter vrng dc = $range
alter vcode dc = 255
alter vcontrol dc = 1
op
let opn = 0
let opn = length(v(outl))
if opn ne 1
  echo "brownout: the operating point failed"
  quit 1
end
if v(ready) lt 0.5 * v(vdd)
  echo "brownout: ready is low at the operating point"
  quit 1
end
let supply = v(vdd)
set supply = "$&supply"
let vhalf = v(vdd) / 2
set vhalf = "$&vhalf"
let iop = v(outl) / 4000
set opplot = $curplot
setplot const
let final = {$opplot}.iop
let t1 = 2e-6 + $edge
let t2 = t1 + 20e-6
let t3 = t2 + $edge
alter @vdd[pwl] = [ 0 $supply 2e-6 $supply $&t1 1.3 $&t2 1.3 $&t3 $supply ]
save v(vdd) v(dgate) v(dump) v(outl) $power_nodes
option reltol=1e-4
tran 1n $tstop 0 $tmax
option reltol=1e-6
let npts = 0
let npts = length(time)
if npts lt 100
  echo "brownout: the transient did not run"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata devices_brownout v(vdd) v(dump) $power_nodes
let dev = abs(v(outl) / 4000 - const.final) / const.lsb
let tend = time[length(time) - 1]
let tfall = -1
meas tran tfall when v(ready)=$vhalf fall=1 > /dev/null
let err = 999
let low_v = 999
if tfall lt 0
  echo "brownout: ready never fell"
  let err = vecmax(dev)
else
  let err = vecmax(dev * (time le tfall))
  meas tran vfall find v(vdd) at=tfall > /dev/null
  let low_v = vfall
end
let trel = -1
meas tran trel when v(dgate)=0.5 rise=last > /dev/null
let rel = 999
if trel lt t3
  echo "brownout: the controller did not release the code after the return"
else
  if trel gt tend - 5e-6
    echo "brownout: the release at $&trel s leaves less than 5 us of the run"
  else
    let rel = vecmax(dev * (time ge trel + 2e-6))
  end
end
echo "brownout run: range $range (1 high), edges $edge s: error while ready is high $&err LSB, ready fell at $&low_v V, release $&rel LSB"
echo "bo_err_lsb = $&err"
echo "bo_release_lsb = $&rel"
echo "bo_ready_low_v = $&low_v"
.endc
