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
// each hold with the code's index on step, then done and the user's code on d.
//
// Directed parts: reset values and asynchronous reset, the power-up wait, trims per range, the
// wait after range and trim writes, a full run at the reset timing (WAIT 200, HOLD 1000), refused
// writes and starts during a run, clearing error. Then a seeded random stream of NOPS operations.
//
// Stimulus changes on the falling clock edge; the controller and the model both take it on the
// rising edge. The clock is the design's 10 MHz (100 ns). The run is bounded by MAX_CYCLES.
// Each failure is printed (the first MAX_PRINT of them; the rest are counted), and the last line
// is the count of failures.

`timescale 1ns / 1ps

module tb_jewdac_ctrl;

  localparam int NOPS = 2000;          // operations of the random stream
  localparam int SEED = 20261221;      // fixed seed of the random stream
  localparam int MAX_CYCLES = 2000000; // bound on the whole bench
  localparam int MAX_PRINT = 100;
  localparam int POWERUP = 512;        // the controller's power-up wait, cycles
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

  jewdac_ctrl dut (
      .clk(clk), .rst_n(rst_n),
      .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data),
      .start(start), .busy(busy), .running(running), .done(done), .error(error),
      .sample(sample), .step(step), .d(d), .t(t), .rng(rng));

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
  int     m_ucode, m_rng, m_tlo, m_thi, m_wait, m_hold, m_err, m_done;
  // busy in cycle c (after rising edge c) while c < m_busy_end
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

  task automatic model_reset();
    m_ucode = 0;  m_rng = 0;  m_tlo = 28;  m_thi = 28;  m_wait = 200;  m_hold = 1000;
    m_err = 0;  m_done = 0;  m_run = 0;  m_busy_end = 0;  m_rst = 1;  m_rel = 0;
  endtask

  initial model_reset();

  always @(negedge rst_n) model_reset();   // asynchronous assertion

  function automatic longint run_end();
    return m_s + m_w + longint'(NCODES) * m_h;
  endfunction

  // model outputs in the current cycle
  function automatic bit e_busy();
    return m_rst || (cycle < m_busy_end);
  endfunction
  function automatic int e_index();        // index of the rct code on d, or -1
    if (!m_run || cycle < m_s + m_w) return -1;
    return int'((cycle - m_s - m_w) / m_h);
  endfunction
  function automatic int e_d();
    int k;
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
    bit     busy_prev, run_prev;
    busy_prev = e_busy();
    run_prev  = m_run;
    cycle++;
    if (!rst_n) begin
      // held in reset
    end else if (m_rst) begin
      m_rel++;
      if (m_rel == 2) begin                  // leaves reset: the power-up wait starts here
        m_rst = 0;
        m_busy_end = cycle + POWERUP;
      end
    end else begin
      if (wr_en) begin
        if (run_prev || wr_addr == 3'd7) begin m_err = 1; n_wr_refused++; end
        else begin
          n_wr_ok++;
          case (wr_addr)
            3'd0: m_ucode = wr_data & 8'hff;
            3'd1: m_rng   = wr_data & 1;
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
    end
  end

  // ---- comparison at every falling edge ---------------------------------------------------
  bit check_on = 1'b0;                      // off only while the bench starts

  task automatic compare();
    if (d !== 8'(e_d()))       fail($sformatf("d is %0d, model %0d", d, e_d()));
    if (t !== 6'(e_t()))       fail($sformatf("t is %0d, model %0d", t, e_t()));
    if (rng !== 1'(m_rng))     fail($sformatf("rng is %b, model %0d", rng, m_rng));
    if (busy !== e_busy())     fail($sformatf("busy is %b, model %b", busy, e_busy()));
    if (running !== m_run)     fail($sformatf("running is %b, model %b", running, m_run));
    if (done !== 1'(m_done))   fail($sformatf("done is %b, model %0d", done, m_done));
    if (error !== 1'(m_err))   fail($sformatf("error is %b, model %0d", error, m_err));
    if (sample !== e_sample()) fail($sformatf("sample is %b, model %b", sample, e_sample()));
    if (step !== 5'(e_step())) fail($sformatf("step is %0d, model %0d", step, e_step()));
  endtask

  always @(negedge clk) if (check_on) compare();

  // ---- run recorder: each run on its own terms ----------------------------------------------
  int     r_codes[$];                       // code of each hold, in order
  int     r_len[$];                         // its length in cycles
  int     r_samp[$];                        // cycles into the hold of each sample
  int     r_sstep[$];                       // step at each sample
  int     r_sd[$];                          // d at each sample
  bit     r_in = 0, r_code_on = 0;
  int     r_pos = 0;
  int     r_user = 0;                       // user code when the run began (the model's)
  int     r_h = 0;
  int     runs_done = 0;

  always @(negedge rst_n) r_in = 0;        // a run cut by reset is not judged here

  always @(negedge clk) begin
    if (!rst_n) begin
      r_in = 0;
    end else if (running === 1'b1) begin
      if (!r_in) begin
        r_in = 1;  r_code_on = 0;  r_codes.delete();  r_len.delete();  r_samp.delete();
        r_sstep.delete();  r_sd.delete();  r_user = m_ucode;  r_h = m_h;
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
      check_run();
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
    if (d !== 8'(r_user)) fail($sformatf("run recorder: d is %0d after the run, not the user's code %0d", d, r_user));
  endtask

  // ---- stimulus helpers (all change on the falling edge) -----------------------------------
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

  // cycles from now until busy falls (it is sampled at falling edges)
  task automatic busy_len(output int n);
    n = 0;
    while (busy === 1'b1 && n < 1000000) begin @(negedge clk); n++; end
  endtask

  task automatic wait_run_end();
    int n;
    n = 0;
    while (running === 1'b1 && n < 1000000) begin @(negedge clk); n++; end
    if (running === 1'b1) fail("run did not end");
  endtask

  task automatic expect_eq(input string what, input int got, input int want);
    if (got != want) fail($sformatf("%s is %0d, not %0d", what, got, want));
  endtask

  // reset: asserted between edges (asynchronous), released on a falling edge
  task automatic do_reset(input int low_cycles);
    @(negedge clk);
    #20 rst_n = 0;
    #10;                                    // within the cycle: no clock edge has come
    if (!(d === 8'd0 && t === 6'd28 && rng === 1'b0 && busy === 1'b1 && running === 1'b0 &&
          done === 1'b0 && error === 1'b0 && sample === 1'b0 && step === 5'd0))
      fail($sformatf("reset values at once on rst_n low: d %0d t %0d rng %b busy %b running %b done %b error %b sample %b step %0d",
                     d, t, rng, busy, running, done, error, sample, step));
    wr_en = 0;  start = 0;
    repeat (low_cycles) @(negedge clk);
    rst_n = 1;
  endtask

  // ---- directed parts ----------------------------------------------------------------------
  task automatic directed();
    int n, before_d, before_t;

    // reset values (checked against the model at every falling edge) and the power-up wait:
    // busy for POWERUP cycles after the controller leaves reset, two edges after rst_n rises
    busy_len(n);
    expect_eq("busy after reset, cycles from rst_n rising (2 + power-up wait)", n, 2 + POWERUP);
    expect_eq("t after reset", t, 28);
    expect_eq("d after reset", d, 0);
    expect_eq("rng after reset", rng, 0);

    // trim registers per range: t follows rng
    write(2, 10);                           // trim lo 10
    expect_eq("t after a low trim write in the low range", t, 10);
    write(3, 50);                           // trim hi 50
    expect_eq("t after a high trim write in the low range", t, 10);
    write(1, 1);                            // high range: rng and t on the same edge
    expect_eq("rng after the range write", rng, 1);
    expect_eq("t after the range write", t, 50);
    write(1, 0);
    expect_eq("t back in the low range", t, 10);
    write(2, 16'hffc0 | 6'd33);             // upper data bits ignored
    expect_eq("t after a trim write with upper bits set", t, 33);

    // wait after a range write and after a trim write, at the reset WAIT (200)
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
    // refused during the run: a trim write, a code write, a clear, a start
    idle(300);
    before_d = d;  before_t = t;
    write(3, 5);
    expect_eq("error after a write during the run", error, 1);
    expect_eq("t after a refused trim write", t, before_t);
    write(0, 9);
    expect_eq("d after a refused code write", d, before_d);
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
  endtask

  // ---- random stream -----------------------------------------------------------------------
  int seed = SEED;

  function automatic int urand(input int n);   // 0 .. n-1
    return int'({$random(seed)} % n);
  endfunction

  task automatic random_value(input int a, output int v);
    case (a)
      4: v = (urand(8) == 0) ? 0 : urand(25);            // WAIT small, sometimes 0
      5: v = (urand(8) == 0) ? 0 : urand(6);             // HOLD small, sometimes 0
      default: v = urand(65536);
    endcase
  endtask

  task automatic random_stream();
    int op, a, v;
    write(4, 5);
    write(5, 3);
    for (int i = 0; i < NOPS; i++) begin
      op = urand(100);
      if (op < 55) begin                    // a write, to any address
        a = (urand(10) == 0) ? 7 : urand(7);
        random_value(a, v);
        write(a, v);
      end else if (op < 75) begin           // a start, half of them once busy has fallen
        if (urand(2) == 0) while (busy === 1'b1) @(negedge clk);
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
    idle(5);
  endtask

  // ---- main ----------------------------------------------------------------------------------
  initial begin
    #1 rst_n = 0;                           // asynchronous reset before the first clock edge
    idle(1);
    #10 check_on = 1;
    idle(3);
    @(negedge clk) rst_n = 1;
    directed();
    // a reset in the middle of a run
    write(4, 10);
    write(5, 4);
    pulse_start();
    idle(30);
    do_reset(2);
    idle(POWERUP + 10);
    random_stream();
    $display("rtl: %0d cycles, %0d random operations (seed %0d)", cycle, NOPS, SEED);
    $display("rtl: writes taken %0d, refused %0d; starts taken %0d, refused %0d; rct runs checked %0d",
             n_wr_ok, n_wr_refused, n_st_ok, n_st_refused, runs_done);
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
