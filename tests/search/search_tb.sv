// Self-checking test of the controller's sequence and trim search.
`timescale 1ns / 1ps

module search_tb;

  // CLOCK EDGES AFTER EN RISES
  localparam int BIAS_EDGE     = 3;
  localparam int CAL_EDGE      = 51;
  localparam int SS_RESET_EDGE = 72;
  localparam int RAMP_EDGE     = 74;
  localparam int RUN_EDGE      = 138;
  localparam int EDGE_LIMIT    = 160;

  // CONTROLLER
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       rstb = 1'b1;
  logic       comp = 1'b0;
  logic       ll = 1'b1;
  logic       vinok = 1'b1;
  logic       rcomp = 1'b0;
  logic [4:0] trim;
  logic       half, cal, v1rst, v1hold, strobe, ssfree, ssbyp, passon, biason, ready;
  logic       rcen, raz, rup, rwide;
  logic [9:0] controls;

  thuvel_ctrl dut (.*);

  assign controls = {ready, biason, passon, ssbyp, ssfree, strobe, v1hold, v1rst, cal, half};

  always #500 clk = ~clk;

  // ANALOG SIDE MODEL
  real offset_lsb = 0.0;  // raw input offset
  real polarity = 1.0;    // -1 for a reversed DAC
  real v1 = 0.0;          // V1 - VR in LSB clocks
  logic decision = 1'b0;

  function automatic real dac_shift(logic [4:0] code);
    return polarity * ($itor(code) - 15.5);
  endfunction

  // V1 is reset in the first clock of a bit and integrates until the strobe.
  always @(negedge clk)
    if (v1rst)
      v1 = 0.0;
    else if (cal && !strobe)
      v1 = v1 + offset_lsb - dac_shift(trim) + (half ? 0.5 : 0.0);

  // The latch holds its decision only while the strobe is high. Outside it the
  // output is driven to the opposite value, so a sample at any other edge shows.
  always @(posedge strobe) begin
    decision = v1 > 0.0;
    comp <= #100 decision;
  end

  always @(negedge strobe)
    comp <= #20 ~decision;

  // RESULTS
  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // EXPECTED SEQUENCE
  // Control outputs after clock edge k of an enable, taken from the state table.
  function automatic logic [9:0] expected_controls(int k);
    logic r, b, p, sb, sf, st, vh, vr, c, h;
    int   n;

    {r, b, p, sb, sf, st, vh, vr, c, h} = '0;
    if (k >= BIAS_EDGE) b = 1'b1;
    if (k >= BIAS_EDGE && k < CAL_EDGE) begin
      vr = 1'b1;
      sf = 1'b1;
      c  = 1'b1;
    end

    if (k >= CAL_EDGE && k < SS_RESET_EDGE) begin
      n  = k - CAL_EDGE;
      c  = 1'b1;
      sf = 1'b1;
      sb = 1'b1;
      h  = n < 20;
      vr = n < 20 && n % 4 == 0;
      st = n < 20 && n % 4 == 3;
    end

    if (k >= SS_RESET_EDGE && k < RAMP_EDGE) begin
      vh = 1'b1;
      sf = k == SS_RESET_EDGE;
    end

    if (k >= RAMP_EDGE) begin
      p  = 1'b1;
      sf = k > RAMP_EDGE;
    end

    if (k >= RUN_EDGE) begin
      sb = 1'b1;
      r  = 1'b1;
    end

    return {r, b, p, sb, sf, st, vh, vr, c, h};
  endfunction

  int sequence_errors = 0;
  int sequence_runs = 0;
  string sequence_detail = "";

  task automatic sequence_error(input string detail);
    if (sequence_errors == 0) sequence_detail = detail;
    sequence_errors++;
  endtask

  // Icarus 13 reports a concatenation holding a continuously assigned variable
  // as unknown under $isunknown, so the parts are tested one at a time.
  function automatic bit outputs_unknown();
    return $isunknown(trim) || $isunknown(controls);
  endfunction

  function automatic bit all_off();
    return !outputs_unknown() && trim == 5'd0 && controls == 10'd0;
  endfunction

  // ONE ENABLE
  // Raises EN half a clock before an edge, checks every output after each edge
  // up to READY, reads the kept code and powers down again.
  task automatic enable_once(input real x, input real sign, output logic [4:0] code);
    int n, bit_index;

    offset_lsb = x;
    polarity   = sign;
    @(negedge clk);
    en = 1'b1;
    sequence_runs++;

    for (int k = 1; k <= RUN_EDGE; k++) begin
      @(posedge clk);
      #1;
      if (outputs_unknown() || controls !== expected_controls(k))
        sequence_error($sformatf("x = %0.2f edge %0d: outputs %b, expected %b",
                                 x, k, controls, expected_controls(k)));

      // trial bit set and lower bits clear in the first clock of each bit
      n = k - CAL_EDGE;
      if (n >= 0 && n < 20 && n % 4 == 0) begin
        bit_index = 4 - n / 4;
        if (!trim[bit_index] || (trim & ((5'd1 << bit_index) - 5'd1)) != 5'd0)
          sequence_error($sformatf("x = %0.2f edge %0d: trim %b with trial bit %0d",
                                   x, k, trim, bit_index));
      end
      if (k < CAL_EDGE && trim != 5'd0)
        sequence_error($sformatf("x = %0.2f edge %0d: trim %b before CAL", x, k, trim));
    end

    code = trim;

    @(negedge clk);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    if (!all_off())
      sequence_error($sformatf("x = %0.2f: outputs %b %b three edges after EN fell",
                               x, trim, controls));
    repeat (2) @(posedge clk);
  endtask

  // SWEEP SETTINGS
  real sweep_start, sweep_stop, sweep_step;
  int  sweep_points;

  task automatic read_settings(input string path);
    int    fd, count;
    string key;
    real   value;
    string names[3] = '{"start", "stop", "step"};
    real   values[3];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ERROR cannot open sweep settings %s", path);

    foreach (names[i]) begin
      count = $fscanf(fd, "%s %f\n", key, value);
      if (count != 2 || key != names[i])
        $fatal(1, "ERROR sweep settings %s: expected '%s VALUE' as entry %0d", path, names[i], i + 1);
      values[i] = value;
    end
    $fclose(fd);

    sweep_start = values[0];
    sweep_stop  = values[1];
    sweep_step  = values[2];
    if (sweep_step <= 0.0 || sweep_stop <= sweep_start)
      $fatal(1, "ERROR sweep settings %s: empty range", path);
    sweep_points = $rtoi((sweep_stop - sweep_start) / sweep_step + 0.5) + 1;
    if (sweep_points > 10000)
      $fatal(1, "ERROR sweep settings %s: %0d points", path, sweep_points);
  endtask

  // SWEEP
  // Ties at a code boundary end exactly 0.5 LSB away, so a small tolerance is allowed.
  localparam real TIE_TOLERANCE = 1e-9;

  task automatic sweep(input real sign, output real largest, output int errors,
                       output string detail);
    real         x, residual;
    logic [4:0]  code;

    largest = 0.0;
    errors  = 0;
    detail  = "";
    for (int i = 0; i < sweep_points; i++) begin
      x = sweep_start + i * sweep_step;
      enable_once(x, sign, code);
      residual = x - dac_shift(code);
      if ($abs(x) <= 15.5 + TIE_TOLERANCE) begin
        if ($abs(residual) > $abs(largest)) largest = residual;
        if ($abs(residual) > 0.5 + TIE_TOLERANCE) begin
          if (errors == 0) detail = $sformatf("x = %0.2f code %0d residual %0.3f", x, code, residual);
          errors++;
        end
      end else if (sign > 0.0 && code != (x > 0.0 ? 5'd31 : 5'd0)) begin
        if (errors == 0) detail = $sformatf("x = %0.2f code %0d beyond the span", x, code);
        errors++;
      end
    end
  endtask

  // MAIN
  string       settings_path;
  logic [4:0]  code;
  real         largest_normal, largest_reversed;
  int          errors;
  string       detail;

  initial begin
    if (!$value$plusargs("settings=%s", settings_path))
      $fatal(1, "ERROR no +settings=FILE given");
    read_settings(settings_path);
    $display("sweep_points = %0d", sweep_points);

    // reset clears every output without a clock edge
    #200;
    rstb = 1'b0;
    #1;
    report("reset_outputs", all_off(), $sformatf("outputs %b %b", trim, controls));
    repeat (3) @(posedge clk);
    #1;
    report("reset_held", all_off(), $sformatf("outputs %b %b", trim, controls));
    @(negedge clk);
    rstb = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    report("idle_off", all_off(), $sformatf("outputs %b %b", trim, controls));

    // codes at the ends and at the zero shift
    enable_once(-15.7, 1.0, code);
    report("code_0", code == 5'd0, $sformatf("x = -15.7 gave code %0d", code));
    enable_once(-0.6, 1.0, code);
    report("code_15", code == 5'd15, $sformatf("x = -0.6 gave code %0d", code));
    enable_once(0.3, 1.0, code);
    report("code_16", code == 5'd16, $sformatf("x = 0.3 gave code %0d", code));
    enable_once(15.3, 1.0, code);
    report("code_31", code == 5'd31, $sformatf("x = 15.3 gave code %0d", code));
    enable_once(-7.2, 1.0, code);
    report("code_negative", code == 5'd8, $sformatf("x = -7.2 gave code %0d", code));
    enable_once(9.45, 1.0, code);
    report("code_positive", code == 5'd25, $sformatf("x = 9.45 gave code %0d", code));

    // EN falls in the middle of the search
    offset_lsb = 3.3;
    polarity   = 1.0;
    @(negedge clk);
    en = 1'b1;
    repeat (CAL_EDGE + 9) @(posedge clk);
    #200;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    report("en_abort", all_off(), $sformatf("outputs %b %b three edges after EN fell", trim, controls));
    repeat (10) @(posedge clk);
    #1;
    report("en_abort_held", all_off(), $sformatf("outputs %b %b", trim, controls));
    enable_once(3.3, 1.0, code);
    report("en_abort_restart", code == 5'd19, $sformatf("x = 3.3 gave code %0d", code));

    // RSTB falls in the middle of the search, between clock edges
    @(negedge clk);
    en = 1'b1;
    repeat (CAL_EDGE + 13) @(posedge clk);
    #300;
    rstb = 1'b0;
    #5;
    report("rstb_abort", all_off(), $sformatf("outputs %b %b 5 ns after RSTB fell", trim, controls));
    repeat (5) @(posedge clk);
    #1;
    report("rstb_abort_held", all_off(), $sformatf("outputs %b %b", trim, controls));

    // with EN still high the sequence restarts two edges later than from EN
    @(negedge clk);
    rstb = 1'b1;
    begin : restart
      int edges;
      edges = 0;
      while (!ready && edges < EDGE_LIMIT) begin
        @(posedge clk);
        #1;
        edges++;
      end
      report("rstb_restart", ready && edges == RUN_EDGE + 2 && trim == 5'd19,
             $sformatf("READY after %0d edges with code %0d", edges, trim));
    end
    @(negedge clk);
    en = 1'b0;
    repeat (5) @(posedge clk);

    // sweeps of both DAC polarities
    sweep(1.0, largest_normal, errors, detail);
    $display("normal_max_residual_lsb = %0.4f", $abs(largest_normal));
    report("sweep_normal", errors == 0, $sformatf("%0d points out, first %s", errors, detail));

    sweep(-1.0, largest_reversed, errors, detail);
    $display("reversed_max_residual_lsb = %0.4f", $abs(largest_reversed));
    report("sweep_reversed_detected", $abs(largest_reversed) > 2.0,
           $sformatf("largest residual %0.3f", largest_reversed));

    $display("sequence_runs = %0d", sequence_runs);
    report("sequence", sequence_errors == 0,
           $sformatf("%0d errors, first %s", sequence_errors, sequence_detail));

    $display("DONE %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
