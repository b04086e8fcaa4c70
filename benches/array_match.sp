jewdac_array alone: element currents at one operating point, low range, and the DNL and INL they give
* The array's own sign-off bench (signoff/array.toml), run on the extracted array with mismatch.
* The reference element er is diode-connected onto vbp and carries iref = 32 LSB of the low range
* (2.00784 uA), so vbp sits where the V-to-I would hold it at that current. Every other element's
* drain goes through its own 0 V sense source to a node that an ideal buffer holds at vbp, so every
* unit has the same VSD as the reference units (VSD = VSG here, ~1.1 V at tt: deeper in saturation
* than in the DAC's stack, which mismatch does not care about). The 256 codes are rebuilt from the
* 12 element currents as the decoder switches them (ideal switches: the array's share alone):
* b_k follows bit k, u_j is on when d[7:5] >= j. Prints, by the specification's definitions
* (endpoint INL, DNL with LSB_avg), dnl_lsb and inl_lsb, and fs_lsb = I(255) / LSB (255 nominal).
.option reltol=1e-6
vdd vdd 0 {vdd}
iref vbp 0 2.00784u
xarr vdd vbp vbp eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7 jewdac_array
ehold d 0 vbp 0 1
vb0 eb0 d 0
vb1 eb1 d 0
vb2 eb2 d 0
vb3 eb3 d 0
vb4 eb4 d 0
vu1 eu1 d 0
vu2 eu2 d 0
vu3 eu3 d 0
vu4 eu4 d 0
vu5 eu5 d 0
vu6 eu6 d 0
vu7 eu7 d 0
.control
set num_threads=1
op
let codes = vector(256)
let cur = 0 * codes
let k = 0
foreach src vb0 vb1 vb2 vb3 vb4
  let bit = floor(codes / 2^k) - 2 * floor(codes / 2^(k + 1))
  let cur = cur + bit * i($src)
  let k = k + 1
end
let j = 1
foreach src vu1 vu2 vu3 vu4 vu5 vu6 vu7
  let on = floor(codes / 32) ge j
  let cur = cur + on * i($src)
  let j = j + 1
end
let lsb = (cur[255] - cur[0]) / 255
let dnl = abs((cur[1,255] - cur[0,254]) / lsb - 1)
let inl = abs((cur - cur[0]) / lsb - codes)
let dnlmax = vecmax(dnl)
let inlmax = vecmax(inl)
let fs = cur[255] / 62.745e-9
echo "dnl_lsb = $&dnlmax"
echo "inl_lsb = $&inlmax"
echo "fs_lsb = $&fs"
.endc
.end
