# jewdac: power sequence, ready and power-down (stage 4; design review S1, S4, P3, P4)

Covers the parts of `cells/jewdac_bias.spice`, `cells/jewdac_vtoi.spice` (written by
`scripts/gen_vtoi.py`), `cells/jewdac_opamp.spice` and `cells/jewdac_decoder.spice` that stage 4 added,
the benches `powerup` (1 us supply ramp), `powerup_slow` (1 ms) and `wakeup`, and the controller's side
(`rtl/jewdac_ctrl.sv`, its notes in doc/notes_logic.md). The architecture's section "Power sequence,
power-down, reference buffer, temperature" is the plan; what departs from it is said below with its
reason. The figures of the rows are in the README's results and the datasheet, from the sign-off run
named there.

## The order at power-up and wake-up

1. The op-amp's bias is a resistor into a diode: it has one state and comes up with the supply (or
   with pd falling, which closes the switch at the top of its resistor). The loop brings up the
   follower and the fold (node fd).
2. The fold's copies start together: the regulator's tail, XEU, ibc (4 LSB into the bias block) and
   the start sink's input.
3. vbc comes down with ibc (design review S1): its pull-down is ibc through an NMOS mirror, never a
   copy of units on vbp, which carry nothing while vbp is at vdd. vbc = vdd - VSG(XMB) is below vdd by
   construction; the power-up rows save it and judge every excursion beyond the rails. 2 pF from vbc
   to vdd (XCB) halve the kick that the switches' gate edges give vbc when ready lets every element out
   at once (design failure notes, entry 51); more capacitance kept vbc high while the nets charged.
4. The start sink (64 LSB, two fold fingers mirrored 1:8) pulls vbp down from vdd, where a cold supply
   and power-down leave it. It stops once vbp is about 0.6 V below vdd (an lvt PMOS on vbp, XWK, against
   1 LSB): there the regulator's pair (XEA, XEB) conducts, drives ng, and the sink's own loop makes the
   rest of the approach. The plan's "draw a fixed current from vbp until ready" was built first; it
   carried vbp past its operating point (design failure notes, entry 50).
5. `ready` rises when a replica of one element's path carries 90 % of ibc (below); until then the
   decoder holds every element on dump, so whatever vbp does on the way reaches dump, not the sensor.
6. The controller synchronises `ready` with two flops and holds `d` at 0 until its settle wait
   (SETTLE_CYCLES, 200 cycles, 20 us at 10 MHz) has passed from the synchronised rise; a code written
   meanwhile is applied then. The benches judge the output from ready's rise plus 20 us, a few cycles
   before the controller releases (tests/test_settle_wait.py keeps the benches' 20 us equal to the
   controller's count).

## ready (design review P3)

- A loose comparison: 90 % rising, 70 % falling (two of nine NMOS fingers switched by readyb). The
  two copies (four unit copies against ibc's mirror) mismatch by about 1.5 % at 3 sigma, far inside the
  20 % between the thresholds, so every part trips. It cannot promise 0.5 LSB (0.2 % of iref); the
  settle wait does, and the rows powerup_release and wake_release judge the output at its end.
- The plan compared "the reference cascode's current against a copy of the fold's". The reference
  cascode's current cannot be copied without a second device on er, which would take current from the
  reference units and move full scale. The comparison takes instead a replica of one element's path:
  four unit copies on vbp, a cascode copy on vbc and a switch copy with its gate at vss, into the
  comparison node rc, which must rise to the first inverter's threshold. So ready also needs the
  supply to leave the replica more headroom than an element has with out at that threshold.
- The hysteresis switch sits at the switched fingers' sources: at rc its gate's edges made the
  comparison oscillate (design failure notes, entry 49).
- rc carries ~0.25 pF: it rises on the replica's current above the threshold, so ready follows the
  crossing by ~3 us in the low range (~1 us high), after the small dip of vbp's last approach at
  ss_cold (design failure notes, entry 51).
- A range change from low to high makes iref jump four times while vbp lags: the replica falls below
  70 % and ready falls for a few microseconds; the elements go to dump and the controller waits its
  settle wait again from the next rise (range_step bench, datasheet).

## Power-down (design review P4)

- pd high: the op-amp's bias switch opens (XPS) and its nodes go to rails (nb, x, out = oa to vss;
  pb to vdd); fd to vdd (every fold copy off, ibc and the regulator's tail with it); ng, ea to vss; nd
  to vdd; vbp and vbc to vdd (units and cascodes off); the comparison node rc to vss and ready low;
  the start detector's node kk to vss, so that a wake-up starts with the start sink on.
- Left alone, ng (~7 pF) would keep the charge it had when pd rose and the sink would draw its current
  through vbp's pull-up: the wakeup bench enters power-down from the running DAC, so a floating node
  keeps its charge there (planted fault `ng_floating`).
- The trim divider hangs on the vref pin, not on the supply: in power-down it still draws
  vref / 400 kOhm (~1 uA) from the reference. Stage 5's reference buffer drives it and is cut with pd.
- The clamps are minimum width with L 1: off in operation, each leaks picoamperes at ff_hot into a
  branch of microamperes.
- Supply current in power-down is the decoder's and drivers' leakage for the most part (pd_logic_ua
  beside pd_supply_ua in the wakeup bench); out sees the output switches' drain junctions.

## Benches

- `powerup` (every corner): supply ramp 0 to vdd in 1 us; both ranges, codes 255 and 0 held at the pins
  from the start (a part without the controller), trim 28 (the controller's reset trim); final value
  from the operating point at the full supply. Rows powerup_overshoot (code 255; code 0 with this ramp is
  reported as powerup_peak0, see below), powerup_rails (26 saved nodes), powerup_release; reported
  powerup_ready and powerup_disp0.
- `powerup_slow` (tt and ss_cold): the same with a 1 ms ramp; code 0 included in the overshoot row and
  in its own row (<= 0.5 LSB).
- `wakeup` (every corner): from the running operating point pd rises at 1 us (the DAC enters power-
  down as a part does; an operating point with pd high did not converge at ss_hot, design failure
  notes, entry 52), the power-down figures are read over 20 to 25 us, pd falls at 25 us and the run
  goes on to 90 us.
- Displacement at code 0 (powerup_disp0): before the logic is valid the ramp's C dV/dt through the
  output switches' drain junctions (p+ in wells at vdd) and the overlap of their gates (which rise with
  vdd while the switches are off) reaches the sensor. The bench runs the same ramp with pd held high, so
  no bias current flows and nothing is steered: its peak is the displacement alone, and powerup_peak0
  beside it shows how much of the code-0 peak that is.
