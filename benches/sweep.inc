* The 256-code DC sweep (shared by sweep_lo and sweep_hi): one .dc of the code source on one loaded
* circuit, every point must converge. Prints the specification's DNL and endpoint INL, I(0) and I(255),
* and refuses a DAC that does not work (F2): I(255) within 25 % of nominal, I(0) below 0.5 LSB.
.control
dc vcode 0 255 1
let iout = i(vsense)
let n = length(iout)
if n < 256
  echo "sweep: only $&n of 256 codes converged"
  quit 1
end
let lsbnom = $fsnom / 255
let lsb = (iout[255] - iout[0]) / 255
let dnl = (iout[1,255] - iout[0,254]) / lsb - 1
let inl = (iout - iout[0]) / lsb - v(code)
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let i0_na = iout[0] * 1e9
let ifs_ua = iout[255] * 1e6
let i0_lsb = iout[0] / lsbnom
let fs_rel = iout[255] / $fsnom
echo "i0_na = $&i0_na"
echo "ifs_ua = $&ifs_ua"
echo "trim_code = $trimk"
if i0_lsb > 0.5
  echo "sweep: the DAC does not work: I(0) = $&i0_na nA is above 0.5 LSB (F2)"
  quit 1
end
if abs(fs_rel - 1) > 0.25
  echo "sweep: the DAC does not work: I(255) = $&ifs_ua uA is not within 25 % of nominal (F2)"
  quit 1
end
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
.endc
