* Midscale step 127 -> 128 (shared by settle_lo and settle_hi), trimmed at 27 C first.
* vcode steps at 200 ns (its 50 % point, code 127.5, is the input edge at 200.1 ns; all bits change
* together). Settling: from the input edge to the last time the sensor current v(outl)/4k leaves
* +-0.5 LSB of its final value, the final value being the operating point at code 128.
* Glitch area: the integral of |v(outl) - straight step| across the load, in pV*s.
.control
let tedge = 200.1e-9
let lsbnom = $fsnom / 255
alter vcode dc = 128
op
let ifinal = v(outl) / 4000
let vfinal = v(outl)
set ifinal = "$&ifinal"
set vfinal = "$&vfinal"
tran 0.2n 2.7u 0 1n
let iload = v(outl) / 4000
let dev = abs(iload - $ifinal) / lsbnom
meas tran v127 find v(outl) at=199e-9 > /dev/null
meas tran tlast when dev=0.5 cross=last > /dev/null
if tlast lt tedge
  echo "settle: no crossing of the 0.5 LSB band after the edge"
  quit 1
end
let settle_ns = (tlast - tedge) * 1e9
let vstep = v127 + ($vfinal - v127) * (time gt tedge)
let garea = integ(abs(v(outl) - vstep))
let glitch_pvs = garea[length(garea)-1] * 1e12
let dev_end = dev[length(dev)-1]
echo "dev_end_lsb = $&dev_end"
echo "settle_ns = $&settle_ns"
echo "glitch_pvs = $&glitch_pvs"
.endc
