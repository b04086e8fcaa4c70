jewdac vref: the vref pin's input resistance and the gain's sensitivity to the reference's source resistance
* The vref pin loads the reference with the V-to-I's geometric trim divider (about 400 kOhm of
* res_high_po to ground) and the op-amp's gate, so the pin's voltage, and with it the gain, depends on
* the reference's source resistance Rs (the specification's bench: 0.400 V through 10 kOhm).
* At code 255, the untrimmed code 28, both ranges, by operating points on one loaded circuit:
*   vref_rin_kohm     = V(vref) / I(vref) at Rs = 10 kOhm, the larger of the two ranges' (the divider is
*                       the same; the figure is printed for each range too)
*   gain_per_kohm_pct = the change of full scale from Rs = 0 to Rs = 20 kOhm, in % of full scale at
*                       10 kOhm, per kOhm: the worse (more negative) of the two ranges
*   gain_rs10_pct     = full scale at 10 kOhm against an ideal source (Rs = 0), in %, the worse range:
*                       what the specified 10 kOhm costs before trim (the trim at 27 C takes it out)
.param rng_sel = 0
vcode code 0 255
.save i(vsense) i(vrefs) v(vref)
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set numdgt=12
optran 1 1 1 0 10u 0
alter vtrim dc = 28
* Vectors live in the plot of the op that made them; each figure is computed in the last op's plot
* from the earlier ones by name ({$plot}.vector), at full precision.
* ---- low range
alter vrng dc = 0
alter rrefs = 10k
op
let i10 = i(vsense)
let rin = v(vref) / abs(i(vrefs)) / 1000
set p10_lo = $curplot
alter rrefs = 1e-3
op
let i0 = i(vsense)
set p0_lo = $curplot
alter rrefs = 20k
op
let gk = (i(vsense) - {$p0_lo}.i0) / {$p10_lo}.i10 * 100 / 20
let g10 = ({$p10_lo}.i10 / {$p0_lo}.i0 - 1) * 100
set p20_lo = $curplot
let rin_lo = {$p10_lo}.rin
echo "vref_rin_lo_kohm = $&rin_lo"
echo "gain_per_kohm_lo_pct = $&gk"
echo "gain_rs10_lo_pct = $&g10"
* ---- high range
alter vrng dc = 1
alter rrefs = 10k
op
let i10 = i(vsense)
let rin = v(vref) / abs(i(vrefs)) / 1000
set p10_hi = $curplot
alter rrefs = 1e-3
op
let i0 = i(vsense)
set p0_hi = $curplot
alter rrefs = 20k
op
let gk = (i(vsense) - {$p0_hi}.i0) / {$p10_hi}.i10 * 100 / 20
let g10 = ({$p10_hi}.i10 / {$p0_hi}.i0 - 1) * 100
set p20_hi = $curplot
let rin_hi = {$p10_hi}.rin
echo "vref_rin_hi_kohm = $&rin_hi"
echo "gain_per_kohm_hi_pct = $&gk"
echo "gain_rs10_hi_pct = $&g10"
* ---- the worse of the two ranges
let vref_rin_kohm = max({$p10_lo}.rin, {$p10_hi}.rin)
let gain_per_kohm_pct = min({$p20_lo}.gk, {$p20_hi}.gk)
let gain_rs10_pct = min({$p20_lo}.g10, {$p20_hi}.g10)
echo "vref_rin_kohm = $&vref_rin_kohm"
echo "gain_per_kohm_pct = $&gain_per_kohm_pct"
echo "gain_rs10_pct = $&gain_rs10_pct"
.endc
.end
