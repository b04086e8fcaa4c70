jewdac_vtoi: reference-branch headroom (F1) at trim 0 and 63 in both ranges
* vref 0.400 V through 10 kOhm. The iref pin feeds 32 diode-connected array units (pfet_01v8
* W 1.5 L 18, as the reference element), so it sits at the corner's own vbp (down to 0.235 V at
* ss_cold, high range, code 63; ~0.94 V at ff_hot, low range): a fixed 0.25 V would test the sink
* 0.5 V below any vbp it meets at ff_hot. vbp_min_v is the lowest pin voltage of the four points.
* ref_margin_mv: the smallest VDS - VDsat of the follower, the lvt mirror (diode and output) and
*   the NMOS mirror (diode and sink) over the four operating points (F1: >= 50 mV).
* follower_margin_mv, lvt_margin_mv, sink_margin_mv: the same per device group.
* opamp_headroom_mv: the smallest VDD - V(op-amp output) (F1: >= 200 mV).
* opamp_sat_margin_mv: the smallest VDS - VDsat of the op-amp's tail, input pair and output devices.
vdd vdd 0 {vdd}
vss vss 0 0
vsrc vsrc 0 0.4
rsrc vsrc vref 10k
vrng rng 0 {vdd}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
viref iref irefd 0
xref irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 m=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
.include $ROOT/cells/jewdac_vtoi.spice
xvtoi vdd vss vref rng t5 t4 t3 t2 t1 t0 iref jewdac_vtoi
.options reltol=1e-6
.control
set num_threads=1
let vh = @vdd[dc]
set mf = 1e6
set mp = 1e6
set ms = 1e6
set hd = 1e6
set mo = 1e6
set vb = 1e6
* ---- high range, code 0
alter @vrng[dc] = vh
op
let a = (v(xvtoi.fd) - v(xvtoi.s) - @m.xvtoi.xmf.msky130_fd_pr__nfet_01v8[vdsat])*1000
let mf = ((a)+($mf)-abs((a)-($mf)))/2
set mf = "$&mf"
let a = (v(vdd) - v(xvtoi.nd) - abs(@m.xvtoi.xmpo0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let b = (v(vdd) - v(xvtoi.fd) - abs(@m.xvtoi.xmpd0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let mp = ((((a)+(b)-abs((a)-(b)))/2)+($mp)-abs((((a)+(b)-abs((a)-(b)))/2)-($mp)))/2
set mp = "$&mp"
let a = (v(iref) - @m.xvtoi.xmns0.msky130_fd_pr__nfet_01v8[vdsat])*1000
let b = (v(xvtoi.nd) - @m.xvtoi.xmnd0.msky130_fd_pr__nfet_01v8[vdsat])*1000
let ms = ((((a)+(b)-abs((a)-(b)))/2)+($ms)-abs((((a)+(b)-abs((a)-(b)))/2)-($ms)))/2
set ms = "$&ms"
let a = v(iref)
let vb = ((a)+($vb)-abs((a)-($vb)))/2
set vb = "$&vb"
let a = (v(vdd) - v(xvtoi.oa))*1000
let hd = ((a)+($hd)-abs((a)-($hd)))/2
set hd = "$&hd"
let a = (v(vdd) - v(xvtoi.xoa.tail) - abs(@m.xvtoi.xoa.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let b = (v(xvtoi.xoa.tail) - v(xvtoi.xoa.x) - abs(@m.xvtoi.xoa.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let c = (v(xvtoi.xoa.tail) - v(xvtoi.xoa.y) - abs(@m.xvtoi.xoa.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let d = (v(vdd) - v(xvtoi.oa) - abs(@m.xvtoi.xoa.xm7.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let e = (v(xvtoi.oa) - @m.xvtoi.xoa.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let f = (v(xvtoi.xoa.x) - @m.xvtoi.xoa.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let mo = ((((((a)+(b)-abs((a)-(b)))/2)+(((c)+(d)-abs((c)-(d)))/2)-abs((((a)+(b)-abs((a)-(b)))/2)-(((c)+(d)-abs((c)-(d)))/2)))/2)+(((((e)+(f)-abs((e)-(f)))/2)+($mo)-abs((((e)+(f)-abs((e)-(f)))/2)-($mo)))/2)-abs((((((a)+(b)-abs((a)-(b)))/2)+(((c)+(d)-abs((c)-(d)))/2)-abs((((a)+(b)-abs((a)-(b)))/2)-(((c)+(d)-abs((c)-(d)))/2)))/2)-(((((e)+(f)-abs((e)-(f)))/2)+($mo)-abs((((e)+(f)-abs((e)-(f)))/2)-($mo)))/2)))/2
set mo = "$&mo"
* ---- high range, code 63
alter @vt0[dc] = vh
alter @vt1[dc] = vh
alter @vt2[dc] = vh
alter @vt3[dc] = vh
alter @vt4[dc] = vh
alter @vt5[dc] = vh
op
let a = (v(xvtoi.fd) - v(xvtoi.s) - @m.xvtoi.xmf.msky130_fd_pr__nfet_01v8[vdsat])*1000
let mf = ((a)+($mf)-abs((a)-($mf)))/2
set mf = "$&mf"
let a = (v(vdd) - v(xvtoi.nd) - abs(@m.xvtoi.xmpo0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let b = (v(vdd) - v(xvtoi.fd) - abs(@m.xvtoi.xmpd0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let mp = ((((a)+(b)-abs((a)-(b)))/2)+($mp)-abs((((a)+(b)-abs((a)-(b)))/2)-($mp)))/2
set mp = "$&mp"
let a = (v(iref) - @m.xvtoi.xmns0.msky130_fd_pr__nfet_01v8[vdsat])*1000
let b = (v(xvtoi.nd) - @m.xvtoi.xmnd0.msky130_fd_pr__nfet_01v8[vdsat])*1000
let ms = ((((a)+(b)-abs((a)-(b)))/2)+($ms)-abs((((a)+(b)-abs((a)-(b)))/2)-($ms)))/2
set ms = "$&ms"
let a = v(iref)
let vb = ((a)+($vb)-abs((a)-($vb)))/2
set vb = "$&vb"
let a = (v(vdd) - v(xvtoi.oa))*1000
let hd = ((a)+($hd)-abs((a)-($hd)))/2
set hd = "$&hd"
let a = (v(vdd) - v(xvtoi.xoa.tail) - abs(@m.xvtoi.xoa.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let b = (v(xvtoi.xoa.tail) - v(xvtoi.xoa.x) - abs(@m.xvtoi.xoa.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let c = (v(xvtoi.xoa.tail) - v(xvtoi.xoa.y) - abs(@m.xvtoi.xoa.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let d = (v(vdd) - v(xvtoi.oa) - abs(@m.xvtoi.xoa.xm7.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let e = (v(xvtoi.oa) - @m.xvtoi.xoa.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let f = (v(xvtoi.xoa.x) - @m.xvtoi.xoa.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let mo = ((((((a)+(b)-abs((a)-(b)))/2)+(((c)+(d)-abs((c)-(d)))/2)-abs((((a)+(b)-abs((a)-(b)))/2)-(((c)+(d)-abs((c)-(d)))/2)))/2)+(((((e)+(f)-abs((e)-(f)))/2)+($mo)-abs((((e)+(f)-abs((e)-(f)))/2)-($mo)))/2)-abs((((((a)+(b)-abs((a)-(b)))/2)+(((c)+(d)-abs((c)-(d)))/2)-abs((((a)+(b)-abs((a)-(b)))/2)-(((c)+(d)-abs((c)-(d)))/2)))/2)-(((((e)+(f)-abs((e)-(f)))/2)+($mo)-abs((((e)+(f)-abs((e)-(f)))/2)-($mo)))/2)))/2
set mo = "$&mo"
* ---- low range, code 63
alter @vrng[dc] = 0
op
let a = (v(xvtoi.fd) - v(xvtoi.s) - @m.xvtoi.xmf.msky130_fd_pr__nfet_01v8[vdsat])*1000
let mf = ((a)+($mf)-abs((a)-($mf)))/2
set mf = "$&mf"
let a = (v(vdd) - v(xvtoi.nd) - abs(@m.xvtoi.xmpo0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let b = (v(vdd) - v(xvtoi.fd) - abs(@m.xvtoi.xmpd0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let mp = ((((a)+(b)-abs((a)-(b)))/2)+($mp)-abs((((a)+(b)-abs((a)-(b)))/2)-($mp)))/2
set mp = "$&mp"
let a = (v(iref) - @m.xvtoi.xmns0.msky130_fd_pr__nfet_01v8[vdsat])*1000
let b = (v(xvtoi.nd) - @m.xvtoi.xmnd0.msky130_fd_pr__nfet_01v8[vdsat])*1000
let ms = ((((a)+(b)-abs((a)-(b)))/2)+($ms)-abs((((a)+(b)-abs((a)-(b)))/2)-($ms)))/2
set ms = "$&ms"
let a = v(iref)
let vb = ((a)+($vb)-abs((a)-($vb)))/2
set vb = "$&vb"
let a = (v(vdd) - v(xvtoi.oa))*1000
let hd = ((a)+($hd)-abs((a)-($hd)))/2
set hd = "$&hd"
let a = (v(vdd) - v(xvtoi.xoa.tail) - abs(@m.xvtoi.xoa.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let b = (v(xvtoi.xoa.tail) - v(xvtoi.xoa.x) - abs(@m.xvtoi.xoa.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let c = (v(xvtoi.xoa.tail) - v(xvtoi.xoa.y) - abs(@m.xvtoi.xoa.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let d = (v(vdd) - v(xvtoi.oa) - abs(@m.xvtoi.xoa.xm7.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let e = (v(xvtoi.oa) - @m.xvtoi.xoa.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let f = (v(xvtoi.xoa.x) - @m.xvtoi.xoa.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let mo = ((((((a)+(b)-abs((a)-(b)))/2)+(((c)+(d)-abs((c)-(d)))/2)-abs((((a)+(b)-abs((a)-(b)))/2)-(((c)+(d)-abs((c)-(d)))/2)))/2)+(((((e)+(f)-abs((e)-(f)))/2)+($mo)-abs((((e)+(f)-abs((e)-(f)))/2)-($mo)))/2)-abs((((((a)+(b)-abs((a)-(b)))/2)+(((c)+(d)-abs((c)-(d)))/2)-abs((((a)+(b)-abs((a)-(b)))/2)-(((c)+(d)-abs((c)-(d)))/2)))/2)-(((((e)+(f)-abs((e)-(f)))/2)+($mo)-abs((((e)+(f)-abs((e)-(f)))/2)-($mo)))/2)))/2
set mo = "$&mo"
* ---- low range, code 0
alter @vt0[dc] = 0
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = 0
alter @vt5[dc] = 0
op
let a = (v(xvtoi.fd) - v(xvtoi.s) - @m.xvtoi.xmf.msky130_fd_pr__nfet_01v8[vdsat])*1000
let mf = ((a)+($mf)-abs((a)-($mf)))/2
set mf = "$&mf"
let a = (v(vdd) - v(xvtoi.nd) - abs(@m.xvtoi.xmpo0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let b = (v(vdd) - v(xvtoi.fd) - abs(@m.xvtoi.xmpd0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let mp = ((((a)+(b)-abs((a)-(b)))/2)+($mp)-abs((((a)+(b)-abs((a)-(b)))/2)-($mp)))/2
set mp = "$&mp"
let a = (v(iref) - @m.xvtoi.xmns0.msky130_fd_pr__nfet_01v8[vdsat])*1000
let b = (v(xvtoi.nd) - @m.xvtoi.xmnd0.msky130_fd_pr__nfet_01v8[vdsat])*1000
let ms = ((((a)+(b)-abs((a)-(b)))/2)+($ms)-abs((((a)+(b)-abs((a)-(b)))/2)-($ms)))/2
set ms = "$&ms"
let a = v(iref)
let vb = ((a)+($vb)-abs((a)-($vb)))/2
set vb = "$&vb"
let a = (v(vdd) - v(xvtoi.oa))*1000
let hd = ((a)+($hd)-abs((a)-($hd)))/2
set hd = "$&hd"
let a = (v(vdd) - v(xvtoi.xoa.tail) - abs(@m.xvtoi.xoa.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let b = (v(xvtoi.xoa.tail) - v(xvtoi.xoa.x) - abs(@m.xvtoi.xoa.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let c = (v(xvtoi.xoa.tail) - v(xvtoi.xoa.y) - abs(@m.xvtoi.xoa.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let d = (v(vdd) - v(xvtoi.oa) - abs(@m.xvtoi.xoa.xm7.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let e = (v(xvtoi.oa) - @m.xvtoi.xoa.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let f = (v(xvtoi.xoa.x) - @m.xvtoi.xoa.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let mo = ((((((a)+(b)-abs((a)-(b)))/2)+(((c)+(d)-abs((c)-(d)))/2)-abs((((a)+(b)-abs((a)-(b)))/2)-(((c)+(d)-abs((c)-(d)))/2)))/2)+(((((e)+(f)-abs((e)-(f)))/2)+($mo)-abs((((e)+(f)-abs((e)-(f)))/2)-($mo)))/2)-abs((((((a)+(b)-abs((a)-(b)))/2)+(((c)+(d)-abs((c)-(d)))/2)-abs((((a)+(b)-abs((a)-(b)))/2)-(((c)+(d)-abs((c)-(d)))/2)))/2)-(((((e)+(f)-abs((e)-(f)))/2)+($mo)-abs((((e)+(f)-abs((e)-(f)))/2)-($mo)))/2)))/2
set mo = "$&mo"
let rm = (($mf)+($mp)-abs(($mf)-($mp)))/2
let rm = ((rm)+($ms)-abs((rm)-($ms)))/2
echo "ref_margin_mv = $&rm"
echo "follower_margin_mv = $mf"
echo "lvt_margin_mv = $mp"
echo "sink_margin_mv = $ms"
echo "opamp_headroom_mv = $hd"
echo "opamp_sat_margin_mv = $mo"
echo "vbp_min_v = $vb"
.endc
.end
