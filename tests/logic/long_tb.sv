// Long tracking runs of the controller around the real-number model, one case a run.
`timescale 1ns / 1ps

module long_tb #(
  parameter PARAM_FILE = "model/thuvel_tt.params",
  parameter int RECAL_PERIOD = 65536  // product period; the random edges need 40
);

  `include "bench.svh"
  `include "tracking.svh"

  string which;
  int    period_needed;

  initial begin
    if (!$value$plusargs("case=%s", which)) $fatal(1, "long_tb: no +case=NAME");
    period_needed = which == "random_edges_10000_steps" ? 40 : 65536;
    if (RECAL_PERIOD != period_needed)
      $fatal(1, "long_tb: %s runs at a period of %0d clocks, this image has %0d", which,
             period_needed, RECAL_PERIOD);

    #2000;
    ramp_vddd(1.2, 2000.0);
    ramp_vin(2.5, 5000.0);
    #5000;

    if (which == "vin_sag_1s")
      sag_case(which, 1e9);
    else if (which == "drift_up_20_periods")
      drift_case(which, 5.0, 20);
    else if (which == "random_edges_10000_steps")
      random_edges_case(which, 10000, 401);
    else
      $fatal(1, "long_tb: unknown case %s", which);

    $display("NOTE %s: %0.1f ms simulated", which, $realtime / 1e6);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
