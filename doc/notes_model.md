# Behavioural model: design notes

`model/jewdac.va` is a Verilog-A model of the whole DAC for a system simulation (the sensor front end
around it), compiled by OpenVAF (`make model` writes `build/model/jewdac.osdi`; in ngspice,
`pre_osdi build/model/jewdac.osdi`, then an instance `N... vdd vss vref rng t5 .. t0 d7 .. d0 out dump
jewdac_va` of a `.model jewdac_va jewdac ...` card). Its ports are those of the transistor top level.

## Equations

The twelve elements are the DAC's (design notes "Unit array, bias generator and switch cell"):
b0..b4 (1 to 16 units) on d0..d4, u1..u7 (32 units each) on the thermometer of d7..d5. A logic pin is 1 above half the supply. With s_k = 1 for an element
that is on,

    gain     = range_ratio^(rng - rng_char) x trim_ratio^(t - trim_char) x V(vref) / vref_char
    I_k(v)   = gain x ((n_k + err_k) x i_unit - g_k x v)
    I(out)   = sum over k of s_k x I_k(V(out)) + i_zero - g_zero x V(out)
    I(dump)  = sum over k of (1 - s_k) x I_k(V(dump))

n_k is the element's unit count, err_k its weight error in LSB, g_k its output conductance in S,
i_unit the unit weight in A. The gain terms are the design's laws, not fits: the range ratio 4 and
the trim ladder's geometric law of 1.5^(1/63) a code, the one rct's trim search predicts with. The model
is continuous-time only (no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles wrongly):
it is a DC and slow-signal model, with no code-step dynamics, no settling of range or trim changes
(those are in the datasheet from the transistor benches), no noise and no temperature dependence.

## Where the parameters come from

`benches/model_bench.py` (command benches `model_lo`, `model_hi`) measures them on the transistor DAC
at the run's corner and mismatch sample, in the same ngspice session as the transistor sweep it is
compared with: the output held by a voltage source at 0 V and at the nominal full-scale voltage
(4 kOhm x FS), rct's 23 codes at each; element weights are differences of those currents (b_k = I(2^k)
- I(0), u_j = I(32 j) - I(32 (j - 1))), i_unit is their sum over 255, err_k and g_k follow, and i_zero,
g_zero are the code-0 current and its slope. The characterisation is at the untrimmed code 28 and the
bench's range; the model reaches the other range and other trim codes through the gain terms only.

## Accuracy

The figure `inl_err_lsb` is the largest |model INL - transistor INL| over the 256 codes (the
specification's endpoint INL), model and transistors each in their own 256-code sweep into 4 kOhm ||
5 pF. Rows: `model_lo`, `model_hi` (each corner, nominal devices, locked at 0.15 LSB) and `model_lo_mc`,
`model_hi_mc` (five mismatch runs at tt, the project's own, same limit): a nominal DAC has almost no INL
on either side, so only the mismatch runs show the model following a real bow. Each run prints the
transistor's worst |INL| (`sweep_inl_lsb`) beside the model's (`model_inl_lsb`) and the error.
The figures of the last sign-off run are in the datasheet.

What it does not cover: the trim and range gain terms are the design's laws, so a model characterised
at one trim code and range is exact there and follows the ladder's own law elsewhere only as far as
the ladder does (the trim bench's walk, `trim_walk.txt`, shows the real full scale per code).
