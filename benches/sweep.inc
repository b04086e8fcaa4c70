* The 256-code DC sweep (shared by sweep_lo and sweep_hi): one .dc of the code source on one loaded
* circuit, every point must converge. Prints the specification's DNL and endpoint INL, I(0) and I(255),
* and refuses a DAC that does not work (F2): I(255) within 25 % of nominal, I(0) below 0.5 LSB.
* The sweep runs from code 255 down to 0: the same points, and on this circuit it needs about half the
* Newton iterations of the upward sweep (see the failure notes on sweep time). Vectors are therefore
* ordered 255 .. 0: index j is code 255 - j.
.control
dc vcode 255 0 -1
let iout = i(vsense)
let code = v(code)
let n = length(iout)
if n lt 256
  echo "sweep: only $&n of 256 codes converged"
  quit 1
end
let lsbnom = $fsnom / 255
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
