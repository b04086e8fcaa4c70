jewdac detector: the supply and reference detector alone (design review V1, V2)
* The vref pin as the DAC has it: 0.400 V through the specified 10 kOhm, loaded by 400 kOhm to ground
* (ideal, for the trim divider). Figures:
*   det_fall_v, det_rise_v   the supply at which pdi rises (supply falling) and falls (supply rising), from
*                            DC sweeps down from 1.98 V to 1.0 V and back in 1 mV steps (each point starts
*                            from the last, so the sweeps carry the hysteresis)
*   det_hyst_mv              their difference
*   det_supply_ua            supply current, running, at the corner's supply; det_pd_na with pd high
*   det_lag_us               from the supply's crossing of det_fall_v to pdi's rise through half the
*                            supply, the worse of a 0.05 V/us and a 0.5 V/us fall from the corner's
*                            supply to 1.3 V
*   det_ramp_early           1 if pdi goes below half the supply before the end of a 1 us ramp from 0 V to
*                            the corner's supply, with the supply above 1.2 V, else 0 (below ~1.2 V the
*                            logic's PMOS devices cannot turn on at ss_cold, |Vt| ~1.1 V: no node, ready
*                            included, is driven there)
*   det_vref_absent          1 if pdi stays high with vref's source at 0 V, at the corner's supply and at
*                            1.98 V, else 0
* A figure whose event is missing prints 999.
vdd vdd 0 {vdd}
vrefs vrefs 0 0.4
rrefs vrefs vref 10k
rdiv vref 0 400k
vpd pd 0 0
xdet vdd 0 pd vref pdi jewdac_detector
.control
set num_threads=1
optran 1 1 1 0 10u 0
let vsup = @vdd[dc]
set vsup = "$&vsup"
setplot const
let det_fall_v = 999
let det_rise_v = 999
let det_lag_us = 999
let det_ramp_early = 999
let det_vref_absent = 0
let det_supply_ua = 999
let det_pd_na = 999
let ok1 = 0
let ok2 = 0

* supply current, running and in power-down
op
let const.det_supply_ua = -i(vdd) * 1e6
alter vpd dc = $vsup
op
let const.det_pd_na = -i(vdd) * 1e9
alter vpd dc = 0
setplot const

* thresholds
dc vdd 1.98 1.0 -0.001
let above = v(pdi) gt 0.5 * v(vdd)
let f = vecmax(above * v(vdd))
if f gt 0
  let const.det_fall_v = f
end
dc vdd 1.0 1.98 0.001
let below = v(pdi) lt 0.5 * v(vdd)
let r = vecmin(below * v(vdd) + (1 - below) * 999)
let const.det_rise_v = r
setplot const
let det_hyst_mv = (det_rise_v - det_fall_v) * 1000
set fall_v = "$&det_fall_v"

* lag on two falling edges, 10 us and 1 us from the corner's supply to 1.3 V
let lag_worst = 0
foreach edge 10e-6 1e-6
  let t1 = 1e-6 + $edge
  let tend = 3e-6 + $edge
  alter @vdd[pwl] = [ 0 $vsup 1e-6 $vsup $&t1 1.3 40e-6 1.3 ]
  tran 2n $&tend 0 5n
  let tcross = -1
  let tpdi = -1
  meas tran tcross when v(vdd)=$fall_v fall=1 > /dev/null
  let half = v(pdi) - 0.5 * v(vdd)
  meas tran tpdi when half=0 rise=1 > /dev/null
  let lag = 999
  if tcross gt 0
    if tpdi gt 0
      let lag = (tpdi - tcross) * 1e6
    end
  end
  echo "detector run: fall in $edge s: pdi rises $&lag us after the supply crosses $fall_v V"
  if lag gt const.lag_worst
    let const.lag_worst = lag
  end
  setplot const
end
let det_lag_us = lag_worst

* 1 us ramp from 0 V
alter @vdd[pwl] = [ 0 0 1e-6 $vsup 20e-6 $vsup ]
tran 2n 10e-6 0 5n
let low = (v(pdi) lt 0.5 * v(vdd)) * (v(vdd) gt 1.2) * (time lt 1e-6)
let const.det_ramp_early = vecmax(low)
setplot const

* vref absent
alter vrefs dc = 0
alter @vdd[pwl] = [ 0 $vsup 1 $vsup ]
op
let const.ok1 = v(pdi) gt 0.5 * v(vdd)
alter vdd dc = 1.98
alter @vdd[pwl] = [ 0 1.98 1 1.98 ]
op
let const.ok2 = v(pdi) gt 0.5 * v(vdd)
setplot const
let det_vref_absent = ok1 * ok2
setplot const
echo "det_fall_v = $&det_fall_v"
echo "det_rise_v = $&det_rise_v"
echo "det_hyst_mv = $&det_hyst_mv"
echo "det_supply_ua = $&det_supply_ua"
echo "det_pd_na = $&det_pd_na"
echo "det_lag_us = $&det_lag_us"
echo "det_ramp_early = $&det_ramp_early"
echo "det_vref_absent = $&det_vref_absent"
.endc
.end
