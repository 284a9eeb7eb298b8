// Enable sequencer and offset trim search of the Thuvel regulator.
module thuvel_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       rstb,
  input  logic       comp,
  output logic [4:0] trim,
  output logic       half,
  output logic       cal,
  output logic       v1rst,
  output logic       v1hold,
  output logic       strobe,
  output logic       ssfree,
  output logic       ssbyp,
  output logic       passon,
  output logic       biason,
  output logic       ready
);

  localparam logic [6:0] BIAS_CLOCKS     = 7'd48;
  localparam logic [6:0] CAL_CLOCKS      = 7'd21;
  localparam logic [6:0] SS_RESET_CLOCKS = 7'd2;
  localparam logic [6:0] RAMP_CLOCKS     = 7'd64;

  typedef enum logic [2:0] {
    OFF      = 3'd0,
    BIAS     = 3'd1,
    CAL      = 3'd2,
    SS_RESET = 3'd3,
    RAMP     = 3'd4,
    RUN      = 3'd5
  } state_t;

  // RESET SYNCHRONISER

  // Asserted at once by rstb, released on the second clock edge after it.
  logic [1:0] rstb_meta;
  logic       rstb_sync;

  always_ff @(posedge clk or negedge rstb)
    if (!rstb) rstb_meta <= 2'b00;
    else       rstb_meta <= {rstb_meta[0], 1'b1};

  assign rstb_sync = rstb_meta[1];

  // ENABLE SYNCHRONISER

  logic [1:0] en_meta;
  logic       enabled;

  always_ff @(posedge clk or negedge rstb_sync)
    if (!rstb_sync) en_meta <= 2'b00;
    else            en_meta <= {en_meta[0], en};

  assign enabled = en_meta[1];

  // NEXT STATE

  state_t     state, state_next;
  logic [6:0] count, count_next;
  logic [4:0] trim_next;
  logic [4:0] trial;
  logic [1:0] phase;

  assign trial = 5'b10000 >> count[4:2];  // bit under trial in CAL
  assign phase = count[1:0];

  always_comb begin
    state_next = state;
    count_next = count + 7'd1;
    trim_next  = trim;

    case (state)
      OFF: begin
        count_next = 7'd0;
        trim_next  = 5'd0;
        if (enabled) state_next = BIAS;
      end

      BIAS:
        if (count == BIAS_CLOCKS - 7'd1) begin
          state_next = CAL;
          count_next = 7'd0;
          trim_next  = 5'b10000;
        end

      // The strobe clock is the fourth of each bit. Its closing edge keeps or
      // drops the trial bit and sets the next one in the same step.
      CAL:
        if (count == CAL_CLOCKS - 7'd1) begin
          state_next = SS_RESET;
          count_next = 7'd0;
        end else if (phase == 2'd3) begin
          trim_next = (comp ? trim : trim & ~trial) | (trial >> 1);
        end

      SS_RESET:
        if (count == SS_RESET_CLOCKS - 7'd1) begin
          state_next = RAMP;
          count_next = 7'd0;
        end

      RAMP:
        if (count == RAMP_CLOCKS - 7'd1) begin
          state_next = RUN;
          count_next = 7'd0;
        end

      RUN:
        count_next = 7'd0;

      default: begin
        state_next = OFF;
        count_next = 7'd0;
        trim_next  = 5'd0;
      end
    endcase

    if (!enabled) begin
      state_next = OFF;
      count_next = 7'd0;
      trim_next  = 5'd0;
    end
  end

  // OUTPUT DECODE

  // Outputs are decoded from the next state and registered, so that no
  // decode glitch reaches the analog switches.
  logic half_next, cal_next, v1rst_next, v1hold_next, strobe_next;
  logic ssfree_next, ssbyp_next, passon_next, biason_next, ready_next;
  logic       searching;
  logic [1:0] phase_next;

  assign searching  = count_next < CAL_CLOCKS - 7'd1;
  assign phase_next = count_next[1:0];

  always_comb begin
    half_next   = 1'b0;
    cal_next    = 1'b0;
    v1rst_next  = 1'b0;
    v1hold_next = 1'b0;
    strobe_next = 1'b0;
    ssfree_next = 1'b0;
    ssbyp_next  = 1'b0;
    passon_next = 1'b0;
    biason_next = 1'b0;
    ready_next  = 1'b0;

    case (state_next)
      // The ea's inputs go to REFI already here, so their gates charge with Css
      // through Rss, and REFI is within a few mV of VREF when SSBYP closes in CAL.
      // V1 sits on VD rather than on its pass-off side, so the pair's tail is at
      // its working level before the search and does not kick REFI when CAL starts.
      BIAS: begin
        biason_next = 1'b1;
        v1rst_next  = 1'b1;
        ssfree_next = 1'b1;
        cal_next    = 1'b1;
      end

      CAL: begin
        biason_next = 1'b1;
        cal_next    = 1'b1;
        ssfree_next = 1'b1;
        ssbyp_next  = 1'b1;
        half_next   = searching;
        v1rst_next  = searching && phase_next == 2'd0;
        strobe_next = searching && phase_next == 2'd3;
      end

      // Rss opens one clock before Css is grounded
      SS_RESET: begin
        biason_next = 1'b1;
        v1hold_next = 1'b1;
        ssfree_next = count_next == 7'd0;
      end

      // Css stays grounded for the first clock, so the pair's tail settling
      // after V1 is released does not pull REFI below ground.
      RAMP: begin
        biason_next = 1'b1;
        passon_next = 1'b1;
        ssfree_next = count_next != 7'd0;
      end

      RUN: begin
        biason_next = 1'b1;
        passon_next = 1'b1;
        ssfree_next = 1'b1;
        ssbyp_next  = 1'b1;
        ready_next  = 1'b1;
      end

      default: ;
    endcase
  end

  // STATE AND OUTPUT REGISTERS

  always_ff @(posedge clk or negedge rstb_sync)
    if (!rstb_sync) begin
      state  <= OFF;
      count  <= 7'd0;
      trim   <= 5'd0;
      half   <= 1'b0;
      cal    <= 1'b0;
      v1rst  <= 1'b0;
      v1hold <= 1'b0;
      strobe <= 1'b0;
      ssfree <= 1'b0;
      ssbyp  <= 1'b0;
      passon <= 1'b0;
      biason <= 1'b0;
      ready  <= 1'b0;
    end else begin
      state  <= state_next;
      count  <= count_next;
      trim   <= trim_next;
      half   <= half_next;
      cal    <= cal_next;
      v1rst  <= v1rst_next;
      v1hold <= v1hold_next;
      strobe <= strobe_next;
      ssfree <= ssfree_next;
      ssbyp  <= ssbyp_next;
      passon <= passon_next;
      biason <= biason_next;
      ready  <= ready_next;
    end

endmodule
