// Real-number model of the Thuvel regulator around its unchanged controller.
`timescale 1ns / 1ps

module thuvel_model #(
  parameter        PARAMS = "",  // parameter file of name value lines, from the model bench
  parameter real   STEP   = 0.25, // integration step, ns
  parameter int    RECAL_PERIOD = 65536  // controller's clocks between tracking steps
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
  // The values below are the model bench's at tt (model/thuvel_tt.params) and stand until a
  // parameter file is read. The model bench writes that file at every corner from its block runs.

  // supply monitor and bias
  real vin_on      = 1.691;      // VIN trip, rising, V
  real vin_off     = 1.158;      // VIN trip, falling, V
  real vddd_on     = 0.8123;     // VDDD trip, rising, V
  real vddd_off    = 0.7093;     // VDDD trip, falling, V
  real t_bias      = 4.819e-07;  // bias start after BIASON, s
  real iq_run      = 5.907e-05;  // VIN current less the load in RUN, A
  real iq_cal      = 5.907e-05;  // VIN current in BIAS and CAL, A
  real i_off       = 1.337e-06;  // VIN current with EN low, A

  // trim DAC and comparator
  real lsb         = 0.001102;   // one code step, referred to the input, V
  real half_cell   = 0.0005493;  // half-LSB cell, V
  real comp_offset = 0.0;        // comparator offset referred to the input, V

  // soft-start
  real tau_ss      = 7.903e-06;  // Rss Css, s

  // divider and output
  real beta        = 0.4166;     // FB over VOUT
  real r_div       = 480e3;      // divider, ohm
  real c_vout      = 2.253e-10;  // VOUT to ground with VG held, F
  real c_ext       = 0.0;        // external load capacitance, F

  // pass device: VSG at fixed currents in saturation, a DIBL term and a triode limit
  localparam int PASS_POINTS = 17;
  real pass_log_current [PASS_POINTS];  // ln of the table's currents
  real pass_vsg [PASS_POINTS];          // VSG at each, V
  real pass_vsg_typical [PASS_POINTS] = '{0.4904, 0.5184, 0.5578, 0.5909, 0.6291, 0.6921, 0.7546,
                                          0.7997, 0.8367, 0.8687, 0.8974, 0.9236, 0.9479, 0.9706,
                                          0.9921, 1.0321, 1.0689};
  real pass_table [PASS_POINTS] = '{100e-6, 200e-6, 500e-6, 1e-3, 2e-3, 5e-3, 10e-3, 15e-3, 20e-3,
                                    25e-3, 30e-3, 35e-3, 40e-3, 45e-3, 50e-3, 60e-3, 70e-3};
  real pass_ron    = 1.93;       // resistance with VG at ground, wires included, ohm
  real pass_dibl   = 0.005152;   // VSG worth one volt of VSD, drain-induced barrier lowering
  real pass_vsd    = 1.3;        // VSD at which the saturation current was taken, V

  // gate node: the capacitance from VG to ground with VOUT held grows with the pass device's VSG
  localparam int GATE_POINTS = 5;
  real gate_vsg [GATE_POINTS] = '{0.4904, 0.5909, 0.6921, 0.8367, 0.9921};  // at 0.1, 1, 5, 20, 50 mA, V
  real gate_c [GATE_POINTS]   = '{25.65e-12, 27.95e-12, 30.25e-12, 31.34e-12, 31.54e-12};  // F
  real c_miller    = 1.694e-11;  // the part of it that goes to VOUT, F
  real g_vg        = 7.549e-07;  // driver output conductance to VIN, S

  // main path: VOUT error to current into VG, one zero and two poles
  real g_loop      = 0.01064;    // DC transconductance, A/V
  real f_p1        = 1067;       // Hz
  real f_z         = 2.020e+05;  // Hz
  real f_p2        = 1.316e+07;  // Hz
  real i_sink      = 7.428e-06;  // gate slew limit, falling, A
  real i_source    = 1.630e-05;  // gate slew limit, rising, A

  // class-B detectors: current into VG against the output's slope
  // The rise detector's input node follows the output's level for about a microsecond, so its
  // input lag comes out near 1 us and its output lag near 10 ns.
  real fall_gain   = 1.175e-10;  // sink per V/s of falling VOUT, A s/V
  real fall_th     = 1.202e+05;  // dead zone, V/s
  real fall_tau    = 3.619e-08;  // each of two lags, s
  real fall_max    = 0.0002279;  // limit, A
  real rise_gain   = 1.123e-09;  // source per V/s of rising VOUT, A s/V
  real rise_th     = 2.339e+04;  // dead zone, V/s
  real rise_tau_in = 1.219e-06;  // input lag, s
  real rise_tau    = 8.038e-09;  // output lag, s
  real rise_max    = 0.0001474;  // limit, A

  // light-load flag, supply flag and residual comparator of the tracking steps
  real ll_rise      = 2.93e-3;   // pass current at which LL falls, A
  real ll_fall      = 1.84e-3;   // pass current at which LL rises again, A
  real ll_delay     = 2.4e-7;    // delay of either edge at the controller, s
  real vinok_on     = 1.69;      // VIN at which VINOK rises, V
  real vinok_off    = 1.60;      // VIN at which VINOK falls, V
  // defaults at tt from the rcomp_window and rcomp_noise benches; the model bench sets them per corner
  real rcomp_window = 0.65e-3;   // threshold at +-0.5 LSB, V
  real rcomp_wide   = 1.73e-3;   // threshold at +-1.5 LSB, V
  real rcomp_offset = 0.03e-3;   // error left after auto-zero, referred to REFI - FB, V
  real rcomp_noise  = 55e-6;     // rms noise of one decision, V
  real rcomp_vin_min = 1.45;     // VIN below which the comparator decides by its own imbalance, V

  // errors of the five DAC cells and of the half cell, in LSB; a testbench may set them
  real dac_error [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real half_error   = 0.0;
  integer noise_seed = 1;

  // line rejection at 1 kHz
  real psr_1k_db   = 86.13;      // dB
  real vin_nom     = 2.5;        // V

  // raw input offset of the error amplifier, V; a testbench may set it before EN rises
  real offset      = 0.0;

  // PARAMETER FILE
  logic [8*24-1:0] name;  // packed, since Icarus cannot take a case on a string read by $sscanf
  logic [8*120-1:0] line;
  real    value;
  integer file, count;

  // first character of a packed, right-aligned string
  function automatic logic [7:0] leading(input logic [8*24-1:0] text);
    leading = 8'h00;
    for (int i = 23; i >= 0; i--)
      if (leading == 8'h00) leading = text[8*i +: 8];
  endfunction

  initial begin
    for (int k = 0; k < PASS_POINTS; k++) begin
      pass_log_current[k] = $ln(pass_table[k]);
      pass_vsg[k] = pass_vsg_typical[k];
    end
    if (PARAMS != "") begin
      file = $fopen(PARAMS, "r");
      if (file == 0) $fatal(1, "thuvel_model: cannot open %s", PARAMS);
      // lines of "name value", and comments after #
      while ($fgets(line, file)) begin
        count = $sscanf(line, "%s %f", name, value);
        if (count >= 1 && leading(name) == "#") continue;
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
          "pass_ron":    pass_ron    = value;
          "pass_dibl":   pass_dibl   = value;
          "pass_vsd":    pass_vsd    = value;
          "gate_vsg_00": gate_vsg[0] = value;
          "gate_vsg_01": gate_vsg[1] = value;
          "gate_vsg_02": gate_vsg[2] = value;
          "gate_vsg_03": gate_vsg[3] = value;
          "gate_vsg_04": gate_vsg[4] = value;
          "gate_c_00":   gate_c[0]   = value;
          "gate_c_01":   gate_c[1]   = value;
          "gate_c_02":   gate_c[2]   = value;
          "gate_c_03":   gate_c[3]   = value;
          "gate_c_04":   gate_c[4]   = value;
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
          "rise_tau_in": rise_tau_in = value;
          "rise_max":    rise_max    = value;
          "ll_rise":       ll_rise       = value;
          "ll_fall":       ll_fall       = value;
          "ll_delay":      ll_delay      = value;
          "vinok_on":      vinok_on      = value;
          "vinok_off":     vinok_off     = value;
          "rcomp_window":  rcomp_window  = value;
          "rcomp_wide":    rcomp_wide    = value;
          "rcomp_offset":  rcomp_offset  = value;
          "rcomp_noise":   rcomp_noise   = value;
          "rcomp_vin_min": rcomp_vin_min = value;
          "psr_1k_db":   psr_1k_db   = value;
          "vin_nom":     vin_nom     = value;
          "offset":      offset      = value;
          "pass_vsg_00": pass_vsg[0] = value;
          "pass_vsg_01": pass_vsg[1] = value;
          "pass_vsg_02": pass_vsg[2] = value;
          "pass_vsg_03": pass_vsg[3] = value;
          "pass_vsg_04": pass_vsg[4] = value;
          "pass_vsg_05": pass_vsg[5] = value;
          "pass_vsg_06": pass_vsg[6] = value;
          "pass_vsg_07": pass_vsg[7] = value;
          "pass_vsg_08": pass_vsg[8] = value;
          "pass_vsg_09": pass_vsg[9] = value;
          "pass_vsg_10": pass_vsg[10] = value;
          "pass_vsg_11": pass_vsg[11] = value;
          "pass_vsg_12": pass_vsg[12] = value;
          "pass_vsg_13": pass_vsg[13] = value;
          "pass_vsg_14": pass_vsg[14] = value;
          "pass_vsg_15": pass_vsg[15] = value;
          "pass_vsg_16": pass_vsg[16] = value;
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
  logic       comp = 1'b0, ll = 1'b1, vinok = 1'b0, rcomp = 1'b0;
  logic [4:0] code;
  logic       half, cal, v1rst, v1hold, strobe, ssfree, ssbyp, passon, biason, ready_int;
  logic       rcen, raz, rup, rwide;

  thuvel_ctrl #(.RECAL_PERIOD(RECAL_PERIOD)) u_ctrl (
    .clk    (clk),
    .en     (en),
    .rstb   (rstb),
    .comp   (comp),
    .ll     (ll),
    .vinok  (vinok),
    .rcomp  (rcomp),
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
    .ready  (ready_int),
    .rcen   (rcen),
    .raz    (raz),
    .rup    (rup),
    .rwide  (rwide)
  );

  // logic outputs sit at ground without VDDD
  assign trim  = vddd_good ? code : 5'd0;
  assign ready = vddd_good && ready_int;

  // the analog side sees the controller only through level shifters held off by RSTB
  logic a_half, a_cal, a_passon, a_biason, a_ssfree, a_ssbyp, a_rcen;

  assign a_half   = rstb && half;
  assign a_cal    = rstb && cal;
  assign a_rcen   = rstb && rcen;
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
  // zero shift, so in RUN code c shifts the input by (c - 15.5) LSB. Each cell may carry an
  // error in LSB.
  function automatic real dac_shift(input logic [4:0] c, input logic h);
    real cells;
    cells = 0.0;
    for (int k = 0; k < 5; k++)
      if (c[k]) cells = cells + real'(1 << k) + dac_error[k];
    dac_shift = (cells - 15.5) * lsb - (h ? half_cell + half_error * lsb : 0.0);
  endfunction

  real residual;  // VREF - V(FB) that the offset leaves in regulation, V

  always @* residual = offset - dac_shift(code, a_half);

  // COMPARATOR
  // V1 ends above VR, its RUN level, when the residual is positive; the decision is latched
  // at STROBE.
  always @(posedge strobe or negedge bias_ok)
    if (!bias_ok || !a_cal) comp <= 1'b0;
    else                    comp <= #10 (residual + comp_offset > 0.0);

  // ANALOG STATE
  real refi   = 0.0;  // soft-start output, V
  real vsg    = 0.0;  // pass source to gate, V
  real y1     = 0.0;  // main path after its first pole, A
  real y2     = 0.0;  // main path after its zero and second pole, A
  real fall_lag1 = 0.0, fall_lag2 = 0.0;  // detector inputs, V/s
  real rise_lag1 = 0.0, rise_lag2 = 0.0;
  real i_fall = 0.0;  // detector currents, A
  real i_rise = 0.0;
  real slope  = 0.0;  // dVOUT/dt, V/s
  real vin_last;
  real ipass;         // pass current, A
  real iin;           // VIN current, A, for the chip's power budget
  real ll_time = 0.0; // time the pass current has been beyond the flag's threshold, s

  initial begin
    vout     = 0.0;
    vin_last = 0.0;
  end

  // RESIDUAL COMPARATOR
  // It decides on REFI - FB at each strobe while powered and out of auto-zero. Below its supply
  // minimum it has no tail current and reads its own imbalance, which is taken as high.
  real threshold, decision_noise;

  always @(posedge strobe or negedge a_rcen)
    if (!a_rcen) begin
      rcomp <= 1'b0;
    end else if (!raz) begin
      threshold = (rup ? 1.0 : -1.0) * (rwide ? rcomp_wide : rcomp_window);
      decision_noise = rcomp_noise > 0.0 ? rcomp_noise * $dist_normal(noise_seed, 0, 1000) / 1000.0 : 0.0;
      if (vin < rcomp_vin_min) rcomp <= #10 1'b1;
      else rcomp <= #10 (refi - beta * vout + rcomp_offset + decision_noise > threshold);
    end

  // pass device in saturation, and its triode limit near dropout
  // ln(I) is a cubic Hermite curve through the table against VSG, straight beyond its ends.
  function automatic real saturation_current(input real source_gate);
    int k;
    real h, t, y0, y1, m0, m1, log_current;
    k = 0;
    while (k < PASS_POINTS - 2 && source_gate > pass_vsg[k + 1]) k = k + 1;
    h  = pass_vsg[k + 1] - pass_vsg[k];
    y0 = pass_log_current[k];
    y1 = pass_log_current[k + 1];
    m0 = k == 0 ? (y1 - y0) / h
       : (y1 - pass_log_current[k - 1]) / (pass_vsg[k + 1] - pass_vsg[k - 1]);
    m1 = k == PASS_POINTS - 2 ? (y1 - y0) / h
       : (pass_log_current[k + 2] - y0) / (pass_vsg[k + 2] - pass_vsg[k]);
    t = (source_gate - pass_vsg[k]) / h;
    if (t < 0.0)      log_current = y0 + m0 * h * t;
    else if (t > 1.0) log_current = y1 + m1 * h * (t - 1.0);
    else log_current = (2.0 * t ** 3 - 3.0 * t ** 2 + 1.0) * y0 + (t ** 3 - 2.0 * t ** 2 + t) * h * m0
                     + (-2.0 * t ** 3 + 3.0 * t ** 2) * y1 + (t ** 3 - t ** 2) * h * m1;
    saturation_current = $exp(log_current > 5.0 ? 5.0 : log_current);
  endfunction

  function automatic real pass_current(input real source_gate, input real source_drain);
    real saturated, knee;
    saturated = saturation_current(source_gate + pass_dibl * (source_drain - pass_vsd));
    knee = saturated * pass_ron + 1e-6;
    pass_current = source_drain > 0.0 ? saturated * tanh_of(source_drain / knee) : 0.0;
  endfunction

  function automatic real tanh_of(input real x);
    real e;
    e = $exp(-2.0 * (x > 20.0 ? 20.0 : x));
    tanh_of = (1.0 - e) / (1.0 + e);
  endfunction

  function automatic real clip(input real x, input real low, input real high);
    clip = x < low ? low : (x > high ? high : x);
  endfunction

  // gate capacitance at a VSG, straight between the table's points and flat beyond its ends
  function automatic real gate_capacitance(input real source_gate);
    int k;
    k = 0;
    while (k < GATE_POINTS - 2 && source_gate > gate_vsg[k + 1]) k = k + 1;
    gate_capacitance = gate_c[k] + (gate_c[k + 1] - gate_c[k])
                     * clip((source_gate - gate_vsg[k]) / (gate_vsg[k + 1] - gate_vsg[k]), 0.0, 1.0);
  endfunction

  function automatic real settle(input real rate, input real dt);
    settle = 1.0 - $exp(-dt * rate);
  endfunction

  // INTEGRATION
  real step_ns = STEP;  // a testbench may change it between events

  // Each lag's share of its gap in one step, and the line term's gain. The parameters are read
  // at time 0 and stay, so these change only with the step.
  real step_dt = 0.0;
  real k_ss, k_p1, k_p2, k_fall, k_rise, k_rise_in, line_gain;

  always #(step_ns) begin : step
    real dt, target, error, i_main, i_gate, i_out, c_total, c_vg, det, dvin, dvout, dvg, y1_last;
    dt = step_ns * 1e-9;
    if (dt != step_dt) begin
      k_ss      = settle(1.0 / tau_ss, dt);
      k_p1      = settle(6.2831853 * f_p1, dt);
      k_p2      = settle(6.2831853 * f_p2, dt);
      k_fall    = settle(1.0 / fall_tau, dt);
      k_rise    = settle(1.0 / rise_tau, dt);
      k_rise_in = settle(1.0 / rise_tau_in, dt);
      line_gain = $pow(10.0, -psr_1k_db / 20.0);
      step_dt   = dt;
    end

    // bias
    if (a_biason) bias_time = bias_time + dt;
    else          bias_time = 0.0;

    // soft-start
    if (a_ssbyp)       refi = vref;
    else if (a_ssfree) refi = refi + (vref - refi) * k_ss;
    else               refi = 0.0;

    // error at VOUT; the line term stands for the loop's finite rejection at low frequency
    target = (refi - (a_passon ? residual : 0.0)) / beta
           + line_gain * (vin - vin_nom);
    error  = target - vout;

    // main path, held at the gate's slew limits
    y1_last = y1;
    y1 = clip(y1 + (g_loop * error - y1) * k_p1, -i_source, i_sink);
    y2 = y2 + (y1 + (y1 - y1_last) / (6.2831853 * f_z * dt) - y2) * k_p2;
    y2 = clip(y2, -i_source, i_sink);
    if (!a_passon || !bias_ok) begin
      y1 = 0.0;
      y2 = 0.0;
    end
    i_main = y2;  // positive sinks from VG, which raises VSG

    // class-B detectors: the output's slope through two lags, a dead zone and a limit
    fall_lag1 = fall_lag1 + (-slope - fall_lag1) * k_fall;
    fall_lag2 = fall_lag2 + (fall_lag1 - fall_lag2) * k_fall;
    rise_lag1 = rise_lag1 + (slope - rise_lag1) * k_rise_in;
    rise_lag2 = rise_lag2 + (rise_lag1 - rise_lag2) * k_rise;
    i_fall = clip(fall_gain * (fall_lag2 - fall_th), 0.0, fall_max);
    i_rise = clip(rise_gain * (rise_lag2 - rise_th), 0.0, rise_max);
    if (!a_passon) begin
      fall_lag1 = 0.0;
      fall_lag2 = 0.0;
      i_fall = 0.0;
    end
    // The rise detector's source is gated by V1, which sits near ground until regulation.
    if (!a_ssbyp || !a_passon) begin
      rise_lag1 = 0.0;
      rise_lag2 = 0.0;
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
    c_vg = gate_capacitance(vsg);
    dvout = (i_out * dt * c_vg + c_miller * ((c_vg - c_miller) * dvin - i_gate * dt))
          / (c_total * c_vg - c_miller * c_miller);
    dvg = (c_miller * dvout + (c_vg - c_miller) * dvin - i_gate * dt) / c_vg;

    // The gate stops at the rails, and the output then sees only the rail's own movement
    // through the Miller capacitor, so the clamp pumps no charge into VOUT.
    if (vsg + dvin - dvg < 0.0 || vsg + dvin - dvg > vin) begin
      dvg = vsg + dvin - clip(vsg + dvin - dvg, 0.0, vin);
      dvout = (i_out * dt + c_miller * dvg) / c_total;
    end

    vout  = vout + dvout;
    vsg   = a_passon ? clip(vsg + dvin - dvg, 0.0, vin) : 0.0;
    slope = dvout / dt;

    // light-load flag from the pass current, with its delay
    if ((ll && ipass > ll_rise) || (!ll && ipass < ll_fall)) begin
      ll_time = ll_time + dt;
      if (ll_time >= ll_delay) begin
        ll = !ll;
        ll_time = 0.0;
      end
    end else begin
      ll_time = 0.0;
    end

    // supply flag
    if (vin > vinok_on) vinok = 1'b1;
    else if (vin < vinok_off) vinok = 1'b0;

    // supply current
    if (!a_biason)     iin = i_off;
    else if (a_passon) iin = iq_run + ipass;
    else               iin = iq_cal;
  end

endmodule
