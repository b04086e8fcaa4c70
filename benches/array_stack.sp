jewdac array stack: bias, unit array and the 12 switch cells at full scale (review finding F4)
* All 12 elements steered to out (sw = 0, swb = vdd); out held at 0.7 V and at 0 V by vout;
* dump held at 0 V. The V-to-I stands in as an ideal sink of 32 LSB from iref to vss.
* Prints per range (suffix _hi, _lo):
*   stack_margin_mv  smallest VSD - VDsat of any unit (one of each element and of the
*                    reference) and any cascode (12 cells and the bias), out at 0 V and 0.7 V;
*                    unit_margin_mv and casc_margin_mv split it
*   i_fs_ua          full-scale current into out, out at 0 V
*   rout_mohm        0.7 V over the change of full-scale current from out 0 V to 0.7 V
*   delta_lsb        compliance, |I(0.7 V) - I(0 V)| / LSB
*   bias_own_ua      the bias generator's own supply current
*   x_v0, x_v07      node x of the u7 cell at out 0 V and 0.7 V; vsd_unit, vbp, vbc at 0.7 V
* and stack_margin_mv (smaller of the ranges) and delta_lsb (larger of the ranges).
.option reltol=1e-6
vdd vdd 0 {vdd}
vss vss 0 0
isk iref vss 8.0314u
xbias vdd vss iref er vbp vbc jewdac_bias
xarr vdd vbp er eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7 jewdac_array
vsw sw 0 0
vswb swb 0 {vdd}
xsw_b0 vdd eb0 vbc sw swb out dump jewdac_swcell n=1
xsw_b1 vdd eb1 vbc sw swb out dump jewdac_swcell n=2
xsw_b2 vdd eb2 vbc sw swb out dump jewdac_swcell n=4
xsw_b3 vdd eb3 vbc sw swb out dump jewdac_swcell n=8
xsw_b4 vdd eb4 vbc sw swb out dump jewdac_swcell n=16
xsw_u1 vdd eu1 vbc sw swb out dump jewdac_swcell n=32
xsw_u2 vdd eu2 vbc sw swb out dump jewdac_swcell n=32
xsw_u3 vdd eu3 vbc sw swb out dump jewdac_swcell n=32
xsw_u4 vdd eu4 vbc sw swb out dump jewdac_swcell n=32
xsw_u5 vdd eu5 vbc sw swb out dump jewdac_swcell n=32
xsw_u6 vdd eu6 vbc sw swb out dump jewdac_swcell n=32
xsw_u7 vdd eu7 vbc sw swb out dump jewdac_swcell n=32
vout out 0 0
vdump dump 0 0
.control
set num_threads=1
let all_margin = 1e9
let all_delta = 0
let kr = 0
foreach rg hi lo
  * high range first: full scale 64 uA, then 16 uA
  let lsb = 64e-6 / (4^kr) / 255
  let isv = 32 * lsb
  alter isk dc = $&isv
  * ---- out at 0 V
  alter vout dc = 0
  op
  let mu = 1
  let mc = 1
  * one unit of each element and of the reference (names from the generator's site map)
  foreach d xeb0_r04c19 xeb1_r04c18 xeb2_r03c18 xeb3_r03c17 xeb4_r03c15 xeu1_r01c02 xeu2_r01c06 xeu3_r01c04 xeu4_r01c08 xeu5_r01c03 xeu6_r01c07 xeu7_r01c05 xer_r01c01
    let m1 = abs(@m.xarr.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    let mu = (mu + m1 - abs(mu - m1)) / 2
  end
  foreach d xsw_b0 xsw_b1 xsw_b2 xsw_b3 xsw_b4 xsw_u1 xsw_u2 xsw_u3 xsw_u4 xsw_u5 xsw_u6 xsw_u7 xbias
    let m1 = abs(@m.{$d}.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$d}.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mc = (mc + m1 - abs(mc - m1)) / 2
  end
  let ifs = i(vout)
  set i0 = "$&ifs"
  set mu0 = "$&mu"
  set mc0 = "$&mc"
  let x0 = v(xsw_u7.x)
  echo "x_v0_$rg = $&x0"
  * ---- out at 0.7 V
  alter vout dc = 0.7
  op
  let mu = $mu0
  let mc = $mc0
  foreach d xeb0_r04c19 xeb1_r04c18 xeb2_r03c18 xeb3_r03c17 xeb4_r03c15 xeu1_r01c02 xeu2_r01c06 xeu3_r01c04 xeu4_r01c08 xeu5_r01c03 xeu6_r01c07 xeu7_r01c05 xer_r01c01
    let m1 = abs(@m.xarr.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    let mu = (mu + m1 - abs(mu - m1)) / 2
  end
  foreach d xsw_b0 xsw_b1 xsw_b2 xsw_b3 xsw_b4 xsw_u1 xsw_u2 xsw_u3 xsw_u4 xsw_u5 xsw_u6 xsw_u7 xbias
    let m1 = abs(@m.{$d}.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$d}.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mc = (mc + m1 - abs(mc - m1)) / 2
  end
  let x7 = v(xsw_u7.x)
  echo "x_v07_$rg = $&x7"
  let vsdu = v(vdd) - v(eu7)
  echo "vsd_unit_$rg = $&vsdu"
  echo "vbp_$rg = $&v(vbp)"
  echo "vbc_$rg = $&v(vbc)"
  let mumv = 1000 * mu
  let mcmv = 1000 * mc
  let mgmv = (mumv + mcmv - abs(mumv - mcmv)) / 2
  echo "unit_margin_mv_$rg = $&mumv"
  echo "casc_margin_mv_$rg = $&mcmv"
  let ifs0 = $i0
  let ifsua = 1e6 * ifs0
  let di = abs(i(vout) - ifs0)
  let rout = 0.7 / di / 1e6
  let dl = di / lsb
  echo "stack_margin_mv_$rg = $&mgmv"
  echo "i_fs_ua_$rg = $&ifsua"
  echo "rout_mohm_$rg = $&rout"
  echo "delta_lsb_$rg = $&dl"
  * the bias generator's own current: supply current less out, dump and the iref sink
  let ibias = (-i(vdd) - i(vout) - i(vdump) - isv) * 1e6
  echo "bias_own_ua_$rg = $&ibias"
  let all_margin = (all_margin + mgmv - abs(all_margin - mgmv)) / 2
  let all_delta = (all_delta + dl + abs(all_delta - dl)) / 2
  let kr = kr + 1
end
echo "stack_margin_mv = $&all_margin"
echo "delta_lsb = $&all_delta"
.endc
.end
