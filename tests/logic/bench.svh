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

  thuvel_model #(.PARAMS(PARAM_FILE), .STEP(STEP), .RECAL_PERIOD(RECAL_PERIOD)) dut (.*);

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

  // A trial bit is kept when V1 ends above VR, so the search ends on the highest code whose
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
