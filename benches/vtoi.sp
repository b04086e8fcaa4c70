jewdac_vtoi: iref against trim code and range, supply current
* vref 0.400 V through 10 kOhm (the bench's reference source). The iref pin feeds 32
* diode-connected array units (pfet_01v8 W 1.5 L 18, as the reference element), so it sits at
* the corner's vbp, as in the DAC (the bias generator's pin is vbp). Codes 0, 28 (untrimmed)
* and 63 in both ranges; vbp_<range>_v is the pin voltage at code 28.
* Figures: iref_<range>_k<code>_ua, untrimmed error vs 8.03 / 2.008 uA (err_<range>_k28_pct),
* span ratio iref(63)/iref(0) (law: 1.5), block supply current at code 28 (idd_<range>_ua,
* the op-amp, the follower, the fold and the mirror's regulator; the 32 units' current, iref, is
* left out), and the op-amp's and the regulator's own shares (opamp_ua, reg_ua: high range,
* code 28). Over all 64 codes: the largest departure of the + input (xvtoi.tp) from alpha(k)
* vref_pin (tap_law_err_pct, in %) and the number of codes whose tap is not above the previous
* one (tap_nonmono_count).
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
* pd held low (running); ibc, the bias block's 4 LSB, into a 0.5 V source (the bias block's NMOS
* diode sits near there)
vibc ibc vss 0.5
xvtoi vdd vss vref rng vss t5 t4 t3 t2 t1 t0 iref ibc jewdac_vtoi
.options reltol=1e-6
.control
set num_threads=1
let vh = 0
let vh = @vdd[dc]
* ---- high range
alter @vrng[dc] = vh
op
let ia = -i(viref)*1e6
let ic = -i(vdd)*1e6 - ia
echo "iref_hi_k0_ua = $&ia"
set ihk0 = "$&ia"
alter @vt5[dc] = 0
alter @vt4[dc] = vh
alter @vt3[dc] = vh
alter @vt2[dc] = vh
op
let ia = -i(viref)*1e6
let ic = -i(vdd)*1e6 - ia
let err = (ia/8.03 - 1)*100
echo "iref_hi_k28_ua = $&ia"
echo "err_hi_k28_pct = $&err"
echo "idd_hi_ua = $&ic"
let ifold = (@m.xvtoi.xmf.msky130_fd_pr__nfet_01v8[id] + @m.xvtoi.xmnd0.msky130_fd_pr__nfet_01v8[id] + @m.xvtoi.xmnd1.msky130_fd_pr__nfet_01v8[id] + @m.xvtoi.xmnd2.msky130_fd_pr__nfet_01v8[id] + @m.xvtoi.xmnd3.msky130_fd_pr__nfet_01v8[id])*1e6
let ireg = (abs(@m.xvtoi.xet0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xvtoi.xet1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xvtoi.xeu.msky130_fd_pr__pfet_01v8_lvt[id]))*1e6
let ioa = ic - ifold - ireg
echo "opamp_ua = $&ioa"
echo "reg_ua = $&ireg"
set ihk28 = "$&ia"
echo "vbp_hi_v = $&v(iref)"
alter @vt5[dc] = vh
alter @vt1[dc] = vh
alter @vt0[dc] = vh
op
let ia = -i(viref)*1e6
let span = ia/$ihk0
echo "iref_hi_k63_ua = $&ia"
echo "span_hi_ratio = $&span"
* ---- low range
alter @vrng[dc] = 0
op
let ia = -i(viref)*1e6
echo "iref_lo_k63_ua = $&ia"
set ilk63 = "$&ia"
alter @vt5[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
op
let ia = -i(viref)*1e6
let ic = -i(vdd)*1e6 - ia
let err = (ia/2.008 - 1)*100
echo "iref_lo_k28_ua = $&ia"
echo "err_lo_k28_pct = $&err"
echo "idd_lo_ua = $&ic"
echo "vbp_lo_v = $&v(iref)"
alter @vt4[dc] = 0
alter @vt3[dc] = 0
alter @vt2[dc] = 0
op
let ia = -i(viref)*1e6
let span = $ilk63/ia
echo "iref_lo_k0_ua = $&ia"
echo "span_lo_ratio = $&span"
* ---- all 64 codes: the selected tap against the law, and its monotonicity
set kk = 0
set worst = 0
set nonmono = 0
set prev = 0
repeat 64
  let r = $kk
  let b0 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b1 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b2 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b3 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b4 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b5 = r - 2*floor(r/2)
  alter @vt0[dc] = b0*vh
  alter @vt1[dc] = b1*vh
  alter @vt2[dc] = b2*vh
  alter @vt3[dc] = b3*vh
  alter @vt4[dc] = b4*vh
  alter @vt5[dc] = b5*vh
  op
  let a = v(xvtoi.tp)/v(vref)
  let ex = (2/3)*1.5^($kk/63)
  let d = abs(a/ex - 1)*100
  let w = (d + $worst + abs(d - $worst))/2
  set worst = "$&w"
  if a <= $prev
    let nm = $nonmono + 1
    set nonmono = "$&nm"
  end
  set prev = "$&a"
  let k1 = $kk + 1
  set kk = "$&k1"
end
echo "tap_law_err_pct = $worst"
echo "tap_nonmono_count = $nonmono"
.endc
.end
