// tb_jewdac_ctrl: Icarus bench of the jewdac controller (iverilog -g2012).
//
// A reference model in this file predicts every output in every cycle; the bench compares the
// controller with it at each falling clock edge. The model is written from the controller's
// documented behaviour, in terms of time stamps (the cycle at which a wait ends, the cycle at
// which a run starts), not of the controller's counters; its rct codes come from the
// specification's order, MSB transitions first, as the rct routine states it (u7..u1, then
// b4..b0), computed here and compared with the list of the rct routine's rct_codes().
//
// Beside the cycle-by-cycle comparison, a run recorder checks every rct run on its own terms:
// the codes on d while running, in order, each held HOLD cycles, one sample in the last cycle of
// each hold with the code's index on step, then done and the user's code on d; a run that
// ready's fall aborts, as the prefix of that list it showed, then error, done low and d at 0.
//
// The DAC's ready is the bench's own signal: set by the directed parts, and in the random stream by
// a small seeded model of the analog block (ready falls some cycles after pd rises, stays low while
// pd is 1, rises some cycles after pd falls; it sometimes drops after a range change from low to
// high, and now and then on its own, for many cycles or for less than one; its own seed, SEED + 1).
//
// Directed parts: reset values and asynchronous reset; the power-up (ready rising a seeded random
// number of cycles after reset, a code written before it shown only SETTLE_CYCLES + 2 edges after
// ready rose: two synchroniser flops and the settle wait); trims per range, the wait after MODE
// and trim writes, a full run at the reset timing (WAIT 200, HOLD 1000), refused writes and starts
// during a run, clearing error; a wake-up (pd written 1, ready falls, pd written 0, ready rises
// later); a pd pulse too short for ready to fall; ready dropping for a while after a range change;
// ready pulses shorter than a cycle, one seen by no rising edge and one by one; a reset while ready is high (the settle wait again); ready
// falling during a run (abort), during a run's wait, on the edge that takes a start and on the
// edge that ends a run. Then a seeded random stream of NOPS operations with the analog model on.
//
// Stimulus changes on the falling clock edge, ready between two edges and never on a rising one;
// the controller and the model both take it on the rising edge. The clock is the
// design's 10 MHz (100 ns). The run is bounded by MAX_CYCLES.
// Each failure is printed (the first MAX_PRINT of them; the rest are counted), and the last line
// is the count of failures.

`timescale 1ns / 1ps

module tb_jewdac_ctrl;

  localparam int NOPS = 2000;          // operations of the random stream
  localparam int SEED = 20261221;      // fixed seed of the random stream
  localparam int MAX_CYCLES = 2000000; // bound on the whole bench
  localparam int MAX_PRINT = 100;
  localparam int NCODES = 23;

  // ---- the controller --------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        wr_en = 1'b0;
  logic [2:0]  wr_addr = 3'd0;
  logic [15:0] wr_data = 16'd0;
  logic        start = 1'b0;
  wire         busy, running, done, error, sample;
  wire  [4:0]  step;
  wire  [7:0]  d;
  wire  [5:0]  t;
  wire         rng;
  wire         pd;
  logic        ready = 1'b0;           // the DAC's bias-ready: low while the supply comes up

  jewdac_ctrl dut (
      .clk(clk), .rst_n(rst_n),
      .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data),
      .start(start), .busy(busy), .running(running), .done(done), .error(error),
      .sample(sample), .step(step), .d(d), .t(t), .rng(rng), .pd(pd), .ready(ready));

  // the controller's settle wait, cycles (its parameter, so that the bench follows its value)
  int settle;
  initial settle = dut.SETTLE_CYCLES;

  always #50 clk = ~clk;

  int failures = 0;
  int printed = 0;
  longint cycle = 0;                   // rising edges so far

  task automatic fail(input string msg);
    failures++;
    if (printed < MAX_PRINT) begin
      $display("FAIL cycle %0d: %s", cycle, msg);
      printed++;
      if (printed == MAX_PRINT) $display("FAIL (further failures are counted, not printed)");
    end
  endtask

  // ---- the rct codes: the specification's rule -------------------------------------------
  // u7..u1 (j = 7..1): codes 32j-1, 32j; then b4..b0 (k = 4..0): codes 2^k-1, 2^k; a code
  // already in the list is not repeated.
  int codes[NCODES];
  int ncodes = 0;
  // the list of the project's rct routine (rct_codes())
  function automatic int rct_list(input int i);
    case (i)
      0: return 223;   1: return 224;   2: return 191;   3: return 192;   4: return 159;
      5: return 160;   6: return 127;   7: return 128;   8: return 95;    9: return 96;
      10: return 63;   11: return 64;   12: return 31;   13: return 32;   14: return 15;
      15: return 16;   16: return 7;    17: return 8;    18: return 3;    19: return 4;
      20: return 1;    21: return 2;    22: return 0;
      default: return -1;
    endcase
  endfunction

  function automatic bit listed(input int c);
    for (int i = 0; i < ncodes; i++) if (codes[i] == c) return 1'b1;
    return 1'b0;
  endfunction

  task automatic add_code(input int c);
    if (!listed(c)) begin
      if (ncodes < NCODES) codes[ncodes] = c;
      ncodes++;
    end
  endtask

  initial begin
    for (int j = 7; j >= 1; j--) begin add_code(32 * j - 1); add_code(32 * j); end
    for (int k = 4; k >= 0; k--) begin add_code((1 << k) - 1); add_code(1 << k); end
    if (ncodes != NCODES) fail($sformatf("the rule gives %0d codes, not %0d", ncodes, NCODES));
    for (int i = 0; i < NCODES; i++)
      if (codes[i] != rct_list(i))
        fail($sformatf("rule code %0d is %0d, the rct routine's is %0d", i, codes[i], rct_list(i)));
  end

  // ---- reference model ---------------------------------------------------------------------
  // Register contents
  int     m_ucode, m_rng, m_pd, m_tlo, m_thi, m_wait, m_hold, m_err, m_done;
  // the two synchroniser flops of ready (m_sy1 is the synchronised ready)
  bit     m_sy0, m_sy1;
  // the DAC is open (d may leave 0) in cycle c while ready is high, pd is 0 and c >= m_open_at;
  // m_open_at is set SETTLE_CYCLES after the edge at which ready high and pd 0 both became true
  longint m_open_at;
  localparam longint NEVER = 64'h7fff_ffff_ffff_ffff;
  // busy in cycle c (after rising edge c) while c < m_busy_end (the mode-change and run waits),
  // and while the DAC is not open
  longint m_busy_end;
  // an rct run accepted at edge m_s, with WAIT m_w and effective HOLD m_h captured at the start
  bit     m_run;
  longint m_s;
  longint m_w, m_h;
  // reset: m_rst while rst_n is low or the controller has not left reset; m_rel counts rising
  // edges since rst_n rose (the controller leaves reset on the second)
  bit     m_rst;
  int     m_rel;
  // what the stimulus exercised (for the summary line)
  int     n_wr_ok = 0, n_wr_refused = 0, n_st_ok = 0, n_st_refused = 0;
  int     n_rises = 0, n_falls = 0, n_aborts = 0, n_wakes = 0;

  task automatic model_reset();
    m_ucode = 0;  m_rng = 0;  m_pd = 0;  m_tlo = 28;  m_thi = 28;  m_wait = 200;  m_hold = 1000;
    m_err = 0;  m_done = 0;  m_run = 0;  m_busy_end = 0;  m_rst = 1;  m_rel = 0;
    m_sy0 = 0;  m_sy1 = 0;  m_open_at = NEVER;
  endtask

  initial model_reset();

  always @(negedge rst_n) model_reset();   // asynchronous assertion

  function automatic longint run_end();
    return m_s + m_w + longint'(NCODES) * m_h;
  endfunction

  // model outputs in the current cycle
  function automatic bit e_open();
    return !m_rst && m_sy1 && (m_pd == 0) && (cycle >= m_open_at);
  endfunction
  function automatic bit e_busy();
    return m_rst || (cycle < m_busy_end) || !e_open();
  endfunction
  function automatic int e_index();        // index of the rct code on d, or -1
    if (!m_run || cycle < m_s + m_w) return -1;
    return int'((cycle - m_s - m_w) / m_h);
  endfunction
  function automatic int e_d();
    int k;
    if (!e_open()) return 0;
    k = e_index();
    return (k < 0) ? m_ucode : codes[k];
  endfunction
  function automatic int e_step();
    int k;
    k = e_index();
    return (k < 0) ? 0 : k;
  endfunction
  function automatic bit e_sample();
    if (e_index() < 0) return 1'b0;
    return ((cycle - m_s - m_w) % m_h) == m_h - 1;
  endfunction
  function automatic int e_t();
    return m_rng ? m_thi : m_tlo;
  endfunction

  // the model's rising-edge step: the inputs set up at the last falling edge
  always @(posedge clk) begin
    bit     busy_prev, run_prev, shut_prev, shut;
    busy_prev = e_busy();
    run_prev  = m_run;
    shut_prev = !m_sy1 || m_pd != 0;
    cycle++;
    if (!rst_n) begin
      // held in reset
    end else if (m_rst) begin
      m_rel++;
      if (m_rel == 2) m_rst = 0;             // leaves reset; registers move from the next edge
    end else begin
      if (m_sy0 && !m_sy1) n_rises++;
      if (!m_sy0 && m_sy1) n_falls++;
      m_sy1 = m_sy0;                         // the synchroniser
      m_sy0 = ready;
      if (wr_en) begin
        if (run_prev || wr_addr == 3'd7) begin m_err = 1; n_wr_refused++; end
        else begin
          n_wr_ok++;
          case (wr_addr)
            3'd0: m_ucode = wr_data & 8'hff;
            3'd1: begin
              if (m_pd && !wr_data[1]) n_wakes++;
              m_rng = wr_data[0];
              m_pd  = wr_data[1];
            end
            3'd2: m_tlo   = wr_data & 6'h3f;
            3'd3: m_thi   = wr_data & 6'h3f;
            3'd4: m_wait  = wr_data;
            3'd5: m_hold  = wr_data;
            3'd6: m_err   = 0;
            default: ;
          endcase
          if (wr_addr == 3'd1 || wr_addr == 3'd2 || wr_addr == 3'd3)
            if (cycle + m_wait > m_busy_end) m_busy_end = cycle + m_wait;
        end
      end
      if (start) begin
        if (run_prev || busy_prev || wr_en) begin m_err = 1; n_st_refused++; end
        else begin
          n_st_ok++;
          m_run = 1;  m_done = 0;  m_s = cycle;  m_w = m_wait;
          m_h = (m_hold == 0) ? 1 : m_hold;
          m_busy_end = cycle + m_w;
        end
      end
      if (m_run && cycle >= run_end()) begin
        m_run = 0;
        m_done = 1;
      end
      if (m_run && !m_sy1) begin             // ready fell: the run is aborted
        m_run = 0;
        m_done = 0;
        m_err = 1;
        m_busy_end = cycle;
        n_aborts++;
      end
      // the settle wait: counted from the edge at which ready high and pd 0 both became true
      shut = !m_sy1 || m_pd != 0;
      if (shut) m_open_at = NEVER;
      else if (shut_prev) m_open_at = cycle + settle;
    end
  end

  // ---- comparison at every falling edge ---------------------------------------------------
  bit check_on = 1'b0;                      // off only while the bench starts

  task automatic compare();
    if (d !== 8'(e_d()))       fail($sformatf("d is %0d, model %0d", d, e_d()));
    if (t !== 6'(e_t()))       fail($sformatf("t is %0d, model %0d", t, e_t()));
    if (rng !== 1'(m_rng))     fail($sformatf("rng is %b, model %0d", rng, m_rng));
    if (pd !== 1'(m_pd))       fail($sformatf("pd is %b, model %0d", pd, m_pd));
    if (busy !== e_busy())     fail($sformatf("busy is %b, model %b", busy, e_busy()));
    if (running !== m_run)     fail($sformatf("running is %b, model %b", running, m_run));
    if (done !== 1'(m_done))   fail($sformatf("done is %b, model %0d", done, m_done));
    if (error !== 1'(m_err))   fail($sformatf("error is %b, model %0d", error, m_err));
    if (sample !== e_sample()) fail($sformatf("sample is %b, model %b", sample, e_sample()));
    if (step !== 5'(e_step())) fail($sformatf("step is %0d, model %0d", step, e_step()));
  endtask

  always @(negedge clk) if (check_on) compare();

  // ---- run recorder: each run on its own terms ----------------------------------------------
  // A run that ready's fall aborts is judged as one: the codes it showed are the first ones of
  // the list, each held HOLD cycles but the last (at most HOLD), a sample at the end of each full
  // hold; then done low, error high and d at 0.
  int     r_codes[$];                       // code of each hold, in order
  int     r_len[$];                         // its length in cycles
  int     r_samp[$];                        // cycles into the hold of each sample
  int     r_sstep[$];                       // step at each sample
  int     r_sd[$];                          // d at each sample
  bit     r_in = 0, r_code_on = 0;
  int     r_pos = 0;
  int     r_user = 0;                       // user code when the run began (the model's)
  int     r_h = 0;
  int     r_aborts = 0;                     // the model's abort count when the run began
  int     runs_done = 0, runs_aborted = 0;

  always @(negedge rst_n) r_in = 0;        // a run cut by reset is not judged here

  always @(negedge clk) begin
    if (!rst_n) begin
      r_in = 0;
    end else if (running === 1'b1) begin
      if (!r_in) begin
        r_in = 1;  r_code_on = 0;  r_codes.delete();  r_len.delete();  r_samp.delete();
        r_sstep.delete();  r_sd.delete();  r_user = m_ucode;  r_h = m_h;  r_aborts = n_aborts;
        if (busy !== 1'b1 && m_w != 0) fail("run recorder: busy low at the start of a run's wait");
      end
      if (busy !== 1'b1) begin
        if (!r_code_on || r_codes[r_codes.size() - 1] != d || r_pos == r_h) begin
          // a new hold (the same code twice in a row would show as one hold of twice the length)
          r_codes.push_back(d);  r_len.push_back(0);  r_pos = 0;  r_code_on = 1;
        end
        r_len[r_len.size() - 1] = r_len[r_len.size() - 1] + 1;
        if (sample === 1'b1) begin
          r_samp.push_back(r_pos);  r_sstep.push_back(step);  r_sd.push_back(d);
        end
        r_pos++;
      end else if (r_code_on) fail("run recorder: busy high after the first rct code");
      else if (d !== 8'(r_user)) fail($sformatf("run recorder: d is %0d during the wait, not the user's code %0d", d, r_user));
    end else if (r_in) begin
      r_in = 0;
      if (n_aborts != r_aborts) check_aborted();
      else check_run();
    end
  end

  task automatic check_run();
    runs_done++;
    if (r_codes.size() != NCODES)
      fail($sformatf("run recorder: %0d codes, not %0d", r_codes.size(), NCODES));
    for (int i = 0; i < r_codes.size() && i < NCODES; i++) begin
      if (r_codes[i] != codes[i])
        fail($sformatf("run recorder: code %0d is %0d, not %0d", i, r_codes[i], codes[i]));
      if (r_len[i] != r_h)
        fail($sformatf("run recorder: code %0d held %0d cycles, not %0d", i, r_len[i], r_h));
    end
    if (r_samp.size() != NCODES)
      fail($sformatf("run recorder: %0d samples, not %0d", r_samp.size(), NCODES));
    for (int i = 0; i < r_samp.size() && i < NCODES; i++) begin
      if (r_samp[i] != r_h - 1)
        fail($sformatf("run recorder: sample %0d in cycle %0d of the hold, not its last", i, r_samp[i]));
      if (r_sstep[i] != i)
        fail($sformatf("run recorder: step %0d at sample %0d", r_sstep[i], i));
      if (r_sd[i] != codes[i])
        fail($sformatf("run recorder: d is %0d at sample %0d, not %0d", r_sd[i], i, codes[i]));
    end
    if (done !== 1'b1) fail("run recorder: done low after the run");
    // the user's code returns, unless ready fell on the run's last edge
    if (d !== (e_open() ? 8'(r_user) : 8'd0))
      fail($sformatf("run recorder: d is %0d after the run, not the user's code %0d", d, r_user));
  endtask

  task automatic check_aborted();
    int full;
    runs_aborted++;
    full = 0;
    if (r_codes.size() > NCODES)
      fail($sformatf("run recorder: an aborted run showed %0d codes", r_codes.size()));
    for (int i = 0; i < r_codes.size() && i < NCODES; i++) begin
      if (r_codes[i] != codes[i])
        fail($sformatf("run recorder: aborted run's code %0d is %0d, not %0d", i, r_codes[i], codes[i]));
      if (r_len[i] > r_h || (r_len[i] != r_h && i != r_codes.size() - 1))
        fail($sformatf("run recorder: aborted run's code %0d held %0d cycles, HOLD %0d", i, r_len[i], r_h));
      if (r_len[i] == r_h) full++;
    end
    if (r_samp.size() != full)
      fail($sformatf("run recorder: aborted run has %0d samples for %0d full holds", r_samp.size(), full));
    for (int i = 0; i < r_samp.size() && i < NCODES; i++)
      if (r_samp[i] != r_h - 1 || r_sstep[i] != i || r_sd[i] != codes[i])
        fail($sformatf("run recorder: aborted run's sample %0d at cycle %0d of the hold, step %0d, d %0d",
                       i, r_samp[i], r_sstep[i], r_sd[i]));
    if (done !== 1'b0) fail("run recorder: done high after an aborted run");
    if (error !== 1'b1) fail("run recorder: error low after an aborted run");
    if (d !== 8'd0) fail($sformatf("run recorder: d is %0d after an aborted run, not 0", d));
  endtask

  // ---- stimulus helpers (all change on the falling edge) -----------------------------------
  int seed = SEED;

  function automatic int urand(input int n);   // 0 .. n-1
    return int'({$random(seed)} % n);
  endfunction

  task automatic idle(input int n);
    repeat (n) @(negedge clk);
  endtask

  // one write in the next cycle; with st, a start in the same cycle
  task automatic write(input int a, input int v, input bit st = 0);
    @(negedge clk);
    wr_en = 1;  wr_addr = 3'(a);  wr_data = 16'(v);  start = st;
    @(negedge clk);
    wr_en = 0;  start = 0;
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1;
    @(negedge clk);
    start = 0;
  endtask

  // ready changes 1 to 45 ns after the next falling edge (never on a rising edge); at return,
  // cycle is that falling edge's count, and the synchronised ready follows on rising edge cycle + 2
  task automatic ready_to(input bit v);
    @(negedge clk);
    #(1 + urand(45)) ready = v;
  endtask

  // cycles from now until busy falls (it is sampled at falling edges)
  task automatic busy_len(output int n);
    n = 0;
    while (busy === 1'b1 && n < 1000000) begin @(negedge clk); n++; end
  endtask

  // the cycle count at which d first shows v (sampled at falling edges)
  task automatic wait_d(input int v, output longint at);
    int n;
    n = 0;
    while (d !== 8'(v) && n < 100000) begin @(negedge clk); n++; end
    if (d !== 8'(v)) fail($sformatf("d did not reach %0d", v));
    at = cycle;
  endtask

  task automatic wait_run_end();
    int n;
    n = 0;
    while (running === 1'b1 && n < 1000000) begin @(negedge clk); n++; end
    if (running === 1'b1) fail("run did not end");
  endtask

  task automatic expect_eq(input string what, input longint got, input longint want);
    if (got != want) fail($sformatf("%s is %0d, not %0d", what, got, want));
  endtask

  // reset: asserted between edges (asynchronous), released on a falling edge
  task automatic do_reset(input int low_cycles);
    @(negedge clk);
    #20 rst_n = 0;
    #10;                                    // within the cycle: no clock edge has come
    if (!(d === 8'd0 && t === 6'd28 && rng === 1'b0 && pd === 1'b0 && busy === 1'b1 &&
          running === 1'b0 && done === 1'b0 && error === 1'b0 && sample === 1'b0 && step === 5'd0))
      fail($sformatf("reset values at once on rst_n low: d %0d t %0d rng %b pd %b busy %b running %b done %b error %b sample %b step %0d",
                     d, t, rng, pd, busy, running, done, error, sample, step));
    wr_en = 0;  start = 0;
    repeat (low_cycles) @(negedge clk);
    rst_n = 1;
  endtask

  // ---- directed parts ----------------------------------------------------------------------
  // power-up: rst_n has just risen with ready low (the supply and the DAC's bias coming up)
  task automatic directed_powerup();
    longint c0, at;
    int n;
    idle(3);
    write(0, 90);                           // a code written before ready: kept, not shown
    expect_eq("d after a code write before ready", d, 0);
    expect_eq("busy before ready", busy, 1);
    idle(10 + urand(300));
    expect_eq("d before ready, a while after reset", d, 0);
    ready_to(1);
    c0 = cycle;
    wait_d(90, at);
    expect_eq("edges from ready rising to the code on d at power-up (2 + settle wait)", at - c0, 2 + settle);
    expect_eq("busy once the code shows", busy, 0);
    busy_len(n);
  endtask

  task automatic directed();
    int n, before_d, before_t;
    longint c0, at, s0;

    // trim registers per range: t follows rng
    write(2, 10);                           // trim lo 10
    expect_eq("t after a low trim write in the low range", t, 10);
    write(3, 50);                           // trim hi 50
    expect_eq("t after a high trim write in the low range", t, 10);
    write(1, 1);                            // high range: rng and t on the same edge
    expect_eq("rng after the range write", rng, 1);
    expect_eq("t after the range write", t, 50);
    expect_eq("pd after a MODE write with bit 1 clear", pd, 0);
    write(1, 0);
    expect_eq("t back in the low range", t, 10);
    write(2, 16'hffc0 | 6'd33);             // upper data bits ignored
    expect_eq("t after a trim write with upper bits set", t, 33);

    // wait after a MODE write and after a trim write, at the reset WAIT (200)
    busy_len(n);
    write(1, 1);
    busy_len(n);
    expect_eq("busy after a range write, cycles", n, 200);
    write(3, 20);
    busy_len(n);
    expect_eq("busy after a trim write, cycles", n, 200);
    write(0, 77);                           // a code write starts no wait
    expect_eq("busy after a code write", busy, 0);
    expect_eq("d after a code write", d, 77);
    write(4, 37);                           // WAIT 37
    expect_eq("busy after a WAIT write", busy, 0);
    write(2, 1);
    busy_len(n);
    expect_eq("busy after a trim write at WAIT 37, cycles", n, 37);
    write(4, 200);

    // a full run at the reset HOLD (1000) and WAIT (200): codes, holds, samples, done, restore
    write(0, 141);
    pulse_start();
    expect_eq("running after start", running, 1);
    expect_eq("busy in the run's wait", busy, 1);
    // refused during the run: a trim write, a code write, a MODE write, a clear, a start
    idle(300);
    before_d = d;  before_t = t;
    write(3, 5);
    expect_eq("error after a write during the run", error, 1);
    expect_eq("t after a refused trim write", t, before_t);
    write(0, 9);
    expect_eq("d after a refused code write", d, before_d);
    write(1, 3);
    expect_eq("pd after a refused MODE write", pd, 0);
    write(6, 0);
    expect_eq("error after a refused clear", error, 1);
    pulse_start();
    expect_eq("running after a refused start", running, 1);
    wait_run_end();
    expect_eq("done after the run", done, 1);
    expect_eq("d after the run (the user's code)", d, 141);
    expect_eq("t after the run", t, 20);
    expect_eq("error after the run", error, 1);
    write(6, 0);
    expect_eq("error after a clear", error, 0);

    // a start while busy is refused; a start with a write in the same cycle is refused
    write(1, 0);
    pulse_start();
    expect_eq("running after a start while busy", running, 0);
    expect_eq("error after a start while busy", error, 1);
    busy_len(n);
    write(6, 0);
    write(0, 3, 1);
    expect_eq("running after a start with a write", running, 0);
    expect_eq("error after a start with a write", error, 1);
    expect_eq("d after the write beside a refused start", d, 3);
    write(6, 0);
    write(7, 1);
    expect_eq("error after a write to address 7", error, 1);
    write(6, 0);

    // a run at WAIT 0 and HOLD 0 (1 cycle a code)
    write(4, 0);
    write(5, 0);
    pulse_start();
    wait_run_end();
    // a range write at WAIT 0 starts no wait
    write(1, 1);
    expect_eq("busy after a range write at WAIT 0", busy, 0);
    // done falls at the next start
    write(4, 3);
    write(5, 2);
    pulse_start();
    expect_eq("done after a new start", done, 0);
    wait_run_end();
    idle(5);

    // ---- power-down and wake-up (high range, WAIT 200 again) ----
    write(4, 200);
    write(0, 141);
    busy_len(n);
    write(1, 3);                            // pd 1: d to 0 on the same edge, ready still high
    expect_eq("pd after a MODE write with bit 1 set", pd, 1);
    expect_eq("rng after the power-down write", rng, 1);
    expect_eq("d in power-down, ready still high", d, 0);
    expect_eq("busy in power-down", busy, 1);
    idle(urand(20));
    ready_to(0);                            // the DAC's bias goes down
    idle(5 + urand(50));
    write(0, 99);                           // a code written in power-down: kept
    expect_eq("d after a code write in power-down", d, 0);
    write(1, 1);                            // wake-up: pd 0, ready still low
    expect_eq("pd after the wake-up write", pd, 0);
    expect_eq("d after the wake-up write, ready low", d, 0);
    idle(5 + urand(100));
    expect_eq("d before ready rises at wake-up", d, 0);
    expect_eq("busy before ready rises at wake-up", busy, 1);
    ready_to(1);
    c0 = cycle;
    wait_d(99, at);
    expect_eq("edges from ready rising to the code on d at wake-up (2 + settle wait)", at - c0, 2 + settle);
    busy_len(n);

    // a pd pulse too short for ready to fall: the settle wait counts from pd's clearing
    write(4, 0);                            // no mode-change wait, to see the settle wait alone
    write(1, 3);
    expect_eq("d in a short power-down", d, 0);
    write(1, 1);
    c0 = cycle;
    wait_d(99, at);
    expect_eq("edges from pd's clearing (ready high throughout) to the code on d", at - c0, settle);
    expect_eq("busy once the code shows after a short power-down", busy, 0);

    // ready drops for a while after a range change from low to high
    write(1, 0);
    write(4, 200);
    busy_len(n);
    write(1, 1);
    idle(urand(4));
    ready_to(0);
    c0 = cycle;
    wait_d(0, at);
    expect_eq("edges from ready falling to d at 0", at - c0, 2);
    expect_eq("busy while ready is low", busy, 1);
    idle(10 + urand(80));
    ready_to(1);
    c0 = cycle;
    wait_d(99, at);
    expect_eq("edges from ready rising to the code on d after a range change", at - c0, 2 + settle);
    busy_len(n);

    // a ready pulse between two rising edges is not seen; one across a rising edge is
    @(negedge clk);
    #5 ready = 0;
    #30 ready = 1;                          // back 35 ns after the falling edge, before the rising one
    idle(4);
    expect_eq("d after a ready pulse seen by no rising edge", d, 99);
    expect_eq("busy after a ready pulse seen by no rising edge", busy, 0);
    @(negedge clk);
    c0 = cycle;
    #40 ready = 0;
    #30 ready = 1;                          // low across one rising edge
    wait_d(0, at);
    expect_eq("edges from a one-edge ready pulse to d at 0", at - c0, 2);
    wait_d(99, at);
    expect_eq("edges from a one-edge ready pulse to the code again", at - c0, 3 + settle);

    // ready falling during a run's codes: the run is aborted, the user's code returns later
    write(4, 20);
    write(5, 30);
    write(6, 0);
    pulse_start();
    s0 = cycle;                             // the edge that took the start
    while (cycle < s0 + 20 + 7 * 30 + 12) @(negedge clk);
    expect_eq("running before ready falls in a run", running, 1);
    expect_eq("step before ready falls in a run", step, 7);
    ready_to(0);
    c0 = cycle;
    wait_d(0, at);
    expect_eq("edges from ready falling to d at 0 in a run", at - c0, 2);
    expect_eq("running after ready fell in a run", running, 0);
    expect_eq("error after ready fell in a run", error, 1);
    expect_eq("done after ready fell in a run", done, 0);
    expect_eq("step after ready fell in a run", step, 0);
    expect_eq("sample after ready fell in a run", sample, 0);
    expect_eq("busy after ready fell in a run", busy, 1);
    idle(20 + urand(50));
    ready_to(1);
    c0 = cycle;
    wait_d(99, at);
    expect_eq("edges from ready rising to the user's code after an abort", at - c0, 2 + settle);
    busy_len(n);
    write(6, 0);

    // ready falling during a run's wait (WAIT 1000): the wait ends with the run
    write(4, 1000);
    pulse_start();
    idle(5);
    expect_eq("busy in the run's wait", busy, 1);
    ready_to(0);
    idle(3);
    expect_eq("running after ready fell in the run's wait", running, 0);
    expect_eq("error after ready fell in the run's wait", error, 1);
    expect_eq("done after ready fell in the run's wait", done, 0);
    idle(urand(30));
    ready_to(1);
    busy_len(n);
    expect_eq("edges from ready rising to busy low after the run's wait was cut", n, 2 + settle);
    expect_eq("d after the run's wait was cut", d, 99);
    write(6, 0);
    write(4, 20);

    // a start taken on the edge at which ready falls: aborted there, running never rises
    write(4, 0);                            // the previous run's done stays to be seen falling
    write(5, 2);
    pulse_start();
    wait_run_end();
    expect_eq("done before the start on ready's fall", done, 1);
    ready_to(0);                            // the synchronised ready falls on edge cycle + 2
    pulse_start();                          // offered for edge cycle + 2
    expect_eq("running after a start on ready's falling edge", running, 0);
    expect_eq("error after a start on ready's falling edge", error, 1);
    expect_eq("done after a start on ready's falling edge", done, 0);
    idle(urand(10));
    ready_to(1);
    busy_len(n);
    write(6, 0);

    // ready falling on the edge that ends a run: the run is done, not aborted
    write(4, 4);
    write(5, 3);
    pulse_start();
    s0 = cycle;
    while (cycle < s0 + 4 + 23 * 3 - 3) @(negedge clk);
    ready_to(0);                            // synchronised ready falls on edge s0 + 4 + 23 x 3
    idle(2);
    expect_eq("running after a run that ended as ready fell", running, 0);
    expect_eq("done after a run that ended as ready fell", done, 1);
    expect_eq("error after a run that ended as ready fell", error, 0);
    expect_eq("d after a run that ended as ready fell", d, 0);
    ready_to(1);
    busy_len(n);
    expect_eq("d after ready rose again", d, 99);
    write(4, 200);
    write(5, 1000);
    idle(5);
  endtask

  // a reset while ready is high: the synchroniser starts at 0, so the settle wait runs again
  task automatic directed_reset_ready_high();
    longint c0, at;
    int n;
    busy_len(n);
    expect_eq("ready before the reset", ready, 1);
    do_reset(2);
    c0 = cycle;                             // rst_n rose at this falling edge
    idle(1);
    write(0, 45);                           // taken on edge c0 + 3, the first out of reset
    expect_eq("d after a code write in the settle wait after reset", d, 0);
    wait_d(45, at);
    // two edges to leave reset, two synchroniser flops, then the settle wait
    expect_eq("edges from rst_n rising to the code on d, ready high", at - c0, 4 + settle);
    expect_eq("busy once the code shows after reset", busy, 0);
  endtask

  // ---- the DAC's ready in the random stream: a small seeded model of the analog block ---------
  bit  auto_ready = 0;
  int  a_seed = SEED + 1;
  int  a_cnt = 0;                            // falling edges until ready takes a_next
  bit  a_next = 1;
  bit  a_rng = 0;                            // rng at the last falling edge
  bit  a_dip = 0;                            // a dip after a range change is pending

  function automatic int arand(input int n);   // 0 .. n-1
    return int'({$random(a_seed)} % n);
  endfunction

  int  a_f;                                  // a short pulse's fall, ns after the falling edge

  always @(negedge clk) begin
    if (auto_ready) begin
      // a range change from low to high: ready drops for a while, half of the time
      if (rng === 1'b1 && !a_rng && pd !== 1'b1 && ready && a_cnt == 0 && arand(2) == 0) begin
        a_next = 0;  a_cnt = 1 + arand(4);  a_dip = 1;
      end
      a_rng = (rng === 1'b1);
      if (pd === 1'b1) begin                 // power-down: ready falls, and no rise is pending
        if (a_next) a_cnt = 0;
        if (ready && a_cnt == 0) begin a_next = 0;  a_cnt = 1 + arand(20); end
      end else if (!ready && a_cnt == 0) begin  // powered: ready rises
        a_next = 1;  a_cnt = a_dip ? 10 + arand(150) : 1 + arand(120);  a_dip = 0;
      end else if (ready && a_cnt == 0) begin   // now and then a drop on its own
        case (arand(1200))
          0: begin a_next = 0;  a_cnt = 1; end                  // for many cycles
          1: begin #(5 + arand(15)) ready = 0;  #(5 + arand(20)) ready = 1; end  // seen by no edge
          2: begin                                              // low across one edge
            a_f = 5 + arand(40);
            #(a_f) ready = 0;
            #(55 - a_f + arand(41)) ready = 1;   // 55 to 95 ns after the falling edge
          end
          default: ;
        endcase
      end
      if (a_cnt > 0) begin
        a_cnt--;
        if (a_cnt == 0) #(1 + arand(45)) ready = a_next;
      end
    end
  end

  // ---- random stream -----------------------------------------------------------------------
  task automatic random_value(input int a, output int v);
    case (a)
      1: v = (urand(65536) & 16'hfffd) | ((urand(6) == 0) ? 2 : 0);   // pd set in one of six
      4: v = (urand(8) == 0) ? 0 : urand(25);            // WAIT small, sometimes 0
      5: v = (urand(8) == 0) ? 0 : urand(6);             // HOLD small, sometimes 0
      default: v = urand(65536);
    endcase
  endtask

  task automatic random_stream();
    int op, a, v, n;
    write(4, 5);
    write(5, 3);
    auto_ready = 1;
    for (int i = 0; i < NOPS; i++) begin
      op = urand(100);
      if (op < 55) begin                    // a write, to any address
        a = (urand(10) == 0) ? 7 : urand(7);
        random_value(a, v);
        write(a, v);
      end else if (op < 75) begin           // a start, half of them once busy has fallen
        n = 0;
        if (urand(2) == 0) while (busy === 1'b1 && n < 2000) begin @(negedge clk); n++; end
        pulse_start();
      end else if (op < 80) begin           // a start beside a write
        a = urand(7);
        random_value(a, v);
        write(a, v, 1);
      end else if (op < 83) begin           // a clear
        write(6, 0);
      end else if (op < 85) begin           // a reset, then small WAIT and HOLD again
        do_reset(1 + urand(3));
        idle(urand(4));
        write(4, urand(25));
        write(5, urand(6));
      end else if (op < 90) begin           // a wait for the end of a run
        wait_run_end();
      end else begin                        // idle cycles
        idle(1 + urand(40));
      end
    end
    wait_run_end();
    auto_ready = 0;
    idle(5);
  endtask

  // ---- main ----------------------------------------------------------------------------------
  initial begin
    int n;
    #1 rst_n = 0;                           // asynchronous reset before the first clock edge
    idle(1);
    #10 check_on = 1;
    idle(3);
    @(negedge clk) rst_n = 1;
    directed_powerup();
    directed();
    directed_reset_ready_high();
    // a reset in the middle of a run
    write(4, 10);
    write(5, 4);
    pulse_start();
    idle(30);
    do_reset(2);
    busy_len(n);
    random_stream();
    $display("rtl: %0d cycles, settle wait %0d cycles, %0d random operations (seed %0d)",
             cycle, settle, NOPS, SEED);
    $display("rtl: writes taken %0d, refused %0d; starts taken %0d, refused %0d; rct runs checked %0d, aborted %0d",
             n_wr_ok, n_wr_refused, n_st_ok, n_st_refused, runs_done, runs_aborted);
    $display("rtl: synchronised ready rose %0d times, fell %0d times; runs aborted by its fall %0d; wake-ups %0d",
             n_rises, n_falls, n_aborts, n_wakes);
    $display("rtl_failures = %0d", failures);
    $finish;
  end

  initial begin
    wait (cycle >= MAX_CYCLES);
    fail($sformatf("bench did not end within %0d cycles", MAX_CYCLES));
    $display("rtl_failures = %0d", failures);
    $finish;
  end

endmodule
