jewdac in a plain ngspice deck: high range, untrimmed (trim code 28), output current at a few codes
* Run it from anywhere:   ngspice -b doc/user_deck.sp
* (paths below are relative to this file; $PDK_ROOT must name the folder that holds sky130A). It takes
* about 1 to 2 minutes on one thread, most of it gmin stepping at the first point and at the code steps
* that switch many elements (1 to 127, 128 to 255); the models and cells load in a few seconds.
*
* Models: the kit's typical corner exactly as the sign-off loads it (its corner tt: 1.80 V, 27 C). The
* sign-off reads the kit's combined models (libs.tech/combined); libs.tech/ngspice/sky130.lib.spice holds
* the older discrete models, which give other currents (a res_high_po 2.3 % and an nfet_01v8 1.4 % apart
* at tt on this machine) and take about 40 s to load against 5. For the other corners of the datasheet
* (ss_cold, ss_hot, ff_hot) the kit's .lib sections ss and ff keep nominal resistors and capacitors, and
* the sign-off's corners take the high (slow) or low (fast) ones: use the model lines of the README's
* section on using the DAC in your own deck in place of the .lib line, with their .temp and vdd.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8

* Every block of the DAC (the unit array from its schematic: see the file's own comment).
.include ../cells/jewdac_blocks.spice

* The DAC. Ports: vdd vss vref rng pd t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump ready
xdac vdd 0 vref rng pd t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump ready jewdac
vdd vdd 0 {vdd}
* Reference: 0.400 V through the specified 10 kOhm source resistance.
vrefs vrefs 0 0.4
rrefs vrefs vref 10k
* Range: high (64 uA full scale); tie rng to 0 V for the low range (16 uA).
vrng rng 0 {vdd}
* Power-down: low, the DAC runs (pd high cuts its bias; ready then falls).
vpd pd 0 0
* Gain trim 28 (011100), the untrimmed code: the part's own code comes from its trim (make trim).
vt5 t5 0 0
vt4 t4 0 {vdd}
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0
* Data: each bit d_k = bit k of the code on node code, 0 or vdd. The code follows the index source vidx
* through the codes listed in the pwl (index 0, 1, 2, 3, 4: codes 0, 1, 127, 128, 255), so that one .dc of
* vidx takes them in turn, each point starting from the one before. For one code, set vidx to its index;
* for all 256, replace bcode by a source vcode code 0 0 and run dc vcode 0 255 1 (as the sweep benches do).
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
* Sensor model: 4 kOhm || 5 pF; vsense carries the output current (i(vsense), into the load).
vsense out outl 0
rload outl 0 4k
cload outl 0 5p
* Dump held at 0 V through its own sense source; ready is a logic output, left open.
vdump dump 0 0

.control
* The sign-off runs ngspice without its HSPICE compatibility mode (signoff/jewdac.toml, [spice] init:
* unset ngbehavior). The mode is read before the netlist, so this deck cannot turn it off itself: a
* .spiceinit that sets ngbehavior (the kit's spinit does: set ngbehavior=hsa) must not be read.
if $?ngbehavior
  echo "user_deck: error: ngbehavior is set ($ngbehavior): run without it (ngspice -n -b, or remove it from .spiceinit)"
  quit 1
end
set num_threads=1
* No transient fallback: a DC point that fails Newton, gmin and source stepping fails the run
* instead of being taken from a short transient.
optran 1 1 1 0 10u 0
dc vidx 0 4 1
let code = v(code)
let iout_ua = i(vsense) * 1e6
let iout_lsb = i(vsense) / (64e-6 / 255)
let idump_ua = i(vdump) * 1e6
let ivdd_ua = -i(vdd) * 1e6
let ready_v = v(ready)
if length(code) ne 5
  echo "user_deck: error: the .dc converged at $&length(code) of its 5 codes"
  quit 1
end
print code iout_ua iout_lsb idump_ua ivdd_ua ready_v
if minimum(ready_v) lt 0.9
  echo "user_deck: error: ready is low at a code: the bias is not up, and every element is on dump"
  quit 1
end
quit 0
.endc
.end
