* Trim at 27 C (review of the plan, second round, case 1): before a bench measures, it sets the gain code
* that the trim search would give at 27 C for this part and corner, by the search of the design review's
* F8: full scale at code 255 and the unity-gain trim code 28, the code predicted from the geometric law
* (ratio 1.5^(1/63) a code), then the codes beside it until the error changes sign between neighbours,
* keeping the smaller |error|. Each step is a short .dc of the trim source at 27 C on the loaded circuit
* (the bench's own temperature is restored after each); no step crosses the trim span's ends.
* Needs the control variable fsnom (nominal full scale, A), set by the bench. Leaves the control variables
* trimk (the code) and trimerr (its 27 C full-scale error in LSB), and the trim source at trimk.
.control
set num_threads=1
* No transient fallback: by default a DC point that fails Newton, gmin and source stepping is taken from
* the end of a 10 us transient and reads as converged (tool notes). A step of 0 turns that off, so such a
* point fails the run.
optran 1 1 1 0 10u 0
* pdi held at its running value (bench fixture)
alter rpdi = 1m
alter vcode dc = 255
dc vtrim 28 28 1 temp 27 27 1
let fs28 = i(vsense)
if fs28 le 0
  echo "trim27: no full-scale current at trim code 28 (F2)"
  quit 1
end
let kp = 28 + floor(ln($fsnom/fs28)/ln(1.5)*63 + 0.5)
if kp lt 1
  let kp = 1
end
if kp gt 62
  let kp = 62
end
let kn = kp - 1
set klo = "$&kn"
let kn = kp + 1
set khi = "$&kn"
set found = 0
* Vectors live in the plot of the analysis that made them, so the walk keeps its state in control
* variables; at most 32 windows of three codes (far more than the span needs).
repeat 32
  dc vtrim $klo $khi 1 temp 27 27 1
  let errk = i(vsense) - $fsnom
  let nk = length(errk)
  let j = 0
  let kb = -1
  let eb = 0
  while j lt nk - 1
    if errk[j] le 0
      if errk[j+1] ge 0
        if abs(errk[j]) le abs(errk[j+1])
          let kb = $klo + j
          let eb = errk[j]
        else
          let kb = $klo + j + 1
          let eb = errk[j+1]
        end
      end
    end
    let j = j + 1
  end
  if kb ge 0
    set found = 1
    set trimk = "$&kb"
    let eb = eb / ($fsnom/255)
    set trimerr = "$&eb"
    break
  end
  if errk[0] gt 0
    if $klo eq 0
      echo "trim27: out of span: full scale is above nominal at trim code 0"
      quit 1
    end
    let kn = $klo - 2
    if kn lt 0
      let kn = 0
    end
    set khi = $klo
    set klo = "$&kn"
  else
    if $khi eq 63
      echo "trim27: out of span: full scale is below nominal at trim code 63"
      quit 1
    end
    let kn = $khi + 2
    if kn gt 63
      let kn = 63
    end
    set klo = $khi
    set khi = "$&kn"
  end
end
if $found eq 0
  echo "trim27: the walk found no sign change"
  quit 1
end
alter vtrim dc = $trimk
destroy all
.endc
