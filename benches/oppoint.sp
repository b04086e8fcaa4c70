jewdac oppoint: whole-DAC headroom of the reference branch (F1) and the array stack (F4), code 255, out held at 0.7 V
* Run at ss_cold (1.62 V, -40 C, ss, high res), the corner of least headroom. Four operating points:
* high and low range, trim code 0 and 63, all at code 255 (every element on out) with the load node
* held at 0.7 V through rhold. The whole DAC is simulated: the V-to-I sets iref and vbp itself, so the
* NMOS sink meets the vbp that the array's own reference units make (benches/oppoint_ref.sp does the
* V-to-I alone, benches/array_stack.sp the array with an ideal sink).
* Margins are VDS - VDsat (NMOS) and VSD - |VDsat| (PMOS), from each device's own op values; the kit's
* BSIM4 reports [vds] and [vdsat] with the device's polarity taken out (a PMOS in saturation shows
* vds = VSD > 0), so one expression [vds] - |[vdsat]| serves both, and a reversed device reads negative:
*   ref_margin_mv      smallest over the four points of the follower (xvtoi.XMF), the lvt fold mirror
*                      (XMPD0..7, XMPO0..7) and the NMOS sink mirror (XMND0..3, XMNS0..3) (F1: >= 50 mV);
*                      follower_margin_mv, lvt_margin_mv, sink_margin_mv split it
*   stack_margin_mv    smallest of unit_margin_mv (one unit of each element and of the reference) and
*                      casc_margin_mv (the 12 switch-cell cascodes and the bias cascode) (F4: >= 50 mV)
*   opamp_headroom_mv  smallest VDD - V(xvtoi.oa), the op-amp output below the rail (F1: >= 200 mV)
*   vbp_min_v          lowest vbp (the sink's drain) of the four points
*   per point (suffix _<range>_t<trim>): ref_margin_mv, stack_margin_mv, opamp_headroom_mv, ifs_ua
* The figures are printed, not judged here. The run fails (quit 1) when an op does not converge, when
* a device's op value is missing (an instance renamed), or when the full-scale current is not within
* 0.5 to 2 x nominal: a dead or stuck DAC would show wide margins on devices that carry no current (F7).
.param rng_v = {vdd}
vcode code 0 255
rhold outl hold 1e-3
vhold hold 0 0.7
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
* No op by transient: ngspice falls back to a 10 us transient when Newton, gmin and source stepping
* fail, and takes its last point as the op; vbp (~45 pF at a few uA) is not settled by then. A step
* of 0 turns that fallback off, so an op that does not converge fails here.
optran 1 1 1 0 10u 0
save vdd vsense#branch xdut.vbp xdut.xvtoi.oa
let vh = @vdd[dc]
set vhs = "$&vh"
* running minima over the four points, in mV (V for vbp)
set fm = 1e6
set pm = 1e6
set sm = 1e6
set um = 1e6
set cm = 1e6
set hd = 1e6
set vb = 1e6
foreach rv $vhs 0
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
    * ---- F1: NMOS sink mirror, diode side and sink side (drain on iref = vbp)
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
    * ---- F4: one unit of each element and of the reference (site names from cells/jewdac_array.spice)
    let up = 1e6
    foreach d xeb0_r04c19 xeb1_r04c18 xeb2_r03c18 xeb3_r03c17 xeb4_r03c15 xeu1_r01c02 xeu2_r01c06 xeu3_r01c04 xeu4_r01c08 xeu5_r01c03 xeu6_r01c07 xeu7_r01c05 xer_r01c01
      let m1 = 1e9
      let m1 = (@m.xdut.xarr.{$d}.msky130_fd_pr__pfet_01v8[vds] - abs(@m.xdut.xarr.{$d}.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint: no op values for xdut.xarr.$d"
        quit 1
      end
      let up = (up + m1 - abs(up - m1)) / 2
    end
    * ---- F4: every switch-cell cascode and the bias generator's copy of it
    let cp = 1e6
    foreach d xsw_b0 xsw_b1 xsw_b2 xsw_b3 xsw_b4 xsw_u1 xsw_u2 xsw_u3 xsw_u4 xsw_u5 xsw_u6 xsw_u7 xbias
      let m1 = 1e9
      let m1 = (@m.xdut.{$d}.xmc.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.{$d}.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint: no op values for xdut.$d.xmc"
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
let km = (($um) + ($cm) - abs(($um) - ($cm))) / 2
echo "ref_margin_mv = $&rm"
echo "follower_margin_mv = $fm"
echo "lvt_margin_mv = $pm"
echo "sink_margin_mv = $sm"
echo "stack_margin_mv = $&km"
echo "unit_margin_mv = $um"
echo "casc_margin_mv = $cm"
echo "opamp_headroom_mv = $hd"
echo "vbp_min_v = $vb"
.endc
.end
