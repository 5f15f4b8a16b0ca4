// ============================================================================
// tb_dfo_ctrl.sv         Self-checking testbench of the fan-out sequencer
// ============================================================================

`timescale 1ns / 1ps

module tb_dfo_ctrl;

  localparam int MAX_CYCLES   = 30000;
  localparam int RANDOM_STEPS = 400;
  localparam int CASES        = 16;
  localparam int SHOWN        = 12;

  localparam logic [4:0] NONE = 5'b00000;
  localparam logic [4:0] R0   = 5'b00001;
  localparam logic [4:0] R14  = 5'b11110;
  localparam logic [4:0] ALL  = 5'b11111;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       rng   = 1'b0;
  logic       pd    = 1'b1;
  logic       bias_en, ready;
  logic [4:0] en, ser, iso, oe;

  dfo_ctrl dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .rng    (rng),
      .pd     (pd),
      .bias_en(bias_en),
      .en     (en),
      .ser    (ser),
      .iso    (iso),
      .oe     (oe),
      .ready  (ready)
  );

  // 50 MHz, rising edges at 10 ns + n x 20 ns
  always #10 clk = ~clk;

  // Output word, most significant first: bias_en en[4:0] ser[4:0] iso[4:0] oe[4:0] ready
  logic [21:0] seen;
  assign seen = {bias_en, en, ser, iso, oe, ready};

  function automatic logic [21:0] word(input logic b, input logic [4:0] e, input logic [4:0] s,
                                       input logic [4:0] i, input logic [4:0] o, input logic r);
    return {b, e, s, i, o, r};
  endfunction

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int    cycle = 0;
  int    failures = 0;
  int    checks = 0;
  int    shown = 0;
  int    current = 0;
  int    case_failures [CASES];
  string case_names    [CASES];
  logic [21:0] trace [MAX_CYCLES + 1];
  logic [21:0] unknown_bits = '0;
  logic        reset_seen = 1'b0;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (cycle >= MAX_CYCLES) begin
      $display("TIMEOUT after %0d cycles", cycle);
      $finish;
    end
  end

  task automatic fail(input string what);
    failures++;
    case_failures[current]++;
    if (shown < SHOWN) begin
      shown++;
      $display("FAIL %s cycle %0d: %s", case_names[current], cycle, what);
    end
  endtask

  // --------------------------------------------------------------------------
  // Reference model, cycle by cycle, as a plan of timed steps
  // --------------------------------------------------------------------------

  localparam int M_RESET = 0, M_OFF = 1, M_WAKE = 2, M_SEQ = 3, M_RUN = 4;
  localparam int P_NONE = 0, P_EN_OFF = 1, P_SER_OFF = 2, P_ISO_ON = 3, P_ISO_OFF = 4;
  localparam int P_SER_ON = 5, P_EN_ON = 6, P_BIAS_OFF = 7, P_DECIDE = 8;

  int          m_mode = M_RESET;
  int          m_edge = 0;
  int          m_since_release = 0;
  int          m_wake_end = 0;
  logic [4:0]  m_have = NONE, m_aim = NONE;
  logic        m_bias = 1'b0, m_ready = 1'b0;
  logic [4:0]  m_en = NONE, m_ser = NONE, m_iso = NONE, m_oe = NONE;
  logic [1:0]  m_sample [4];
  int          m_step [64];
  logic [4:0]  m_mask [64];
  logic        m_error = 1'b0;

  function automatic logic [4:0] routes_for(input logic [1:0] pd_rng);
    if (pd_rng[1]) return NONE;
    return pd_rng[0] ? ALL : R0;
  endfunction

  task automatic put(input int at, input int step, input logic [4:0] mask);
    m_step[at % 64] = step;
    m_mask[at % 64] = mask;
  endtask

  // Lay out the steps from the present routes to aim, the first one at edge k
  task automatic plan(input int k, input logic [4:0] aim);
    logic [4:0] leaving, joining;
    int         last;
    leaving = m_have & ~aim;
    joining = aim & ~m_have;
    last    = -1;
    m_have  = aim;
    m_aim   = aim;
    if (leaving != NONE) begin
      put(k, P_EN_OFF, leaving);
      put(k + 1, P_SER_OFF, leaving);
      put(k + 2, P_ISO_ON, leaving);
      last = k + 2;
      k    = k + 3;
    end
    if (aim == NONE) begin
      put(k, P_BIAS_OFF, NONE);
    end else begin
      if (joining != NONE) begin
        put(k, P_ISO_OFF, joining);
        put(k + 1, P_SER_ON, joining);
        put(k + 2, P_EN_ON, joining);
        last = k + 2;
      end
      if (last < 0) m_error = 1'b1;
      put(last + 8, P_DECIDE, NONE);
    end
  endtask

  task automatic model_reset;
    m_mode          = M_RESET;
    m_since_release = 0;
    m_have          = NONE;
    m_aim           = NONE;
    {m_bias, m_en, m_ser, m_iso, m_oe, m_ready} = '0;
    for (int n = 0; n < 64; n++) m_step[n] = P_NONE;
    for (int n = 0; n < 4; n++) m_sample[n] = 2'b10;
  endtask

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin : model
    logic [4:0] want;
    int         step;
    logic [4:0] mask;
    if (rst_n) begin
      m_edge++;
      want                  = routes_for(m_sample[(m_edge + 2) % 4]);
      m_sample[m_edge % 4] = {pd, rng};

      case (m_mode)
        M_RESET: begin
          m_since_release++;
          if (m_since_release == 3) begin
            m_iso  = ALL;
            m_mode = M_OFF;
          end
        end
        M_OFF:
          if (want != NONE) begin
            m_bias     = 1'b1;
            m_wake_end = m_edge + 20;
            m_mode     = M_WAKE;
          end
        M_WAKE:
          if (want == NONE) begin
            m_bias = 1'b0;
            m_mode = M_OFF;
          end else if (m_edge == m_wake_end) begin
            m_mode = M_SEQ;
            plan(m_edge, want);
          end
        M_RUN:
          if (want != m_aim) begin
            m_oe    = NONE;
            m_ready = 1'b0;
            m_mode  = M_SEQ;
            plan(m_edge + 1, want);
          end
        default: ;
      endcase

      if (m_mode == M_SEQ) begin
        step                 = m_step[m_edge % 64];
        mask                 = m_mask[m_edge % 64];
        m_step[m_edge % 64] = P_NONE;
        case (step)
          P_EN_OFF:  m_en  = m_en & ~mask;
          P_SER_OFF: m_ser = m_ser & ~mask;
          P_ISO_ON:  m_iso = m_iso | mask;
          P_ISO_OFF: m_iso = m_iso & ~mask;
          P_SER_ON:  m_ser = m_ser | mask;
          P_EN_ON:   m_en  = m_en | mask;
          P_BIAS_OFF: begin
            m_bias = 1'b0;
            m_mode = M_OFF;
          end
          P_DECIDE:
            if (want == m_aim) begin
              m_oe    = m_aim;
              m_ready = 1'b1;
              m_mode  = M_RUN;
            end else begin
              plan(m_edge + 1, want);
            end
          default: ;
        endcase
      end
    end
  end

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------

  // Mid-cycle: trace, model, unknown bits, order of route edges
  always @(negedge clk) begin : compare
    logic [21:0] expected, earlier;
    if (reset_seen) begin
      trace[cycle] = seen;
      expected     = word(m_bias, m_en, m_ser, m_iso, m_oe, m_ready);
      checks++;
      for (int n = 0; n < 22; n++)
        if (seen[n] !== 1'b0 && seen[n] !== 1'b1) unknown_bits[n] = 1'b1;
      if (seen !== expected) fail($sformatf("outputs %b, model %b", seen, expected));
      if (m_error) begin
        fail("model planned a change with nothing to do");
        m_error = 1'b0;
      end
      if (cycle > 0 && rst_n) begin
        earlier = trace[cycle - 1];
        // bits: ser 15..11, iso 10..6
        for (int k = 0; k < 5; k++) begin
          if (!earlier[11 + k] && seen[11 + k] && earlier[6 + k])
            fail($sformatf("ser%0d rose while iso%0d had not been low a cycle", k, k));
          if (!earlier[6 + k] && seen[6 + k] && earlier[11 + k])
            fail($sformatf("iso%0d rose while ser%0d had not been low a cycle", k, k));
        end
      end
    end
  end

  // Coverage of the seeded run
  int ready_five = 0, ready_one = 0, power_downs = 0, resets = 0;
  always @(posedge ready) if (current == 15) begin
    #1;
    if (oe == ALL) ready_five++;
    else ready_one++;
  end
  always @(negedge bias_en) if (current == 15 && rst_n) power_downs++;
  always @(negedge rst_n) if (current == 15) resets++;

  // Every 0.5 ns: states that must never occur, counted once a cycle
  int last_bad = -1;
  always #0.5 begin
    string bad;
    bad = "";
    if (reset_seen && (^seen !== 1'bx)) begin
      if ((ser & iso) != NONE) bad = "ser and iso both high";
      else if ((en & ~ser) != NONE) bad = "a biased pair on an open route";
      else if ((oe & ~en) != NONE) bad = "an output enabled on an unbiased pair";
      else if (!bias_en && en != NONE) bad = "a pair biased without bias_en";
      else if (ready && oe != ALL && oe != R0) bad = "ready without a whole range";
      if (bad != "" && last_bad != cycle) begin
        last_bad = cycle;
        fail(bad);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------

  // Change pd (which = 0) or rng (1) 7 ns after a rising edge n; the sequencer acts at edge n + 3
  task automatic drive(input int which, input logic value, output int acts);
    @(posedge clk);
    #7;
    if (which == 0) pd = value;
    else rng = value;
    acts = cycle + 3;
  endtask

  // Assert reset between edges and check that it clears every output at once
  task automatic reset_now;
    @(posedge clk);
    #7;
    rst_n = 1'b0;
    #1;
    checks++;
    if (seen !== '0) fail($sformatf("reset left outputs %b", seen));
  endtask

  // Release reset 7 ns after edge n; returns n, so edge n + 3 is the first clock after release
  task automatic release_now(output int edge_n);
    @(posedge clk);
    #7;
    rst_n  = 1'b1;
    edge_n = cycle;
  endtask

  task automatic expect_span(input int first, input int last, input logic [21:0] mask,
                             input logic [21:0] value);
    wait (cycle > last + 1);
    for (int n = first; n <= last; n++) begin
      checks++;
      if ((trace[n] & mask) !== (value & mask)) begin
        fail($sformatf("edge %0d: outputs %b, expected %b under %b", n, trace[n], value, mask));
        break;
      end
    end
  endtask

  task automatic expect_word(input int first, input int last, input logic [21:0] value);
    expect_span(first, last, '1, value);
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  localparam logic [21:0] PARKED  = {1'b0, NONE, NONE, ALL, NONE, 1'b0};
  localparam logic [21:0] RUN_ONE = {1'b1, R0, R0, R14, R0, 1'b1};
  localparam logic [21:0] RUN_ALL = {1'b1, ALL, ALL, NONE, ALL, 1'b1};
  localparam logic [21:0] READY   = 22'b1;

  int    a, b, r;
  int    seed = 20261219;
  int    gap, choice, offset, held;

  initial begin
    case_names[0]  = "reset_clears_outputs";
    case_names[1]  = "release_parks_routes";
    case_names[2]  = "parked_while_pd";
    case_names[3]  = "wake_one_to_one";
    case_names[4]  = "change_one_to_five";
    case_names[5]  = "change_five_to_one";
    case_names[6]  = "power_down_five_way";
    case_names[7]  = "wake_five_way_from_reset";
    case_names[8]  = "pd_in_bias_wait";
    case_names[9]  = "pd_in_settle_wait";
    case_names[10] = "rng_in_bias_wait";
    case_names[11] = "rng_in_settle_wait";
    case_names[12] = "rng_glitch_between_edges";
    case_names[13] = "rng_low_for_one_edge";
    case_names[14] = "reset_during_change";
    case_names[15] = "random_async_inputs";
    for (int n = 0; n < CASES; n++) case_failures[n] = 0;
    model_reset();

    // Outputs start unknown; reset must clear them with no clock
    current = 0;
    #3;
    rst_n      = 1'b0;
    reset_seen = 1'b1;
    #1;
    checks++;
    for (int n = 0; n < 22; n++)
      if (seen[n] !== 1'b0 && seen[n] !== 1'b1) unknown_bits[n] = 1'b1;
    if (seen !== '0) fail($sformatf("reset left outputs %b", seen));
    repeat (3) @(posedge clk);

    current = 1;
    release_now(r);
    expect_word(r + 1, r + 2, '0);
    expect_word(r + 3, r + 3, PARKED);

    current = 2;
    expect_word(r + 3, r + 43, PARKED);

    current = 3;
    drive(0, 1'b0, a);
    expect_word(a - 1, a - 1, PARKED);
    expect_word(a, a + 19, word(1, NONE, NONE, ALL, NONE, 0));
    expect_word(a + 20, a + 20, word(1, NONE, NONE, R14, NONE, 0));
    expect_word(a + 21, a + 21, word(1, NONE, R0, R14, NONE, 0));
    expect_word(a + 22, a + 29, word(1, R0, R0, R14, NONE, 0));
    expect_word(a + 30, a + 40, RUN_ONE);

    current = 4;
    drive(1, 1'b1, a);
    expect_word(a - 1, a - 1, RUN_ONE);
    expect_word(a, a, word(1, R0, R0, R14, NONE, 0));
    expect_word(a + 1, a + 1, word(1, R0, R0, NONE, NONE, 0));
    expect_word(a + 2, a + 2, word(1, R0, ALL, NONE, NONE, 0));
    expect_word(a + 3, a + 10, word(1, ALL, ALL, NONE, NONE, 0));
    expect_word(a + 11, a + 20, RUN_ALL);

    current = 5;
    drive(1, 1'b0, a);
    expect_word(a, a, word(1, ALL, ALL, NONE, NONE, 0));
    expect_word(a + 1, a + 1, word(1, R0, ALL, NONE, NONE, 0));
    expect_word(a + 2, a + 2, word(1, R0, R0, NONE, NONE, 0));
    expect_word(a + 3, a + 10, word(1, R0, R0, R14, NONE, 0));
    expect_word(a + 11, a + 20, RUN_ONE);

    current = 6;
    drive(1, 1'b1, a);
    expect_word(a + 11, a + 11, RUN_ALL);
    drive(0, 1'b1, a);
    expect_word(a - 1, a - 1, RUN_ALL);
    expect_word(a, a, word(1, ALL, ALL, NONE, NONE, 0));
    expect_word(a + 1, a + 1, word(1, NONE, ALL, NONE, NONE, 0));
    expect_word(a + 2, a + 2, word(1, NONE, NONE, NONE, NONE, 0));
    expect_word(a + 3, a + 3, word(1, NONE, NONE, ALL, NONE, 0));
    expect_word(a + 4, a + 14, PARKED);

    // rng stays high (five-way) through reset
    current = 7;
    reset_now();
    pd = 1'b0;
    repeat (2) @(posedge clk);
    release_now(r);
    a = r + 4;
    expect_word(r + 1, r + 2, '0);
    expect_word(r + 3, r + 3, PARKED);
    expect_word(a, a + 19, word(1, NONE, NONE, ALL, NONE, 0));
    expect_word(a + 20, a + 20, word(1, NONE, NONE, NONE, NONE, 0));
    expect_word(a + 21, a + 21, word(1, NONE, ALL, NONE, NONE, 0));
    expect_word(a + 22, a + 29, word(1, ALL, ALL, NONE, NONE, 0));
    expect_word(a + 30, a + 35, RUN_ALL);

    current = 8;
    drive(0, 1'b1, a);
    expect_word(a + 4, a + 10, PARKED);
    drive(0, 1'b0, a);
    repeat (6) @(posedge clk);
    drive(0, 1'b1, b);
    expect_word(a, b - 1, word(1, NONE, NONE, ALL, NONE, 0));
    expect_word(b, b + 30, PARKED);

    current = 9;
    drive(0, 1'b0, a);
    wait (cycle == a + 23);
    drive(0, 1'b1, b);
    expect_word(a + 22, a + 30, word(1, ALL, ALL, NONE, NONE, 0));
    expect_word(a + 31, a + 31, word(1, NONE, ALL, NONE, NONE, 0));
    expect_word(a + 32, a + 32, word(1, NONE, NONE, NONE, NONE, 0));
    expect_word(a + 33, a + 33, word(1, NONE, NONE, ALL, NONE, 0));
    expect_word(a + 34, a + 44, PARKED);

    // Wake toward one-to-one; five-way is asked before the routes close
    current = 10;
    drive(1, 1'b0, b);
    drive(0, 1'b0, a);
    repeat (4) @(posedge clk);
    drive(1, 1'b1, b);
    expect_word(a, a + 19, word(1, NONE, NONE, ALL, NONE, 0));
    expect_word(a + 20, a + 20, word(1, NONE, NONE, NONE, NONE, 0));
    expect_word(a + 22, a + 29, word(1, ALL, ALL, NONE, NONE, 0));
    expect_word(a + 30, a + 35, RUN_ALL);

    // One-to-one wake again; five-way is asked between en and oe
    current = 11;
    drive(0, 1'b1, a);
    drive(1, 1'b0, a);
    repeat (12) @(posedge clk);
    drive(0, 1'b0, a);
    wait (cycle == a + 24);
    drive(1, 1'b1, b);
    expect_word(a + 22, a + 30, word(1, R0, R0, R14, NONE, 0));
    expect_word(a + 31, a + 31, word(1, R0, R0, NONE, NONE, 0));
    expect_word(a + 32, a + 32, word(1, R0, ALL, NONE, NONE, 0));
    expect_word(a + 33, a + 40, word(1, ALL, ALL, NONE, NONE, 0));
    expect_word(a + 41, a + 50, RUN_ALL);

    // A pulse that no rising edge samples changes nothing
    current = 12;
    @(posedge clk);
    #1;
    a = cycle;
    #2 rng = 1'b0;
    #4 rng = 1'b1;
    expect_word(a, a + 30, RUN_ALL);

    // rng low at exactly one edge: a full change to one-to-one, then back
    current = 13;
    drive(1, 1'b0, a);
    drive(1, 1'b1, b);
    expect_span(a, a + 21, READY, '0);
    expect_word(a + 3, a + 3, word(1, R0, R0, R14, NONE, 0));
    expect_word(a + 22, a + 30, RUN_ALL);

    current = 14;
    drive(1, 1'b0, a);
    wait (cycle == a + 1);
    reset_now();
    repeat (2) @(posedge clk);
    release_now(r);
    expect_word(r + 1, r + 2, '0);
    expect_word(r + 3, r + 3, PARKED);
    expect_word(r + 34, r + 40, RUN_ONE);

    // Seeded asynchronous pd, rng and reset at any phase of the clock
    current = 15;
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      gap = 1 + ({$random(seed)} % 40);
      repeat (gap) @(posedge clk);
      offset = 1 + ({$random(seed)} % 76);
      #(offset * 0.25);
      choice = {$random(seed)} % 100;
      if (choice < 45) rng = ~rng;
      else if (choice < 85) pd = ~pd;
      else if (choice < 92) begin
        rst_n = 1'b0;
        held  = 1 + ({$random(seed)} % 3);
        repeat (held) @(posedge clk);
        #(offset * 0.25);
        rst_n = 1'b1;
      end
    end
    repeat (60) @(posedge clk);

    for (int n = 0; n < CASES; n++)
      if (case_failures[n] != 0) $display("MISS %s with %0d failures", case_names[n], case_failures[n]);
    $display("COVER ready_five %0d ready_one %0d power_downs %0d resets %0d", ready_five, ready_one,
             power_downs, resets);
    $display("RESULT failures %0d unknown_outputs %0d checks %0d cases %0d", failures,
             $countones(unknown_bits), checks, CASES);
    $display("DONE");
    $finish;
  end

endmodule
