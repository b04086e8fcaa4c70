jewdac in a plain ngspice deck
* High range, untrimmed (trim code 28): the output current at codes 0, 1, 127, 128 and 255.
* Run it from anywhere: ngspice -n -b doc/user_deck.sp ($PDK_ROOT names the folder that holds sky130A;
* paths below are relative to this file). Under a minute on one thread, most of it gmin and source stepping.

* models: the sign-off's corner tt (1.80 V, 27 C)
* For ss_cold, ss_hot and ff_hot use the README's model lines for that corner in place of these three:
* the kit's .lib sections ss and ff keep nominal resistors and capacitors.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8

* every block of the DAC
* For transients as the sign-off ran them, uncomment the extracted array (after make pex): ngspice keeps
* the first definition of jewdac_array and ignores the schematic's with a warning.
* .include ../build/extracted/jewdac_array.spice
.include ../cells/jewdac_blocks.spice

* the DAC
xdac vdd 0 vref rng pd t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump ready jewdac
vdd vdd 0 {vdd}

* reference: 0.400 V through 10 kOhm, as the benches
vrefs vrefs 0 0.4
rrefs vrefs vref 10k

* range: high (tie rng to 0 V for the low range)
vrng rng 0 {vdd}

* power-down: low, the DAC runs
vpd pd 0 0

* gain trim 28 (011100), the untrimmed code
vt5 t5 0 0
vt4 t4 0 {vdd}
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0

* data bits from the code on node code
* One .dc of the index vidx takes the codes of the pwl in turn (index 0 to 4: codes 0, 1, 127, 128, 255),
* each point starting from the one before. For all 256 codes, replace bcode by vcode code 0 0 and run
* dc vcode 0 255 1, as the sweep benches do.
vidx idx 0 0
bcode code 0 v = pwl(v(idx), 0, 0, 1, 1, 2, 127, 3, 128, 4, 255)
bd7 d7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bd6 d6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))

* sensor model: 4 kOhm || 5 pF, current sensed by vsense
vsense out outl 0
rload outl 0 4k
cload outl 0 5p

* dump held at 0 V, ready left open
vdump dump 0 0

.control
* The HSPICE compatibility mode is read before the netlist, so this deck cannot turn it off: stop
* where a .spiceinit set it (the sign-off runs without it: signoff/jewdac.toml, [spice] init).
if $?ngbehavior
  echo "user_deck: error: ngbehavior is set ($ngbehavior): run without it (ngspice -n -b, or remove it from .spiceinit)"
  quit 1
end
set num_threads=1

* no transient fallback: a DC point that fails every stepping fails the run
optran 1 1 1 0 10u 0

* the codes, one .dc
dc vidx 0 4 1
* a failed .dc leaves no v(code): npoints stays 0
let npoints = 0
let npoints = length(v(code))
if npoints ne 5
  echo "user_deck: error: the .dc converged at $&npoints of its 5 codes"
  quit 1
end
let code = v(code)
let iout_ua = i(vsense) * 1e6
let iout_lsb = i(vsense) / (64e-6 / 255)
let idump_ua = i(vdump) * 1e6
let ivdd_ua = -i(vdd) * 1e6
let ready_v = v(ready)
print code iout_ua iout_lsb idump_ua ivdd_ua ready_v
if minimum(ready_v) lt 0.9
  echo "user_deck: error: ready is low at a code: every element is on dump"
  quit 1
end
quit 0
.endc
.end
