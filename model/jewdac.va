// jewdac: behavioural model of the 8-bit segmented current-steering excitation DAC (DC and slow signals).
// Continuous-time Verilog-A for OpenVAF: no events (no cross, timer, transition, idtmod, absdelay).
// Ports are those of the transistor top level (subcircuit jewdac), so the model drops in for it.
//
// Twelve elements: binary b0..b4 (1, 2, 4, 8, 16 units) on d0..d4, and unary u1..u7 (32 units each) on
// the thermometer of d7..d5 (u_j on when the code's top three bits, read as m = 0..7, are at least j).
// An element that is on sources its current into out, one that is off into dump. Each element's current is
// its weight less its own output conductance times the voltage of the node it feeds; the trim code, the
// range and the reference voltage scale every element by one gain. The parameters are what the model bench
// (benches/model_bench.py) measures on the transistor DAC at one corner, range and trim code; their
// defaults are the nominal design (no mismatch, no output conductance).
`include "disciplines.vams"

module jewdac(vdd, vss, vref, rng, t5, t4, t3, t2, t1, t0, d7, d6, d5, d4, d3, d2, d1, d0, out, dump);
    inout vdd, vss, vref, rng, t5, t4, t3, t2, t1, t0, d7, d6, d5, d4, d3, d2, d1, d0, out, dump;
    electrical vdd, vss, vref, rng, t5, t4, t3, t2, t1, t0, d7, d6, d5, d4, d3, d2, d1, d0, out, dump;

    // ---- Characterisation point: the range, trim code and reference at which the weights were measured
    parameter real i_unit = 62.745e-9 from (0:inf);     // unit weight (one LSB), A, at rng_char, trim_char, vref_char
    parameter integer rng_char = 0 from [0:1];          // range of the measurement: 0 = 16 uA, 1 = 64 uA
    parameter integer trim_char = 28 from [0:63];       // trim code of the measurement
    parameter real vref_char = 0.4 from (0:inf);        // reference voltage of the measurement, V
    // ---- Gain terms (the design's laws, not fitted)
    parameter real range_ratio = 4.0 from (0:inf);      // high-range unit over low-range unit
    parameter real trim_ratio = 1.006457 from (0:inf);  // gain from one trim code to the next: 1.5^(1/63), geometric
    // ---- Element weight errors, LSB (element weight = its unit count + its error, in units of i_unit)
    parameter real err_b0 = 0.0, err_b1 = 0.0, err_b2 = 0.0, err_b3 = 0.0, err_b4 = 0.0;
    parameter real err_u1 = 0.0, err_u2 = 0.0, err_u3 = 0.0, err_u4 = 0.0, err_u5 = 0.0, err_u6 = 0.0, err_u7 = 0.0;
    // ---- Element output conductances, S (each element's current falls by g times the voltage it feeds)
    parameter real g_b0 = 0.0, g_b1 = 0.0, g_b2 = 0.0, g_b3 = 0.0, g_b4 = 0.0;
    parameter real g_u1 = 0.0, g_u2 = 0.0, g_u3 = 0.0, g_u4 = 0.0, g_u5 = 0.0, g_u6 = 0.0, g_u7 = 0.0;
    // ---- Code-0 current into out (off switches' leakage), A, and its conductance, S; not scaled by the gain
    parameter real i_zero = 0.0;
    parameter real g_zero = 0.0;

    real vth, m, trim, gain, lsb, vo, vd;
    real s_b0, s_b1, s_b2, s_b3, s_b4, s_u1, s_u2, s_u3, s_u4, s_u5, s_u6, s_u7;
    real i_out, i_dump;

    analog begin
        // Logic inputs: a pin is 1 above half the supply the part sees.
        vth = V(vdd, vss) / 2.0;
        // Binary elements follow d0..d4.
        s_b0 = V(d0, vss) > vth ? 1.0 : 0.0;
        s_b1 = V(d1, vss) > vth ? 1.0 : 0.0;
        s_b2 = V(d2, vss) > vth ? 1.0 : 0.0;
        s_b3 = V(d3, vss) > vth ? 1.0 : 0.0;
        s_b4 = V(d4, vss) > vth ? 1.0 : 0.0;
        // Unary elements: thermometer of m = 4 d7 + 2 d6 + d5; u_j is on for m >= j.
        m = 4.0 * (V(d7, vss) > vth ? 1.0 : 0.0) + 2.0 * (V(d6, vss) > vth ? 1.0 : 0.0)
            + (V(d5, vss) > vth ? 1.0 : 0.0);
        s_u1 = m >= 1.0 ? 1.0 : 0.0;
        s_u2 = m >= 2.0 ? 1.0 : 0.0;
        s_u3 = m >= 3.0 ? 1.0 : 0.0;
        s_u4 = m >= 4.0 ? 1.0 : 0.0;
        s_u5 = m >= 5.0 ? 1.0 : 0.0;
        s_u6 = m >= 6.0 ? 1.0 : 0.0;
        s_u7 = m >= 7.0 ? 1.0 : 0.0;
        // Trim code t = sum of 2^k t_k.
        trim = 32.0 * (V(t5, vss) > vth ? 1.0 : 0.0) + 16.0 * (V(t4, vss) > vth ? 1.0 : 0.0)
             + 8.0 * (V(t3, vss) > vth ? 1.0 : 0.0) + 4.0 * (V(t2, vss) > vth ? 1.0 : 0.0)
             + 2.0 * (V(t1, vss) > vth ? 1.0 : 0.0) + (V(t0, vss) > vth ? 1.0 : 0.0);
        // Gain = range term x trim term x reference term:
        //   range_ratio^(rng - rng_char) x trim_ratio^(t - trim_char) x V(vref) / vref_char.
        gain = pow(range_ratio, (V(rng, vss) > vth ? 1.0 : 0.0) - rng_char)
             * pow(trim_ratio, trim - trim_char) * V(vref, vss) / vref_char;
        lsb = gain * i_unit;
        vo = V(out, vss);
        vd = V(dump, vss);
        // Element k at node v: I_k(v) = gain x ((n_k + err_k) i_unit - g_k v); on to out, off to dump.
        i_out = s_b0 * ((1.0 + err_b0) * lsb - gain * g_b0 * vo)
              + s_b1 * ((2.0 + err_b1) * lsb - gain * g_b1 * vo)
              + s_b2 * ((4.0 + err_b2) * lsb - gain * g_b2 * vo)
              + s_b3 * ((8.0 + err_b3) * lsb - gain * g_b3 * vo)
              + s_b4 * ((16.0 + err_b4) * lsb - gain * g_b4 * vo)
              + s_u1 * ((32.0 + err_u1) * lsb - gain * g_u1 * vo)
              + s_u2 * ((32.0 + err_u2) * lsb - gain * g_u2 * vo)
              + s_u3 * ((32.0 + err_u3) * lsb - gain * g_u3 * vo)
              + s_u4 * ((32.0 + err_u4) * lsb - gain * g_u4 * vo)
              + s_u5 * ((32.0 + err_u5) * lsb - gain * g_u5 * vo)
              + s_u6 * ((32.0 + err_u6) * lsb - gain * g_u6 * vo)
              + s_u7 * ((32.0 + err_u7) * lsb - gain * g_u7 * vo);
        i_dump = (1.0 - s_b0) * ((1.0 + err_b0) * lsb - gain * g_b0 * vd)
               + (1.0 - s_b1) * ((2.0 + err_b1) * lsb - gain * g_b1 * vd)
               + (1.0 - s_b2) * ((4.0 + err_b2) * lsb - gain * g_b2 * vd)
               + (1.0 - s_b3) * ((8.0 + err_b3) * lsb - gain * g_b3 * vd)
               + (1.0 - s_b4) * ((16.0 + err_b4) * lsb - gain * g_b4 * vd)
               + (1.0 - s_u1) * ((32.0 + err_u1) * lsb - gain * g_u1 * vd)
               + (1.0 - s_u2) * ((32.0 + err_u2) * lsb - gain * g_u2 * vd)
               + (1.0 - s_u3) * ((32.0 + err_u3) * lsb - gain * g_u3 * vd)
               + (1.0 - s_u4) * ((32.0 + err_u4) * lsb - gain * g_u4 * vd)
               + (1.0 - s_u5) * ((32.0 + err_u5) * lsb - gain * g_u5 * vd)
               + (1.0 - s_u6) * ((32.0 + err_u6) * lsb - gain * g_u6 * vd)
               + (1.0 - s_u7) * ((32.0 + err_u7) * lsb - gain * g_u7 * vd);
        // Output current = the elements that are on + the code-0 current; dump = the elements that are off.
        I(vdd, out) <+ i_out + i_zero - g_zero * vo;
        I(vdd, dump) <+ i_dump;
        // Logic and reference pins draw no current (CMOS gates, the op-amp's input).
    end
endmodule
