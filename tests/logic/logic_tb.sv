// Self-checking bench of the controller around the real-number model of the regulator.
`timescale 1ns / 1ps

module logic_tb #(
  parameter PARAM_FILE = "model/thuvel_tt.params",  // the model's typical parameters
  parameter int RECAL_PERIOD = 40  // bench period of the tracking steps, clocks
);

  `include "bench.svh"
  `include "tracking.svh"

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
  int  event_clocks[4] = '{2, 9, 34, 35};
  real flag_moments[4] = '{2.5, 9.5, 34.5, 35.8};  // clocks into the step at which a flag falls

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

    // tracking from a code 5 LSB off at each supply, and into either end of the RUN code
    tracking_case("track_up_1v8", 1.8, 10, 5.0);
    tracking_case("track_down_1v8", 1.8, 21, -5.0);
    tracking_case("track_up_2v5", 2.5, 16, 5.0);
    tracking_case("track_down_2v5", 2.5, 16, -5.0);
    tracking_case("track_up_3v3", 3.3, 21, 5.0);
    tracking_case("track_down_3v3", 3.3, 10, -5.0);
    saturation_case("saturate_high", 29, 5.0);
    saturation_case("saturate_low", 2, -5.0);

    // no reversal across the mid-scale carry, 0.85 and 0.15 LSB, and an ordinary boundary
    sweep_case("sweep_carry_wide_up", 31, 4, 0.35, 1'b1, 101);
    sweep_case("sweep_carry_wide_down", 31, 4, 0.35, 1'b0, 102);
    sweep_case("sweep_carry_narrow_up", 31, 4, -0.35, 1'b1, 103);
    sweep_case("sweep_carry_narrow_down", 31, 4, -0.35, 1'b0, 104);
    sweep_case("sweep_ordinary_up", 21, -1, 0.0, 1'b1, 105);
    sweep_case("sweep_ordinary_down", 21, -1, 0.0, 1'b0, 106);

    // supply sag and offset drift
    sag_case("vin_sag_20_periods", 20.0 * RECAL_PERIOD * 1000.0);
    drift_case("drift_up", 5.0, 200);
    drift_case("drift_down", -5.0, 200);

    // LL chattering and held low
    chatter_case("ll_chatter_fast", 2.0, 6.0, 2.0, 6.0, 10, 2.3, 1'b1, 201);
    chatter_case("ll_chatter_slow", 45.0, 90.0, 10.0, 30.0, 15, 3.3, 1'b0, 202);
    ll_low_case("ll_low_every_tick", 10);

    // events inside a step: auto-zero, a strobe, the wait, and just before the latch is read
    foreach (event_clocks[i]) begin
      int k;
      k = event_clocks[i];
      step_event_case($sformatf("step_en_low_k%0d", k), EN_LOW, k, 1'b0);
      step_event_case($sformatf("step_vin_dip_k%0d", k), SUPPLY_DIP, flag_moments[i], 1'b0);
      step_event_case($sformatf("step_clock_high_k%0d", k), CLOCK_STOP, k, 1'b1);
      step_event_case($sformatf("step_clock_low_k%0d", k), CLOCK_STOP, k, 1'b0);
      step_event_case($sformatf("step_load_k%0d", k), LOAD_STEP_EVENT, flag_moments[i], 1'b0);
    end
    step_event_case("step_ll_after_read", LOAD_STEP_EVENT, 36.5, 1'b0);

    // random load and line edges with the offset inside the window
    random_edges_case("random_edges_200_steps", 200, 301);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
