* The controller's hold on d (rtl/jewdac_ctrl.sv, design review S4): d at 0 until ready has been high for
* the settle wait, SETTLE_CYCLES = 200 at 10 MHz (20 us), restarted whenever ready falls.
* A timer node tmr charges toward 2 V (69.3 nA into 1 pF || 28.85 MOhm: 1 V at 28.85 us x ln 2 = 20 us)
* while ready is above half the supply and is reset in ~1 ns while it is below; the data gate dgate opens
* over ~14 ns as tmr passes 1 V, so every data bit steps at once. A linear node: DC solves it at once.
* vcontrol at 0 (the default) leaves the gate open: the code stands at the pins from the start, as for a
* part used without the controller. A bench sets it to 1 for the controller's sequence.
* (The controller releases d two to three cycles later than this, after its two-flop synchroniser.)
vcontrol control 0 0
btimer 0 tmr i = 69.315e-9 * 0.5 * (1 + tanh((v(ready) - 0.5 * v(vdd)) * 100)) - 1e-3 * v(tmr) * 0.5 * (1 - tanh((v(ready) - 0.5 * v(vdd)) * 100))
ctimer tmr 0 1p
rtimer tmr 0 28.854Meg
bgate dgate 0 v = 1 - v(control) + v(control) * min(max((v(tmr) - 1) * 2000, 0), 1)
