  // TRACKING CONDITIONS
  localparam real LIGHT_LOAD = 100e-6;  // A, LL high
  localparam real HEAVY_LOAD = 5e-3;    // A, LL low
  localparam real FULL_LOAD  = 50e-3;   // A
  localparam real SAG_LEVEL  = 1.35;    // V, above the monitor's falling trip, below VINOK's
  // V rms of one decision in the boundary sweeps: the residual comparator's noise as the rcomp_noise
  // bench estimates it from .noise at fast_hot, its worst corner (66 uV), rounded up
  localparam real SWEEP_NOISE = 70e-6;
  localparam int  TRACKING_STEPS = 10;

  // Model steps beside STEP. At the light load 200 ns gives the decisions of 5 ns, and 300 ns
  // already diverges; at 1 mA the model diverges from 50 ns on, so LONG_STEP is kept to the
  // light load with no edge. A 50 mA load step is taken at 1 ns, because at 5 ns its release
  // throws VOUT to 13 V, while 1 ns and 0.25 ns put the fall of LL within 0.2 ns of each other.
  localparam real LONG_STEP = 200.0;  // ns
  localparam real LOAD_STEP = 1.0;    // ns

  // LL falls at the controller this long after a 50 mA load edge starts from the light load
  localparam real LL_LAG = 284.0;  // ns

  // kinds of event inside a step
  localparam int EN_LOW = 0, SUPPLY_DIP = 1, CLOCK_STOP = 2, LOAD_STEP_EVENT = 3;

  // the model's own comparator noise and cell errors, restored after every case
  real model_noise;
  real model_dac_error[5];
  real model_half_error;

  initial begin
    #1;
    model_noise = dut.rcomp_noise;
    for (int i = 0; i < 5; i++) model_dac_error[i] = dut.dac_error[i];
    model_half_error = dut.half_error;
  end

  task automatic restore_model();
    dut.rcomp_noise = model_noise;
    for (int i = 0; i < 5; i++) dut.dac_error[i] = model_dac_error[i];
    dut.half_error = model_half_error;
  endtask

  // RUN CODE
  // {trim, inverted half}, so that every step of one moves the input by about +0.5 LSB
  function automatic int run_code();
    return 2 * int'(dut.code) + (dut.half ? 0 : 1);
  endfunction

  function automatic real code_shift(input int code);
    logic [5:0] bits;
    bits = 6'(code);
    return dut.dac_shift(bits[5:1], !bits[0]);
  endfunction

  // REFI - FB, which the residual comparator sees
  function automatic real comparator_input();
    return dut.refi - dut.beta * vout;
  endfunction

  task automatic mean_input(output real mean);
    mean = 0.0;
    repeat (20) begin
      #50;
      mean += comparator_input();
    end
    mean /= 20.0;
  endtask

  task automatic mean_vout(output real mean);
    mean = 0.0;
    repeat (100) begin
      #20;
      mean += vout;
    end
    mean /= 100.0;
  endtask

  // STEP MONITOR
  // The controller updates the code on the edge that ends clock 37 of a step when both flags
  // held, and that is known from the middle of the clock, so a step is counted there.
  int  steps_started = 0;
  int  steps_done = 0;
  int  code_moves = 0;
  real step_start = 0.0;  // rise of rcen, ns
  int  step_from = 0, step_to = 0;              // RUN codes around the last update
  real residual_before = 0.0, residual_after = 0.0;  // model's residual around it, V
  bit  update_due = 1'b0;
  int  code_held = 0;
  real residual_held = 0.0;
  bit  towards_only = 1'b0;  // every update must move towards zero residual, if at all

  always @(posedge dut.rcen) begin
    steps_started++;
    step_start = $realtime;
  end

  always @(negedge clk) begin
    update_due = dut.u_ctrl.stepping === 1'b1 && dut.u_ctrl.step_clock == 6'd37 &&
                 dut.u_ctrl.flags_ok === 1'b1 && dut.u_ctrl.held_sync === 1'b1;
    code_held = run_code();
    residual_held = dut.residual;
  end

  always @(posedge clk)
    if (update_due) begin
      #1;
      if (state_now() == RUN) begin
        steps_done++;
        step_from = code_held;
        step_to = run_code();
        residual_before = residual_held;
        residual_after = dut.residual;
        if (step_to != step_from) code_moves++;
        if (towards_only &&
            ((step_to != step_from && (step_to > step_from) != (residual_before > 0.0)) ||
             $abs(residual_after) > $abs(residual_before) + 1e-9))
          miss($sformatf("code moved from %0d to %0d, residual %0.3f to %0.3f LSB", step_from,
                         step_to, residual_before / dut.lsb, residual_after / dut.lsb));
      end
    end

  // flags at the controller's pins
  real ll_fell_at = 0.0, vinok_fell_at = 0.0;
  int  ll_falls = 0;
  int  ready_falls = 0;

  always @(negedge dut.ll) begin
    ll_fell_at = $realtime;
    ll_falls++;
  end

  always @(negedge dut.vinok) vinok_fell_at = $realtime;
  always @(negedge ready) ready_falls++;

  real ready_time = 0.0;

  always @(posedge ready) ready_time = $realtime;

  // A raised model step must not let the model run away unseen.
  always #1000
    if (dut.step_ns > STEP && (vout < 1.1 || vout > 1.3))
      miss($sformatf("VOUT %0.3f V at %0.3f us with a %0.0f ns model step", vout,
                     $realtime / 1e3, dut.step_ns));

  // STEP COUNTS OF A CASE
  int mark_started = 0, mark_done = 0, mark_moves = 0;

  task automatic mark_steps();
    mark_started = steps_started;
    mark_done = steps_done;
    mark_moves = code_moves;
  endtask

  // a step still running is neither completed nor aborted
  function automatic string step_counts();
    int done, running;
    done = steps_done - mark_done;
    running = dut.u_ctrl.stepping === 1'b1 ? 1 : 0;
    return $sformatf("steps completed %0d, aborted %0d, code moves %0d", done,
                     steps_started - mark_started - done - running, code_moves - mark_moves);
  endfunction

  // Waits for the next completed step, at most the given number of periods.
  task automatic next_step(input string where, input int periods, output bit done);
    int target, limit;
    target = steps_done + 1;
    limit = edges + periods * RECAL_PERIOD + 40;
    while (steps_done < target && edges < limit) begin
      @(posedge clk);
      #2;
    end
    done = steps_done >= target;
    if (!done) miss($sformatf("%s: no step completed within %0d periods", where, periods));
  endtask

  task automatic wait_until(input real moment, input string where);
    if (moment < $realtime)
      miss($sformatf("%s: %0.3f us is already past", where, moment / 1e3));
    else
      #(moment - $realtime);
  endtask

  task automatic ramp_load(input real target, input real duration);
    int  steps;
    real start;
    steps = duration < SUPPLY_EDGE ? 1 : $rtoi(duration / SUPPLY_EDGE);
    start = iload;
    for (int i = 1; i <= steps; i++) begin
      iload = start + (target - start) * i / steps;
      if (i < steps) #(SUPPLY_EDGE);
    end
  endtask

  // A whole enable with the light load and the offset at the centre of a CAL code, so RUN starts
  // on code 2 centre_code + 1 with almost no residual. The first step starts RECAL_PERIOD edges
  // after READY.
  task automatic tracking_enable(input real level, input int centre_code);
    iload = LIGHT_LOAD;
    ramp_vin(level, 2000.0);
    idle(2);
    dut.offset = centre(centre_code);
    raise_en();
    follow_enable($sformatf("enable at %0.2f V", level), dut.offset, en_edge, READY_FROM_EN);
    mark_steps();
  endtask

  task automatic tracking_end(input string note);
    dut.step_ns = STEP;
    drop_en("end");
    iload = 1e-3;
    restore_model();
    $display("NOTE %s: %s", case_name, note);
  endtask

  // TRACKING FROM A WRONG CODE
  // The offset moves by shift_lsb after RUN starts. Every move must go towards zero residual,
  // the residual must be within one LSB after six completed steps, and the last two of
  // TRACKING_STEPS steps must leave the comparator's input inside the window.
  task automatic tracking_case(input string name, input real level, input int centre_code,
                               input real shift_lsb);
    real seen, limit;
    int  first;
    bit  done;
    case_begin(name);
    tracking_enable(level, centre_code);
    first = run_code();
    dut.offset = dut.offset + shift_lsb * dut.lsb;
    #5000;
    dut.step_ns = LONG_STEP;

    for (int i = 1; i <= TRACKING_STEPS; i++) begin
      next_step($sformatf("step %0d", i), 2, done);
      if (!done) break;
      if (step_to != step_from && (step_to > step_from) != (residual_before > 0.0))
        miss($sformatf("step %0d moved from %0d to %0d with a residual of %0.3f LSB", i,
                       step_from, step_to, residual_before / dut.lsb));
      if ($abs(residual_after) > $abs(residual_before) + 1e-9)
        miss($sformatf("step %0d left %0.3f LSB from %0.3f LSB", i, residual_after / dut.lsb,
                       residual_before / dut.lsb));
      if (i >= 6 && $abs(residual_after) > dut.lsb)
        miss($sformatf("residual %0.3f LSB after %0d steps", residual_after / dut.lsb, i));
      if (i > TRACKING_STEPS - 2 && step_to != step_from)
        miss($sformatf("step %0d still moved, from %0d to %0d", i, step_from, step_to));
    end

    mean_input(seen);
    limit = 0.5 * dut.lsb + $abs(dut.rcomp_offset) + 3.0 * dut.rcomp_noise;
    if ($abs(seen) > limit)
      miss($sformatf("comparator input %0.4f mV once tracking holds, window %0.4f mV", seen * 1e3,
                     limit * 1e3));
    tracking_end({$sformatf("%s, code %0d to %0d, ", step_counts(), first, run_code()),
                  $sformatf("residual %0.4f mV, %0.4f mV at the comparator, ", dut.residual * 1e3,
                            seen * 1e3),
                  $sformatf("model step %0.0f ns in RUN", LONG_STEP)});
    case_end();
  endtask

  // An offset beyond the RUN code's range: the code runs into 0 or 63 and stays there.
  task automatic saturation_case(input string name, input int centre_code, input real shift_lsb);
    int  first, last;
    bit  done;
    case_begin(name);
    tracking_enable(2.5, centre_code);
    first = run_code();
    last = shift_lsb > 0.0 ? 63 : 0;
    dut.offset = dut.offset + shift_lsb * dut.lsb;
    #5000;
    dut.step_ns = LONG_STEP;

    for (int i = 1; i <= 8; i++) begin
      next_step($sformatf("step %0d", i), 2, done);
      if (!done) break;
      if (step_to < 0 || step_to > 63 ||
          (shift_lsb > 0.0 ? step_to < step_from : step_to > step_from))
        miss($sformatf("step %0d went from %0d to %0d", i, step_from, step_to));
      if (i > 5 && step_to != last)
        miss($sformatf("code %0d after %0d steps, expected %0d", step_to, i, last));
    end

    tracking_end($sformatf("%s, code %0d to %0d, residual %0.3f LSB, model step %0.0f ns in RUN",
                           step_counts(), first, run_code(), dut.residual / dut.lsb, LONG_STEP));
    case_end();
  endtask

  // BOUNDARY SWEEP
  // The offset steps across the point where the comparator's fine decisions at one code flip,
  // in 0.01 LSB steps within 0.1 LSB of it, 100 completed steps a point. Upwards, RUN starts on
  // code lower and must cross to lower + 1; downwards it starts on lower + 2, steps to lower + 1
  // and must cross to lower. No move may go against the sweep.
  localparam int SWEEP_POINTS = 21;
  localparam int SWEEP_STEPS  = 100;

  task automatic sweep_case(input string name, input int lower, input int cell_index,
                            input real cell_error, input bit upwards, input int noise_seed);
    real boundary_offset, loop_error, seen, step_lsb, crossing;
    int  first, reversals;
    bit  done, crossed;
    case_begin(name);
    if (cell_index >= 0) dut.dac_error[cell_index] = cell_error;
    dut.rcomp_noise = SWEEP_NOISE;
    dut.noise_seed = noise_seed;
    step_lsb = (code_shift(lower + 1) - code_shift(lower)) / dut.lsb;
    tracking_enable(2.5, upwards ? (lower - 1) / 2 : (lower + 1) / 2);
    first = run_code();
    if (first != (upwards ? lower : lower + 2))
      miss($sformatf("RUN started on code %0d", first));

    // the loop's own error moves the comparator's input off the model's residual
    mean_input(seen);
    loop_error = seen - dut.residual;
    boundary_offset = upwards
      ? code_shift(lower) + dut.rcomp_window - loop_error - dut.rcomp_offset
      : code_shift(lower + 1) - dut.rcomp_window - loop_error - dut.rcomp_offset;
    dut.step_ns = LONG_STEP;

    reversals = 0;
    crossed = 1'b0;
    crossing = 0.0;
    for (int point = 0; point < SWEEP_POINTS; point++) begin
      real away;
      away = (upwards ? 1.0 : -1.0) * 0.01 * (point - SWEEP_POINTS / 2);
      dut.offset = boundary_offset + away * dut.lsb;
      for (int i = 0; i < SWEEP_STEPS; i++) begin
        next_step($sformatf("point %0d", point), 2, done);
        if (!done) break;
        if (step_to != step_from && (step_to > step_from) != upwards) begin
          reversals++;
          miss($sformatf("code reversed from %0d to %0d at %0.2f LSB from the boundary",
                         step_from, step_to, away));
        end
        if (!crossed && (upwards ? step_to > lower : step_to < lower + 1)) begin
          crossed = 1'b1;
          crossing = away;
        end
      end
      if (!done) break;
    end
    if (!crossed) miss("the code never crossed the boundary");

    tracking_end({$sformatf("%s, reversals %0d, ", step_counts(), reversals),
                  $sformatf("step %0d to %0d of %0.3f LSB, ", lower, lower + 1, step_lsb),
                  $sformatf("code %0d to %0d, crossed at %0.2f LSB from the boundary, ", first,
                            run_code(), crossing),
                  $sformatf("noise %0.3f mV rms seed %0d, ", dut.rcomp_noise * 1e3, noise_seed),
                  $sformatf("model step %0.0f ns in RUN", LONG_STEP)});
    case_end();
  endtask

  // SUPPLY SAG AT LIGHT LOAD
  // VIN held at SAG_LEVEL, where the comparator reads high, for hold_ns: VINOK keeps every step
  // out, READY stays high, and the code and VOUT come back unchanged.
  task automatic sag_case(input string name, input real hold_ns);
    real vout_before, vout_after;
    int  code, falls, started, completed, high_samples;
    bit  done;
    case_begin(name);
    tracking_enable(2.5, 16);
    dut.step_ns = LONG_STEP;
    next_step("before the sag", 2, done);
    dut.step_ns = STEP;
    #1000;
    mean_vout(vout_before);
    code = run_code();
    falls = ready_falls;
    started = steps_started;
    completed = steps_done;

    ramp_vin(SAG_LEVEL, 10000.0);
    #2000;
    dut.step_ns = LONG_STEP;
    high_samples = 0;
    repeat ($rtoi(hold_ns / 1000.0)) begin
      #1000;
      if (dut.vinok !== 1'b0) high_samples++;
    end
    if (high_samples > 0) miss($sformatf("VINOK high in %0d of the sag's samples", high_samples));
    dut.step_ns = STEP;
    #(LONG_STEP);
    ramp_vin(2.5, 10000.0);
    #20000;
    mean_vout(vout_after);

    if (steps_done != completed)
      miss($sformatf("%0d steps completed in the sag", steps_done - completed));
    started = steps_started - started;
    if (run_code() != code) miss($sformatf("code %0d after the sag, %0d before", run_code(), code));
    if (ready_falls != falls) miss("READY fell in the sag");
    if ($abs(vout_after - vout_before) > 0.01 * vout_before)
      miss($sformatf("VOUT %0.4f V after the sag, %0.4f V before", vout_after, vout_before));

    // the steps go on without a move once VIN is back
    dut.step_ns = LONG_STEP;
    for (int i = 0; i < 2; i++) begin
      next_step("after the sag", 2, done);
      if (done && step_to != step_from)
        miss($sformatf("code moved from %0d to %0d after the sag", step_from, step_to));
    end

    tracking_end({$sformatf("%s, %0d started in the sag and its 10 us ramps, ", step_counts(),
                            started),
                  $sformatf("code %0d, VOUT %0.4f V before and %0.4f V after, ", run_code(),
                            vout_before, vout_after),
                  $sformatf("VIN %0.2f V for %0.3f ms, ", SAG_LEVEL, hold_ns / 1e6),
                  $sformatf("model step %0.0f ns in the hold and %0.0f ns on the edges", LONG_STEP,
                            STEP)});
    case_end();
  endtask

  // SLOW OFFSET DRIFT
  // The offset moves by millivolts over the given periods, updated every microsecond. At every
  // completed step the residual must be within one LSB before and after the update, and every
  // move must follow the drift.
  task automatic drift_case(input string name, input real millivolts, input int periods);
    real start;
    int  first, seen, span;
    case_begin(name);
    tracking_enable(2.5, 16);
    first = run_code();
    start = dut.offset;
    span = periods * RECAL_PERIOD;  // us
    dut.step_ns = LONG_STEP;
    seen = steps_done;

    for (int elapsed = 1; elapsed <= span; elapsed++) begin
      #1000;
      dut.offset = start + millivolts * 1e-3 * elapsed / span;
      if (steps_done != seen) begin
        seen = steps_done;
        if ($abs(residual_before) > dut.lsb || $abs(residual_after) > dut.lsb)
          miss($sformatf("residual %0.3f LSB before and %0.3f LSB after the step at %0.3f ms",
                         residual_before / dut.lsb, residual_after / dut.lsb, $realtime / 1e6));
        if (step_to != step_from && (step_to > step_from) != (millivolts > 0.0))
          miss($sformatf("code moved from %0d to %0d against the drift", step_from, step_to));
      end
    end
    if (code_moves == mark_moves) miss("the drift made no code move");

    tracking_end({$sformatf("%s, code %0d to %0d, ", step_counts(), first, run_code()),
                  $sformatf("%0.2f mV over %0d periods of %0d clocks, ", millivolts, periods,
                            RECAL_PERIOD),
                  $sformatf("model step %0.0f ns", LONG_STEP)});
    case_end();
  endtask

  // LL CHATTER
  // The load toggles between the light load and HEAVY_LOAD with 200 ns edges, staying at each
  // for a drawn time, for the given periods, with an offset a completed step would correct.
  // Faster than a step, no step may complete; slower, every move must go towards the offset.
  int chatter_seed = 0;

  function automatic real chatter_draw(input real low, input real high);
    return low + (high - low) * (real'($unsigned($random(chatter_seed))) / 4294967296.0);
  endfunction

  task automatic chatter_case(input string name, input real light_min, input real light_max,
                              input real heavy_min, input real heavy_max, input int periods,
                              input real shift_lsb, input bit fast, input int draw_seed);
    int  first, limit, falls, cycles;
    bit  done;
    string during;
    case_begin(name);
    chatter_seed = draw_seed;
    tracking_enable(2.5, 16);
    first = run_code();
    dut.offset = dut.offset + shift_lsb * dut.lsb;
    falls = ll_falls;
    limit = edges + periods * RECAL_PERIOD;
    towards_only = 1'b1;
    cycles = 0;

    while (edges < limit) begin
      cycles++;
      ramp_load(HEAVY_LOAD, 200.0);
      #(1000.0 * chatter_draw(heavy_min, heavy_max));
      ramp_load(LIGHT_LOAD, 200.0);
      #(1000.0 * chatter_draw(light_min, light_max));
    end
    #20000;
    towards_only = 1'b0;

    if (ll_falls - falls != cycles)
      miss($sformatf("LL fell %0d times in %0d cycles of the load", ll_falls - falls, cycles));
    if (steps_started == mark_started) miss("no step started");
    if (fast) begin
      if (steps_done != mark_done) miss($sformatf("%0d steps completed", steps_done - mark_done));
      if (run_code() != first) miss($sformatf("code %0d from %0d", run_code(), first));
    end else begin
      if (steps_done == mark_done) miss("no step completed");
      if (steps_started - mark_started == steps_done - mark_done) miss("no step was aborted");
      if (run_code() < first) miss($sformatf("code %0d from %0d", run_code(), first));
    end

    during = $sformatf("in %0d load cycles LL fell %0d times, %s, code %0d to %0d",
                       cycles, ll_falls - falls, step_counts(), first, run_code());

    // a quiet load lets the next step correct the offset
    next_step("after the chatter", 2, done);
    if (done && fast && step_to <= step_from)
      miss($sformatf("the step after the chatter went from %0d to %0d", step_from, step_to));

    tracking_end({$sformatf("%s, then the next step went from %0d to %0d, ", during, step_from,
                            step_to),
                  $sformatf("offset %0.1f LSB, model step %0.0f ns", shift_lsb, STEP)});
    case_end();
  endtask

  // LL LOW AT EVERY TICK
  task automatic ll_low_case(input string name, input int periods);
    int  first, started;
    bit  done;
    case_begin(name);
    tracking_enable(2.5, 16);
    first = run_code();
    dut.offset = dut.offset + 2.3 * dut.lsb;
    ramp_load(HEAVY_LOAD, 1000.0);
    #5000;
    if (dut.ll !== 1'b0) miss($sformatf("LL %b at %0.1f mA", dut.ll, iload * 1e3));
    started = steps_started;
    repeat (periods * RECAL_PERIOD) @(posedge clk);
    started = steps_started - started;
    if (started != 0) miss($sformatf("%0d steps started with LL low", started));
    if (run_code() != first) miss($sformatf("code %0d from %0d with LL low", run_code(), first));
    ramp_load(LIGHT_LOAD, 1000.0);
    next_step("back at the light load", 2, done);
    if (done && step_to <= step_from)
      miss($sformatf("the step at the light load went from %0d to %0d", step_from, step_to));
    tracking_end({$sformatf("%0d steps started in %0d periods at %0.1f mA with the code at %0d, ",
                            started, periods, HEAVY_LOAD * 1e3, first),
                  $sformatf("then at the light load the next step went from %0d to %0d, ",
                            step_from, step_to),
                  $sformatf("%s, model step %0.0f ns", step_counts(), STEP)});
    case_end();
  endtask

  // AN EVENT INSIDE A STEP
  // The event hits clock k of the first step after READY, counted from the rise of rcen: EN
  // falls in the middle of it, the clock stops in its high or low half for 100 us, or VINOK or
  // LL falls at moment clocks after the start (a VIN dip to SAG_LEVEL with 1 us edges, or a
  // 100 uA to 50 mA load step with 1 us edges held 12 us). A step must complete only for a clock
  // stop, with the offset inside the window, or for a flag that falls after the latch is read
  // on the edge ending clock 35; otherwise the offset is one that the next completed step moves
  // the code towards.
  task automatic step_event_case(input string name, input int kind, input real moment,
                                 input bit high_level);
    real t0, fall, crossing, update_at;
    int  clock, code, done_before;
    bit  done, after_read;
    logic [4:0] frozen;
    string what, outcome, model_steps;
    case_begin(name);
    tracking_enable(2.5, 16);
    clock = $rtoi(moment);
    after_read = moment >= 36.0;
    if (kind != CLOCK_STOP) dut.offset = dut.offset + 2.3 * dut.lsb;
    t0 = ready_time + RECAL_PERIOD * 1000.0;
    code = run_code();
    done_before = steps_done;
    fall = 0.0;

    case (kind)
      EN_LOW: begin
        wait_until(t0 + 1000.0 * clock + 100.0, "EN low");
        drop_en("EN low in the step");
        if (dut.half !== 1'b0 || steps_done != done_before)
          miss($sformatf("after EN fell: half %b, %0d steps completed", dut.half,
                         steps_done - done_before));
      end

      SUPPLY_DIP: begin
        crossing = (vin - dut.vinok_off) / (vin - SAG_LEVEL) * 1000.0;
        wait_until(t0 + 1000.0 * moment - crossing - SUPPLY_EDGE, "VIN dip");
        ramp_vin(SAG_LEVEL, 1000.0);
        #3000;
        ramp_vin(2.5, 1000.0);
        fall = vinok_fell_at;
      end

      CLOCK_STOP: begin
        wait_until(t0 + 1000.0 * clock + (high_level ? 10.0 : 510.0), "clock stop");
        clock_on = 1'b0;
        frozen = {dut.rcen, dut.raz, dut.strobe, dut.rup, dut.rwide};
        dut.step_ns = LONG_STEP;
        repeat (100) begin
          #1000;
          if ({dut.rcen, dut.raz, dut.strobe, dut.rup, dut.rwide} !== frozen ||
              run_code() != code || ready !== 1'b1)
            miss($sformatf("outputs moved with the clock stopped: %b from %b, code %0d",
                           {dut.rcen, dut.raz, dut.strobe, dut.rup, dut.rwide}, frozen,
                           run_code()));
        end
        dut.step_ns = STEP;
        #(LONG_STEP);
        clock_on = 1'b1;
      end

      LOAD_STEP_EVENT: begin
        wait_until(t0 + 1000.0 * moment - LL_LAG, "load step");
        dut.step_ns = LOAD_STEP;
        ramp_load(FULL_LOAD, 1000.0);
        #12000;
        ramp_load(LIGHT_LOAD, 1000.0);
        #5000;
        dut.step_ns = STEP;
        fall = ll_fell_at;
      end

      default: miss($sformatf("unknown event kind %0d", kind));
    endcase

    if ($abs(step_start - t0) > 1.0)
      miss($sformatf("the step started at %0.3f us, expected %0.3f us", step_start / 1e3,
                     t0 / 1e3));
    if ((kind == SUPPLY_DIP || kind == LOAD_STEP_EVENT) &&
        (fall < t0 + 1000.0 * clock || fall >= t0 + 1000.0 * (clock + 1)))
      miss($sformatf("the flag fell %0.3f us into the step, not in clock %0d", (fall - t0) / 1e3,
                     clock));

    if (kind == EN_LOW) begin
      idle(5);
      whole_enable("after EN low", uniform(boundary(1), boundary(31)));
      $display("NOTE %s: %s, %s, then a whole enable, model step %0.0f ns", name,
               $sformatf("EN fell %0.1f clocks into the step", clock + 0.5),
               $sformatf("the step aborted and the code was cleared from %0d to 0", code), STEP);
      iload = 1e-3;
      restore_model();
    end else begin
      // the update edge of the step, moved on by the stop
      update_at = t0 + (kind == CLOCK_STOP ? 139000.0 : 39000.0);
      if ($realtime < update_at) #(update_at - $realtime);
      if (kind == CLOCK_STOP || after_read) begin
        if (steps_done != done_before + 1)
          miss($sformatf("%0d steps completed, expected 1", steps_done - done_before));
        else if (step_to - step_from != (after_read ? 2 : 0))
          miss($sformatf("the step went from %0d to %0d", step_from, step_to));
        outcome = $sformatf("the step completed from %0d to %0d", step_from, step_to);
      end else begin
        if (steps_done != done_before)
          miss($sformatf("%0d steps completed, expected none", steps_done - done_before));
        if (run_code() != code) miss($sformatf("code %0d from %0d", run_code(), code));
        if (steps_done == done_before)
          outcome = $sformatf("the step aborted with code %0d", run_code());
        else
          outcome = $sformatf("the step completed with code %0d", run_code());
        next_step("the next step", 4, done);
        if (done && step_to <= step_from)
          miss($sformatf("the next step went from %0d to %0d", step_from, step_to));
        outcome = $sformatf("%s, the next completed step went from %0d to %0d", outcome, step_from,
                            step_to);
      end
      if (kind == SUPPLY_DIP)
        what = $sformatf("VINOK fell at %0.2f clocks into the step", (fall - t0) / 1e3);
      else if (kind == LOAD_STEP_EVENT)
        what = $sformatf("LL fell at %0.2f clocks into the step", (fall - t0) / 1e3);
      else if (high_level)
        what = $sformatf("clock held high for 100 us from %0.2f clocks into the step",
                         clock + 0.01);
      else
        what = $sformatf("clock held low for 100 us from %0.2f clocks into the step",
                         clock + 0.51);
      if (kind == LOAD_STEP_EVENT)
        model_steps = $sformatf("%0.0f ns, %0.0f ns through the load step", STEP, LOAD_STEP);
      else if (kind == CLOCK_STOP)
        model_steps = $sformatf("%0.0f ns, %0.0f ns while stopped", STEP, LONG_STEP);
      else
        model_steps = $sformatf("%0.0f ns", STEP);
      tracking_end($sformatf("%s, %s, %s, model step %s", what, outcome, step_counts(),
                             model_steps));
    end
    case_end();
  endtask

  // RANDOM LOAD AND LINE EDGES
  // Load edges between 0.1 and 0.9 mA and line edges between 1.8 and 3.3 V, each with 1 us
  // edges and 10 to 70 us apart, over the given completed steps with the offset inside the
  // window: no step may move the code.
  int  edge_seed = 0;
  bit  edges_on = 1'b0;
  int  edge_processes = 0;
  int  line_edges = 0, load_edges = 0, edges_in_steps = 0;

  function automatic real edge_draw(input real low, input real high);
    return low + (high - low) * (real'($unsigned($random(edge_seed))) / 4294967296.0);
  endfunction

  task automatic line_edges_run();
    edge_processes++;
    while (edges_on) begin
      #(1000.0 * edge_draw(10.0, 70.0));
      if (!edges_on) break;
      if (dut.rcen) edges_in_steps++;
      line_edges++;
      ramp_vin(vin > 2.5 ? 1.8 : 3.3, 1000.0);
    end
    edge_processes--;
  endtask

  task automatic load_edges_run();
    edge_processes++;
    while (edges_on) begin
      #(1000.0 * edge_draw(10.0, 70.0));
      if (!edges_on) break;
      if (dut.rcen) edges_in_steps++;
      load_edges++;
      ramp_load(iload > 0.5e-3 ? 0.1e-3 : 0.9e-3, 1000.0);
    end
    edge_processes--;
  endtask

  task automatic random_edges_case(input string name, input int steps, input int draw_seed);
    int  first, target, limit;
    case_begin(name);
    edge_seed = draw_seed;
    tracking_enable(1.8, 16);
    first = run_code();
    line_edges = 0;
    load_edges = 0;
    edges_in_steps = 0;
    target = steps_done + steps;
    limit = edges + 3 * steps * RECAL_PERIOD;
    edges_on = 1'b1;
    fork
      line_edges_run();
      load_edges_run();
    join_none

    while (steps_done < target && edges < limit) begin
      int seen;
      seen = steps_done;
      @(posedge clk);
      #2;
      if (steps_done != seen && step_to != step_from)
        miss($sformatf("code moved from %0d to %0d at %0.3f ms", step_from, step_to,
                       $realtime / 1e6));
    end
    edges_on = 1'b0;
    while (edge_processes > 0) #1000;
    if (steps_done < target)
      miss($sformatf("only %0d of %0d steps completed", steps_done - mark_done, steps));
    if (run_code() != first) miss($sformatf("code %0d from %0d", run_code(), first));
    ramp_vin(2.5, 1000.0);
    ramp_load(LIGHT_LOAD, 1000.0);
    #10000;

    tracking_end({$sformatf("%s, %0d line and %0d load edges, ", step_counts(), line_edges,
                            load_edges),
                  $sformatf("%0d of them started inside a step, ", edges_in_steps),
                  $sformatf("code %0d to %0d, seed %0d, model step %0.0f ns", first, run_code(),
                            draw_seed, STEP)});
    case_end();
  endtask
