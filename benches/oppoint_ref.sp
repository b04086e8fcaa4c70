jewdac_vtoi: reference-branch headroom (F1) at trim 0 and 63 in both ranges
* The V-to-I alone. vref 0.400 V through 10 kOhm. The iref pin feeds 32 diode-connected array units
* (pfet_01v8 W 1.5 L 18, as the reference element), so it sits at the corner's own vbp (down to 0.24 V
* at ss_cold, high range, code 63; ~0.94 V at ff_hot, low range): a fixed 0.25 V would test the sink
* 0.5 V below any vbp it meets at ff_hot. Logic inputs swing to v(vdd).
* Margins are VDS - VDsat (NMOS) and VSD - |VDsat| (PMOS), read from each V-to-I device's own op values
* (the V-to-I stays a schematic: its device names are its own, never an extraction's). The kit's BSIM4
* reports [vds] with the device's polarity taken out (a PMOS in saturation shows vds = VSD > 0), so one
* expression [vds] - |[vdsat]| serves both, and a reversed device reads negative.
*   ref_margin_mv      smallest over the four points of follower_margin_mv (XMF), lvt_margin_mv (the
*                      fold mirror, XMPD0..7 and XMPO0..7), sink_margin_mv (the regulated NMOS mirror,
*                      XMND0..3 and XMNS0..3) and reg_margin_mv (its regulator: XET0, XET1, XEA, XEB, XEL1,
*                      XEL2) (F1: >= 50 mV)
*   opamp_headroom_mv  smallest VDD - V(op-amp output) (F1: >= 200 mV)
*   opamp_sat_margin_mv  smallest VDS - VDsat of the op-amp's tail, input pair, load and output devices
*   reg_err_mv         largest |v(nd) - v(iref)|: how closely the regulator holds the mirror input's
*                      drain at the sink's (R1)
*   vbp_min_v          lowest pin voltage of the four points
* The run fails (quit 1) when an op does not converge or a device's op value is missing.
vdd vdd 0 {vdd}
vss vss 0 0
vsrc vsrc 0 0.4
rsrc vsrc vref 10k
vtrim trim 0 0
erng rng 0 vdd 0 1
* trim bits: vdd x (bit of the trim code held on node trim), so the logic swings to v(vdd)
bt0 t0 0 v = v(vdd)*(floor(v(trim)/1 + 0.5) - 2*floor(floor(v(trim)/1 + 0.5)/2))
bt1 t1 0 v = v(vdd)*(floor(v(trim)/2 + 0.25) - 2*floor(floor(v(trim)/2 + 0.25)/2))
bt2 t2 0 v = v(vdd)*(floor(v(trim)/4 + 0.125) - 2*floor(floor(v(trim)/4 + 0.125)/2))
bt3 t3 0 v = v(vdd)*(floor(v(trim)/8 + 0.0625) - 2*floor(floor(v(trim)/8 + 0.0625)/2))
bt4 t4 0 v = v(vdd)*(floor(v(trim)/16 + 0.03125) - 2*floor(floor(v(trim)/16 + 0.03125)/2))
bt5 t5 0 v = v(vdd)*(floor(v(trim)/32 + 0.015625) - 2*floor(floor(v(trim)/32 + 0.015625)/2))
viref iref irefd 0
xref irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 m=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
.include $ROOT/cells/jewdac_vtoi.spice
* pd held low (running); ibc, the bias block's 4 LSB, into a 0.5 V source (the bias block's NMOS
* diode sits near there)
vibc ibc vss 0.5
xvtoi vdd vss vref rng vss t5 t4 t3 t2 t1 t0 iref ibc jewdac_vtoi
.options reltol=1e-6
.control
set num_threads=1
optran 1 1 1 0 10u 0
set mf = 1e6
set mp = 1e6
set ms = 1e6
set mr = 1e6
set hd = 1e6
set mo = 1e6
set vb = 1e6
set re = 0
foreach rv 1 0
  alter erng gain = $rv
  foreach tc 0 63
    alter vtrim dc = $tc
    op
    if $sim_status gt 0
      echo "oppoint_ref: the op at rng $rv, trim $tc did not converge"
      quit 1
    end
    * ---- follower (NMOS)
    let m1 = 1e9
    let m1 = (@m.xvtoi.xmf.msky130_fd_pr__nfet_01v8[vds] - abs(@m.xvtoi.xmf.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
    if m1 gt 1e8
      echo "oppoint_ref: no op values for xvtoi.xmf"
      quit 1
    end
    let a = (m1 + $mf - abs(m1 - $mf)) / 2
    set mf = "$&a"
    * ---- lvt fold mirror, diode and output sides
    foreach d xmpd0 xmpd1 xmpd2 xmpd3 xmpd4 xmpd5 xmpd6 xmpd7 xmpo0 xmpo1 xmpo2 xmpo3 xmpo4 xmpo5 xmpo6 xmpo7
      let m1 = 1e9
      let m1 = (@m.xvtoi.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xvtoi.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint_ref: no op values for xvtoi.$d"
        quit 1
      end
      let a = (m1 + $mp - abs(m1 - $mp)) / 2
      set mp = "$&a"
    end
    * ---- regulated NMOS mirror: input (drain nd) and sink (drain on the iref pin)
    foreach d xmnd0 xmnd1 xmnd2 xmnd3 xmns0 xmns1 xmns2 xmns3
      let m1 = 1e9
      let m1 = (@m.xvtoi.{$d}.msky130_fd_pr__nfet_01v8[vds] - abs(@m.xvtoi.{$d}.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint_ref: no op values for xvtoi.$d"
        quit 1
      end
      let a = (m1 + $ms - abs(m1 - $ms)) / 2
      set ms = "$&a"
    end
    * ---- the mirror's regulator: tail, pair (lvt PMOS), load (lvt NMOS)
    foreach d xet0 xet1 xea xeb
      let m1 = 1e9
      let m1 = (@m.xvtoi.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xvtoi.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint_ref: no op values for xvtoi.$d"
        quit 1
      end
      let a = (m1 + $mr - abs(m1 - $mr)) / 2
      set mr = "$&a"
    end
    foreach d xel1 xel2
      let m1 = 1e9
      let m1 = (@m.xvtoi.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] - abs(@m.xvtoi.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint_ref: no op values for xvtoi.$d"
        quit 1
      end
      let a = (m1 + $mr - abs(m1 - $mr)) / 2
      set mr = "$&a"
    end
    let a = abs(v(xvtoi.nd) - v(iref)) * 1000
    let a = (a + $re + abs(a - $re)) / 2
    set re = "$&a"
    let a = v(iref)
    let a = (a + $vb - abs(a - $vb)) / 2
    set vb = "$&a"
    let a = (v(vdd) - v(xvtoi.oa)) * 1000
    let a = (a + $hd - abs(a - $hd)) / 2
    set hd = "$&a"
    * ---- op-amp devices (its internal nodes, from the schematic)
    foreach d xmpt xm7
      let m1 = 1e9
      let m1 = (@m.xvtoi.xoa.{$d}.msky130_fd_pr__pfet_01v8[vds] - abs(@m.xvtoi.xoa.{$d}.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint_ref: no op values for xvtoi.xoa.$d"
        quit 1
      end
      let a = (m1 + $mo - abs(m1 - $mo)) / 2
      set mo = "$&a"
    end
    foreach d xm1 xm2
      let m1 = 1e9
      let m1 = (@m.xvtoi.xoa.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xvtoi.xoa.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint_ref: no op values for xvtoi.xoa.$d"
        quit 1
      end
      let a = (m1 + $mo - abs(m1 - $mo)) / 2
      set mo = "$&a"
    end
    foreach d xm4 xm6
      let m1 = 1e9
      let m1 = (@m.xvtoi.xoa.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] - abs(@m.xvtoi.xoa.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
      if m1 gt 1e8
        echo "oppoint_ref: no op values for xvtoi.xoa.$d"
        quit 1
      end
      let a = (m1 + $mo - abs(m1 - $mo)) / 2
      set mo = "$&a"
    end
  end
end
let rm = (($mf) + ($mp) - abs(($mf) - ($mp))) / 2
let rm = ((rm) + ($ms) - abs((rm) - ($ms))) / 2
let rm = ((rm) + ($mr) - abs((rm) - ($mr))) / 2
echo "ref_margin_mv = $&rm"
echo "follower_margin_mv = $mf"
echo "lvt_margin_mv = $mp"
echo "sink_margin_mv = $ms"
echo "reg_margin_mv = $mr"
echo "reg_err_mv = $re"
echo "opamp_headroom_mv = $hd"
echo "opamp_sat_margin_mv = $mo"
echo "vbp_min_v = $vb"
.endc
.end
