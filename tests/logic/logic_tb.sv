// Self-checking bench of the controller around the real-number model of the regulator.
`timescale 1ns / 1ps

module logic_tb #(
  parameter PARAM_FILE = "model/thuvel_tt.params"  // the model's typical parameters
);

  // At 5 ns every case gives the same verdict as at 2 ns, in 108 s of one core against 268 s.
  localparam real STEP = 5.0;  // ns

  // CLOCK EDGES
  localparam int BIAS_CLOCKS     = 48;
  localparam int CAL_CLOCKS      = 21;
  localparam int SS_RESET_CLOCKS = 2;
  localparam int RAMP_CLOCKS     = 64;
  localparam int READY_FROM_EN   = 138;  // edges from EN rising to READY
  localparam int READY_FROM_RSTB = 140;  // edges from the supply monitor's release to READY, EN high
  localparam int EDGE_MARGIN     = 20;

  localparam int OFF = 0, BIAS = 1, CAL = 2, SS_RESET = 3, RAMP = 4, RUN = 5;
  string state_names[6] = '{"OFF", "BIAS", "CAL", "SS_RESET", "RAMP", "RUN"};

  localparam real VOUT_NOMINAL = 1.2;
  localparam real SUPPLY_EDGE  = 10.0;  // ns per step of a supply ramp

  // REGULATOR
  real        vin = 0.0, vddd = 0.0, vref = 0.5, iload = 1e-3, vout;
  logic       clk = 1'b0, en = 1'b0, ready;
  logic [4:0] trim;

  thuvel_model #(.PARAMS(PARAM_FILE), .STEP(STEP)) dut (.*);

  // CLOCK
  // 1 MHz with every edge on the 500 ns grid; clearing clock_on holds the present level.
  bit clock_on = 1'b1;
  int edges = 0;

  always begin
    #500;
    if (clock_on) clk = ~clk;
  end

  always @(posedge clk) edges++;

  function automatic int state_now();
    return int'(dut.u_ctrl.state);
  endfunction

  // CASE RECORD
  string case_name = "";
  int    case_errors = 0;
  string case_detail = "";
  int    cases = 0;
  int    failures = 0;

  function automatic void miss(input string detail);
    if (case_errors == 0) case_detail = detail;
    case_errors++;
  endfunction

  task automatic case_begin(input string name);
    case_name   = name;
    case_errors = 0;
    case_detail = "";
  endtask

  task automatic case_end();
    cases++;
    if (case_errors == 0) begin
      $display("PASS %s", case_name);
    end else begin
      failures++;
      $display("FAIL %s: %0d errors, first %s", case_name, case_errors, case_detail);
    end
  endtask

  // SEARCH CONVENTIONS
  // Input shift of a code: a higher code lowers V1, the half cell raises it by half_cell, and
  // code 16 with the half cell on is zero shift.
  function automatic real shift(input int code, input bit half);
    return (real'(code) - 15.5) * dut.lsb - (half ? dut.half_cell : 0.0);
  endfunction

  // A trial bit is kept when V1 ends above VD, so the search ends on the highest code whose
  // CAL shift lies below the offset, or on 0.
  function automatic int expected_code(input real offset);
    int code;
    code = 0;
    for (int c = 1; c <= 31; c++)
      if (offset - shift(c, 1'b1) + dut.comp_offset > 0.0) code = c;
    return code;
  endfunction

  // offset at which the kept code steps from code - 1 to code
  function automatic real boundary(input int code);
    return shift(code, 1'b1) - dut.comp_offset;
  endfunction

  function automatic real centre(input int code);
    return boundary(code) + 0.5 * dut.lsb;
  endfunction

  function automatic bit beyond_span(input real offset);
    return offset <= boundary(1) || offset > boundary(31);
  endfunction

  // FIXED-SEED DRAWS
  int seed = 7321;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * (real'($unsigned($random(seed))) / 4294967296.0);
  endfunction

  // MONITORS
  // No output may be unknown once both supplies are above their rising trips, and READY must be
  // low while either is below its falling trip.
  wire supplies_up = vin > dut.vin_on && vddd > dut.vddd_on;
  wire supply_lost = vin < dut.vin_off || vddd < dut.vddd_off;

  task automatic check_outputs();
    if (supplies_up && ($isunknown(ready) || $isunknown(trim)))
      miss($sformatf("output unknown at %0.3f us: ready %b trim %b", $realtime / 1e3, ready, trim));
    if (supply_lost && ready !== 1'b0)
      miss($sformatf("READY %b at %0.3f us with VIN %0.2f V and VDDD %0.2f V", ready,
                     $realtime / 1e3, vin, vddd));
  endtask

  always @(ready, trim) check_outputs();
  always #100 check_outputs();

  // READY must not rise once the synchroniser has had three edges to see EN low
  int   en_low_edges = 0;
  real  vout_at_ready = 0.0;
  int   ready_rises = 0;

  always @(posedge clk) en_low_edges = en ? 0 : en_low_edges + 1;

  always @(posedge ready) begin
    ready_rises++;
    vout_at_ready = vout;
    if (en_low_edges >= 3) miss($sformatf("READY rose %0d edges after EN fell", en_low_edges));
  end

  // Every state leaves to its successor or to OFF. The clocks of each state are counted from
  // the last entry into BIAS.
  int state_last = OFF;
  int state_clocks[6] = '{0, 0, 0, 0, 0, 0};

  always @(posedge clk) begin
    int now, successor;
    #1;
    now = state_now();
    successor = state_last == RUN ? RUN : state_last + 1;
    if (now != state_last && now != OFF && now != successor)
      miss($sformatf("state %s followed %s", state_names[now], state_names[state_last]));
    if (now == BIAS && state_last != BIAS)
      foreach (state_clocks[i]) state_clocks[i] = 0;
    if (now >= OFF && now <= RUN) state_clocks[now]++;
    state_last = now;
  end

  int rstb_edge = 0;

  always @(posedge dut.rstb) rstb_edge = edges;

  // SUPPLIES
  // Ramps move on a 10 ns grid offset by 5 ns, so no supply trip falls on a clock edge.
  task automatic align_supply();
    real phase, pause;
    phase = $realtime - SUPPLY_EDGE * $floor($realtime / SUPPLY_EDGE);
    pause = SUPPLY_EDGE / 2.0 - phase;
    if (pause <= 0.0) pause += SUPPLY_EDGE;
    #(pause);
  endtask

  // a supply ramped in SUPPLY_EDGE steps: VDDD if digital, else VIN
  task automatic ramp_supply(input bit digital, input real target, input real duration);
    int  steps;
    real start, level;
    align_supply();
    steps = duration < SUPPLY_EDGE ? 1 : $rtoi(duration / SUPPLY_EDGE);
    start = digital ? vddd : vin;
    for (int i = 1; i <= steps; i++) begin
      level = start + (target - start) * i / steps;
      if (digital) vddd = level;
      else         vin = level;
      if (i < steps) #(SUPPLY_EDGE);
    end
  endtask

  task automatic ramp_vin(input real target, input real duration);
    ramp_supply(1'b0, target, duration);
  endtask

  task automatic ramp_vddd(input real target, input real duration);
    ramp_supply(1'b1, target, duration);
  endtask

  task automatic wait_edge(input int target);
    while (edges < target) begin
      @(posedge clk);
      #1;
    end
  endtask

  // the supply monitor must release within 100 us of the start of a supply ramp
  task automatic wait_release(input string where);
    int polls;
    polls = 0;
    while (dut.rstb !== 1'b1 && polls < 1000) begin
      #100;
      polls++;
    end
    if (dut.rstb !== 1'b1) miss($sformatf("%s: the supply monitor did not release", where));
  endtask

  // ENABLE
  int en_edge = 0;

  task automatic raise_en();
    @(negedge clk);
    en = 1'b1;
    en_edge = edges;
  endtask

  // EN falls half a clock before an edge; by the third edge the controller is in OFF with
  // READY and TRIM low. The states in which EN fell and from which the controller went to OFF
  // are kept for the case's note.
  int fell_in = OFF;
  int left_from = OFF;

  task automatic drop_en(input string where);
    int now;
    @(negedge clk);
    fell_in = state_now();
    left_from = fell_in;
    en = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #1;
      now = state_now();
      if (now != OFF) left_from = now;
    end
    if (ready !== 1'b0 || trim !== 5'd0 || now != OFF)
      miss($sformatf("%s: three edges after EN fell in %s, state %s, ready %b, trim %0d",
                     where, state_names[fell_in], state_names[now], ready, trim));
  endtask

  task automatic idle(input int clocks);
    repeat (clocks) @(posedge clk);
    #1;
    if (ready !== 1'b0 || state_now() != OFF)
      miss($sformatf("not idle with EN low: state %s, ready %b", state_names[state_now()], ready));
  endtask

  // Follows the sequence from the reference edge to READY and checks the clocks of each state,
  // then takes VOUT's own final value over 10 us of RUN and judges READY and the kept code by it.
  task automatic follow_enable(input string where, input real offset, input int reference,
                               input int ready_after);
    int   rises, limit;
    real  sum, final_vout;
    int   samples, expected;

    rises = ready_rises;
    limit = reference + ready_after + EDGE_MARGIN;
    while (ready !== 1'b1 && edges < limit) begin
      @(posedge clk);
      #2;
    end

    if (ready !== 1'b1) begin
      miss($sformatf("%s: no READY within %0d edges, state %s", where, ready_after + EDGE_MARGIN,
                     state_names[state_now()]));
      return;
    end
    if (edges - reference != ready_after)
      miss($sformatf("%s: READY %0d edges after the start, expected %0d", where,
                     edges - reference, ready_after));
    if (state_clocks[BIAS] != BIAS_CLOCKS || state_clocks[CAL] != CAL_CLOCKS ||
        state_clocks[SS_RESET] != SS_RESET_CLOCKS || state_clocks[RAMP] != RAMP_CLOCKS)
      miss($sformatf("%s: clocks BIAS %0d CAL %0d SS_RESET %0d RAMP %0d", where,
                     state_clocks[BIAS], state_clocks[CAL], state_clocks[SS_RESET],
                     state_clocks[RAMP]));
    if (ready_rises != rises + 1)
      miss($sformatf("%s: READY rose %0d times", where, ready_rises - rises));

    // final value, 5 to 15 us into RUN
    #5000;
    sum = 0.0;
    samples = 0;
    repeat (1000) begin
      #10;
      sum += vout;
      samples++;
      if (ready !== 1'b1) miss($sformatf("%s: READY fell in RUN at %0.3f us", where, $realtime / 1e3));
    end
    final_vout = sum / samples;

    if ($abs(vout_at_ready - final_vout) > 0.01 * $abs(final_vout))
      miss($sformatf("%s: VOUT %0.4f V at READY against a final %0.4f V", where, vout_at_ready,
                     final_vout));

    expected = expected_code(offset);
    if (trim !== expected[4:0])
      miss($sformatf("%s: offset %0.4f mV (%0.3f LSB) kept code %0d, expected %0d", where,
                     offset * 1e3, offset / dut.lsb, trim, expected));
    if (beyond_span(offset) && trim !== (offset > 0.0 ? 5'd31 : 5'd0))
      miss($sformatf("%s: offset %0.4f mV beyond the span kept code %0d", where, offset * 1e3, trim));
    // a dead output would pass the READY check, so in the span VOUT must also regulate
    if (!beyond_span(offset) && $abs(final_vout - VOUT_NOMINAL) > 0.01 * VOUT_NOMINAL)
      miss($sformatf("%s: final VOUT %0.4f V with the offset in the span", where, final_vout));
  endtask

  // one whole enable from EN, with EN low again at the end
  task automatic whole_enable(input string where, input real offset);
    dut.offset = offset;
    raise_en();
    follow_enable(where, offset, en_edge, READY_FROM_EN);
    drop_en(where);
  endtask

  // SUPPLY VOLTAGES OF THE OFFSET CASES
  real vin_levels[3] = '{2.5, 1.8, 3.3};
  int  vin_index = 0;

  task automatic next_vin();
    ramp_vin(vin_levels[vin_index], 2000.0);
    vin_index = (vin_index + 1) % 3;
  endtask

  task automatic offset_case(input string name, input real offset);
    case_begin(name);
    next_vin();
    idle(2);
    whole_enable($sformatf("VIN %0.1f V", vin), offset);
    case_end();
  endtask

  // EN DROPPED AND RAISED AGAIN
  // EN falls after edge drop_edge of the enable (edge 1 is the first after EN rises).
  task automatic abort_case(input string name, input int drop_edge, input int low_clocks);
    real first, second;
    case_begin(name);
    ramp_vin(2.5, 1000.0);
    idle(2);
    first  = uniform(boundary(1), boundary(31));
    second = uniform(boundary(1), boundary(31));
    dut.offset = first;
    raise_en();
    wait_edge(en_edge + drop_edge);
    drop_en("abort");
    $display("NOTE %s: EN fell in %s after edge %0d, the controller went to OFF from %s", name,
             state_names[fell_in], drop_edge, state_names[left_from]);
    idle(low_clocks);
    whole_enable("after the abort", second);
    case_end();
  endtask

  // EN high for 200 ns between two edges is never seen
  task automatic glitch_in_off_case(input string name);
    bit left;
    case_begin(name);
    idle(2);
    dut.offset = uniform(boundary(1), boundary(31));
    @(negedge clk);
    #100;
    en = 1'b1;
    #200;
    en = 1'b0;
    left = 1'b0;
    repeat (6) begin
      @(posedge clk);
      #1;
      if (state_now() != OFF) left = 1'b1;
    end
    if (left) miss("the controller left OFF on an EN pulse between edges");
    idle(2);
    whole_enable("after the pulse", uniform(boundary(1), boundary(31)));
    case_end();
  endtask

  // whole enable, EN dropped in RUN for one edge or for several clocks
  task automatic abort_in_run_case(input string name, input int low_clocks);
    real first, second;
    case_begin(name);
    ramp_vin(2.5, 1000.0);
    idle(2);
    first  = uniform(boundary(1), boundary(31));
    second = uniform(boundary(1), boundary(31));
    dut.offset = first;
    raise_en();
    follow_enable("before the abort", first, en_edge, READY_FROM_EN);
    if (low_clocks == 1) begin
      // low over a single edge: en_meta passes one low sample, which is enough for OFF
      @(negedge clk);
      en = 1'b0;
      @(negedge clk);
      dut.offset = second;
      en = 1'b1;
      en_edge = edges;
      repeat (2) @(posedge clk);
      #1;
      if (ready !== 1'b0 || state_now() != OFF)
        miss($sformatf("one low edge of EN in RUN: state %s, ready %b", state_names[state_now()], ready));
      follow_enable("after the abort", second, en_edge, READY_FROM_EN);
      drop_en("end");
    end else begin
      drop_en("abort in RUN");
      $display("NOTE %s: EN fell in %s, the controller went to OFF from %s", name,
               state_names[fell_in], state_names[left_from]);
      idle(low_clocks);
      whole_enable("after the abort", second);
    end
    case_end();
  endtask

  // CLOCK STOPPED IN CAL
  // The clock stops after edge stop_edge at the given level and restarts after a pause; every
  // count is in edges, so the sequence must end as if nothing had happened.
  task automatic clock_stop_case(input string name, input int stop_edge, input bit level,
                                 input real pause);
    real  offset;
    logic [4:0] held;
    int   state_held;
    case_begin(name);
    ramp_vin(2.5, 1000.0);
    idle(2);
    offset = uniform(boundary(1), boundary(31));
    dut.offset = offset;
    raise_en();
    wait_edge(en_edge + stop_edge);
    if (level == 1'b0) @(negedge clk);
    #1;
    clock_on = 1'b0;
    held = trim;
    state_held = state_now();
    if (state_held != CAL) miss($sformatf("clock stopped in %s, not CAL", state_names[state_held]));
    #(pause);
    if (trim !== held || state_now() != state_held || ready !== 1'b0)
      miss($sformatf("outputs moved with the clock stopped: trim %0d from %0d, ready %b", trim,
                     held, ready));
    clock_on = 1'b1;
    follow_enable("clock restarted", offset, en_edge, READY_FROM_EN);
    drop_en("end");
    case_end();
  endtask

  // VIN LOST AND RESTORED
  // EN stays high; VIN falls below the monitor's falling trip and comes back, so the sequence
  // restarts from the monitor's release. loss_edge 0 takes VIN away in RUN.
  task automatic vin_loss_case(input string name, input int loss_edge, input real low);
    real offset, level;
    case_begin(name);
    ramp_vin(2.5, 1000.0);
    idle(2);
    offset = uniform(boundary(1), boundary(31));
    dut.offset = offset;
    raise_en();
    if (loss_edge == 0) follow_enable("before the loss", offset, en_edge, READY_FROM_EN);
    else wait_edge(en_edge + loss_edge);

    level = vin;
    ramp_vin(low, 5000.0);
    #2000;
    if (ready !== 1'b0 || trim !== 5'd0 || state_now() != OFF)
      miss($sformatf("VIN at %0.2f V: state %s, ready %b, trim %0d", vin, state_names[state_now()],
                     ready, trim));
    offset = uniform(boundary(1), boundary(31));
    dut.offset = offset;
    fork
      ramp_vin(level, 5000.0);
    join_none
    wait_release("VIN restored");
    follow_enable("VIN restored", offset, rstb_edge, READY_FROM_RSTB);
    drop_en("end");
    case_end();
  endtask

  // VDDD LATE
  // Both supplies are taken down with EN low, then VIN, EN and VDDD come up in the given order.
  task automatic vddd_late_case(input string name, input bit en_first, input real delay,
                                input real rise);
    real offset;
    case_begin(name);
    idle(2);
    ramp_vddd(0.0, 2000.0);
    ramp_vin(0.0, 2000.0);
    #5000;
    offset = uniform(boundary(1), boundary(31));
    dut.offset = offset;
    if (en_first) raise_en();
    ramp_vin(2.5, 5000.0);
    if (!en_first) raise_en();
    #(delay);
    if (ready !== 1'b0 || trim !== 5'd0)
      miss($sformatf("outputs without VDDD: ready %b, trim %0d", ready, trim));
    fork
      ramp_vddd(1.2, rise);
    join_none
    wait_release("VDDD up");
    follow_enable("VDDD up", offset, rstb_edge, READY_FROM_RSTB);
    drop_en("end");
    case_end();
  endtask

  // CASES
  int  boundary_codes[8] = '{1, 8, 15, 16, 17, 23, 30, 31};
  real beyond_lsb[6] = '{0.5, 1.0, 2.0, 4.0, 8.0, 15.0};
  localparam int RANDOM_CASES = 40;

  initial begin
    // power-up outside any case
    #2000;
    ramp_vddd(1.2, 2000.0);
    ramp_vin(2.5, 5000.0);
    #5000;

    // codes at the ends and at the zero shift
    offset_case("code_0", centre(0));
    offset_case("code_15", centre(15));
    offset_case("code_16", centre(16));
    offset_case("code_31", centre(31));

    // at and 0.01 LSB either side of code boundaries
    foreach (boundary_codes[i]) begin
      offset_case($sformatf("boundary_%0d_below", boundary_codes[i]),
                  boundary(boundary_codes[i]) - 0.01 * dut.lsb);
      offset_case($sformatf("boundary_%0d_at", boundary_codes[i]), boundary(boundary_codes[i]));
      offset_case($sformatf("boundary_%0d_above", boundary_codes[i]),
                  boundary(boundary_codes[i]) + 0.01 * dut.lsb);
    end

    // beyond the span, both signs
    foreach (beyond_lsb[i]) begin
      offset_case($sformatf("beyond_high_%0d", i), boundary(31) + beyond_lsb[i] * dut.lsb);
      offset_case($sformatf("beyond_low_%0d", i), boundary(1) - beyond_lsb[i] * dut.lsb);
    end

    // random, across the span and 2 LSB beyond it
    for (int i = 0; i < RANDOM_CASES; i++)
      offset_case($sformatf("random_%0d", i),
                  uniform(boundary(1) - 2.0 * dut.lsb, boundary(31) + 2.0 * dut.lsb));

    // EN dropped in every state
    glitch_in_off_case("en_glitch_off");
    abort_case("en_drop_off", 1, 5);
    abort_case("en_drop_bias_early", 2, 5);
    abort_case("en_drop_bias", 25, 5);
    abort_case("en_drop_cal_first", 49, 5);
    abort_case("en_drop_cal", 60, 5);
    abort_case("en_drop_cal_strobe", 66, 5);
    abort_case("en_drop_ss_reset_first", 70, 5);
    abort_case("en_drop_ss_reset", 72, 5);
    abort_case("en_drop_ramp", 90, 5);
    abort_case("en_drop_ramp_end", 135, 5);
    abort_in_run_case("en_drop_run", 5);
    abort_in_run_case("en_drop_run_one_edge", 1);

    // clock stopped in CAL
    clock_stop_case("clock_stop_cal_low", 52, 1'b0, 30000.0);
    clock_stop_case("clock_stop_cal_strobe_high", 58, 1'b1, 50000.0);
    clock_stop_case("clock_stop_cal_bit0_high", 68, 1'b1, 200000.0);
    clock_stop_case("clock_stop_cal_last_low", 71, 1'b0, 10000.0);

    // VIN lost and restored with EN high
    vin_loss_case("vin_loss_bias", 20, 0.0);
    vin_loss_case("vin_loss_cal", 60, 0.8 * dut.vin_off);
    vin_loss_case("vin_loss_ramp", 100, 0.8 * dut.vin_off);
    vin_loss_case("vin_loss_run", 0, 0.0);

    // VDDD after VIN and EN
    vddd_late_case("vddd_after_vin_and_en", 1'b0, 20000.0, 2000.0);
    vddd_late_case("vddd_after_en_and_vin", 1'b1, 10000.0, 2000.0);
    vddd_late_case("vddd_slow_after_vin_and_en", 1'b0, 3000.0, 50000.0);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
