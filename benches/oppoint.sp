jewdac oppoint: whole-DAC headroom of the reference branch (F1) and the array stack (F4), code 255, out held at 0.7 V
* Run at ss_cold (1.62 V, -40 C, ss, high res), the corner of least headroom. Four operating points:
* high and low range, trim code 0 and 63, all at code 255 (every element on out) with the load node
* held at 0.7 V through rhold. The whole DAC is simulated: the V-to-I sets iref and vbp itself, so the
* NMOS sink meets the vbp that the array's own reference units make (benches/oppoint_ref.sp does the
* V-to-I alone, benches/array_stack.sp the array with an ideal sink).
* Margins are VDS - VDsat (NMOS) and VSD - |VDsat| (PMOS), in mV.
* - The V-to-I's devices are read from their own op values: the V-to-I is included by path
*   ($ROOT/cells/jewdac_vtoi.spice) and stays a schematic, so its device names hold. The kit's BSIM4
*   reports [vds] with the device's polarity taken out (a PMOS in saturation shows vds = VSD > 0), so one
*   expression [vds] - |[vdsat]| serves both, and a reversed device reads negative.
* - The array and the cascodes are read from node voltages (R4), so that the bench runs unchanged on
*   the extracted array (flat, renumbered: its device names cannot be probed): a unit's VSD is
*   vdd - v(element net), a cascode's is v(element net) - v(xsw_<e>.x) (the bias generator's copy:
*   v(er) - v(iref)), each against the VDsat of a schematic replica in this bench at that bias (a unit
*   W 1.5 L 18 with its gate at vbp and its drain at the element net; one cascode finger W 1 L 1 with
*   its source at the element net, gate at vbc, drain at x).
*   ref_margin_mv      smallest over the four points of the follower (xvtoi.XMF), the lvt fold mirror
*                      (XMPD0..7, XMPO0..7), the regulated NMOS mirror (XMND0..3, XMNS0..3) and its
*                      regulator (XET0, XET1, XEA, XEB, XEL1, XEL2) (F1: >= 50 mV); follower_margin_mv,
*                      lvt_margin_mv, sink_margin_mv, reg_margin_mv split it
*   stack_margin_mv    smallest of unit_margin_mv (the 12 element nets and the reference element) and
*                      casc_margin_mv (the 12 switch-cell cascodes and the bias cascode) (F4: >= 50 mV)
*   opamp_headroom_mv  smallest VDD - V(xvtoi.oa), the op-amp output below the rail (F1: >= 200 mV)
*   vbp_min_v          lowest vbp (the sink's drain) of the four points
*   per point (suffix _<range>_t<trim>): ref_margin_mv, stack_margin_mv, opamp_headroom_mv, ifs_ua
* The figures are printed, not judged here. The run fails (quit 1) when an op does not converge, when
* a device's op value is missing (an instance renamed), or when the full-scale current is not within
* 0.5 to 2 x nominal: a dead or stuck DAC would show wide margins on devices that carry no current (F7).
.param rng_sel = 1
vcode code 0 255
rhold outl hold 1e-3
vhold hold 0 0.7
.include $ROOT/benches/fixture.inc
* ---- replicas (R4): one unit per element net and one cascode finger per switch cell, each at the bias
* that the DAC's own nodes give it, through VCVS copies; they draw their current from the copies, not
* from the DAC or its supply. Units: pfet_01v8 W 1.5 L 18, source and well on rvdd (a copy of vdd),
* gate at vbp, drain at the element net. Cascodes: pfet_01v8_lvt W 1 L 1 (one finger of a cell's
* cascode, at its current density), source and well on the element net, gate at vbc, drain at the
* cell's x (the bias generator's copy: source er, drain iref). No array device name appears here.
evdd rvdd 0 vdd 0 1
egvbp rgvbp 0 xdut.vbp 0 1
egvbc rgvbc 0 xdut.vbc 0 1
ed_eb0 rd_eb0 0 xdut.eb0 0 1
ed_eb1 rd_eb1 0 xdut.eb1 0 1
ed_eb2 rd_eb2 0 xdut.eb2 0 1
ed_eb3 rd_eb3 0 xdut.eb3 0 1
ed_eb4 rd_eb4 0 xdut.eb4 0 1
ed_eu1 rd_eu1 0 xdut.eu1 0 1
ed_eu2 rd_eu2 0 xdut.eu2 0 1
ed_eu3 rd_eu3 0 xdut.eu3 0 1
ed_eu4 rd_eu4 0 xdut.eu4 0 1
ed_eu5 rd_eu5 0 xdut.eu5 0 1
ed_eu6 rd_eu6 0 xdut.eu6 0 1
ed_eu7 rd_eu7 0 xdut.eu7 0 1
ed_er rd_er 0 xdut.er 0 1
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
ex_eb0 rx_eb0 0 xdut.xsw_b0.x 0 1
ex_eb1 rx_eb1 0 xdut.xsw_b1.x 0 1
ex_eb2 rx_eb2 0 xdut.xsw_b2.x 0 1
ex_eb3 rx_eb3 0 xdut.xsw_b3.x 0 1
ex_eb4 rx_eb4 0 xdut.xsw_b4.x 0 1
ex_eu1 rx_eu1 0 xdut.xsw_u1.x 0 1
ex_eu2 rx_eu2 0 xdut.xsw_u2.x 0 1
ex_eu3 rx_eu3 0 xdut.xsw_u3.x 0 1
ex_eu4 rx_eu4 0 xdut.xsw_u4.x 0 1
ex_eu5 rx_eu5 0 xdut.xsw_u5.x 0 1
ex_eu6 rx_eu6 0 xdut.xsw_u6.x 0 1
ex_eu7 rx_eu7 0 xdut.xsw_u7.x 0 1
ex_er rx_er 0 xdut.iref 0 1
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
* No op by transient: ngspice falls back to a 10 us transient when Newton, gmin and source stepping
* fail, and takes its last point as the op; vbp (~45 pF at a few uA) is not settled by then. A step
* of 0 turns that fallback off, so an op that does not converge fails here.
optran 1 1 1 0 10u 0
* running minima over the four points, in mV (V for vbp)
set fm = 1e6
set pm = 1e6
set sm = 1e6
set gm = 1e6
set um = 1e6
set cm = 1e6
set hd = 1e6
set vb = 1e6
foreach rv 1 0
  if $rv gt 0
    set rg = hi
    set fsn = 64e-6
  else
    set rg = lo
    set fsn = 16e-6
  end
  alter vrng dc = $rv
  foreach tc 0 63
    alter vtrim dc = $tc
    op
    if $sim_status gt 0
      echo "oppoint: the op at range $rg, trim $tc did not converge"
      quit 1
    end
    let ok = 0
    let ok = length(v(xdut.xvtoi.oa)) + length(i(vsense)) + length(v(xdut.vbp))
    if ok lt 3
      echo "oppoint: the op at range $rg, trim $tc left no node vectors"
      quit 1
    end
    * full scale must be near nominal: trim 0 and 63 give 0.84 and 1.25 x the untrimmed full scale,
    * itself within +-20 % of nominal
    let ifs = i(vsense)
    let fsr = ifs / $fsn
    let ifsua = ifs * 1e6
    if fsr lt 0.5 or fsr gt 2
      echo "oppoint: full scale $&ifsua uA at range $rg, trim $tc is not within 0.5 to 2 x nominal"
      quit 1
    end
    * ---- F1: follower (NMOS)
    let m1 = 1e9
    let m1 = (@m.xdut.xvtoi.xmf.msky130_fd_pr__nfet_01v8[vds] - abs(@m.xdut.xvtoi.xmf.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
    if m1 gt 1e8
      echo "oppoint: no op values for xdut.xvtoi.xmf"
      quit 1
    end
    let fp = m1
    * ---- F1: lvt fold mirror, diode side and output side (PMOS)
    let pp = 1e6
    foreach d xmpd0 xmpd1 xmpd2 xmpd3 xmpd4 xmpd5 xmpd6 xmpd7 xmpo0 xmpo1 xmpo2 xmpo3 xmpo4 xmpo5 xmpo6 xmpo7
      let m1 = 1e9
      let m1 = (@m.xdut.xvtoi.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xvtoi.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint: no op values for xdut.xvtoi.$d"
        quit 1
      end
      let pp = (pp + m1 - abs(pp - m1)) / 2
    end
    * ---- F1: regulated NMOS mirror, input side (drain nd) and sink side (drain on iref = vbp)
    let sp = 1e6
    foreach d xmnd0 xmnd1 xmnd2 xmnd3 xmns0 xmns1 xmns2 xmns3
      let m1 = 1e9
      let m1 = (@m.xdut.xvtoi.{$d}.msky130_fd_pr__nfet_01v8[vds] - abs(@m.xdut.xvtoi.{$d}.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint: no op values for xdut.xvtoi.$d"
        quit 1
      end
      let sp = (sp + m1 - abs(sp - m1)) / 2
    end
    * ---- F1: the mirror's regulator: tail and pair (lvt PMOS), load (lvt NMOS)
    let gp = 1e6
    foreach d xet0 xet1 xea xeb
      let m1 = 1e9
      let m1 = (@m.xdut.xvtoi.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xvtoi.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint: no op values for xdut.xvtoi.$d"
        quit 1
      end
      let gp = (gp + m1 - abs(gp - m1)) / 2
    end
    foreach d xel1 xel2
      let m1 = 1e9
      let m1 = (@m.xdut.xvtoi.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] - abs(@m.xdut.xvtoi.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint: no op values for xdut.xvtoi.$d"
        quit 1
      end
      let gp = (gp + m1 - abs(gp - m1)) / 2
    end
    * ---- F4: units, from node voltages against the replicas' VDsat (R4)
    let up = 1e6
    foreach e eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7 er
      let m1 = 1e9
      let m1 = (v(vdd) - v(xdut.{$e}) - abs(@m.xru_{$e}.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint: no op values for the unit replica xru_$e"
        quit 1
      end
      let up = (up + m1 - abs(up - m1)) / 2
    end
    * ---- F4: cascodes (12 switch cells and the bias generator's copy), the same way
    let cp = 1e6
    foreach e eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7 er
      let m1 = 1e9
      let m1 = (v(rd_{$e}) - v(rx_{$e}) - abs(@m.xrc_{$e}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint: no op values for the cascode replica xrc_$e"
        quit 1
      end
      let cp = (cp + m1 - abs(cp - m1)) / 2
    end
    * ---- op-amp output below the rail, and vbp
    let hp = (v(vdd) - v(xdut.xvtoi.oa)) * 1000
    let vbpv = v(xdut.vbp)
    * ---- this point
    let rp = (fp + pp - abs(fp - pp)) / 2
    let rp = (rp + sp - abs(rp - sp)) / 2
    let rp = (rp + gp - abs(rp - gp)) / 2
    let kp = (up + cp - abs(up - cp)) / 2
    echo "ref_margin_mv_{$rg}_t{$tc} = $&rp"
    echo "stack_margin_mv_{$rg}_t{$tc} = $&kp"
    echo "opamp_headroom_mv_{$rg}_t{$tc} = $&hp"
    echo "ifs_ua_{$rg}_t{$tc} = $&ifsua"
    * ---- running minima (kept in shell variables: each op makes a new plot)
    let a = ((fp) + ($fm) - abs((fp) - ($fm))) / 2
    set fm = "$&a"
    let a = ((pp) + ($pm) - abs((pp) - ($pm))) / 2
    set pm = "$&a"
    let a = ((sp) + ($sm) - abs((sp) - ($sm))) / 2
    set sm = "$&a"
    let a = ((gp) + ($gm) - abs((gp) - ($gm))) / 2
    set gm = "$&a"
    let a = ((up) + ($um) - abs((up) - ($um))) / 2
    set um = "$&a"
    let a = ((cp) + ($cm) - abs((cp) - ($cm))) / 2
    set cm = "$&a"
    let a = ((hp) + ($hd) - abs((hp) - ($hd))) / 2
    set hd = "$&a"
    let a = ((vbpv) + ($vb) - abs((vbpv) - ($vb))) / 2
    set vb = "$&a"
  end
end
let rm = (($fm) + ($pm) - abs(($fm) - ($pm))) / 2
let rm = ((rm) + ($sm) - abs((rm) - ($sm))) / 2
let rm = ((rm) + ($gm) - abs((rm) - ($gm))) / 2
let km = (($um) + ($cm) - abs(($um) - ($cm))) / 2
echo "ref_margin_mv = $&rm"
echo "follower_margin_mv = $fm"
echo "lvt_margin_mv = $pm"
echo "sink_margin_mv = $sm"
echo "reg_margin_mv = $gm"
echo "stack_margin_mv = $&km"
echo "unit_margin_mv = $um"
echo "casc_margin_mv = $cm"
echo "opamp_headroom_mv = $hd"
echo "vbp_min_v = $vb"
.endc
.end
