// Real-number model of the Thuvel regulator around its unchanged controller.
`timescale 1ns / 1ps

module thuvel_model #(
  parameter string PARAMS = "",  // parameter file of name value lines, from the model bench
  parameter real   STEP   = 0.25 // integration step, ns
) (
  input  real        vin,
  input  real        vddd,
  input  real        vref,
  input  real        iload,  // load current, A
  output real        vout,
  input  logic       clk,
  input  logic       en,
  output logic       ready,
  output logic [4:0] trim
);

  // PARAMETERS
  // Typical values stand until the parameter file is read. The model bench writes
  // that file at every corner from its block runs.

  // supply monitor and bias
  real vin_on      = 1.65;     // VIN trip, rising, V
  real vin_off     = 1.22;     // VIN trip, falling, V
  real vddd_on     = 0.80;     // VDDD trip, rising, V
  real vddd_off    = 0.72;     // VDDD trip, falling, V
  real t_bias      = 5.4e-6;   // bias start after BIASON, s
  real iq_run      = 59e-6;    // VIN current less the load in RUN, A
  real iq_cal      = 40e-6;    // VIN current in BIAS and CAL, A
  real i_off       = 10e-9;    // VIN current with EN low, A

  // trim DAC and comparator
  real lsb         = 1.09e-3;  // one code step, referred to the input, V
  real half_cell   = 0.545e-3; // half-LSB cell, V
  real comp_offset = 0.0;      // comparator offset referred to the input, V

  // soft-start
  real tau_ss      = 7.4e-6;   // Rss Css, s

  // divider and output
  real beta        = 0.41667;  // FB over VOUT
  real r_div       = 480e3;    // divider, ohm
  real c_vout      = 226e-12;  // VOUT to ground with VG held, F
  real c_ext       = 0.0;      // external load capacitance, F

  // pass device: EKV saturation current and a triode limit
  real pass_is     = 0.30;     // specific current, A
  real pass_vt     = 0.55;     // threshold, V
  real pass_nut    = 0.045;    // n UT, V
  real pass_ron    = 1.9;      // resistance with VG at ground, wires included, ohm

  // gate node
  real c_vg        = 26.9e-12; // VG to ground with VOUT held, F
  real c_miller    = 18.2e-12; // the part of it that goes to VOUT, F
  real g_vg        = 0.75e-6;  // driver output conductance to VIN, S

  // main path: VOUT error to current into VG, one zero and two poles
  real g_loop      = 0.0106;   // DC transconductance, A/V
  real f_p1        = 1.2e3;    // Hz
  real f_z         = 200e3;    // Hz
  real f_p2        = 6e6;      // Hz
  real i_sink      = 5.4e-6;   // gate slew limit, falling, A
  real i_source    = 10e-6;    // gate slew limit, rising, A

  // class-B detectors: current into VG against the output's slope
  real fall_gain   = 40e-12;   // sink per V/s of falling VOUT, A s/V
  real fall_th     = 1.5e6;    // dead zone, V/s
  real fall_tau    = 5e-9;     // response, s
  real fall_max    = 300e-6;   // limit, A
  real rise_gain   = 40e-12;   // source per V/s of rising VOUT, A s/V
  real rise_th     = 1.5e6;    // dead zone, V/s
  real rise_tau    = 5e-9;     // response, s
  real rise_max    = 300e-6;   // limit, A

  // line rejection at 1 kHz
  real psr_1k_db   = 84.0;     // dB
  real vin_nom     = 2.5;      // V

  // raw input offset of the error amplifier, V; a testbench may set it before EN rises
  real offset      = 0.0;

  // PARAMETER FILE
  initial begin
    integer file, count;
    string  name;
    real    value;
    if (PARAMS != "") begin
      file = $fopen(PARAMS, "r");
      if (file == 0) $fatal(1, "thuvel_model: cannot open %s", PARAMS);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count != 2) $fatal(1, "thuvel_model: unreadable line in %s", PARAMS);
        case (name)
          "vin_on":      vin_on      = value;
          "vin_off":     vin_off     = value;
          "vddd_on":     vddd_on     = value;
          "vddd_off":    vddd_off    = value;
          "t_bias":      t_bias      = value;
          "iq_run":      iq_run      = value;
          "iq_cal":      iq_cal      = value;
          "i_off":       i_off       = value;
          "lsb":         lsb         = value;
          "half_cell":   half_cell   = value;
          "comp_offset": comp_offset = value;
          "tau_ss":      tau_ss      = value;
          "beta":        beta        = value;
          "r_div":       r_div       = value;
          "c_vout":      c_vout      = value;
          "c_ext":       c_ext       = value;
          "pass_is":     pass_is     = value;
          "pass_vt":     pass_vt     = value;
          "pass_nut":    pass_nut    = value;
          "pass_ron":    pass_ron    = value;
          "c_vg":        c_vg        = value;
          "c_miller":    c_miller    = value;
          "g_vg":        g_vg        = value;
          "g_loop":      g_loop      = value;
          "f_p1":        f_p1        = value;
          "f_z":         f_z         = value;
          "f_p2":        f_p2        = value;
          "i_sink":      i_sink      = value;
          "i_source":    i_source    = value;
          "fall_gain":   fall_gain   = value;
          "fall_th":     fall_th     = value;
          "fall_tau":    fall_tau    = value;
          "fall_max":    fall_max    = value;
          "rise_gain":   rise_gain   = value;
          "rise_th":     rise_th     = value;
          "rise_tau":    rise_tau    = value;
          "rise_max":    rise_max    = value;
          "psr_1k_db":   psr_1k_db   = value;
          "vin_nom":     vin_nom     = value;
          "offset":      offset      = value;
          default: $fatal(1, "thuvel_model: unknown parameter %s in %s", name, PARAMS);
        endcase
      end
      $fclose(file);
    end
  end

  // SUPPLY MONITOR
  // Hysteresis on both supplies, as in supgood. Below it the controller is held in
  // reset and every level shifter sits on its off side.
  logic vin_good = 1'b0, vddd_good = 1'b0, rstb;

  always @(vin, vddd) begin
    if (vin > vin_on) vin_good = 1'b1;
    else if (vin < vin_off) vin_good = 1'b0;
    if (vddd > vddd_on) vddd_good = 1'b1;
    else if (vddd < vddd_off) vddd_good = 1'b0;
  end

  assign rstb = vin_good && vddd_good;

  // CONTROLLER
  logic       comp = 1'b0;
  logic [4:0] code;
  logic       half, cal, v1rst, v1hold, strobe, ssfree, ssbyp, passon, biason, ready_int;

  thuvel_ctrl u_ctrl (
    .clk    (clk),
    .en     (en),
    .rstb   (rstb),
    .comp   (comp),
    .trim   (code),
    .half   (half),
    .cal    (cal),
    .v1rst  (v1rst),
    .v1hold (v1hold),
    .strobe (strobe),
    .ssfree (ssfree),
    .ssbyp  (ssbyp),
    .passon (passon),
    .biason (biason),
    .ready  (ready_int)
  );

  // logic outputs sit at ground without VDDD
  assign trim  = vddd_good ? code : 5'd0;
  assign ready = vddd_good && ready_int;

  // the analog side sees the controller only through level shifters held off by RSTB
  logic a_half, a_passon, a_biason, a_ssfree, a_ssbyp;

  assign a_half   = rstb && half;
  assign a_passon = rstb && passon;
  assign a_biason = rstb && biason;
  assign a_ssfree = rstb && ssfree;
  assign a_ssbyp  = rstb && ssbyp;

  // BIAS
  real bias_time = 0.0;  // time since BIASON, s
  logic bias_ok;

  assign bias_ok = a_biason && bias_time >= t_bias;

  // TRIM DAC
  // A higher code lowers V1, the half cell raises it; code 16 with the half cell on is
  // zero shift, so in RUN code c shifts the input by (c - 15.5) LSB.
  function automatic real dac_shift(input logic [4:0] c, input logic h);
    dac_shift = (real'(c) - 15.5) * lsb - (h ? half_cell : 0.0);
  endfunction

  real residual;  // VREF - V(FB) that the offset leaves in regulation, V

  always_comb residual = offset - dac_shift(code, a_half);

  // COMPARATOR
  // V1 ends above VD when the residual is positive; the decision is latched at STROBE.
  always @(posedge strobe or negedge bias_ok)
    if (!bias_ok) comp <= 1'b0;
    else          comp <= #10 (residual + comp_offset > 0.0);

  // ANALOG STATE
  real refi   = 0.0;  // soft-start output, V
  real vsg    = 0.0;  // pass source to gate, V
  real y1     = 0.0;  // main path after its first pole, A
  real y2     = 0.0;  // main path after its zero and second pole, A
  real i_fall = 0.0;  // detector currents, A
  real i_rise = 0.0;
  real slope  = 0.0;  // dVOUT/dt, V/s
  real vin_last;
  real ipass;         // pass current, A
  real iin;           // VIN current, A, for the chip's power budget

  initial begin
    vout     = 0.0;
    vin_last = 0.0;
  end

  // pass device in saturation, and its triode limit near dropout
  function automatic real pass_current(input real source_gate, input real source_drain);
    real saturated, knee;
    saturated = pass_is * ln_square((source_gate - pass_vt) / (2.0 * pass_nut));
    knee = saturated * pass_ron + 1e-6;
    pass_current = source_drain > 0.0 ? saturated * tanh_of(source_drain / knee) : 0.0;
  endfunction

  function automatic real ln_square(input real x);
    real l;
    l = x > 30.0 ? x : $ln(1.0 + $exp(x));
    ln_square = l * l;
  endfunction

  function automatic real tanh_of(input real x);
    real e;
    e = $exp(-2.0 * (x > 20.0 ? 20.0 : x));
    tanh_of = (1.0 - e) / (1.0 + e);
  endfunction

  function automatic real clip(input real x, input real low, input real high);
    clip = x < low ? low : (x > high ? high : x);
  endfunction

  function automatic real settle(input real rate, input real dt);
    settle = 1.0 - $exp(-dt * rate);
  endfunction

  // INTEGRATION
  always #(STEP) begin : step
    real dt, target, error, i_main, i_gate, i_out, c_total, det, dvin, dvout, dvg, y1_last;
    dt = STEP * 1e-9;

    // bias
    if (a_biason) bias_time = bias_time + dt;
    else          bias_time = 0.0;

    // soft-start
    if (a_ssbyp)       refi = vref;
    else if (a_ssfree) refi = refi + (vref - refi) * settle(1.0 / tau_ss, dt);
    else               refi = 0.0;

    // error at VOUT; the line term stands for the loop's finite rejection at low frequency
    target = (refi - (a_passon ? residual : 0.0)) / beta
           + $pow(10.0, -psr_1k_db / 20.0) * (vin - vin_nom);
    error  = target - vout;

    // main path, held at the gate's slew limits
    y1_last = y1;
    y1 = clip(y1 + (g_loop * error - y1) * settle(6.2831853 * f_p1, dt), -i_source, i_sink);
    y2 = y2 + (y1 + (y1 - y1_last) / (6.2831853 * f_z * dt) - y2) * settle(6.2831853 * f_p2, dt);
    y2 = clip(y2, -i_source, i_sink);
    if (!a_passon || !bias_ok) begin
      y1 = 0.0;
      y2 = 0.0;
    end
    i_main = y2;  // positive sinks from VG, which raises VSG

    // class-B detectors on the output's slope, with their dead zones
    det = slope < -fall_th ? fall_gain * (-slope - fall_th) : 0.0;
    i_fall = i_fall + (clip(det, 0.0, fall_max) - i_fall) * settle(1.0 / fall_tau, dt);
    det = slope > rise_th ? rise_gain * (slope - rise_th) : 0.0;
    i_rise = i_rise + (clip(det, 0.0, rise_max) - i_rise) * settle(1.0 / rise_tau, dt);
    if (!a_passon) begin
      i_fall = 0.0;
      i_rise = 0.0;
    end

    // node equations
    //   VOUT: Cvout dVo - Cm dVg = i_out dt
    //   VG:   Cvg dVg - Cm dVo - (Cvg - Cm) dVin = -i_gate dt
    ipass  = a_passon ? pass_current(vsg, vin - vout) : 0.0;
    // the load fades below 50 mV, so that a current load cannot pull VOUT below ground
    i_out  = ipass - iload * tanh_of((vout > 0.0 ? vout : 0.0) / 0.05) - vout / r_div;
    i_gate = i_main + i_fall - i_rise - g_vg * vsg;
    dvin = vin - vin_last;
    vin_last = vin;
    c_total = c_vout + c_ext;
    dvout = (i_out * dt * c_vg + c_miller * ((c_vg - c_miller) * dvin - i_gate * dt))
          / (c_total * c_vg - c_miller * c_miller);
    dvg = (c_miller * dvout + (c_vg - c_miller) * dvin - i_gate * dt) / c_vg;

    vout  = vout + dvout;
    vsg   = a_passon ? clip(vsg + dvin - dvg, 0.0, vin) : 0.0;
    slope = dvout / dt;

    // supply current
    if (!a_biason)     iin = i_off;
    else if (a_passon) iin = iq_run + ipass;
    else               iin = iq_cal;
  end

endmodule
