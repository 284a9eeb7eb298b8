// Directed test of the controller's tracking steps in RUN at a short period.
`timescale 1ns / 1ps

module recal_tb;

  localparam int PERIOD = 40;

  // CONTROLLER
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       rstb;
  logic       comp = 1'b0;
  logic       ll = 1'b1;
  logic       vinok = 1'b1;
  logic       rcomp = 1'bx;
  logic [4:0] trim;
  logic       half, cal, v1rst, v1hold, strobe, ssfree, ssbyp, passon, biason, ready;
  logic       rcen, raz, rup, rwide;

  thuvel_ctrl #(.RECAL_PERIOD(PERIOD)) dut (.*);

  // CLOCK
  // Edges every 500 ns, rising ones at 500 ns + k us until the clock is held.
  bit clock_held = 1'b0;

  always begin
    #500;
    if (!clock_held) clk = ~clk;
  end

  // ANALOG SIDE
  // The comparator stand-in makes the search keep target_code. The residual
  // stand-in sees the residual offset in LSB less half an LSB a code step, and
  // drives a known decision only from 100 ns after STROBE rises to 10 ns after it
  // falls, so a sample at any other edge reaches the code as unknown.
  int  target_code = 16;
  real offset = 0.0;  // residual at code 32

  function automatic int code_of(logic [4:0] trim_bits, logic half_bit);
    return 2 * trim_bits + (half_bit ? 0 : 1);
  endfunction

  function automatic real residual();
    return offset - 0.5 * (code_of(trim, half) - 32);
  endfunction

  always @(*) comp = trim <= target_code;

  // flipped_strobe picks one decision of each step, counted from 0, that reads
  // the other way, as a line or load edge during that pair would make it.
  int flipped_strobe = -1;
  int strobe_index = 0;

  always @(posedge rcen) strobe_index = 0;

  always @(posedge strobe)
    if (ready) begin
      #100;
      rcomp = residual() > (rup ? 1.0 : -1.0) * (rwide ? 1.5 : 0.5);
      if (strobe_index == flipped_strobe) rcomp = !rcomp;
      strobe_index++;
    end

  always @(negedge strobe)
    if (ready) begin
      #10;
      rcomp = 1'bx;
    end

  // RESULTS
  int checks = 0;
  int failures = 0;
  int cases = 0;

  task automatic check(input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL case %0d, %s at %t", cases, detail, $realtime);
    end
  endtask

  // TRACKING
  // Clock edges are counted from the one that enters RUN, and every output is
  // judged in the middle of the clock that follows an edge.
  int  run_edge = -1;
  time last_rise = 0;

  always @(posedge clk) begin
    last_rise = $time;
    if (run_edge >= 0) run_edge++;
  end

  always @(posedge ready) run_edge = 0;
  always @(negedge ready) run_edge = -1;

  // The code may change only on a clock edge, all bits in the same time step.
  always @(trim or half)
    if (ready) begin
      check($time == last_rise, $sformatf("code change %0d away from a clock edge",
                                          code_of(trim, half)));
    end

  // Icarus 13 misjudges $isunknown of a concatenation, so the outputs are gathered first.
  logic [18:0] outputs;

  assign outputs = {trim, half, cal, v1rst, v1hold, strobe, ssfree, ssbyp, passon, biason, ready,
                    rcen, raz, rup, rwide};

  always @(negedge clk)
    if (rstb && $isunknown(outputs)) check(1'b0, $sformatf("unknown output %b", outputs));

  // Outputs of clock k of a step: {rcen, raz, strobe, rup, rwide}.
  function automatic logic [4:0] step_outputs(int k);
    int position;
    if (k < 0 || k > 31) return 5'b00000;
    if (k < 4 || k == 12 || k == 13 || k == 22 || k == 23) return 5'b11000;
    position = k < 12 ? k - 4 : k < 22 ? k - 14 : k - 24;
    return {1'b1, 1'b0, position % 2 == 1, position / 2 % 2 == 0, position >= 4};
  endfunction

  function automatic int saturate(int code);
    return code < 0 ? 0 : code > 63 ? 63 : code;
  endfunction

  // Waits for the next step and judges it clock by clock. Outputs must drop from
  // the clock after last_clock, and the code must move by delta on the edge that
  // ends clock 37.
  task automatic watch_step(input int delta, input int last_clock = 37);
    int start_code;
    int expected;
    @(negedge clk);
    while (!rcen) @(negedge clk);
    check(run_edge > 0 && run_edge % PERIOD == 0,
          $sformatf("step started %0d edges after RUN entry", run_edge));
    start_code = code_of(trim, half);
    for (int k = 0; k <= 37; k++) begin
      expected = k > last_clock ? 0 : step_outputs(k);
      check({rcen, raz, strobe, rup, rwide} == expected,
            $sformatf("clock %0d: rcen raz strobe rup rwide %b, expected %b", k,
                      {rcen, raz, strobe, rup, rwide}, expected[4:0]));
      check(ready && biason && passon && ssbyp && ssfree && !cal && !v1rst && !v1hold,
            $sformatf("sequence outputs moved at clock %0d", k));
      check(code_of(trim, half) == start_code, $sformatf("code moved at clock %0d", k));
      @(negedge clk);
    end
    check(code_of(trim, half) == saturate(start_code + delta),
          $sformatf("code %0d after the step from %0d, expected a move of %0d",
                    code_of(trim, half), start_code, delta));
    check(!rcen && !raz && !strobe && !rup && !rwide, "outputs after the step");
  endtask

  // Waits until the edge that starts the next step has passed, then for clock k.
  task automatic to_step_clock(input int k);
    @(negedge clk);
    while (!rcen) @(negedge clk);
    repeat (k) @(negedge clk);
  endtask

  task automatic enable(input int kept, input real residual_at_entry);
    en = 1'b0;
    repeat (5) @(posedge clk);
    target_code = kept;
    offset = residual_at_entry + 0.5 * (2 * kept + 1 - 32);
    en = 1'b1;
    @(posedge ready);
    @(negedge clk);
    check(trim == kept && !half, $sformatf("RUN entry code %0d%0b", trim, half));
  endtask

  task automatic pulse_flag(input bit vin_flag, input real width);
    if (vin_flag) vinok = 1'b0;
    else          ll = 1'b0;
    #(width);
    vinok = 1'b1;
    ll = 1'b1;
  endtask

  // CASES
  real inside_window[3] = '{0.3, 0.0, -0.3};
  int  fall_clocks[5] = '{0, 5, 31, 34, 36};
  real flip_residuals[4] = '{2.3, -2.3, 0.8, -0.8};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    rstb = 1'b0;
    #2000 rstb = 1'b1;

    // residual beyond +1.5 LSB: a whole LSB, then half ones, then none
    cases++;
    enable(21, 2.3);
    watch_step(2);
    watch_step(1);
    watch_step(1);
    watch_step(0);
    watch_step(0);

    // residual between 0.5 and 1.5 LSB, then inside the window
    cases++;
    enable(21, 0.8);
    watch_step(1);
    watch_step(0);

    // inside the window
    foreach (inside_window[i]) begin
      cases++;
      enable(21, inside_window[i]);
      watch_step(0);
      watch_step(0);
    end

    // mirror cases
    cases++;
    enable(21, -0.8);
    watch_step(-1);
    watch_step(0);
    cases++;
    enable(21, -2.3);
    watch_step(-2);
    watch_step(-1);
    watch_step(-1);
    watch_step(0);

    // mid-scale carry, 31 to 32, switches all six cells
    cases++;
    enable(15, 0.8);
    watch_step(1);
    check(trim == 5'd16 && half, "carry from code 31 to 32");

    // saturation at both ends
    cases++;
    enable(31, 3.0);
    watch_step(0);
    cases++;
    enable(0, -3.0);
    watch_step(-2);
    watch_step(0);
    cases++;
    enable(31, 0.8);
    watch_step(0);

    // A 50 ns fall of ll or vinok between two clock edges ends the step two
    // clocks later. From clock 36 on, a fall comes after the latch is read.
    foreach (fall_clocks[i]) begin
      int k;
      k = fall_clocks[i];
      cases++;
      enable(21, 2.3);
      fork
        watch_step(k == 36 ? 2 : 0, k + 2);
        begin
          to_step_clock(k);
          #200;
          pulse_flag(1'b0, 50.0);
        end
      join
      watch_step(k == 36 ? 1 : 2);
    end
    cases++;
    enable(21, 2.3);
    fork
      watch_step(0, 11);
      begin
        to_step_clock(9);
        #300;
        pulse_flag(1'b1, 50.0);
      end
    join
    watch_step(2);

    // ll or vinok low over a clock edge: the synchronised flag ends the step
    cases++;
    enable(21, 2.3);
    fork
      watch_step(0, 17);
      begin
        to_step_clock(15);
        #200;
        pulse_flag(1'b0, 1000.0);
      end
    join
    watch_step(2);

    // ticks with ll or vinok low start no step
    for (int i = 0; i < 2; i++) begin
      cases++;
      enable(21, 2.3);
      if (i == 0) ll = 1'b0;
      else        vinok = 1'b0;
      repeat (3 * PERIOD + 5) begin
        @(negedge clk);
        check(!rcen && !raz && !strobe, "a step started with a flag low");
      end
      check(code_of(trim, half) == 43, "code moved with a flag low");
      ll = 1'b1;
      vinok = 1'b1;
      watch_step(2);
    end

    // EN low inside a step: OFF, code cleared, then a whole enable
    cases++;
    enable(21, 2.3);
    to_step_clock(10);
    #200;
    en = 1'b0;
    repeat (3) @(negedge clk);
    check(!ready && !rcen && !raz && !strobe && !rup && !rwide && trim == 0 && !half,
          "outputs three clocks after EN fell in a step");
    enable(21, 2.3);
    watch_step(2);

    // RSTB low inside a step: every output low at once
    cases++;
    enable(21, 2.3);
    to_step_clock(20);
    #200;
    rstb = 1'b0;
    #1;
    check(!ready && !rcen && !raz && !strobe && !rup && !rwide && trim == 0 && !half,
          "outputs just after RSTB fell in a step");
    #2000;
    rstb = 1'b1;
    @(posedge ready);
    watch_step(2);

    // clock held low or high inside a step: everything waits, then the step ends
    for (int i = 0; i < 2; i++) begin
      logic [4:0] frozen;
      cases++;
      enable(21, 2.3);
      fork
        watch_step(2);
        begin
          to_step_clock(9);
          if (i == 1) #500;
          #10;
          clock_held = 1'b1;
          frozen = {rcen, raz, strobe, rup, rwide};
          repeat (200) begin
            #1000;
            check({rcen, raz, strobe, rup, rwide} == frozen && ready,
                  "outputs moved with the clock held");
          end
          clock_held = 1'b0;
        end
      join
    end

    // a fall of ll while the clock is held still ends the step
    cases++;
    enable(21, 2.3);
    fork
      watch_step(0, 21);
      begin
        to_step_clock(19);
        #10;
        clock_held = 1'b1;
        #50000;
        pulse_flag(1'b0, 50.0);
        #50000;
        clock_held = 1'b0;
      end
    join
    watch_step(2);

    // One decision that disagrees with the other five of its threshold pair
    // stops a move at that pair's size.
    foreach (flip_residuals[i])
      for (int flipped = 0; flipped < 12; flipped++) begin
        cases++;
        enable(21, flip_residuals[i]);
        flipped_strobe = flipped;
        watch_step(flipped % 4 < 2 ? 0 : flip_residuals[i] > 0.0 ? 1 : -1);
        flipped_strobe = -1;
      end

    // no reversal at a fixed offset near the window's edges
    for (int point = 0; point < 21; point++) begin
      real start;
      int  direction;
      int  previous;
      start = -1.0 + 0.1 * point + 0.013;
      cases++;
      enable(16, start);
      direction = 0;
      repeat (4) begin
        previous = code_of(trim, half);
        watch_step(residual() > 1.5 ? 2 : residual() > 0.5 ? 1 :
                   residual() < -1.5 ? -2 : residual() < -0.5 ? -1 : 0);
        if (code_of(trim, half) != previous) begin
          check(direction == 0 || direction == (code_of(trim, half) > previous ? 1 : -1),
                $sformatf("code reversed from a residual of %.3f LSB", start));
          direction = code_of(trim, half) > previous ? 1 : -1;
        end
      end
      check(residual() >= -0.5 && residual() <= 0.5,
            $sformatf("residual %.3f LSB left after four steps from %.3f", residual(), start));
    end

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung case must end the run
  initial begin
    #200ms;
    $display("FAIL the test did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
