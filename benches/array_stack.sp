jewdac array stack: bias, unit array and the 12 switch cells at full scale (review finding F4)
* All 12 elements steered to out (sw = 0, swb = vdd); out held at 0.7 V and at 0 V by vout;
* dump held at 0 V. The V-to-I stands in as an ideal sink of 32 LSB from iref to vss.
* Margins come from node voltages (R4), so that the bench runs unchanged on the extracted array
* (flat, renumbered: no array device name appears here): a unit's VSD is vdd - v(element net), a
* cascode's is v(element net) - v(xsw_<e>.x) (the bias generator's copy: v(er) - v(iref)), each against
* the VDsat of a schematic replica in this bench at that bias (a unit W 1.5 L 18 with its gate at vbp
* and its drain at the element net; one cascode finger W 1 L 1, source at the element net, gate vbc,
* drain at x). Prints per range (suffix _hi, _lo):
*   stack_margin_mv  smallest VSD - VDsat of the units (the 12 element nets and the reference
*                    element) and the cascodes (12 cells and the bias), out at 0 V and 0.7 V;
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
* the vbc generator's 4 LSB (ibc), which the V-to-I sources in the DAC; pd held low
iibc vdd ibc 1.00393u
xbias vdd vss vss iref ibc er vbp vbc ready hold jewdac_bias
xarr vdd vbp er eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7 jewdac_array
vsw sw 0 0
vswb swb 0 {vdd}
xsw_b0 vdd vss eb0 vbc sw swb vss out dump jewdac_swcell n=1
xsw_b1 vdd vss eb1 vbc sw swb vss out dump jewdac_swcell n=2
xsw_b2 vdd vss eb2 vbc sw swb vss out dump jewdac_swcell n=4
xsw_b3 vdd vss eb3 vbc sw swb vss out dump jewdac_swcell n=8
xsw_b4 vdd vss eb4 vbc sw swb vss out dump jewdac_swcell n=16
xsw_u1 vdd vss eu1 vbc sw swb vss out dump jewdac_swcell n=32
xsw_u2 vdd vss eu2 vbc sw swb vss out dump jewdac_swcell n=32
xsw_u3 vdd vss eu3 vbc sw swb vss out dump jewdac_swcell n=32
xsw_u4 vdd vss eu4 vbc sw swb vss out dump jewdac_swcell n=32
xsw_u5 vdd vss eu5 vbc sw swb vss out dump jewdac_swcell n=32
xsw_u6 vdd vss eu6 vbc sw swb vss out dump jewdac_swcell n=32
xsw_u7 vdd vss eu7 vbc sw swb vss out dump jewdac_swcell n=32
vout out 0 0
vdump dump 0 0
* ---- replicas (R4): one unit per element net and one cascode finger per switch cell, each at the bias
* that the DAC's own nodes give it, through VCVS copies; they draw their current from the copies, not
* from the DAC or its supply. Units: pfet_01v8 W 1.5 L 18, source and well on rvdd (a copy of vdd),
* gate at vbp, drain at the element net. Cascodes: pfet_01v8_lvt W 1 L 1 (one finger of a cell's
* cascode, at its current density), source and well on the element net, gate at vbc, drain at the
* cell's x (the bias generator's copy: source er, drain iref). No array device name appears here.
evdd rvdd 0 vdd 0 1
egvbp rgvbp 0 vbp 0 1
egvbc rgvbc 0 vbc 0 1
ed_eb0 rd_eb0 0 eb0 0 1
ed_eb1 rd_eb1 0 eb1 0 1
ed_eb2 rd_eb2 0 eb2 0 1
ed_eb3 rd_eb3 0 eb3 0 1
ed_eb4 rd_eb4 0 eb4 0 1
ed_eu1 rd_eu1 0 eu1 0 1
ed_eu2 rd_eu2 0 eu2 0 1
ed_eu3 rd_eu3 0 eu3 0 1
ed_eu4 rd_eu4 0 eu4 0 1
ed_eu5 rd_eu5 0 eu5 0 1
ed_eu6 rd_eu6 0 eu6 0 1
ed_eu7 rd_eu7 0 eu7 0 1
ed_er rd_er 0 er 0 1
xru_eb0 rd_eb0 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eb1 rd_eb1 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eb2 rd_eb2 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eb3 rd_eb3 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eb4 rd_eb4 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eu1 rd_eu1 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eu2 rd_eu2 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eu3 rd_eu3 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eu4 rd_eu4 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eu5 rd_eu5 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eu6 rd_eu6 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_eu7 rd_eu7 rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xru_er rd_er rgvbp rvdd rvdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
ex_eb0 rx_eb0 0 xsw_b0.x 0 1
ex_eb1 rx_eb1 0 xsw_b1.x 0 1
ex_eb2 rx_eb2 0 xsw_b2.x 0 1
ex_eb3 rx_eb3 0 xsw_b3.x 0 1
ex_eb4 rx_eb4 0 xsw_b4.x 0 1
ex_eu1 rx_eu1 0 xsw_u1.x 0 1
ex_eu2 rx_eu2 0 xsw_u2.x 0 1
ex_eu3 rx_eu3 0 xsw_u3.x 0 1
ex_eu4 rx_eu4 0 xsw_u4.x 0 1
ex_eu5 rx_eu5 0 xsw_u5.x 0 1
ex_eu6 rx_eu6 0 xsw_u6.x 0 1
ex_eu7 rx_eu7 0 xsw_u7.x 0 1
ex_er rx_er 0 iref 0 1
xrc_eb0 rx_eb0 rgvbc rd_eb0 rd_eb0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eb1 rx_eb1 rgvbc rd_eb1 rd_eb1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eb2 rx_eb2 rgvbc rd_eb2 rd_eb2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eb3 rx_eb3 rgvbc rd_eb3 rd_eb3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eb4 rx_eb4 rgvbc rd_eb4 rd_eb4 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eu1 rx_eu1 rgvbc rd_eu1 rd_eu1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eu2 rx_eu2 rgvbc rd_eu2 rd_eu2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eu3 rx_eu3 rgvbc rd_eu3 rd_eu3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eu4 rx_eu4 rgvbc rd_eu4 rd_eu4 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eu5 rx_eu5 rgvbc rd_eu5 rd_eu5 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eu6 rx_eu6 rgvbc rd_eu6 rd_eu6 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_eu7 rx_eu7 rgvbc rd_eu7 rd_eu7 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_er rx_er rgvbc rd_er rd_er sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
  foreach e eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7 er
    let m1 = 1e9
    let m1 = v(vdd) - v({$e}) - abs(@m.xru_{$e}.msky130_fd_pr__pfet_01v8[vdsat])
    if m1 gt 1e8
      echo "array_stack: no op values for the unit replica xru_$e"
      quit 1
    end
    let mu = (mu + m1 - abs(mu - m1)) / 2
    let m1 = 1e9
    let m1 = v(rd_{$e}) - v(rx_{$e}) - abs(@m.xrc_{$e}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if m1 gt 1e8
      echo "array_stack: no op values for the cascode replica xrc_$e"
      quit 1
    end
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
  foreach e eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7 er
    let m1 = 1e9
    let m1 = v(vdd) - v({$e}) - abs(@m.xru_{$e}.msky130_fd_pr__pfet_01v8[vdsat])
    if m1 gt 1e8
      echo "array_stack: no op values for the unit replica xru_$e"
      quit 1
    end
    let mu = (mu + m1 - abs(mu - m1)) / 2
    let m1 = 1e9
    let m1 = v(rd_{$e}) - v(rx_{$e}) - abs(@m.xrc_{$e}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if m1 gt 1e8
      echo "array_stack: no op values for the cascode replica xrc_$e"
      quit 1
    end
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
