* jewdac bench fixture: the DAC with its sensor load, reference source and code sources.
* Included by the benches after they set .param rng_sel (0 = 16 uA range, 1 = 64 uA range) and define the
* code source vcode (node code; a DC value, and a PWL where a bench steps it). The range select source vrng
* (node rsel, 0 or 1; a PWL where a bench changes range) sets rng = v(vdd) x v(rsel).
* Every logic input (data, trim, range) swings from 0 to v(vdd), the supply that the part sees, so a bench
* that alters the supply moves the logic levels with it.
* Data bits are B-sources of one code source (vcode) and trim bits of one trim source (vtrim), so that a
* single .dc walks all codes on one loaded circuit (F3). Data bit k is the code's bit k at every integer code,
* and moves from one level to the other in straight lines over codes c+0.25 .. c+0.75 between the codes
* c and c+1 that it changes between, so a code step in a transient gives every bit a finite edge at the same
* moment (a floor() of a ramp is a jump that the transient cannot pass). With p = (c + 0.5 + 2^(k-1)) mod 2^(k+1):
*   bit k = 1 - ramp(p - 2^(k-1)) + ramp(p - 3 * 2^(k-1)),  ramp(x) = min(max(2 x + 0.5, 0), 1).
* Trim bits follow the trim source vtrim (node trim) the same way: trim bit k is bit k of the trim code at
* every integer, with straight edges over t+0.25 .. t+0.75, so a trim step in a transient has finite edges.
.include $ROOT/cells/jewdac_vtoi.spice
.include $ROOT/cells/jewdac.spice
.options reltol=1e-6
xdut vdd 0 vref rng t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump jewdac
vdd vdd 0 {vdd}
* Reference: 0.400 V through the specified 10 kOhm source resistance.
vrefs vrefs 0 0.4
rrefs vrefs vref 10k
vrng rsel 0 {rng_sel}
brng rng 0 v = v(vdd)*v(rsel)
* Sensor model: 4 kOhm || 5 pF, its current sensed by vsense (i(vsense) = output current).
vsense out outl 0
rload outl 0 4k
cload outl 0 5p
* Dump held at ground through its own sense source (i(vdump) = dump current).
vdump dump 0 0
bd0 d0 0 v = v(vdd)*(1 - min(max((((v(code)+1 - 2*floor((v(code)+1)/2))) - 0.5)*2 + 0.5, 0), 1) + min(max((((v(code)+1 - 2*floor((v(code)+1)/2))) - 1.5)*2 + 0.5, 0), 1))
bd1 d1 0 v = v(vdd)*(1 - min(max((((v(code)+1.5 - 4*floor((v(code)+1.5)/4))) - 1)*2 + 0.5, 0), 1) + min(max((((v(code)+1.5 - 4*floor((v(code)+1.5)/4))) - 3)*2 + 0.5, 0), 1))
bd2 d2 0 v = v(vdd)*(1 - min(max((((v(code)+2.5 - 8*floor((v(code)+2.5)/8))) - 2)*2 + 0.5, 0), 1) + min(max((((v(code)+2.5 - 8*floor((v(code)+2.5)/8))) - 6)*2 + 0.5, 0), 1))
bd3 d3 0 v = v(vdd)*(1 - min(max((((v(code)+4.5 - 16*floor((v(code)+4.5)/16))) - 4)*2 + 0.5, 0), 1) + min(max((((v(code)+4.5 - 16*floor((v(code)+4.5)/16))) - 12)*2 + 0.5, 0), 1))
bd4 d4 0 v = v(vdd)*(1 - min(max((((v(code)+8.5 - 32*floor((v(code)+8.5)/32))) - 8)*2 + 0.5, 0), 1) + min(max((((v(code)+8.5 - 32*floor((v(code)+8.5)/32))) - 24)*2 + 0.5, 0), 1))
bd5 d5 0 v = v(vdd)*(1 - min(max((((v(code)+16.5 - 64*floor((v(code)+16.5)/64))) - 16)*2 + 0.5, 0), 1) + min(max((((v(code)+16.5 - 64*floor((v(code)+16.5)/64))) - 48)*2 + 0.5, 0), 1))
bd6 d6 0 v = v(vdd)*(1 - min(max((((v(code)+32.5 - 128*floor((v(code)+32.5)/128))) - 32)*2 + 0.5, 0), 1) + min(max((((v(code)+32.5 - 128*floor((v(code)+32.5)/128))) - 96)*2 + 0.5, 0), 1))
bd7 d7 0 v = v(vdd)*(1 - min(max((((v(code)+64.5 - 256*floor((v(code)+64.5)/256))) - 64)*2 + 0.5, 0), 1) + min(max((((v(code)+64.5 - 256*floor((v(code)+64.5)/256))) - 192)*2 + 0.5, 0), 1))
vtrim trim 0 28
bt0 t0 0 v = v(vdd)*(1 - min(max(((v(trim)+1 - 2*floor((v(trim)+1)/2)) - 0.5)*2 + 0.5, 0), 1) + min(max(((v(trim)+1 - 2*floor((v(trim)+1)/2)) - 1.5)*2 + 0.5, 0), 1))
bt1 t1 0 v = v(vdd)*(1 - min(max(((v(trim)+1.5 - 4*floor((v(trim)+1.5)/4)) - 1)*2 + 0.5, 0), 1) + min(max(((v(trim)+1.5 - 4*floor((v(trim)+1.5)/4)) - 3)*2 + 0.5, 0), 1))
bt2 t2 0 v = v(vdd)*(1 - min(max(((v(trim)+2.5 - 8*floor((v(trim)+2.5)/8)) - 2)*2 + 0.5, 0), 1) + min(max(((v(trim)+2.5 - 8*floor((v(trim)+2.5)/8)) - 6)*2 + 0.5, 0), 1))
bt3 t3 0 v = v(vdd)*(1 - min(max(((v(trim)+4.5 - 16*floor((v(trim)+4.5)/16)) - 4)*2 + 0.5, 0), 1) + min(max(((v(trim)+4.5 - 16*floor((v(trim)+4.5)/16)) - 12)*2 + 0.5, 0), 1))
bt4 t4 0 v = v(vdd)*(1 - min(max(((v(trim)+8.5 - 32*floor((v(trim)+8.5)/32)) - 8)*2 + 0.5, 0), 1) + min(max(((v(trim)+8.5 - 32*floor((v(trim)+8.5)/32)) - 24)*2 + 0.5, 0), 1))
bt5 t5 0 v = v(vdd)*(1 - min(max(((v(trim)+16.5 - 64*floor((v(trim)+16.5)/64)) - 16)*2 + 0.5, 0), 1) + min(max(((v(trim)+16.5 - 64*floor((v(trim)+16.5)/64)) - 48)*2 + 0.5, 0), 1))
