// ============================================================================
// dfo_ctrl.sv            Range and power-down sequencer of the fan-out
// ============================================================================

// The unit equals the precision because d_cosim reads one tick length.
`timescale 1ps / 1ps

module dfo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rng,
    input  logic       pd,
    output logic       bias_en,
    output logic [4:0] en,
    output logic [4:0] ser,
    output logic [4:0] iso,
    output logic [4:0] oe,
    output logic       ready
);

  localparam logic [4:0] BIAS_WAIT   = 5'd20;
  localparam logic [4:0] SETTLE_WAIT = 5'd8;
  localparam logic [4:0] ONE_ROUTE   = 5'b00001;
  localparam logic [4:0] FIVE_ROUTES = 5'b11111;

  // Each state names the step that was just taken; the outputs hold its result.
  typedef enum logic [3:0] {
    S_RESET,
    S_PARK,
    S_BIAS,
    S_BLANK,
    S_EN_OFF,
    S_SER_OFF,
    S_ISO_ON,
    S_ISO_OFF,
    S_SER_ON,
    S_EN_ON,
    S_RUN
  } state_t;

  // --------------------------------------------------------------------------
  // Reset release and input synchronisers
  // --------------------------------------------------------------------------

  logic [1:0] release_q;
  logic [1:0] rng_q;
  logic [1:0] pd_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_q <= 2'b00;
      rng_q     <= 2'b00;
      pd_q      <= 2'b11;
    end else begin
      release_q <= {release_q[0], 1'b1};
      rng_q     <= {rng_q[0], rng};
      pd_q      <= {pd_q[0], pd};
    end
  end

  logic       core_rst_n;
  logic [4:0] goal;

  assign core_rst_n = release_q[1];
  assign goal       = pd_q[1] ? 5'b00000 : (rng_q[1] ? FIVE_ROUTES : ONE_ROUTE);

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  state_t     state_q, state_d;
  logic [4:0] count_q, count_d;
  logic [4:0] target_q, target_d;
  logic       bias_en_d, ready_d;
  logic [4:0] en_d, ser_d, iso_d, oe_d;
  logic       start, finish;

  always_comb begin
    state_d   = state_q;
    count_d   = count_q;
    target_d  = target_q;
    bias_en_d = bias_en;
    en_d      = en;
    ser_d     = ser;
    iso_d     = iso;
    oe_d      = oe;
    ready_d   = ready;
    start     = 1'b0;
    finish    = 1'b0;

    case (state_q)
      S_RESET: begin
        state_d = S_PARK;
        iso_d   = FIVE_ROUTES;
      end

      S_PARK:
        if (goal != 5'b00000) begin
          state_d   = S_BIAS;
          bias_en_d = 1'b1;
          count_d   = BIAS_WAIT - 5'd1;
        end

      S_BIAS:
        if (goal == 5'b00000) begin
          state_d   = S_PARK;
          bias_en_d = 1'b0;
        end else if (count_q != 5'd0) begin
          count_d = count_q - 5'd1;
        end else begin
          target_d = goal;
          start    = 1'b1;
        end

      S_RUN:
        if (goal != target_q) begin
          state_d  = S_BLANK;
          oe_d     = 5'b00000;
          ready_d  = 1'b0;
          target_d = goal;
        end

      S_BLANK:
        start = 1'b1;

      // leaving routes
      S_EN_OFF: begin
        state_d = S_SER_OFF;
        ser_d   = ser & target_q;
      end

      S_SER_OFF: begin
        state_d = S_ISO_ON;
        iso_d   = iso | ~target_q;
        count_d = SETTLE_WAIT - 5'd1;
      end

      S_ISO_ON:
        if ((target_q & ~ser) != 5'b00000) begin
          state_d = S_ISO_OFF;
          iso_d   = iso & ~target_q;
        end else if (target_q == 5'b00000) begin
          state_d   = S_PARK;
          bias_en_d = 1'b0;
        end else if (count_q != 5'd0) begin
          count_d = count_q - 5'd1;
        end else begin
          finish = 1'b1;
        end

      // joining routes
      S_ISO_OFF: begin
        state_d = S_SER_ON;
        ser_d   = ser | target_q;
      end

      S_SER_ON: begin
        state_d = S_EN_ON;
        en_d    = en | target_q;
        count_d = SETTLE_WAIT - 5'd1;
      end

      S_EN_ON:
        if (count_q != 5'd0) count_d = count_q - 5'd1;
        else finish = 1'b1;

      // unused codes recover through a blank and a fresh route change
      default: begin
        state_d  = S_BLANK;
        oe_d     = 5'b00000;
        ready_d  = 1'b0;
        target_d = goal;
      end
    endcase

    // First step toward target_d: unbias and open leaving routes, else close joining ones
    if (start) begin
      if ((ser & ~target_d) != 5'b00000) begin
        state_d = S_EN_OFF;
        en_d    = en & target_d;
      end else if ((target_d & ~ser) != 5'b00000) begin
        state_d = S_ISO_OFF;
        iso_d   = iso & ~target_d;
      end else if (target_d == 5'b00000) begin
        state_d   = S_PARK;
        bias_en_d = 1'b0;
      end else begin
        state_d = S_RUN;
        oe_d    = target_d;
        ready_d = 1'b1;
      end
    end

    // Enable outputs only if the range asked for is still the one set up
    if (finish) begin
      if (goal == target_q) begin
        state_d = S_RUN;
        oe_d    = target_q;
        ready_d = 1'b1;
      end else begin
        state_d  = S_BLANK;
        target_d = goal;
      end
    end
  end

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      state_q  <= S_RESET;
      count_q  <= 5'd0;
      target_q <= 5'b00000;
      bias_en  <= 1'b0;
      en       <= 5'b00000;
      ser      <= 5'b00000;
      iso      <= 5'b00000;
      oe       <= 5'b00000;
      ready    <= 1'b0;
    end else begin
      state_q  <= state_d;
      count_q  <= count_d;
      target_q <= target_d;
      bias_en  <= bias_en_d;
      en       <= en_d;
      ser      <= ser_d;
      iso      <= iso_d;
      oe       <= oe_d;
      ready    <= ready_d;
    end
  end

endmodule

// ----------------------------------------------------------------------------
// Co-simulation view
// ----------------------------------------------------------------------------

// d_cosim maps one input vector and one output vector, first node to the
// most significant bit, so the nodes follow the order of the bits below.
module dfo_ctrl_cosim (
    input  logic [3:0]  ins,
    output logic [21:0] outs
);

  logic       bias_en;
  logic       ready;
  logic [4:0] en, ser, iso, oe;

  dfo_ctrl core (
      .clk    (ins[3]),
      .rst_n  (ins[2]),
      .rng    (ins[1]),
      .pd     (ins[0]),
      .bias_en(bias_en),
      .en     (en),
      .ser    (ser),
      .iso    (iso),
      .oe     (oe),
      .ready  (ready)
  );

  assign outs = {bias_en,
                 en[0], en[1], en[2], en[3], en[4],
                 ser[0], ser[1], ser[2], ser[3], ser[4],
                 iso[0], iso[1], iso[2], iso[3], iso[4],
                 oe[0], oe[1], oe[2], oe[3], oe[4],
                 ready};

endmodule
