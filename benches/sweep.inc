* The 256-code DC sweep (shared by sweep_lo and sweep_hi): one .dc of the code source on one loaded
* circuit, every point must converge. Prints the specification's DNL and endpoint INL, I(0) and I(255),
* and refuses a DAC that does not work (F2): I(255) within 25 % of nominal, I(0) below 0.5 LSB.
* The sweep runs from code 255 down to 0: the same points, and on this circuit fewer Newton iterations
* than the upward sweep. Vectors are therefore ordered 255 .. 0: index j is code 255 - j.
* The load node is held in two passes (benches/load_hold.inc, written by scripts/gen_hold.py): pass 1
* on the nominal straight line, pass 2 at 4 kOhm x each code's pass-1 current. The figures come from
* pass 2, whose points are DC solutions of the DAC into its sensor model as far as the holding source
* carries no current: the run prints that current's largest value (hold_residual_lsb) and fails above
* 1e-3 LSB, and fails when the two passes differ by more than 0.01 LSB (they must see one circuit, one
* mismatch draw, across ngspice's reset). Why the hold: see the design failure notes, entry 1.
* The currents go to sweep_currents.txt in the run's folder (columns: sweep, code, sweep, current in A),
* which `make sim` turns into a measurement file for `python3 -m rct`.
.control
let lsbnom = $fsnom / 255
* ---- pass 1: the load node held on the nominal straight line
alter vcode dc = 255
alter rhold = 1e-3
dc vcode 255 0 -1
let i1 = i(vsense)
let n = length(i1)
if n lt 256
  echo "sweep: only $&n of 256 codes converged in the first pass"
  quit 1
end
set p1 = "$curplot"
* ---- pass 2: each code held at 4 kOhm x its pass-1 current; reset keeps the circuit and its mismatch
* (12 digits: the value goes to alterparam as text)
set numdgt=12
let j = 0
while j lt 256
  let k = 255 - j
  let vv = 4000 * i1[j]
  alterparam vh$&k = $&vv
  let j = j + 1
end
reset
alter vtrim dc = $trimk
alter vcode dc = 255
alter rhold = 1e-3
dc vcode 255 0 -1
let iout = i(vsense)
let code = v(code)
let n = length(iout)
if n lt 256
  echo "sweep: only $&n of 256 codes converged in the second pass"
  quit 1
end
let hres = vecmax(abs(i(vhs))) / lsbnom
let d12 = vecmax(abs(iout - {$p1}.i1)) / lsbnom
echo "hold_residual_lsb = $&hres"
echo "pass_diff_lsb = $&d12"
if hres gt 1e-3
  echo "sweep: the holding source carries $&hres LSB: the points are not solutions of the loaded DAC"
  quit 1
end
if d12 gt 0.01
  echo "sweep: the two passes differ by $&d12 LSB: they did not see one circuit"
  quit 1
end
* the currents for `make sim`'s measurement file (scripts/sim_report.py): columns sweep, code, sweep, A
wrdata sweep_currents.txt v(code) i(vsense)
let ifs = iout[0]
let izero = iout[255]
let lsb = (ifs - izero) / 255
let dnl = (iout[0,254] - iout[1,255]) / lsb - 1
let inl = (iout - izero) / lsb - code
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let i0_na = izero * 1e9
let ifs_ua = ifs * 1e6
let i0_lsb = izero / lsbnom
let fs_rel = ifs / $fsnom
echo "i0_na = $&i0_na"
echo "ifs_ua = $&ifs_ua"
echo "trim_code = $trimk"
if i0_lsb gt 0.5
  echo "sweep: the DAC does not work: I(0) = $&i0_na nA is above 0.5 LSB (F2)"
  quit 1
end
if abs(fs_rel - 1) gt 0.25
  echo "sweep: the DAC does not work: I(255) = $&ifs_ua uA is not within 25 % of nominal (F2)"
  quit 1
end
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
.endc
