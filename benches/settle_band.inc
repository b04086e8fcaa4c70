* Settling to a 0.5 LSB band, on the transient just run (shared by the mode-change benches).
* Needs the control variables band_t0 (the input edge's 50 % point, or the end of the supply ramp, s),
* band_t1 (the end of the window: the next edge or the end of the run, s), band_ifin (the name of a
* vector in the const plot holding the final current, A: the operating point of the new state; a vector,
* not a number in a variable, because "$&vec" keeps only 6 digits, ~1e-4 LSB, which integrated over
* microseconds moved the glitch figures by up to 0.4 pV*s), band_lsb (the range's nominal LSB, A) and
* band_what (words for the messages). The sensor current is v(outl)/4k.
* Leaves the vectors band_settle (s from band_t0 to the last exit from +-0.5 LSB of band_ifin inside
* the window; 0 when the output never leaves the band after band_t0) and band_endmax (the largest
* departure in the window's last 200 ns, LSB).
* Fails the run (quit 1) when the output is outside 0.5 LSB anywhere in the window's last 200 ns (it has
* not settled, and a settling time read from the window would be wrong), or when the crossing that it
* needs is not found (a failed meas keeps its old value, so the value is checked, not trusted).
.control
let band_t = time
let band_dev = abs(v(outl)/4000 - $band_ifin) / $band_lsb
let band_win = band_dev * (band_t ge $band_t0) * (band_t le $band_t1)
let band_endmax = vecmax(band_dev * (band_t ge ($band_t1 - 200e-9)) * (band_t le $band_t1))
let band_max = vecmax(band_win)
if band_endmax gt 0.5
  echo "settle: $band_what: outside 0.5 LSB in the last 200 ns of its window: $&band_endmax LSB"
  quit 1
end
let band_settle = 0
if band_max gt 0.5
  let band_tlast = -1
  meas tran band_tlast when band_win=0.5 cross=last > /dev/null
  if band_tlast lt $band_t0
    echo "settle: $band_what: no exit from the 0.5 LSB band found after the edge"
    quit 1
  end
  let band_settle = band_tlast - $band_t0
end
.endc
