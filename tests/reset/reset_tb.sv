// Reset test of the controller alone: every output bit must be known once RSTB has fallen.
`timescale 1ns / 1ps

package reset_modes;
  typedef enum int { RUNNING, STOPPED_LOW, STOPPED_HIGH, CLOCK_UNKNOWN } clock_mode_t;
  typedef enum int { EN_LOW, EN_HIGH, EN_UNKNOWN, EN_TOGGLING, EN_FAST } en_mode_t;
  typedef enum int { COMP_UNKNOWN, COMP_TOGGLING, COMP_STROBED, COMP_STROBED_HIGH } comp_mode_t;
  typedef enum int { RSTB_UNKNOWN, RSTB_HIGH, RSTB_LOW } rstb_mode_t;
  typedef enum int { FLAG_HIGH, FLAG_UNKNOWN, FLAG_TOGGLING, FLAG_FAST } flag_mode_t;
endpackage

// A flag from the analog side. FLAG_TOGGLING holds each level for up to 90 us, several steps
// long. FLAG_FAST drops the flag for 10 ps to 1 us every 1 to 21 us, so many falls land
// between two clock edges inside a step.
module flag_source
  import reset_modes::*;
#(
  parameter flag_mode_t MODE = FLAG_HIGH,
  parameter int         SEED = 1
) (
  output logic flag
);

  int seed = SEED;

  initial begin
    flag = MODE == FLAG_UNKNOWN ? 1'bx : 1'b1;
    if (MODE == FLAG_TOGGLING)
      forever begin
        #($unsigned($random(seed)) % 90000 + 151);
        flag = ~flag;
      end
    if (MODE == FLAG_FAST)
      forever begin
        #($unsigned($random(seed)) % 20000 + 1000);
        flag = 1'b0;
        #(($unsigned($random(seed)) % 100000 + 1) / 100.0);
        flag = 1'b1;
      end
  end

endmodule

// One scenario: its own controller, clock and inputs from time zero, and a watch over the 19
// output bits from the first fall of RSTB to WINDOW clocks after its last release. The
// controller steps every 40 clocks in RUN, so a scenario that reaches RUN sees steps.
module reset_case
  import reset_modes::*;
#(
  parameter string       NAME        = "",
  parameter clock_mode_t CLOCK       = RUNNING,
  parameter real         CLOCK_START = 0.0,     // ns, for a clock that is not running
  parameter en_mode_t    EN_MODE     = EN_LOW,
  parameter comp_mode_t  COMP_MODE   = COMP_UNKNOWN,
  parameter comp_mode_t  RCOMP_MODE  = COMP_STROBED,
  parameter flag_mode_t  LL_MODE     = FLAG_HIGH,
  parameter flag_mode_t  VINOK_MODE  = FLAG_HIGH,
  parameter rstb_mode_t  RSTB_START  = RSTB_UNKNOWN,
  parameter real         ASSERT      = 1000.0,  // ns, first fall of RSTB
  parameter real         WIDTH       = 1000.0,  // ns, RSTB low
  parameter int          PULSES      = 1,
  parameter real         SPACING     = 0.0,     // ns, from one release to the next fall
  parameter int          WINDOW      = 40,      // clocks after the last release
  parameter int          SEED        = 1
) (
  output int unknown_bits,
  output bit done
);

  logic       clk, en, rstb, comp, ll, vinok, rcomp;
  logic [4:0] trim;
  logic       half, cal, v1rst, v1hold, strobe, ssfree, ssbyp, passon, biason, ready;
  logic       rcen, raz, rup, rwide;

  thuvel_ctrl #(.RECAL_PERIOD(40)) dut (.*);

  int seed = SEED;

  // CLOCK
  // A running clock has its rising edges at 500 ns + k us from time zero.
  initial begin
    case (CLOCK)
      STOPPED_LOW:   clk = 1'b0;
      STOPPED_HIGH:  clk = 1'b1;
      CLOCK_UNKNOWN: clk = 1'bx;
      default:       clk = 1'b0;
    endcase
    if (CLOCK != RUNNING) begin
      #(CLOCK_START);
      clk = 1'b0;
    end
    forever #500 clk = ~clk;
  end

  // EN
  initial begin
    case (EN_MODE)
      EN_HIGH:    en = 1'b1;
      EN_UNKNOWN: en = 1'bx;
      default:    en = 1'b0;
    endcase
    if (EN_MODE == EN_TOGGLING)
      forever begin
        #($unsigned($random(seed)) % 90000 + 137);
        en = ~en;
      end
    if (EN_MODE == EN_FAST)
      forever begin
        #($unsigned($random(seed)) % 700 + 37);
        en = ~en;
      end
  end

  // COMP
  // COMP_STROBED drives a known decision only from 100 ns after STROBE rises to 10 ns after
  // it falls, and unknown everywhere else, so only the latched sample may reach the outputs.
  initial begin
    comp = COMP_MODE == COMP_TOGGLING ? 1'b0 : 1'bx;
    if (COMP_MODE == COMP_TOGGLING)
      forever begin
        #($unsigned($random(seed)) % 3000 + 53);
        comp = ~comp;
      end
  end

  always @(posedge strobe)
    if (COMP_MODE == COMP_STROBED) begin
      #100;
      comp = $random(seed);
    end

  always @(negedge strobe)
    if (COMP_MODE == COMP_STROBED) begin
      #10;
      comp = 1'bx;
    end

  // RCOMP
  // The same modes as COMP, strobed in CAL and in the tracking steps alike. An RCOMP unknown
  // through a strobe leaves the code unknown, as COMP does in CAL, so COMP_UNKNOWN is given
  // only where no step can complete. COMP_STROBED_HIGH reads high at every strobe, so each
  // completed step moves the code.
  initial begin
    rcomp = RCOMP_MODE == COMP_TOGGLING ? 1'b0 : 1'bx;
    if (RCOMP_MODE == COMP_TOGGLING)
      forever begin
        #($unsigned($random(seed)) % 3000 + 71);
        rcomp = ~rcomp;
      end
  end

  always @(posedge strobe)
    if (RCOMP_MODE == COMP_STROBED || RCOMP_MODE == COMP_STROBED_HIGH) begin
      #100;
      rcomp = RCOMP_MODE == COMP_STROBED_HIGH ? 1'b1 : $random(seed);
    end

  always @(negedge strobe)
    if (RCOMP_MODE == COMP_STROBED || RCOMP_MODE == COMP_STROBED_HIGH) begin
      #10;
      rcomp = 1'bx;
    end

  // LL AND VINOK
  flag_source #(.MODE(LL_MODE), .SEED(SEED + 100)) ll_source (ll);
  flag_source #(.MODE(VINOK_MODE), .SEED(SEED + 200)) vinok_source (vinok);

  // RSTB
  real watch_end;

  initial begin
    case (RSTB_START)
      RSTB_HIGH: rstb = 1'b1;
      RSTB_LOW:  rstb = 1'b0;
      default:   rstb = 1'bx;
    endcase
    #(ASSERT);
    for (int i = 0; i < PULSES; i++) begin
      rstb = 1'b0;
      #(WIDTH);
      rstb = 1'b1;
      if (i < PULSES - 1) #(SPACING);
    end
  end

  // WATCH
  logic [18:0] outputs;
  logic [18:0] unknown = '0;
  bit          watching = 1'b0;

  assign outputs = {trim, half, cal, v1rst, v1hold, strobe, ssfree, ssbyp, passon, biason, ready,
                    rcen, raz, rup, rwide};

  function automatic void look();
    if (watching)
      for (int i = 0; i < 19; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endfunction

  always @(outputs) look();
  always @(posedge clk or negedge clk) #1 look();

  initial begin
    unknown_bits = 0;
    done = 1'b0;
    #(ASSERT + 0.01);
    watching = 1'b1;
    repeat ($rtoi((PULSES * WIDTH + (PULSES - 1) * SPACING + WINDOW * 1000.0) / 50.0)) begin
      look();
      #50;
    end
    look();
    watching = 1'b0;
    foreach (unknown[i]) unknown_bits += unknown[i];
    $display("%-28s unknown output bits %0d (mask %b)", NAME, unknown_bits, unknown);
    done = 1'b1;
  end

endmodule

module reset_tb;
  import reset_modes::*;

  localparam int SCENARIOS = 42;

  int unknown_bits[SCENARIOS];
  bit done[SCENARIOS];

  // SCENARIOS
  // EN high from time zero
  reset_case #(.NAME("en_high_clock_running"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_TOGGLING),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(2300.0), .WINDOW(160))
    s0 (unknown_bits[0], done[0]);
  reset_case #(.NAME("en_high_clock_low"), .CLOCK(STOPPED_LOW), .CLOCK_START(5000.0),
               .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED), .RSTB_START(RSTB_LOW), .ASSERT(0.0),
               .WIDTH(3100.0), .WINDOW(160))
    s1 (unknown_bits[1], done[1]);
  reset_case #(.NAME("en_high_clock_high"), .CLOCK(STOPPED_HIGH), .CLOCK_START(5000.0),
               .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED), .RSTB_START(RSTB_LOW), .ASSERT(0.0),
               .WIDTH(3100.0), .WINDOW(160))
    s2 (unknown_bits[2], done[2]);
  reset_case #(.NAME("en_high_clock_unknown"), .CLOCK(CLOCK_UNKNOWN), .CLOCK_START(4000.0),
               .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED), .RSTB_START(RSTB_UNKNOWN),
               .ASSERT(1000.0), .WIDTH(1000.0), .WINDOW(160))
    s3 (unknown_bits[3], done[3]);
  reset_case #(.NAME("en_high_rstb_unknown_long"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_TOGGLING),
               .RSTB_START(RSTB_UNKNOWN), .ASSERT(10300.0), .WIDTH(700.0), .WINDOW(160))
    s4 (unknown_bits[4], done[4]);
  reset_case #(.NAME("en_high_no_reset_at_start"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RSTB_START(RSTB_HIGH), .ASSERT(65200.0), .WIDTH(1500.0), .WINDOW(160))
    s5 (unknown_bits[5], done[5]);

  // EN and COMP unknown
  reset_case #(.NAME("unknown_inputs_clock_running"), .EN_MODE(EN_UNKNOWN),
               .RSTB_START(RSTB_HIGH), .ASSERT(7250.0), .WIDTH(1000.0))
    s6 (unknown_bits[6], done[6]);
  reset_case #(.NAME("unknown_inputs_clock_late"), .CLOCK(STOPPED_LOW), .CLOCK_START(6000.0),
               .EN_MODE(EN_UNKNOWN), .RSTB_START(RSTB_UNKNOWN), .ASSERT(2000.0), .WIDTH(500.0))
    s7 (unknown_bits[7], done[7]);
  reset_case #(.NAME("unknown_inputs_rstb_low_at_zero"), .EN_MODE(EN_UNKNOWN),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(4400.0))
    s8 (unknown_bits[8], done[8]);
  reset_case #(.NAME("unknown_en_strobed_comp"), .EN_MODE(EN_UNKNOWN), .COMP_MODE(COMP_STROBED),
               .RSTB_START(RSTB_UNKNOWN), .ASSERT(900.0), .WIDTH(2000.0), .WINDOW(160))
    s9 (unknown_bits[9], done[9]);

  // EN and COMP toggling, RSTB at various points of the clock
  reset_case #(.NAME("toggling_rstb_at_rising_edge"), .EN_MODE(EN_TOGGLING),
               .COMP_MODE(COMP_TOGGLING), .RSTB_START(RSTB_UNKNOWN), .ASSERT(3500.0),
               .WIDTH(1000.0), .WINDOW(300), .SEED(11))
    s10 (unknown_bits[10], done[10]);
  reset_case #(.NAME("toggling_rstb_after_edge"), .EN_MODE(EN_TOGGLING),
               .COMP_MODE(COMP_TOGGLING), .RSTB_START(RSTB_UNKNOWN), .ASSERT(3500.1),
               .WIDTH(1000.0), .WINDOW(300), .SEED(12))
    s11 (unknown_bits[11], done[11]);
  reset_case #(.NAME("toggling_rstb_before_edge"), .EN_MODE(EN_TOGGLING),
               .COMP_MODE(COMP_TOGGLING), .RSTB_START(RSTB_UNKNOWN), .ASSERT(3499.9),
               .WIDTH(1000.0), .WINDOW(300), .SEED(13))
    s12 (unknown_bits[12], done[12]);
  reset_case #(.NAME("toggling_rstb_at_falling_edge"), .EN_MODE(EN_TOGGLING),
               .COMP_MODE(COMP_TOGGLING), .RSTB_START(RSTB_UNKNOWN), .ASSERT(4000.0),
               .WIDTH(2000.0), .WINDOW(300), .SEED(14))
    s13 (unknown_bits[13], done[13]);
  reset_case #(.NAME("toggling_release_at_edge"), .EN_MODE(EN_TOGGLING),
               .COMP_MODE(COMP_TOGGLING), .RSTB_START(RSTB_UNKNOWN), .ASSERT(1234.5),
               .WIDTH(2265.5), .WINDOW(300), .SEED(15))
    s14 (unknown_bits[14], done[14]);
  reset_case #(.NAME("toggling_glitch_1ns"), .EN_MODE(EN_TOGGLING), .COMP_MODE(COMP_TOGGLING),
               .RSTB_START(RSTB_UNKNOWN), .ASSERT(5700.0), .WIDTH(1.0), .WINDOW(300),
               .SEED(16))
    s15 (unknown_bits[15], done[15]);
  reset_case #(.NAME("toggling_glitch_10ps"), .EN_MODE(EN_TOGGLING), .COMP_MODE(COMP_TOGGLING),
               .RSTB_START(RSTB_UNKNOWN), .ASSERT(5700.0), .WIDTH(0.01), .WINDOW(300),
               .SEED(17))
    s16 (unknown_bits[16], done[16]);
  reset_case #(.NAME("fast_en_repeated_pulses"), .EN_MODE(EN_FAST), .COMP_MODE(COMP_TOGGLING),
               .RSTB_START(RSTB_HIGH), .ASSERT(2222.2), .WIDTH(333.3), .PULSES(5),
               .SPACING(4567.8), .WINDOW(100), .SEED(18))
    s17 (unknown_bits[17], done[17]);
  reset_case #(.NAME("fast_en_clock_late"), .CLOCK(STOPPED_HIGH), .CLOCK_START(8000.0),
               .EN_MODE(EN_FAST), .COMP_MODE(COMP_TOGGLING), .RSTB_START(RSTB_UNKNOWN),
               .ASSERT(3000.0), .WIDTH(2000.0), .WINDOW(100), .SEED(19))
    s18 (unknown_bits[18], done[18]);

  // RSTB pulsed during an enable, EN high
  reset_case #(.NAME("pulse_in_bias"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(29300.0), .WINDOW(160))
    s19 (unknown_bits[19], done[19]);
  reset_case #(.NAME("pulse_in_cal"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(60700.0), .WINDOW(160))
    s20 (unknown_bits[20], done[20]);
  reset_case #(.NAME("pulse_in_ramp"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_TOGGLING),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(101300.0), .WINDOW(160))
    s21 (unknown_bits[21], done[21]);
  reset_case #(.NAME("pulse_in_run"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(170000.0), .WINDOW(160))
    s22 (unknown_bits[22], done[22]);
  reset_case #(.NAME("en_toggling_strobed_comp"), .EN_MODE(EN_TOGGLING),
               .COMP_MODE(COMP_STROBED), .RSTB_START(RSTB_HIGH), .ASSERT(1800.0),
               .WIDTH(1000.0), .WINDOW(600), .SEED(23))
    s23 (unknown_bits[23], done[23]);

  // RSTB falling in a tracking step of the first RUN, which starts at 180.5 us
  reset_case #(.NAME("step_rstb_in_autozero"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(182000.0), .WINDOW(260))
    s24 (unknown_bits[24], done[24]);
  reset_case #(.NAME("step_rstb_in_strobe"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(185000.0), .WINDOW(260))
    s25 (unknown_bits[25], done[25]);
  reset_case #(.NAME("step_rstb_at_sample_edge"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(185500.0), .WINDOW(260))
    s26 (unknown_bits[26], done[26]);
  reset_case #(.NAME("step_rstb_in_wait"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(214000.0), .WINDOW(260))
    s27 (unknown_bits[27], done[27]);
  reset_case #(.NAME("step_rstb_in_update_clock"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(217000.0), .WINDOW(260))
    s28 (unknown_bits[28], done[28]);
  reset_case #(.NAME("step_rstb_at_update_edge"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(2),
               .SPACING(217500.0), .WINDOW(260))
    s29 (unknown_bits[29], done[29]);

  // LL, VINOK and RCOMP unknown, RCOMP outside each strobe's valid window
  reset_case #(.NAME("ll_unknown"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .LL_MODE(FLAG_UNKNOWN), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .WINDOW(300))
    s30 (unknown_bits[30], done[30]);
  reset_case #(.NAME("vinok_unknown"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .VINOK_MODE(FLAG_UNKNOWN), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .WINDOW(300))
    s31 (unknown_bits[31], done[31]);
  reset_case #(.NAME("flags_unknown_rstb_late"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_TOGGLING),
               .RCOMP_MODE(COMP_UNKNOWN), .LL_MODE(FLAG_UNKNOWN), .VINOK_MODE(FLAG_UNKNOWN),
               .RSTB_START(RSTB_UNKNOWN), .ASSERT(10300.0), .WIDTH(700.0), .WINDOW(300))
    s32 (unknown_bits[32], done[32]);
  reset_case #(.NAME("rcomp_unknown_off_strobe"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .WINDOW(600), .SEED(33))
    s33 (unknown_bits[33], done[33]);

  // LL, VINOK and RCOMP toggling
  reset_case #(.NAME("ll_toggling"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .LL_MODE(FLAG_TOGGLING), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .WINDOW(500), .SEED(34))
    s34 (unknown_bits[34], done[34]);
  reset_case #(.NAME("vinok_toggling"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .VINOK_MODE(FLAG_TOGGLING), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .WINDOW(500), .SEED(35))
    s35 (unknown_bits[35], done[35]);
  reset_case #(.NAME("ll_fast"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .LL_MODE(FLAG_FAST), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .WINDOW(500), .SEED(36))
    s36 (unknown_bits[36], done[36]);
  reset_case #(.NAME("vinok_fast"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .VINOK_MODE(FLAG_FAST), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .WINDOW(500), .SEED(37))
    s37 (unknown_bits[37], done[37]);
  reset_case #(.NAME("rcomp_toggling"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_TOGGLING), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .WINDOW(300), .SEED(38))
    s38 (unknown_bits[38], done[38]);

  // RSTB pulsed in RUN, EN high: a RUN is entered 139.5 us after each release and its first
  // step starts 40 us later
  reset_case #(.NAME("run_pulses_in_steps"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0), .PULSES(4),
               .SPACING(195300.0), .WINDOW(260), .SEED(39))
    s39 (unknown_bits[39], done[39]);
  reset_case #(.NAME("run_pulses_at_step_start"), .EN_MODE(EN_HIGH),
               .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH), .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(1000.0),
               .PULSES(3), .SPACING(178900.0), .WINDOW(260), .SEED(40))
    s40 (unknown_bits[40], done[40]);
  reset_case #(.NAME("run_glitches_in_steps"), .EN_MODE(EN_HIGH), .COMP_MODE(COMP_STROBED),
               .RCOMP_MODE(COMP_STROBED_HIGH),
               .RSTB_START(RSTB_LOW), .ASSERT(0.0), .WIDTH(0.01), .PULSES(3),
               .SPACING(188200.0), .WINDOW(260), .SEED(41))
    s41 (unknown_bits[41], done[41]);

  // RESULT
  initial begin
    int total;
    foreach (done[i]) wait (done[i]);
    total = 0;
    foreach (unknown_bits[i]) total += unknown_bits[i];
    $display("scenarios = %0d", SCENARIOS);
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
