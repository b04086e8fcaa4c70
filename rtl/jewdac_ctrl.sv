// jewdac_ctrl: the controller of the jewdac excitation DAC (design notes "Logic (decoder and switch
// drivers) and rct / trim", section "Controller: ready, power-down and the settle wait").
//
// One clock domain (clk, 10 MHz by design, 100 ns). Every pin that reaches the DAC (d, t, rng, pd)
// and every status output is a flip-flop output: no decode glitches reach the analog block.
//
// Reset: rst_n is active low, asserted asynchronously and released synchronously. The pin
// clears a two-flop synchroniser at once; its output rst_i is the asynchronous reset of every
// other register, so reset takes effect without a clock and ends on a clock edge, the second
// rising edge after rst_n rises.
//
// DAC pins
//   d[7:0]   data code. The register d_q presents all eight bits on one clock edge, so the
//            decoder sees every bit change together. Held at 0 until the DAC is ready (below).
//   t[5:0]   gain trim of the selected range: a copy of trim_lo (rng = 0) or trim_hi (rng = 1),
//            held in its own register so that a range write changes rng and t on the same edge.
//   rng      1 = 64 uA range, 0 = 16 uA range.
//   pd       1 = power-down: the DAC cuts its bias currents and pulls ready low.
//   ready    (input, asynchronous to clk) the DAC's bias-ready: a loose comparison that rises
//            once the bias is up (about 90 % of the reference current, with hysteresis); low in
//            power-down, and it may fall for a while during a range change from low to high.
//            While it is low the DAC itself steers every element to dump. It passes two flops
//            (reset to 0); "ready" below means that synchronised copy.
//
// Ready and the settle wait (design review, S4 and P3): ready is only a loose comparison, so the
//   DAC is settled to 0.5 LSB only SETTLE_CYCLES after it rises. The settle wait restarts while
//   ready is low or pd is 1 and counts while ready is high and pd is 0, so it is counted from
//   ready's rise at every power-up and every wake-up (and from a reset: the synchroniser starts
//   at 0, so a reset while the DAC is up waits again). A pd pulse too short for ready to fall
//   still waits SETTLE_CYCLES from pd's clearing. The DAC is "open" when ready is high, pd is 0
//   and the settle wait is over; open rises on the edge SETTLE_CYCLES after the edge at which
//   ready (or, above, pd's clearing) rose, and falls on the edge at which ready falls or pd is
//   written 1. With the pin's two flops, d leaves 0 SETTLE_CYCLES + 1 edges after the first edge
//   that sees the ready pin high (20.1 us at the defaults), and goes to 0 on the second edge that
//   sees it low. While the DAC is not open, d is 0; the user's code is kept (a code written
//   meanwhile is taken) and goes to d on the edge at which open rises.
//
// Write port: wr_en, wr_addr[2:0], wr_data[15:0], one write per cycle while wr_en is high.
//   addr 0  CODE   wr_data[7:0]  the user's code (goes to d at once while open; restored after
//                                an rct run)
//   addr 1  MODE   wr_data[0]    range: 1 = high range (64 uA), 0 = low range (16 uA)
//                  wr_data[1]    power-down: 1 = pd high, 0 = powered (reset value 0)
//                                a MODE write starts the wait, whichever bit it changes
//   addr 2  TRIMLO wr_data[5:0]  trim of the low range;  starts the wait
//   addr 3  TRIMHI wr_data[5:0]  trim of the high range; starts the wait
//            (a trim write starts the wait whichever range is selected: simple and safe)
//   addr 4  WAIT   wr_data[15:0] mode-change wait in clock cycles (0 = no wait)
//   addr 5  HOLD   wr_data[15:0] rct hold per code in clock cycles (0 counts as 1)
//   addr 6  CLEAR  data ignored  clears the error flag
//   addr 7  (none) refused: sets error, changes nothing
//   Unused data bits are ignored. Writing WAIT does not itself start a wait.
//
// busy: high while the DAC is not open (ready low, pd 1 or the settle wait running), for WAIT
//   cycles after a MODE or trim write, and for WAIT cycles after an accepted start, before the
//   first rct code. A MODE or trim write during a wait extends it to at least WAIT cycles from
//   that write, never shortens it. The mode-change wait counts whatever ready does. Code writes
//   are taken while busy.
//
// rct sequencer: a start pulse is accepted when the block is neither busy nor running and no
//   write is offered in the same cycle. Then running rises, the WAIT cycles pass (busy high,
//   d still the user's code), and the 23 codes follow, each on d for HOLD cycles; sample is
//   high in the last cycle of each hold (d and step still show that code, so a meter that
//   reads at the next rising edge sees them), step gives the index 0..22 of the code on d.
//   After the last hold the user's code returns to d, running falls and done rises on the same
//   edge; done stays high until the next accepted start or reset.
//
// Ready falling during a run aborts it: on the edge at which ready falls, running falls, error
//   is set, done stays low, step and sample go to 0, the run's wait (if it was still in it) ends,
//   and d goes to 0; the user's code, untouched by the run, returns to d when the DAC is open
//   again. The codes already measured are lost to the host: the run must be started again. A
//   start taken on the very edge at which ready falls is aborted on that edge (running never
//   rises, error is set, done falls). The edge that ends a run normally is not an abort: every
//   code was held and sampled while ready was high. pd cannot change during a run (writes are
//   refused then).
//
// Bad input: while running, every write (any address, CLEAR included) is refused and sets
//   error; no register changes, so the user's code, trims, range, pd, WAIT and HOLD are as they
//   were when the run ends. A start while busy or running, or in the same cycle as a write, is
//   refused and sets error (it is not held; the run in progress goes on). A write to address 7
//   sets error. error is sticky: it clears only on a CLEAR write taken while not running, and
//   a refusal in the same cycle as a CLEAR leaves it set. A new start does not clear it.

`timescale 1ns / 1ps

module jewdac_ctrl #(
    // Settle wait after ready's synchronised rise, cycles (design review, P3): at least 4 time
    // constants of the DAC's bias node (vbp) at the slowest corner, a figure from the power-up
    // and wake-up benches (powerup, wakeup). 200 cycles at 10 MHz are 20 us. A slower clock needs
    // fewer cycles, a faster one more: set here, since it must hold from the first power-up, before
    // any write.
    parameter int unsigned SETTLE_CYCLES = 200
) (
    input  logic        clk,
    input  logic        rst_n,
    // write port
    input  logic        wr_en,
    input  logic [2:0]  wr_addr,
    input  logic [15:0] wr_data,
    // rct sequencer
    input  logic        start,
    output logic        busy,
    output logic        running,
    output logic        done,
    output logic        error,
    output logic        sample,
    output logic [4:0]  step,
    // DAC pins
    output logic [7:0]  d,
    output logic [5:0]  t,
    output logic        rng,
    output logic        pd,
    input  logic        ready
);

  localparam logic [2:0] A_CODE = 3'd0, A_MODE = 3'd1, A_TRIMLO = 3'd2, A_TRIMHI = 3'd3,
                         A_WAIT = 3'd4, A_HOLD = 3'd5, A_CLEAR = 3'd6;

  // Untrimmed (unity-gain) trim code of both ranges (the rct and trim routine's K0).
  localparam logic [5:0] TRIM_RESET = 6'd28;
  // Mode-change wait, cycles. Worst-corner settling of the DAC's mode changes (the dynamic
  // benches of the design review's R2): range change high to low 10.3 us, low to high 5.5 us,
  // one-code trim step 2.5 us, 32-code trim step 8.3 us. 200 cycles at 10 MHz are 20 us,
  // about twice the slowest (10.3 us). At another clock, write WAIT as 20 us in cycles; the
  // 16-bit WAIT and HOLD reach 6.5 ms at 10 MHz and 0.65 ms at 100 MHz.
  localparam logic [15:0] WAIT_RESET = 16'd200;
  // rct hold per code, cycles. A code step settles in well under 1 us (the specification asks
  // 2 us for 127 -> 128 to 0.5 LSB); the rest of the hold is for the external meter, which
  // integrates over the code. 1000 cycles at 10 MHz are 100 us; a run at the reset values
  // takes 200 + 23 x 1000 cycles, 2.32 ms.
  localparam logic [15:0] HOLD_RESET = 16'd1000;
  localparam logic [4:0]  LAST_STEP = 5'd22;
  // the settle counter: wide enough for SETTLE_CYCLES (8 bits at 200)
  localparam int unsigned SW = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES + 1) : 1;
  localparam logic [SW-1:0] SETTLE = SW'(SETTLE_CYCLES);

  // The specification's rct order, "MSB transitions first": for u7..u1 (j = 7..1) codes 32j-1
  // then 32j, then for b4..b0 (k = 4..0) codes 2^k-1 then 2^k, a code already measured not
  // repeated (code 0 is measured once, at the end). 23 distinct codes, as the rct routine's
  // rct_codes() lists them.
  function automatic logic [7:0] rct_code(input logic [4:0] i);
    case (i)
      5'd0:  rct_code = 8'd223;  5'd1:  rct_code = 8'd224;   // u7
      5'd2:  rct_code = 8'd191;  5'd3:  rct_code = 8'd192;   // u6
      5'd4:  rct_code = 8'd159;  5'd5:  rct_code = 8'd160;   // u5
      5'd6:  rct_code = 8'd127;  5'd7:  rct_code = 8'd128;   // u4
      5'd8:  rct_code = 8'd95;   5'd9:  rct_code = 8'd96;    // u3
      5'd10: rct_code = 8'd63;   5'd11: rct_code = 8'd64;    // u2
      5'd12: rct_code = 8'd31;   5'd13: rct_code = 8'd32;    // u1
      5'd14: rct_code = 8'd15;   5'd15: rct_code = 8'd16;    // b4
      5'd16: rct_code = 8'd7;    5'd17: rct_code = 8'd8;     // b3
      5'd18: rct_code = 8'd3;    5'd19: rct_code = 8'd4;     // b2
      5'd20: rct_code = 8'd1;    5'd21: rct_code = 8'd2;     // b1
      default: rct_code = 8'd0;                              // b0: 0 (1 is already measured)
    endcase
  endfunction

  // ---- reset: asynchronous assertion, synchronous release ----------------------------------
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  logic rst_i;
  assign rst_i = rst_sync[1];

  // ---- ready: two-flop synchroniser, cleared by reset --------------------------------------
  logic [1:0] rdy_sync;
  always_ff @(posedge clk or negedge rst_i)
    if (!rst_i) rdy_sync <= 2'b00;
    else        rdy_sync <= {rdy_sync[0], ready};
  logic rdy_n;                   // the synchronised ready after the coming edge
  assign rdy_n = rdy_sync[0];

  // ---- registers ----------------------------------------------------------------------------
  logic [7:0]  ucode_q, d_q;
  logic [5:0]  trim_lo_q, trim_hi_q, t_q;
  logic        rng_q, pd_q;
  logic [15:0] wait_q, hold_q;
  logic [15:0] cnt_q;            // remaining cycles of the current mode-change wait or hold
  logic [SW-1:0] settle_q;       // remaining cycles of the settle wait
  logic        wbusy_q;          // a mode-change wait (or a run's wait) is running
  logic        busy_q, run_q, done_q, err_q, sample_q;
  logic [4:0]  step_q;

  logic [7:0]  ucode_n, d_n;
  logic [5:0]  trim_lo_n, trim_hi_n, t_n;
  logic        rng_n, pd_n;
  logic [15:0] wait_n, hold_n, cnt_n;
  logic [SW-1:0] settle_n;
  logic        wbusy_n, busy_n, run_n, done_n, err_n, sample_n;
  logic [4:0]  step_n;

  logic        wr_ok, wr_mode, start_ok, abort, open_n;
  // write-data fields, taken outside the always_comb block (Icarus reads whole-vector
  // sensitivity into constant part selects there)
  logic [7:0]  wd_code;
  logic [5:0]  wd_trim;
  logic        wd_rng, wd_pd;
  assign wd_code = wr_data[7:0];
  assign wd_trim = wr_data[5:0];
  assign wd_rng  = wr_data[0];
  assign wd_pd   = wr_data[1];
  logic [15:0] hold_eff, cnt_dec;

  always_comb begin
    ucode_n = ucode_q;  trim_lo_n = trim_lo_q;  trim_hi_n = trim_hi_q;  rng_n = rng_q;
    pd_n = pd_q;  wait_n = wait_q;  hold_n = hold_q;  cnt_n = cnt_q;  wbusy_n = wbusy_q;
    run_n = run_q;  done_n = done_q;  err_n = err_q;  step_n = step_q;

    hold_eff = (hold_q == 16'd0) ? 16'd1 : hold_q;
    cnt_dec  = cnt_q - 16'd1;
    wr_ok    = wr_en && !run_q && (wr_addr != 3'd7);
    wr_mode  = wr_ok && (wr_addr == A_MODE || wr_addr == A_TRIMLO || wr_addr == A_TRIMHI);
    start_ok = start && !run_q && !busy_q && !wr_en;

    // count the current wait or hold down; cnt_q is 1 in its last cycle
    if (wbusy_q || run_q) begin
      if (cnt_q <= 16'd1) begin
        cnt_n = 16'd0;
        wbusy_n = 1'b0;
      end else begin
        cnt_n = cnt_dec;
      end
    end

    if (run_q) begin
      if (wbusy_q) begin
        if (cnt_q <= 16'd1) begin                  // wait over: first code
          step_n = 5'd0;
          cnt_n = hold_eff;
        end
      end else if (cnt_q <= 16'd1) begin           // hold over: next code, or the end
        if (step_q == LAST_STEP) begin
          run_n = 1'b0;
          done_n = 1'b1;
          step_n = 5'd0;
        end else begin
          step_n = step_q + 5'd1;
          cnt_n = hold_eff;
        end
      end
    end

    if (wr_ok) begin
      case (wr_addr)
        A_CODE:   ucode_n = wd_code;
        A_MODE:   begin rng_n = wd_rng; pd_n = wd_pd; end
        A_TRIMLO: trim_lo_n = wd_trim;
        A_TRIMHI: trim_hi_n = wd_trim;
        A_WAIT:   wait_n = wr_data;
        A_HOLD:   hold_n = wr_data;
        A_CLEAR:  err_n = 1'b0;
        default:  ;
      endcase
    end
    if (wr_mode) begin                             // wait at least WAIT cycles from this write
      if (cnt_n < wait_q) cnt_n = wait_q;
      if (cnt_n != 16'd0) wbusy_n = 1'b1;
    end

    if (start_ok) begin
      run_n = 1'b1;
      done_n = 1'b0;
      step_n = 5'd0;
      if (wait_q != 16'd0) begin
        wbusy_n = 1'b1;
        cnt_n = wait_q;
      end else begin
        cnt_n = hold_eff;
      end
    end

    // ready falls: a run (or a start taken on this edge) is aborted, not one that ends here
    abort = run_n && !rdy_n;
    if (abort) begin
      run_n = 1'b0;
      done_n = 1'b0;
      step_n = 5'd0;
      wbusy_n = 1'b0;
      cnt_n = 16'd0;
    end

    // refusals and aborts set error last, so a CLEAR in the same cycle leaves it set
    if ((wr_en && (run_q || wr_addr == 3'd7)) || (start && !start_ok) || abort) err_n = 1'b1;

    // settle wait: restarts while ready is low or pd is 1, counts down while both allow
    if (!rdy_n || pd_n)            settle_n = SETTLE;
    else if (settle_q != '0)       settle_n = settle_q - 1'b1;
    else                           settle_n = '0;
    // open: ready high, pd 0 and SETTLE_CYCLES edges counted since both came true
    open_n = rdy_n && !pd_n && (settle_q == '0);

    busy_n = wbusy_n || !open_n;
    t_n = rng_n ? trim_hi_n : trim_lo_n;
    // d: 0 unless open; the rct code of the step once a run's wait is over, else the user's code
    if (!open_n)                 d_n = 8'd0;
    else if (run_n && !wbusy_n)  d_n = rct_code(step_n);
    else                         d_n = ucode_n;
    // sample: the last cycle of a hold, registered with the code it belongs to
    sample_n = run_n && !wbusy_n && (cnt_n == 16'd1);
  end

  always_ff @(posedge clk or negedge rst_i) begin
    if (!rst_i) begin
      ucode_q <= 8'd0;  d_q <= 8'd0;
      trim_lo_q <= TRIM_RESET;  trim_hi_q <= TRIM_RESET;  t_q <= TRIM_RESET;  rng_q <= 1'b0;
      pd_q <= 1'b0;  wait_q <= WAIT_RESET;  hold_q <= HOLD_RESET;
      cnt_q <= 16'd0;  settle_q <= SETTLE;  wbusy_q <= 1'b0;  busy_q <= 1'b1;
      run_q <= 1'b0;  done_q <= 1'b0;  err_q <= 1'b0;  sample_q <= 1'b0;  step_q <= 5'd0;
    end else begin
      ucode_q <= ucode_n;  d_q <= d_n;
      trim_lo_q <= trim_lo_n;  trim_hi_q <= trim_hi_n;  t_q <= t_n;  rng_q <= rng_n;
      pd_q <= pd_n;  wait_q <= wait_n;  hold_q <= hold_n;
      cnt_q <= cnt_n;  settle_q <= settle_n;  wbusy_q <= wbusy_n;  busy_q <= busy_n;
      run_q <= run_n;  done_q <= done_n;  err_q <= err_n;  sample_q <= sample_n;  step_q <= step_n;
    end
  end

  assign d = d_q;
  assign t = t_q;
  assign rng = rng_q;
  assign pd = pd_q;
  assign busy = busy_q;
  assign running = run_q;
  assign done = done_q;
  assign error = err_q;
  assign sample = sample_q;
  assign step = step_q;

endmodule
