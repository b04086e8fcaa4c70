* jewdac logic inputs: data bits from the code source vcode (node code), trim bits from the trim source
* vtrim (node trim), each swinging from 0 to v(vdd). The includer defines vcode, vdd and the data gate
* dgate (1: the code reaches the pins; benches/controller.inc holds it at 0 as the controller holds d).
* Data bits are B-sources of one code source (vcode) and trim bits of one trim source (vtrim), so that a
* single .dc walks all codes on one loaded circuit (F3). Data bit k is the code's bit k at every integer code,
* and moves from one level to the other in straight lines over codes c+0.25 .. c+0.75 between the codes
* c and c+1 that it changes between, so a code step in a transient gives every bit a finite edge at the same
* moment (a floor() of a ramp is a jump that the transient cannot pass). With p = (c + 0.5 + 2^(k-1)) mod 2^(k+1):
*   bit k = 1 - ramp(p - 2^(k-1)) + ramp(p - 3 * 2^(k-1)),  ramp(x) = min(max(2 x + 0.5, 0), 1).
* Trim bits follow the trim source vtrim (node trim) the same way: trim bit k is bit k of the trim code at
* every integer, with straight edges over t+0.25 .. t+0.75, so a trim step in a transient has finite edges.
bd0 d0 0 v = v(vdd)*v(dgate)*(1 - min(max((((v(code)+1 - 2*floor((v(code)+1)/2))) - 0.5)*2 + 0.5, 0), 1) + min(max((((v(code)+1 - 2*floor((v(code)+1)/2))) - 1.5)*2 + 0.5, 0), 1))
bd1 d1 0 v = v(vdd)*v(dgate)*(1 - min(max((((v(code)+1.5 - 4*floor((v(code)+1.5)/4))) - 1)*2 + 0.5, 0), 1) + min(max((((v(code)+1.5 - 4*floor((v(code)+1.5)/4))) - 3)*2 + 0.5, 0), 1))
bd2 d2 0 v = v(vdd)*v(dgate)*(1 - min(max((((v(code)+2.5 - 8*floor((v(code)+2.5)/8))) - 2)*2 + 0.5, 0), 1) + min(max((((v(code)+2.5 - 8*floor((v(code)+2.5)/8))) - 6)*2 + 0.5, 0), 1))
bd3 d3 0 v = v(vdd)*v(dgate)*(1 - min(max((((v(code)+4.5 - 16*floor((v(code)+4.5)/16))) - 4)*2 + 0.5, 0), 1) + min(max((((v(code)+4.5 - 16*floor((v(code)+4.5)/16))) - 12)*2 + 0.5, 0), 1))
bd4 d4 0 v = v(vdd)*v(dgate)*(1 - min(max((((v(code)+8.5 - 32*floor((v(code)+8.5)/32))) - 8)*2 + 0.5, 0), 1) + min(max((((v(code)+8.5 - 32*floor((v(code)+8.5)/32))) - 24)*2 + 0.5, 0), 1))
bd5 d5 0 v = v(vdd)*v(dgate)*(1 - min(max((((v(code)+16.5 - 64*floor((v(code)+16.5)/64))) - 16)*2 + 0.5, 0), 1) + min(max((((v(code)+16.5 - 64*floor((v(code)+16.5)/64))) - 48)*2 + 0.5, 0), 1))
bd6 d6 0 v = v(vdd)*v(dgate)*(1 - min(max((((v(code)+32.5 - 128*floor((v(code)+32.5)/128))) - 32)*2 + 0.5, 0), 1) + min(max((((v(code)+32.5 - 128*floor((v(code)+32.5)/128))) - 96)*2 + 0.5, 0), 1))
bd7 d7 0 v = v(vdd)*v(dgate)*(1 - min(max((((v(code)+64.5 - 256*floor((v(code)+64.5)/256))) - 64)*2 + 0.5, 0), 1) + min(max((((v(code)+64.5 - 256*floor((v(code)+64.5)/256))) - 192)*2 + 0.5, 0), 1))
vtrim trim 0 28
bt0 t0 0 v = v(vdd)*(1 - min(max(((v(trim)+1 - 2*floor((v(trim)+1)/2)) - 0.5)*2 + 0.5, 0), 1) + min(max(((v(trim)+1 - 2*floor((v(trim)+1)/2)) - 1.5)*2 + 0.5, 0), 1))
bt1 t1 0 v = v(vdd)*(1 - min(max(((v(trim)+1.5 - 4*floor((v(trim)+1.5)/4)) - 1)*2 + 0.5, 0), 1) + min(max(((v(trim)+1.5 - 4*floor((v(trim)+1.5)/4)) - 3)*2 + 0.5, 0), 1))
bt2 t2 0 v = v(vdd)*(1 - min(max(((v(trim)+2.5 - 8*floor((v(trim)+2.5)/8)) - 2)*2 + 0.5, 0), 1) + min(max(((v(trim)+2.5 - 8*floor((v(trim)+2.5)/8)) - 6)*2 + 0.5, 0), 1))
bt3 t3 0 v = v(vdd)*(1 - min(max(((v(trim)+4.5 - 16*floor((v(trim)+4.5)/16)) - 4)*2 + 0.5, 0), 1) + min(max(((v(trim)+4.5 - 16*floor((v(trim)+4.5)/16)) - 12)*2 + 0.5, 0), 1))
bt4 t4 0 v = v(vdd)*(1 - min(max(((v(trim)+8.5 - 32*floor((v(trim)+8.5)/32)) - 8)*2 + 0.5, 0), 1) + min(max(((v(trim)+8.5 - 32*floor((v(trim)+8.5)/32)) - 24)*2 + 0.5, 0), 1))
bt5 t5 0 v = v(vdd)*(1 - min(max(((v(trim)+16.5 - 64*floor((v(trim)+16.5)/64)) - 16)*2 + 0.5, 0), 1) + min(max(((v(trim)+16.5 - 64*floor((v(trim)+16.5)/64)) - 48)*2 + 0.5, 0), 1))
