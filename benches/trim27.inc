* Trim at 27 C (review of the plan, second round, case 1): before a bench measures, it sets the gain code
* that the trim search would give at 27 C for this part and corner. One .dc walks all 64 trim codes at
* code 255 and 27 C, and the code with the smallest |I(255) - nominal| is kept (the law is monotonic, so
* this equals the walk to the sign change). The bench's own temperature is restored after the .dc.
* Needs the control variable fsnom (nominal full scale, A), set by the bench. Leaves the control variables trimk (the code) and trimerr (its 27 C error in LSB).
.control
set num_threads=1
alter vcode dc = 255
dc vtrim 0 63 1 temp 27 27 1
let ifs27 = i(vsense)
let npts = length(ifs27)
if npts < 64
  echo "trim27: the trim sweep converged on only $&npts of 64 codes"
  quit 1
end
let err = abs(ifs27 - $fsnom)
let best = err[0]
let kbest = 0
let k = 1
while k < 64
  if err[k] < best
    let best = err[k]
    let kbest = k
  end
  let k = k + 1
end
let trimerr = (ifs27[kbest] - $fsnom) / ($fsnom/255)
set trimk = "$&kbest"
set trimerr = "$&trimerr"
alter vtrim dc = $trimk
destroy all
.endc
