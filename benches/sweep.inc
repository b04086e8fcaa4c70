* The 256-code DC sweep (shared by sweep_lo and sweep_hi): one .dc of the code source on one loaded
* circuit, every point must converge. Prints the specification's DNL and endpoint INL, I(0) and I(255),
* and the two figures of F2 (whether the DAC works at all: |I(0)| in LSB, I(255)'s error in % of nominal),
* which the configuration's rows f2_* bound (below 0.5 LSB, within 25 %).
* The sweep runs from code 255 down to 0: the same points, and on this circuit fewer Newton iterations
* than the upward sweep. Vectors are therefore ordered 255 .. 0: index j is code 255 - j.
* The load node is held on the nominal straight line during the sweep (benches/load_hold.inc); the
* output conductance g at code 255 is then measured by stepping the hold by 10 mV, and the run prints
* hold_error_lsb = g R / (1 + g R) x max |i_hold| (R = 4 kOhm), the largest difference the hold can make
* to any code's current against the sensor model alone, and fails above 1e-3 LSB.
* The currents go to sweep_currents.txt in the run's folder (columns: sweep, code, sweep, current in A),
* which `make sim` turns into a measurement file for `python3 -m rct`.
.control
let lsbnom = $fsnom / 255
* ---- the sweep, the load node held on the nominal straight line
alter vcode dc = 255
alter rhold = 1e-3
dc vcode 255 0 -1
let iout = i(vsense)
let code = v(code)
let n = length(iout)
if n lt 256
  echo "sweep: only $&n of 256 codes converged"
  quit 1
end
set p1 = "$curplot"
set numdgt=12
let ihmax = vecmax(abs(i(vhs)))
set ihmax = "$&ihmax"
let i255 = iout[0]
set ifull = "$&i255"
* ---- the output conductance at code 255: the hold stepped by 10 mV (two points, one circuit)
alter vdh dc = 0
dc vdh 0 0.01 0.01
let ig = i(vsense)
if length(ig) lt 2
  echo "sweep: the output-conductance step did not converge"
  quit 1
end
let gout = (ig[0] - ig[1]) / 0.01
let herr = 4000 * abs(gout) / (1 + 4000 * abs(gout)) * $ihmax / lsbnom
let gdiff = abs(ig[0] - $ifull) / lsbnom
let rout_mohm = 1e-6 / abs(gout)
echo "rout_fs_mohm = $&rout_mohm"
echo "hold_error_lsb = $&herr"
if herr gt 1e-3
  echo "sweep: holding the load node may move a current by $&herr LSB, more than 1e-3 LSB"
  quit 1
end
if gdiff gt 1e-3
  echo "sweep: code 255 reads $&gdiff LSB apart in the sweep and in the conductance step"
  quit 1
end
alter vdh dc = 0
setplot $p1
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
let i0_lsb = abs(izero) / lsbnom
let fs_err_pct = (ifs / $fsnom - 1) * 100
echo "i0_na = $&i0_na"
echo "ifs_ua = $&ifs_ua"
echo "trim_code = $trimk"
* whether the DAC works at all (F2) is judged by its own rows on these two figures: I(0) below
* 0.5 LSB, I(255) within 25 % of nominal; the linearity figures are printed in every case
echo "i0_lsb = $&i0_lsb"
echo "fs_err_pct = $&fs_err_pct"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
.endc
