* jewdac logic bench: decoder + 12 drivers, each output loaded by a switch gate
* DC: every one of the 256 codes, every decoder output and every sw / swb against its logic value
*     (within 10 % of vdd of its rail) -> logic_errors (0 passes).
* Transient: 127 -> 128 at 1 ns and 128 -> 127 at 6 ns, all eight bits with 50 ps edges from ideal sources:
*   cross_frac  the largest voltage, as a share of vdd, at which sw and swb of a switching driver
*               cross: < 0.5 for make before break, and near 0 is best, since the switches' common
*               source X rides at the crossing voltage plus one VSG while both conduct
*   skew_ps     the largest spread of the 50 % crossings of the six decoder outputs that move
*   skew_sw_ps  the same for the out-side gates sw of the six drivers that switch
*   skew_all_ps the spread of all twelve decoder outputs on 0 -> 255 and 255 -> 0 (at 16 and 21 ns)
*   glitch_frac the largest excursion of a decoder output that must stay still (u1..u3, u5..u7)
*               across 127 <-> 128, share of vdd; glitch_sw_frac the same on those drivers' sw, swb
*   meas_missing the measures that found no event (0 expected)
* Load on every sw and swb: the gate of a pfet_01v8_lvt switch W 16 L 0.5 (a little more than the W 16 L 0.35
* of u1..u7's switches, and up to 32 times b0's), source at 1.0 V (node X),
* drain at 0.3 V, body at vdd, as in the switch cell.

vdd vdd 0 {vdd}
vss vss 0 0
vx vx 0 1.0
vo vo 0 0.3
* the code: swept by .dc; held at 127 in the transient, where the series steps below move the bits
vcode code 0 dc 127
bd0 d0c 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1c 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2c 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3c 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4c 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5c 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd6 d6c 0 v = v(vdd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd7 d7c 0 v = v(vdd) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
* 127 -> 128 at 1 ns, -> 127 at 6 ns, -> 0 at 11 ns, -> 255 at 16 ns, -> 0 at 21 ns
vs0 d0 d0c dc 0 pwl(0 0 1n 0 1.05n {-vdd} 6n {-vdd} 6.05n 0 11n 0 11.05n {-vdd} 16n {-vdd}
+ 16.05n 0 21n 0 21.05n {-vdd})
vs1 d1 d1c dc 0 pwl(0 0 1n 0 1.05n {-vdd} 6n {-vdd} 6.05n 0 11n 0 11.05n {-vdd} 16n {-vdd}
+ 16.05n 0 21n 0 21.05n {-vdd})
vs2 d2 d2c dc 0 pwl(0 0 1n 0 1.05n {-vdd} 6n {-vdd} 6.05n 0 11n 0 11.05n {-vdd} 16n {-vdd}
+ 16.05n 0 21n 0 21.05n {-vdd})
vs3 d3 d3c dc 0 pwl(0 0 1n 0 1.05n {-vdd} 6n {-vdd} 6.05n 0 11n 0 11.05n {-vdd} 16n {-vdd}
+ 16.05n 0 21n 0 21.05n {-vdd})
vs4 d4 d4c dc 0 pwl(0 0 1n 0 1.05n {-vdd} 6n {-vdd} 6.05n 0 11n 0 11.05n {-vdd} 16n {-vdd}
+ 16.05n 0 21n 0 21.05n {-vdd})
vs5 d5 d5c dc 0 pwl(0 0 1n 0 1.05n {-vdd} 6n {-vdd} 6.05n 0 11n 0 11.05n {-vdd} 16n {-vdd}
+ 16.05n 0 21n 0 21.05n {-vdd})
vs6 d6 d6c dc 0 pwl(0 0 1n 0 1.05n {-vdd} 6n {-vdd} 6.05n 0 11n 0 11.05n {-vdd} 16n {-vdd}
+ 16.05n 0 21n 0 21.05n {-vdd})
vs7 d7 d7c dc 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 16n 0 16.05n {vdd} 21n {vdd} 21.05n 0)
* expected decoder outputs, 1 = on
be_u1 e_u1 0 v = v(vdd) * (v(code) + 0.5 > 32 ? 1 : 0)
be_u2 e_u2 0 v = v(vdd) * (v(code) + 0.5 > 64 ? 1 : 0)
be_u3 e_u3 0 v = v(vdd) * (v(code) + 0.5 > 96 ? 1 : 0)
be_u4 e_u4 0 v = v(vdd) * (v(code) + 0.5 > 128 ? 1 : 0)
be_u5 e_u5 0 v = v(vdd) * (v(code) + 0.5 > 160 ? 1 : 0)
be_u6 e_u6 0 v = v(vdd) * (v(code) + 0.5 > 192 ? 1 : 0)
be_u7 e_u7 0 v = v(vdd) * (v(code) + 0.5 > 224 ? 1 : 0)
be_b0 e_b0 0 v = v(d0c)
be_b1 e_b1 0 v = v(d1c)
be_b2 e_b2 0 v = v(d2c)
be_b3 e_b3 0 v = v(d3c)
be_b4 e_b4 0 v = v(d4c)

* en (the DAC's ready) held high: the decoder runs
xdec vdd vss vdd d7 d6 d5 d4 d3 d2 d1 d0 s_b0 s_b1 s_b2 s_b3 s_b4 s_u1 s_u2 s_u3 s_u4 s_u5 s_u6 s_u7
+ jewdac_decoder
xdrv_b0 vdd vss s_b0 sw_b0 swb_b0 jewdac_driver
xdrv_b1 vdd vss s_b1 sw_b1 swb_b1 jewdac_driver
xdrv_b2 vdd vss s_b2 sw_b2 swb_b2 jewdac_driver
xdrv_b3 vdd vss s_b3 sw_b3 swb_b3 jewdac_driver
xdrv_b4 vdd vss s_b4 sw_b4 swb_b4 jewdac_driver
xdrv_u1 vdd vss s_u1 sw_u1 swb_u1 jewdac_driver
xdrv_u2 vdd vss s_u2 sw_u2 swb_u2 jewdac_driver
xdrv_u3 vdd vss s_u3 sw_u3 swb_u3 jewdac_driver
xdrv_u4 vdd vss s_u4 sw_u4 swb_u4 jewdac_driver
xdrv_u5 vdd vss s_u5 sw_u5 swb_u5 jewdac_driver
xdrv_u6 vdd vss s_u6 sw_u6 swb_u6 jewdac_driver
xdrv_u7 vdd vss s_u7 sw_u7 swb_u7 jewdac_driver
* switch-gate loads
xlsw_b0 vo sw_b0 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_b0 vo swb_b0 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_b1 vo sw_b1 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_b1 vo swb_b1 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_b2 vo sw_b2 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_b2 vo swb_b2 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_b3 vo sw_b3 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_b3 vo swb_b3 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_b4 vo sw_b4 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_b4 vo swb_b4 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_u1 vo sw_u1 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_u1 vo swb_u1 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_u2 vo sw_u2 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_u2 vo swb_u2 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_u3 vo sw_u3 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_u3 vo swb_u3 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_u4 vo sw_u4 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_u4 vo swb_u4 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_u5 vo sw_u5 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_u5 vo swb_u5 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_u6 vo sw_u6 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_u6 vo swb_u6 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlsw_u7 vo sw_u7 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlswb_u7 vo swb_u7 vx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
option reltol=1e-6
dc vcode 0 255 1
let vd = v(vdd)[0]
let errv = 0 * v(code)
let errv = errv + (abs(v(s_b0) - v(e_b0)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_b0) - (vd - v(e_b0))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_b0) - v(e_b0)) gt 0.1 * vd)
let errv = errv + (abs(v(s_b1) - v(e_b1)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_b1) - (vd - v(e_b1))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_b1) - v(e_b1)) gt 0.1 * vd)
let errv = errv + (abs(v(s_b2) - v(e_b2)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_b2) - (vd - v(e_b2))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_b2) - v(e_b2)) gt 0.1 * vd)
let errv = errv + (abs(v(s_b3) - v(e_b3)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_b3) - (vd - v(e_b3))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_b3) - v(e_b3)) gt 0.1 * vd)
let errv = errv + (abs(v(s_b4) - v(e_b4)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_b4) - (vd - v(e_b4))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_b4) - v(e_b4)) gt 0.1 * vd)
let errv = errv + (abs(v(s_u1) - v(e_u1)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_u1) - (vd - v(e_u1))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_u1) - v(e_u1)) gt 0.1 * vd)
let errv = errv + (abs(v(s_u2) - v(e_u2)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_u2) - (vd - v(e_u2))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_u2) - v(e_u2)) gt 0.1 * vd)
let errv = errv + (abs(v(s_u3) - v(e_u3)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_u3) - (vd - v(e_u3))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_u3) - v(e_u3)) gt 0.1 * vd)
let errv = errv + (abs(v(s_u4) - v(e_u4)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_u4) - (vd - v(e_u4))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_u4) - v(e_u4)) gt 0.1 * vd)
let errv = errv + (abs(v(s_u5) - v(e_u5)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_u5) - (vd - v(e_u5))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_u5) - v(e_u5)) gt 0.1 * vd)
let errv = errv + (abs(v(s_u6) - v(e_u6)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_u6) - (vd - v(e_u6))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_u6) - v(e_u6)) gt 0.1 * vd)
let errv = errv + (abs(v(s_u7) - v(e_u7)) gt 0.1 * vd)
let errv = errv + (abs(v(sw_u7) - (vd - v(e_u7))) gt 0.1 * vd)
let errv = errv + (abs(v(swb_u7) - v(e_u7)) gt 0.1 * vd)
let npts = length(v(code))
let nerr = mean(errv) * npts
echo "logic_points = $&npts"
echo "logic_errors = $&nerr"
* transient: the 127 -> 128 step and back
tran 1p 25n
let vd = v(vdd)[0]
let half = vd / 2
let nmiss = 0
let crossmax = 0
let skew = 0
let skewsw = 0
foreach edge 1 2
  let tmin = 1
  let tmax = 0
  let smin = 1
  let smax = 0
  foreach e u4 b0 b1 b2 b3 b4
*   decoder output and out-side gate, 50 % crossings (a failed measure leaves -1 and counts)
    let td = -1
    meas tran td when v(s_$e)=$&half cross=$edge > /dev/null
    let nmiss = nmiss + (td lt 0)
    let tmin = (tmin + td - abs(tmin - td)) / 2
    let tmax = (tmax + td + abs(tmax - td)) / 2
    let ts = -1
    meas tran ts when v(sw_$e)=$&half cross=$edge > /dev/null
    let nmiss = nmiss + (ts lt 0)
    let smin = (smin + ts - abs(smin - ts)) / 2
    let smax = (smax + ts + abs(smax - ts)) / 2
*   where sw and swb cross, as a share of vdd
    let dx = v(sw_$e) - v(swb_$e)
    let tc = -1
    meas tran tc when dx=0 cross=$edge > /dev/null
    let nmiss = nmiss + (tc lt 0)
    let vc = -1
    meas tran vc find v(sw_$e) at=$&tc > /dev/null
    let nmiss = nmiss + (vc lt 0)
    let fr = vc / vd
    let crossmax = (crossmax + fr + abs(crossmax - fr)) / 2
  end
  let skew = (skew + (tmax - tmin) + abs(skew - (tmax - tmin))) / 2
  let skewsw = (skewsw + (smax - smin) + abs(skewsw - (smax - smin))) / 2
end
* outputs that must hold: u1..u3 high and u5..u7 low at both codes
let glitch = 0
let glitchsw = 0
foreach e u1 u2 u3 u5 u6 u7
  meas tran gmax max v(s_$e) from=0.5n to=10n > /dev/null
  meas tran gmin min v(s_$e) from=0.5n to=10n > /dev/null
  let g = (gmax - gmin) / vd
  let glitch = (glitch + g + abs(glitch - g)) / 2
  meas tran gmax max v(sw_$e) from=0.5n to=10n > /dev/null
  meas tran gmin min v(sw_$e) from=0.5n to=10n > /dev/null
  let g = (gmax - gmin) / vd
  let glitchsw = (glitchsw + g + abs(glitchsw - g)) / 2
  meas tran gmax max v(swb_$e) from=0.5n to=10n > /dev/null
  meas tran gmin min v(swb_$e) from=0.5n to=10n > /dev/null
  let g = (gmax - gmin) / vd
  let glitchsw = (glitchsw + g + abs(glitchsw - g)) / 2
end
* 0 -> 255 at 16 ns and 255 -> 0 at 21 ns: all twelve decoder outputs move
let skewall = 0
foreach tdel 15.5n 20.5n
  let tmin = 1
  let tmax = 0
  foreach e u1 u2 u3 u4 u5 u6 u7 b0 b1 b2 b3 b4
    let td = -1
    meas tran td when v(s_$e)=$&half td=$tdel cross=1 > /dev/null
    let nmiss = nmiss + (td lt 0)
    let tmin = (tmin + td - abs(tmin - td)) / 2
    let tmax = (tmax + td + abs(tmax - td)) / 2
  end
  let skewall = (skewall + (tmax - tmin) + abs(skewall - (tmax - tmin))) / 2
end
let skew_all_ps = skewall * 1e12
let skew_ps = skew * 1e12
let skew_sw_ps = skewsw * 1e12
echo "cross_frac = $&crossmax"
echo "skew_ps = $&skew_ps"
echo "skew_sw_ps = $&skew_sw_ps"
echo "skew_all_ps = $&skew_all_ps"
echo "glitch_frac = $&glitch"
echo "glitch_sw_frac = $&glitchsw"
echo "meas_missing = $&nmiss"
.endc
.end
