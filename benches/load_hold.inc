* The sweep's holding source of the load node (sweep_lo, sweep_hi and the rct bench's sweep), in
* parallel with the 4 kOhm || 5 pF sensor model. The bench sets .param fsnom_hold (nominal full scale,
* A) before this file. rhold is open (1 TOhm) until a sweep closes it (1 mOhm): the load node is then
* held on the nominal straight line vhold = 4 kOhm x code x FS / 255. Where the holding source carries
* a current i_hold (sense source vhs), the DAC's current differs from the one it gives into the sensor
* model alone by g R / (1 + g R) x i_hold, R = 4 kOhm, g the output conductance at that code; the
* sweep measures g at code 255 (every element on the output: the largest g) by stepping the hold by
* 10 mV with vdh, prints the bound over all codes (hold_error_lsb) and fails above 1e-3 LSB.
* Why the hold: with the load node free, a code step that flips a driver's latch sends Newton's
* iterates through every element via the output node, and ngspice falls back to gmin stepping from
* scratch at about one point in seven; held, the elements do not see each other's iterates (the design
* failure notes, entry 1).
rhold outl hnode 1e12
vhs hnode hsrc 0
vdh hsrc hline 0
bhold hline 0 v = {4000 * fsnom_hold / 255} * v(code)
