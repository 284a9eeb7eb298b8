Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand from the requirements, the plan and the kit's model files, and nothing was simulated in
the review. A second reading of the plan added cases 12 and 13, and the review of the first cut added
cases 14 to 16. Cases 17 to 19 come from the work on the reference and the product's dropout.
The changed driver and enable sequence were then given, with the requirements and the plan only,
to one more reviewer, who worked the cases through by hand and in scratch simulations with the ea
extracted (mismatch from the kit's mismatch libraries at fixed seeds). Its findings are cases 20 to
23. Cases 24 and 25 come with the model and the logic bench. After the release one more reviewer
read the specification and the plan for the light-load recalibration and the drawn power path, with
the built netlists for facts, and worked cases 26 to 33 by hand; a last reading of the two work
orders added cases 34 to 38. Cases 39 and 40 come from runs after the mode landed. Case 32 and the divider's own row of case 31 belong to the drawn power
path, which is not built yet (``signoff/pending``). Each case below was fixed in the plan or the design, or says why not, and the last column names
the run that covers it. Where that run still misses, the miss is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A PMOS follower driving the pass gate stops at V2 + VSG, so at slow_cold, 50 mA and
       VIN = 1.43 V the pass channel drops about 345 mV. An NMOS follower stops at VIN - 1 V, so at
       fast_hot, 3.3 V and 100 uA the pass cannot turn off.
     - serious
     - The buffer pulls VG up with a VIN-referenced PMOS mirror and down with a self-cascoded NMOS
       current, so VG reaches from a few mV to VIN - 0.1 V.
     - ``dropout`` at slow_cold prints VG at the 2% point; ``stab`` and ``psr`` at fast_hot and
       3.3 V regulate at 100 uA and 1 mA.
   * - 2
     - V2 and VG follow only half of the VIN ripple, so PSR at 1 kHz is near 33 dB; the PSR bench
       fed the core from ideal bias currents.
     - serious
     - VG follows VIN through the PMOS pull-up and the high-impedance pull-down; the bias block is
       inside ``ldo_core``.
     - ``psr`` at every corner and VIN; ``stab`` prints k = 1 - vG/vIN at 1 kHz.
   * - 3
     - A 50 mA/us edge empties 200 pF by 200 mV in 40 ns; a 2 V/us gate slew gives about 0.8 V of
       undershoot, worse at fast_hot where the MIM capacitance is 0.9 of nominal.
     - serious
     - The driver has a class-B sink and a class-B source on VG, each fed from VOUT through 4 pF
       into a common-gate device and a mirror with a threshold, so each is off at rest and gives
       several hundred microamperes on a dip or a rise (case 14).
     - ``loadstep`` with 0 and 100 pF external at every corner, taking both extremes over both
       edges and printing the charge deficit and the VG movement in the first 50 ns.
   * - 4
     - With both compensation capacitors returning to the first stage, gain2 and the pass form a
       nearly undamped pole pair at light load, and the loop gain crosses unity again.
     - serious
     - Nested Miller compensation: an inner Miller capacitor from VOUT to VG (9.6 pF), a degenerated
       gain2 with a low transconductance, and the outer Cm with Rm and the split-length Cc.
     - ``stab`` at 100 uA to 50 mA with 0 and 100 pF, printing the gain margin and the largest
       loop gain beyond three times the crossing.
   * - 5
     - With the half-LSB cell adding to a code step, the search residual always lies between 0.5
       and 1.5 LSB.
     - serious
     - The half cell shifts opposite to a code step; the zero shift is code 16 with the half cell
       on, so the residual stays within the code step beside the decision, 0.5 LSB nominally (case
       40 beside the mid-scale carry).
     - The search test in ``tests/search`` sweeps the offset over +-16 LSB in 0.05 LSB steps; the
       logic bench runs the model at eight code boundaries and 0.01 LSB either side of each (row
       ``logic_bench``); ``enable`` with 20 samples; ``offset_decision``.
   * - 6
     - EN before VIN lets calibration run at a VIN too low to decide; VIN before VDDD leaves every
       level shifter with both outputs high and shorts VREF; EN tied high starts the logic unknown.
     - serious
     - ``supgood`` watches VIN and VDDD; while it is low every up shifter is forced to its off side
       and the controller is held in OFF.
     - Supply-order benches ``vin_late``, ``vddd_late`` and ``en_high`` on the whole circuit at
       fast_hot, with their rows (``*_vref``, ``*_vref_lowest``, ``*_vout_peak``, ``*_vout_final``
       and ``*_ready``) in ``signoff/thuvel.toml``. The logic bench's VIN-loss and VDDD-late cases
       (row ``logic_bench``), and the reset test with EN high from time zero (row
       ``logic_reset``).
   * - 7
     - The class-AB pull-down fights the pass-off clamp during calibration and drags VG down; at
       the start of the ramp VG falls at 15 V/us.
     - serious
     - PASSOFF switches the pull-down's mirror off and ties VG to VIN; V1 is held high in
       SS_RESET and V1, V2 and VG are released together.
     - ``enable`` prints the output peak after enable; the rows ``vin_late_vout_peak``,
       ``vddd_late_vout_peak`` and ``en_high_vout_peak`` bound the highest output at 1.212 V.
   * - 8
     - A voltage-only break between FB_TAP and FB hides the pole of the divider with the FB gate.
     - serious
     - Tian's method (voltage and current injection) at the FB_TAP/FB break.
     - ``stab``; small-step transients at 100 uA, 1 mA and 50 mA were run while designing (see
       the design failure notes, Regulation loop).
   * - 9
     - The offset budget summed to exactly 1.00 mV at the top of the LSB window, and the comparator
       term was referred through the wrong gain.
     - serious
     - Four clocks a bit (2 us of integration), a comparator with 3 sigma at most 5 mV, a dummy on
       the V1 reset switch, an LSB of 1.04 to 1.15 mV.
     - ``trimdac`` (LSB from the spans); the command bench ``calibration`` and its row
       ``calibration_resolution`` (codes 0.1 LSB either side of a boundary differ); ``enable`` with
       20 samples; the row ``comp_offset`` (comparator 3 sigma).
   * - 10
     - "Keep a bit when it moves V1 towards VD" cannot be observed, since V1 starts each trial at VD.
     - minor
     - Fixed conventions: DAC direction, comparator sense, keep rule and zero-shift code.
     - The search test with offsets of both signs and codes 0, 15, 16 and 31; the logic bench
       around the model with the same codes and offsets beyond the span (rows ``logic_bench`` and
       ``logic_cases``).
   * - 11
     - A 1 ohm wire load drops 50 mV at 50 mA against a 40 mV budget.
     - minor
     - At most 0.6 ohm of metal in the power path; the pass model's own series resistance is
       counted in the channel budget.
     - ``dropout`` at slow_cold with the wire loads in place.
   * - 12
     - A single supply-monitor trip near 1.6 V shuts the regulator down before the dropout point,
       and the dropout bench on ``ldo_core`` does not see it.
     - serious
     - ``supgood`` has a rising trip of 1.55 to 1.75 V and a falling trip below 1.40 V.
     - ``supgood_tb`` with the rows ``supgood_vin_rise`` and ``supgood_vin_fall``; ``dropout`` runs
       the whole circuit in RUN with the monitor in the loop (case 19).
   * - 13
     - With the first down-shifter inverter on VIN, removing VIN lets the controller leave reset
       and raise READY with no output.
     - serious
     - Both down-shifter inverters run from VDDD and a weak pull-down holds the input low without
       VIN.
     - ``lshift_tb`` with VIN at 0 V (row ``lshift_vin_absent``); the supply-order bench
       ``vin_loss`` and its row ``vin_loss_ready`` check that READY stays low without VIN.
   * - 14
     - Load step 263 to 309 mV at every corner on the first cut. VG carries about 30 pF and is pulled
       down by a 12 uA source, and the fast path reaches VG only through a mirror input, so VG moves
       118 to 170 mV in the first 50 ns where about 130 mV is needed within 30 ns.
     - serious
     - Common-gate detectors with ground-referred gates pass Cf dVOUT/dt (and an exponential share
       of the dip in the first nanoseconds) into mirrors of gain 40 behind a threshold. The rise side
       adds a proportional share for the end of a falling ramp and acts only while V1 sits at its
       regulation level, so it cannot hold the output back in the soft-start. The design failure
       notes (Load step) hold the analysis and attempts 4 to 6.
     - ``loadstep`` at every corner with 0 and 100 pF (``load_step``, and ``load_step_stretch``, which
       is still missed); ``enable`` and the supply-order runs for the soft-start peak.
   * - 15
     - The detector adds a local loop (VOUT, detector, VG, pass) that the FB_TAP/FB break does not
       see. The first cut already rang at 100 uA while Tian at FB read 124 deg.
     - serious
     - The detector paths are class-B and add no small-signal gain. The inner Miller capacitor,
       15.6 pF, sets the margin of the local loop at 100 uA and 100 pF; 16.8 pF gave more of it
       but let the light-load step ring a third time at the crossing ff_hot_low.
     - ``stab_vg``, a Tian break between the driver and the pass gate at 100 uA, 1 mA and 50 mA with
       0 and 100 pF, at least 45 deg over every unity crossing (``gate_loop_margin``);
       ``smallstep``, 100 uA to 200 uA and back with 100 ns edges, at most two alternating
       excursions beyond 10% of the first peak (``light_step_ringing``).
   * - 16
     - With 1 mA load and VIN moving across its range in 1 us, VG lags VIN and the first cut's output
       falls to 26 mV and rises to 1.65 V. A derivative detector alone restores the current but
       leaves the output off by 100 mV after each edge while the error amplifier slews back.
     - serious
     - Capacitors from VIN into both common-gate sources feed the current that the VOUT side of the
       gate needs while VIN moves, so the output moves little and the error amplifier does not wind
       up.
     - ``linetran``, VIN 1.8 to 3.3 V and back with 1 us edges at 1 mA, output within 1.08 to
       1.32 V at every corner (``line_transient_low``, ``line_transient_high``).
   * - 17
     - At CAL start the input switch and SSBYP closed together. The input gate, still at 0 V, and a
       Css still 25 to 70 mV short took their charge from VREF, which fell to 0.424 V through its
       10 k at tt.
     - serious
     - The input switch selects REFI from the start of BIAS, V1 sits on its calibration level in BIAS so the pair's
       tail is at its working level, BIAS is 48 clocks so REFI has settled when SSBYP closes, and a
       20 pF decoupling capacitor sits on the VREF pin.
     - Row ``vref_kick`` (``enable.vref_dev_mv`` at most 5 mV at every corner).
   * - 18
     - The soft-start drew 0.5 V over 410 k (1.2 uA, 12 mV through the source) each time Css started
       from 0 V, twice an enable.
     - serious
     - Rss of 2 M with Css of 3.6 pF at about the same tau, so the draw is at most 0.25 uA. Css is
       released one clock into RAMP, after the tail has settled, so REFI does not start below
       ground.
     - Row ``vref_kick``; ``softstart_tb`` holds tau within 5 to 12 us.
   * - 19
     - The dropout bench ran ``ldo_core``, which has no supply monitor, so a monitor that trips above
       the dropout point would pass unseen.
     - serious
     - The dropout bench runs the whole regulator in RUN at 50 mA and sweeps VIN down after READY.
     - Rows ``dropout`` and ``dropout_ready`` (READY still high at the dropout point), slow_cold.
   * - 20
     - The driver's detectors conduct at rest under mismatch at fast_hot, 3.3 V and 100 uA. Three of
       60 samples sank 6 to 7 uA through the sink XMS, because channel-length modulation at 3.1 V
       lifted XPF2's rest current to 5.97 uA against a 7.0 uA threshold. The gate-loop margin then
       fell to -13 deg and the load-step bench showed a 4.3 MHz limit cycle at 100 uA.
     - serious
     - A PMOS cascode (XPC, gate from a long diode on VIN) on the fall mirror's output XPF2, so its
       rest current no longer grows with VIN, and the fall threshold XMT taken from the replica
       branch that sets the common gate's current, so the dead zone stays near 0.8 of the
       threshold at every VIN. Over 20 samples at fast_hot the sink carries at most 0.004 uA and
       the source at most 0.023 uA at rest. A first mend with a longer mirror instead of the
       cascode also held the rest current but slowed the fall path (``load_step`` 195 mV at
       slow_cold, 207 mV at the ff_hot_low crossing) and was replaced.
     - Rows ``detector_sink_rest`` and ``detector_source_rest`` (bench ``rest``, 20 samples at
       fast_hot, at most 1 uA; 60 samples were run once while mending) and ``gate_loop_mismatch`` (``stab_vg``, 20 samples at tt and
       fast_hot, at least 45 deg).
   * - 21
     - The rise detector fought the soft-start ramp. It held VG at its light-load level while V1
       was saturated, and VOUT overshot to 1.350 V at slow_cold and 1.321 V at fast_hot before
       READY.
     - serious
     - The rise path is gated by V1, so it acts only while V1 is at its regulation level. The peak
       is 1.2013 V at slow_cold and 1.2016 V at fast_hot.
     - Row ``enable_overshoot`` (``enable.vout_peak_v`` at most 1.212 V, every corner).
   * - 22
     - The fall detector's bias stack loses its headroom below about 1.75 V at slow_cold. At 1.43 V
       and 50 mA XPR has 10 mV across it and the common gate XMCN falls into triode.
     - minor
     - None yet. The specification's supply range ends at 1.8 V, where XPR keeps 51 mV over its
       saturation voltage. Below 1.8 V only the dropout bench runs, and it regulates there.
     - ``dropout`` at slow_cold (145 mV). No row holds the detector's bias below 1.8 V.
   * - 23
     - The rise detector's common gate XMCP sits just below saturation at rest (175 mV against
       209 mV at tt).
     - minor
     - XNR1 was doubled with case 20, which should give XMCP more headroom. It was not measured
       again.
     - Not covered by a row; the load-step and line-transient rows hold the rise path's function.
   * - 24
     - An input offset beyond the trim span saturates the code at 0 or 31 while the enable
       sequence still runs its clock counts, so READY rises with VOUT off 1.2 V by the part of
       the offset that the DAC cannot take.
     - minor
     - None in the design; the code saturates by the search conventions and READY follows the
       clock count. The logic bench judges READY against VOUT's own final value, not 1.2 V, and
       checks the saturated code.
     - Row ``logic_bench``: 12 cases 0.5 to 15 LSB beyond either end of the span. The offset
       sweep through the model (``make offset-sweep``, 761 points from -19 to +19 LSB) gives
       codes 0 and 31 beyond the span and no miss.
   * - 25
     - A slip in the driver (the fall mirror drawn at half its diode instead of twice) slows
       the gate, and the model follows it, because its detector parameters are fitted from
       block runs of the same driver. ``model_undershoot`` then passed with the fault in place
       and could not catch it. Since the dead zone is taken from the detector's onset, the
       model bench stops with the fault in place: the diode node no longer turns on below
       0.2 V/us, the highest slope of the onset run, so ``model_undershoot`` gets no value
       (``signoff sim`` of the model bench on a patched copy, at tt, slow_cold and fast_hot).
     - serious
     - The fault is aimed at the transistor row instead. Measured at tt, slow_cold and
       fast_hot, it raises the load-step deviation to 388 to 422 mV against the 200 mV limit
       (383 to 417 mV in the CI run of a5531fb).
     - Fault ``buffer_mirror`` with ``fails = "spec:load_step"``.
   * - 26
     - The buffer slip of case 25 stopped the model bench, so no circuit fault moved a figure of the
       model.
     - serious
     - An onset run that finds no onset sets the detector's dead zone at its top slope and says so,
       so the bench finishes on any circuit. The model's own load-step undershoot is a row, and the
       slip raises it to 424 to 484 mV (``signoff sim`` of the model bench on a patched copy).
     - Row ``model_deviation`` (at most 200 mV, every corner) and fault ``buffer_mirror_model``.
   * - 27
     - At the load release the model rose 280 mV against the transistors' 140 mV at tt, and 430 mV
       at fast_hot, and dipped 110 mV against 70 mV after it.
     - serious
     - The release path is fitted as the fall path is: gate capacitance against VSG, the rise
       detector's own input lag, and the source limit read at 50 mA.
     - Rows ``model_overshoot`` and ``model_dip`` (at most 15 %, every corner).
   * - 28
     - A tracking step whose dead band equals its step limit-cycles at a code boundary and leaves a
       3 mV square wave at VOUT.
     - serious
     - Half-LSB steps in RUN with HALF as the inverted lowest bit, a window of +-0.5 LSB, and whole
       steps only where all decisions also agree at +-1.5 LSB.
     - Row ``logic_bench``: boundary sweeps in 0.01 LSB steps, 100 steps a point, with the carry's
       0.85 LSB step and 70 uV rms of decision noise (the comparator's fast_hot estimate rounded
       up), no reversal. Rows ``rcomp_window`` (0.5 to 0.7 LSB at every corner) and
       ``rcomp_noise``. Row ``recal_failures``: the controller's own no-reversal sweep. Row
       ``recal_offset`` over 20 samples at tt.
   * - 29
     - A load or line edge during the decisions moves the code by one event.
     - serious
     - Three rounds 10 us apart, all six decisions in agreement, and a sticky LL and VINOK latch read
       after the last strobe.
     - Rows ``recal_edges`` and ``recal_edges_steps`` (edges 0.5 to 4 us before strobes on the
       whole regulator, at tt), ``recal_abort`` (tt and slow_cold); the logic bench's random edges over 200 steps (row
       ``logic_bench``) and over 10,000 steps in ``make logic-long`` outside CI.
   * - 30
     - A sag of VIN to 1.35 V starves a PMOS-input comparator, whose decisions then walk the code.
     - serious
     - VINOK at the monitor's rising trip gates every step and never resets the controller.
     - Rows ``vinok_fall``, ``vinok_sag`` and ``vinok_no_reset``; the logic bench's sag of 20
       periods (row ``logic_bench``), in which the model's comparator decides by its own imbalance
       below 1.45 V; the 1 s sag at the product period in ``make logic-long``. The residual
       comparator's own decisions at 1.35 V were not simulated on transistors.
   * - 31
     - No row judged VOUT under mismatch, and the divider's mismatch reaches it untrimmed.
     - serious
     - The divider budget is taken from the kit's mismatch at the drawn size.
     - Row ``regulate_mismatch`` (enable, 20 samples, every corner). The divider's own ratio row comes
       with the drawn divider, which is on the pending list.
   * - 33
     - The project's own measurement scripts had no tests.
     - minor
     - Their measurement logic moved into procs with short tests: known answers, both orders where
       a worst or closer point is picked, and missing or garbled inputs that must fail.
     - The project tests (``tclsh tests/run_all.tcl``), which found two faults in the model's
       minimiser and complex division and one in the calibration bench.
   * - 34
     - With HALF as a plain lowest bit a step moves -0.5 and +1.5 LSB in turn.
     - serious
     - The RUN code is {TRIM, inverted HALF}: code 32 is zero shift and every step is +0.5 LSB.
     - Rows ``recal_carry_up`` and ``recal_carry_down`` across 31 and 32 on ldo_core through the
       shifters and the trim lines at every corner, and ``recal_carry_loop_up`` and
       ``recal_carry_loop_down`` on the whole regulator at tt and slow_cold; ``ctrl_recal_*`` in
       d_cosim; the logic bench's boundary sweeps. The borrow from 32 to 31 first kicked VOUT by 12
       to 17 mV, which the trim-line cell ``trim_edge`` removed (Design failures, Light-load
       recalibration).
   * - 35
     - Model rows written as levels pass a model that overshoots twice as far, and a row on the whole
       deviation fails the clean design.
     - serious
     - Overshoot and dip are judged as deviations in mV within 15 %; the fault's model row is the
       undershoot.
     - Rows ``model_overshoot``, ``model_dip`` and ``model_deviation``.
   * - 36
     - A transistor run at one temperature has nothing to correct, so a mode that never steps passes.
     - serious
     - Every transistor run of the mode prints its completed steps and code moves, and an error is
       injected after READY where a row needs one.
     - Rows ``recal_offset_moves``, ``recal_offset_injected``, ``recal_quiet_steps``,
       ``recal_edges_steps``, ``recal_abort_error``.
   * - 37
     - A 1 s sag and a drift over 1,000 product periods take hours of Icarus time.
     - serious
     - The logic bench runs a 40-clock period with sag and drift set per period; the product period
       and the 1 s sag run in ``make logic-long`` outside CI.
     - The logic bench's time in the README; the results of ``make logic-long`` in the README.
   * - 39
     - The documents said a fall of LL or VINOK anywhere in a step aborts it; a fall in clock 36 or
       37 reaches the step logic after the update.
     - minor
     - The documents now say so. That move's decisions were all taken at light load.
     - The fall at clock 36 in ``tests/recal`` (row ``recal_failures``).
   * - 40
     - V1 reset to VD sat up to 123 mV above its RUN level, so the calibration decided up to
       0.28 mV off balance, leaving 1.02 mV beside the longest mid-scale step.
     - serious
     - V1 resets to a copy of gain2's input.
     - Row ``offset_decision``.
