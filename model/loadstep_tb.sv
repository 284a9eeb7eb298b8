// Load step of the loadstep bench, applied to the model once it is in RUN.
`timescale 1ns / 1ps

module loadstep_tb #(
  parameter PARAM_FILE = "",
  parameter WAVE   = "loadstep_model.txt",
  parameter real   VDD    = 2.5
);

  real vin = 0.0, vddd = 0.0, vref = 0.5, iload = 100e-6, vout;
  logic clk = 1'b0, en = 1'b0, ready;
  logic [4:0] trim;

  thuvel_model #(.PARAMS(PARAM_FILE), .STEP(0.1)) dut (.*);

  always #500 clk = ~clk;

  // SUPPLIES AND ENABLE
  initial begin
    #1000  vin = VDD;
    vddd = 1.2;
    #9000  en = 1'b1;
  end

  // LOAD STEP
  // 100 uA to 50 mA and back with 1 us edges, from 5 us after START as in the transistor bench
  localparam real START = 170e3;  // ns
  real t, v0_sum = 0.0, vmin = 10.0;
  real v1_sum = 0.0, vpeak = 0.0, vlow = 10.0;  // release: VOUT before it, its peak, the lowest after the peak
  integer v0_count = 0, v1_count = 0, wave, n = 0;

  // a coarse step through the enable sequence, a fine one from 5 us before the step
  initial begin
    dut.step_ns = 2.0;
    #(START - 5000.0) dut.step_ns = 0.1;
  end

  initial begin
    wave = $fopen(WAVE, "w");
    #(START);
    repeat (320000) begin
      #0.1;
      t = ($realtime - START) * 1e-9;
      if (t < 5e-6)       iload = 100e-6;
      else if (t < 6e-6)  iload = 100e-6 + (50e-3 - 100e-6) * (t - 5e-6) / 1e-6;
      else if (t < 18e-6) iload = 50e-3;
      else if (t < 19e-6) iload = 50e-3 - (50e-3 - 100e-6) * (t - 18e-6) / 1e-6;
      else                iload = 100e-6;
      if (t >= 3e-6 && t < 5e-6) begin
        v0_sum = v0_sum + vout;
        v0_count = v0_count + 1;
      end
      if (t >= 5e-6 && vout < vmin) vmin = vout;
      if (t >= 16e-6 && t < 18e-6) begin
        v1_sum = v1_sum + vout;
        v1_count = v1_count + 1;
      end
      if (t >= 18e-6) begin
        if (vout > vpeak) begin
          vpeak = vout;
          vlow = vout;
        end else if (vout < vlow) vlow = vout;
      end
      if (n % 10 == 0) $fdisplay(wave, "%.4e %.6f %.6f", t, vout, vin - dut.vsg);
      n = n + 1;
    end
    $fclose(wave);
    if (!ready) $fatal(1, "loadstep_tb: READY is low at the load step");
    $display("model_v0 = %.6f", v0_sum / v0_count);
    $display("model_vmin = %.6f", vmin);
    $display("model_undershoot_mv = %.3f", (v0_sum / v0_count - vmin) * 1e3);
    $display("model_release_overshoot_mv = %.3f", (vpeak - v1_sum / v1_count) * 1e3);
    $display("model_release_dip_mv = %.3f", (v1_sum / v1_count - vlow) * 1e3);
    $finish;
  end

endmodule
