jewdac trim_law: full scale against trim code, all 64 codes, both ranges, whole DAC on transistors
* One .dc of the trim source vtrim from 0 to 63 at code 255 for each range, on one loaded circuit, the
* load node free (the sensor model alone), in steps of 1/8 of a code: the trim bits move in straight lines
* between codes (fixture), so each point starts Newton from a near neighbour; in whole-code steps the tap
* tree's switches all flip at once and every point fell back to gmin stepping (about 8 minutes a range at
* tt). The figures use the 64 whole codes (every eighth point). The trim ladder's design law is geometric, a ratio of
* 1.5^(1/63) = 1.00646 from one code to the next (the same law rct's trim search predicts with), so
* every step of full scale should be that ratio. The figure judges each of the 63 steps in units of
* the design step:  step_err(k) = (FS(k+1) / FS(k) - r) / (r - 1),  r = 1.5^(1/63).
* A trim bit that is stuck or swapped makes some step 0, negative or several steps long, |step_err| >= 1;
* the ladder's own spread is far smaller. Figures: trim_step_err (the worst |step_err| of both ranges),
* fs_trim0_lo_pct, fs_trim63_lo_pct, fs_trim0_hi_pct, fs_trim63_hi_pct (full scale at the ends of the
* span, % of nominal: the trim's reach). The curves go to trim_law_lo.txt and trim_law_hi.txt in the
* run's folder (columns: trim source in codes, full scale in A, every 1/8 code; the whole codes are the
* trim codes), for the datasheet.
.param rng_sel = 0
vcode code 0 255
.save i(vsense)
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set numdgt=12
* no transient fallback for a DC point (tool notes): a point that fails fails the run
optran 1 1 1 0 10u 0
let r = 1.5^(1/63)
* ---- low range
dc vtrim 0 63 0.125
let iv = i(vsense)
let n = length(iv)
if n lt 505
  echo "trim_law: only $&n of 505 points converged (low range)"
  quit 1
end
let fsl = vector(64)
let k = 0
repeat 64
  let fsl[k] = iv[8 * k]
  let k = k + 1
end
wrdata trim_law_lo.txt i(vsense)
let el = (fsl[1,63] / fsl[0,62] - r) / (r - 1)
let errl = vecmax(abs(el))
let lo0 = (fsl[0] / 16e-6 - 1) * 100
let lo63 = (fsl[63] / 16e-6 - 1) * 100
set errl = "$&errl"
set lo0 = "$&lo0"
set lo63 = "$&lo63"
* ---- high range
alter vrng dc = 1
dc vtrim 0 63 0.125
let iv = i(vsense)
let n = length(iv)
if n lt 505
  echo "trim_law: only $&n of 505 points converged (high range)"
  quit 1
end
let fsh = vector(64)
let k = 0
repeat 64
  let fsh[k] = iv[8 * k]
  let k = k + 1
end
wrdata trim_law_hi.txt i(vsense)
let eh = (fsh[1,63] / fsh[0,62] - r) / (r - 1)
let errh = vecmax(abs(eh))
let hi0 = (fsh[0] / 64e-6 - 1) * 100
let hi63 = (fsh[63] / 64e-6 - 1) * 100
let trim_step_err = max($errl, errh)
echo "trim_step_err_lo = $errl"
echo "trim_step_err_hi = $&errh"
echo "fs_trim0_lo_pct = $lo0"
echo "fs_trim63_lo_pct = $lo63"
echo "fs_trim0_hi_pct = $&hi0"
echo "fs_trim63_hi_pct = $&hi63"
echo "trim_step_err = $&trim_step_err"
.endc
.end
