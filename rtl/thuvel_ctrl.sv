// Enable sequencer, offset trim search and light-load tracking of the Thuvel regulator.
module thuvel_ctrl #(
  parameter int RECAL_PERIOD = 65536  // clocks from one tracking step to the next
) (
  input  logic       clk,
  input  logic       en,
  input  logic       rstb,
  input  logic       comp,
  input  logic       ll,
  input  logic       vinok,
  input  logic       rcomp,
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
  output logic       ready,
  output logic       rcen,
  output logic       raz,
  output logic       rup,
  output logic       rwide
);

  localparam logic [6:0] BIAS_CLOCKS     = 7'd48;
  localparam logic [6:0] CAL_CLOCKS      = 7'd21;
  localparam logic [6:0] SS_RESET_CLOCKS = 7'd2;
  localparam logic [6:0] RAMP_CLOCKS     = 7'd64;

  localparam int         PERIOD_BITS = RECAL_PERIOD > 2 ? $clog2(RECAL_PERIOD) : 1;
  localparam logic [PERIOD_BITS-1:0] PERIOD_LAST = PERIOD_BITS'(RECAL_PERIOD - 1);
  localparam logic [5:0] STEP_POWERED = 6'd31;  // last clock with rcen high
  localparam logic [5:0] STEP_LAST    = 6'd37;  // update clock
  localparam logic [5:0] CODE_MAX     = 6'd63;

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

  // FLAG SYNCHRONISERS

  logic [1:0] ll_meta, vinok_meta;
  logic       flags_ok;

  always_ff @(posedge clk or negedge rstb_sync)
    if (!rstb_sync) begin
      ll_meta    <= 2'b00;
      vinok_meta <= 2'b00;
    end else begin
      ll_meta    <= {ll_meta[0], ll};
      vinok_meta <= {vinok_meta[0], vinok};
    end

  assign flags_ok = ll_meta[1] && vinok_meta[1];

  // STICKY FLAG LATCH

  // held is armed on the edge that starts a step and cleared at once by any low
  // level of ll or vinok, however short, so a fall between two clock edges that
  // the synchronisers never sample still aborts the step. held_meta delays it by
  // two clocks, so a fall in clock 36 or 37 arrives after the update.
  logic       held, held_next, held_sync;
  logic [1:0] held_meta;
  logic       flags_raw;

  assign flags_raw = ll && vinok;

  always_ff @(posedge clk or negedge flags_raw)
    if (!flags_raw) held <= 1'b0;
    else            held <= held_next;

  always_ff @(posedge clk or negedge rstb_sync)
    if (!rstb_sync) held_meta <= 2'b00;
    else            held_meta <= {held_meta[0], held};

  assign held_sync = held_meta[1];

  // NEXT STATE

  state_t     state, state_next;
  logic [6:0] count, count_next;
  logic [4:0] trim_next;
  logic [4:0] trial;
  logic [1:0] phase;
  logic [4:0] trim_run;  // trim and half of the code in RUN
  logic       half_run;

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

      RUN: begin
        count_next = 7'd0;
        trim_next  = trim_run;
      end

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

  // TRACKING STEP

  // In RUN the code is {trim, ~half}. The half cell shifts the input the
  // opposite way to a code step, so with its inverse as the lowest bit every
  // step of one moves the input by the same half LSB, carries included.
  logic [PERIOD_BITS-1:0] period, period_next;
  logic                   stepping, stepping_next;
  logic [5:0]             step_clock, step_clock_next;
  logic [5:0]             code, code_next;
  logic                   up_fine, down_fine;      // every decision at +-0.5 LSB alike so far
  logic                   up_coarse, down_coarse;  // every decision at +-1.5 LSB alike so far
  logic                   up_fine_next, down_fine_next, up_coarse_next, down_coarse_next;

  assign code     = {trim, ~half};
  assign trim_run = code_next[5:1];
  assign half_run = !code_next[0];

  always_comb begin
    period_next      = period == PERIOD_LAST ? '0 : period + 1'b1;
    stepping_next    = stepping;
    step_clock_next  = step_clock + 6'd1;
    held_next        = 1'b0;
    code_next        = code;
    up_fine_next     = up_fine;
    down_fine_next   = down_fine;
    up_coarse_next   = up_coarse;
    down_coarse_next = down_coarse;

    if (stepping) begin
      // held_sync shows the arm from the third clock of the step on
      if (!flags_ok || (step_clock >= 6'd2 && !held_sync)) begin
        stepping_next = 1'b0;
      end else if (step_clock == STEP_LAST) begin
        stepping_next = 1'b0;

        // An unknown decision leaves the code unknown here, as comp does in CAL.
        code_next = up_fine && up_coarse     ? (code >= CODE_MAX - 6'd1 ? CODE_MAX : code + 6'd2)
                  : up_fine                  ? (code == CODE_MAX ? CODE_MAX : code + 6'd1)
                  : down_fine && down_coarse ? (code <= 6'd1 ? 6'd0 : code - 6'd2)
                  : down_fine                ? (code == 6'd0 ? 6'd0 : code - 6'd1)
                  : code;
      end else begin
        held_next = held;

        // rcomp holds its decision through the strobe clock, and rwide still
        // shows the threshold under decision
        if (strobe) begin
          if (rwide) begin
            up_coarse_next   = up_coarse && rcomp;
            down_coarse_next = down_coarse && !rcomp;
          end else begin
            up_fine_next   = up_fine && rcomp;
            down_fine_next = down_fine && !rcomp;
          end
        end
      end
    end else if (period == PERIOD_LAST && flags_ok) begin
      stepping_next    = 1'b1;
      held_next        = 1'b1;
      up_fine_next     = 1'b1;
      down_fine_next   = 1'b1;
      up_coarse_next   = 1'b1;
      down_coarse_next = 1'b1;
    end

    if (!stepping_next || !stepping) step_clock_next = 6'd0;

    // the period restarts on entry to RUN, and a step never outlives RUN
    if (state != RUN || state_next != RUN) begin
      period_next     = '0;
      stepping_next   = 1'b0;
      step_clock_next = 6'd0;
      held_next       = 1'b0;
    end
  end

  // OUTPUT DECODE

  // Outputs are decoded from the next state and registered, so that no
  // decode glitch reaches the analog switches.
  logic half_next, cal_next, v1rst_next, v1hold_next, strobe_next;
  logic ssfree_next, ssbyp_next, passon_next, biason_next, ready_next;
  logic rcen_next, raz_next, rup_next, rwide_next;

  // Controls of a step's clock: {rcen, raz, strobe, rup, rwide}. A decision
  // sets its threshold for one clock and strobes it in the next.
  function automatic logic [4:0] step_controls(input logic [5:0] clock);
    logic [2:0] position;
    position = 3'(clock - (clock < 6'd12 ? 6'd4 : clock < 6'd22 ? 6'd14 : 6'd24));
    if (clock > STEP_POWERED)
      step_controls = 5'b00000;
    else if (clock < 6'd4 || clock == 6'd12 || clock == 6'd13 || clock == 6'd22 || clock == 6'd23)
      step_controls = 5'b11000;
    else
      case (position)
        3'd0:    step_controls = 5'b10010;  // +0.5 LSB
        3'd1:    step_controls = 5'b10110;
        3'd2:    step_controls = 5'b10000;  // -0.5 LSB
        3'd3:    step_controls = 5'b10100;
        3'd4:    step_controls = 5'b10011;  // +1.5 LSB
        3'd5:    step_controls = 5'b10111;
        3'd6:    step_controls = 5'b10001;  // -1.5 LSB
        default: step_controls = 5'b10101;
      endcase
  endfunction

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
    rcen_next   = 1'b0;
    raz_next    = 1'b0;
    rup_next    = 1'b0;
    rwide_next  = 1'b0;

    case (state_next)
      // The ea's inputs go to REFI already here, so their gates charge with Css
      // through Rss, and REFI is within a few mV of VREF when SSBYP closes in CAL.
      // V1 sits on its calibration level rather than on its pass-off side, so the pair's
      // tail is at its working level before the search and does not kick REFI when CAL starts.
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

      // Four clocks of auto-zero open the first round of a step, which also
      // covers the comparator's warm-up, and two open each later round.
      // Thresholds follow as +0.5, -0.5, +1.5 and -1.5 LSB.
      RUN: begin
        biason_next = 1'b1;
        passon_next = 1'b1;
        ssfree_next = 1'b1;
        ssbyp_next  = 1'b1;
        ready_next  = 1'b1;
        half_next   = half_run;
        if (stepping_next)
          {rcen_next, raz_next, strobe_next, rup_next, rwide_next} = step_controls(step_clock_next);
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
      rcen   <= 1'b0;
      raz    <= 1'b0;
      rup    <= 1'b0;
      rwide  <= 1'b0;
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
      rcen   <= rcen_next;
      raz    <= raz_next;
      rup    <= rup_next;
      rwide  <= rwide_next;
    end

  // TRACKING REGISTERS

  always_ff @(posedge clk or negedge rstb_sync)
    if (!rstb_sync) begin
      period      <= '0;
      stepping    <= 1'b0;
      step_clock  <= 6'd0;
      up_fine     <= 1'b0;
      down_fine   <= 1'b0;
      up_coarse   <= 1'b0;
      down_coarse <= 1'b0;
    end else begin
      period      <= period_next;
      stepping    <= stepping_next;
      step_clock  <= step_clock_next;
      up_fine     <= up_fine_next;
      down_fine   <= down_fine_next;
      up_coarse   <= up_coarse_next;
      down_coarse <= down_coarse_next;
    end

endmodule
