# Design failures

Each entry gives what failed, its cause and its fix. Figures come from the bench named with them, at tt
unless another corner is named.

## Regulation loop

- **Oscillation at 100 uA and 1 mA.** A small load step at 100 uA (the development small-step transient)
  rang at about 1.8 us and never settled, although the Tian loop gain at the FB break showed 124 degrees.
  Cause: the first compensation put a 5.4 pF Cc into the split node and left VG as a high-impedance node
  with 18 pF of pass gate. The local loop through Cc (VOUT, VX, V1, VG, VOUT) held two low poles and was
  unstable by itself, which a break at FB does not show. Fix: nested Miller compensation. An inner Miller
  capacitor of 9.6 pF from VOUT to VG, the outer Cm of 5.8 pF with Rm of 104k, Cc cut to 0.6 pF, and a
  degenerated gain2 at 2 uA so that its transconductance keeps the VG and VOUT pair damped. The same
  transient then settled at 100 uA, 1 mA and 50 mA.
- **Larger Cm peaked the loop at 50 mA.** With Cc alone the loop hugged 0 dB from 1 to 7 MHz, and adding
  Cm without Rm raised a peak above 0 dB near 6 MHz at 50 mA. Cause: the outer Miller path formed a
  resonance with the VG and VOUT pair. Fix: the nested Miller scheme above, with Rm raised to 104k, which
  moved the light-load margin from 29 to 50 degrees in the development scans.
- **Local loop through VG.** A Tian break between the driver and the pass gate (``stab_vg``) reads
  38.3 deg on the first cut at tt, 100 uA and 100 pF, where the FB break reads 56 deg. The inner
  Miller capacitor is the only coupling from VOUT to VG that adds damping, while XMFN's AC-coupled
  share into the pull-up behaves like integral action near 1 MHz. Fix: inner Miller capacitor 16.8 pF.
  With 15.6 pF and XCFN cut to 1 pF ``stab_vg`` read 47.3 deg at fast_hot, but ``smallstep`` counted
  three excursions there with 100 pF. XCFN back at 2 pF gives two excursions and 48.8 deg. The
  capacitor was later set to 15.6 pF for the light-load ringing at a crossing (below).
- **Strong-inversion load collapsed the input pair.** A 1 um wide load (to cut its mismatch) raised VD to
  1.24 V, above the pair's common source at a 0.5 V input, and the operating point sat at VOUT = 0.
  Fix: the 4 um wide load, VD near 0.91 V.
- **Operating point at a negative output.** With an ideal 1 mA current-source load the operating point
  converged to VOUT = -17 V with the pass off. Cause: an ideal sink has a solution at any output voltage.
  Fix: every bench load folds back below 0.1 V (a tanh of VOUT), which leaves 1.2 V untouched.

- **The light-load step rang a third time at ff_hot_low.** At the crossing ff_hot_low (ff, 85 C,
  1.8 V, bcs) with 100 pF, `smallstep` counted three alternating excursions against at most two:
  after the load fell to 100 uA the output rose 30.2 mV, fell 19.2 mV below its final value as V1
  overshot, and came back 3.2 mV above it, 0.2 mV outside the band of 10 % of the first peak.
  Attempts, each one `smallstep` run at ff_hot_low (`signoff sim tests/crossings/crossings.toml`):
  the rise detector's exponential share with 0.6 us instead of 0.8 us, its XMRD at 8 um instead of
  10 um, and its threshold XMH at 8 uA instead of 7 uA left three excursions and moved the peaks
  by less than 0.1 mV, so the rise detector does not make the third one. gain2's degeneration at
  64 um instead of 48 um left three. The inner Miller capacitor at 13.8 pF gave two, but the gate
  loop then read 45.6 deg at fast_hot and 43.9 deg under mismatch, a miss of `gate_loop_mismatch`;
  at 16.2 pF the step rang three times again. Cause: the inner Miller capacitor also sets the
  regulation loop's pole at VG, whose margin at that crossing was 45.8 deg, and the third
  excursion is that loop's own overshoot. Fix: 15.6 pF. The loop benches at the locked corners
  (`signoff sim`, and the CI run of a5531fb alike) then read a regulation-loop margin of
  48.1 deg at worst (46.8 before), a gate-loop margin of 49.3 deg and 46.2 deg under mismatch at
  fast_hot (51.6 and 48.6 before), and a load step of 158.0 mV at slow_cold (161.4 before), and
  every binding row of the loop benches holds at the four crossings (Crossings).

## Trim DAC

- **LSB too large.** The first DAC gave spans of 25.4 mV, an LSB of 1.64 mV against the window of
  1.04 to 1.15 mV (``trimdac``). Cause: the pair's gm in weak inversion is lower than the estimate
  (slope factor near 1.6 with the hv device). Fix: the unit reference raised from 32 to 48 devices, unit
  current 21 nA, spans 16.8 mV.
- **The mid-scale decision left 1.02 mV at fast_hot.** The bench ``decision`` takes the draw of the
  20 at fast_hot whose step from RUN code 31 to 32 is longest, sweeps a current into V1 so that its
  zero-shift offset crosses the mid-scale decision in 0.029 mV steps, 0.30 mV either way, and runs
  a whole calibration at each point. On draw 2 (step 0.873 mV) it found the decision at +0.160 mV
  and an offset after trim of 1.018 mV. Cause: each trial reset V1 to VD, where both load sides see
  the same drain voltage, but in RUN gain2 holds V1 107 to 123 mV below VD (``offset_raw``'s
  operating point, 1 mA), which the first stage's finite gain turns into 0.17 to 0.28 mV at the
  input. The decision sat that far from the loop's balance and added to the long step beside it.
  Fix: ``v1level``, a copy of gain2's input fed 2 uA by the bias block in BIAS and CAL only. V1 is
  reset to its VR and compared with it, so a trial integrates the pair's imbalance at V1's RUN
  level. VR lies 7 mV below to 9 mV above V1 in RUN at 1 mA over the corners, 0.02 mV at the input,
  and -36 to +21 mV under mismatch over 20 samples a corner, at most 0.08 mV (row
  ``calibration_level``), because gain2's current follows the buffer's short mirrors.
  The drawn ea's reset switch moved from VD to the new pin VR, which reordered the extracted
  devices and so the draws. The same bench then read 0.871 mV on the new longest draw (19, step
  0.929 mV), with the decision at -0.044 mV (``signoff sim`` at fast_hot on the change).
- **The copy's off-state devices stopped the power-up.** The first copy held VR at ground with an
  NMOS on CALB and its bias output at VIN with a PMOS on CAL. The first 6 us of the enable bench then
  stopped with "timestep too small" at 0.44 to 0.76 us of the supply ramp, at slow_cold without the
  PMOS and at tt sample 11 with it. The design before the copy stopped in the same way in 1 of 200
  such runs (slow_cold sample 82). Fix: both devices dropped. The copy's diode holds VR near ground
  outside CAL, and the bias output saturates as the comparator's own does. None of 200 runs at tt
  and slow_cold then stopped, nor any of the 63 corners and samples that CI runs.
- **The comparator's offset bench stopped once at its new common mode.** With the inputs at VR's
  0.7 V and 67 kOhm, fast_hot sample 10 stopped with "timestep too small" at node iref, the bench's
  own mirror gate. 20 fF of wire load on it cleared it.
- **The drift bench's search stopped at VR.** The bench holds V1 at the calibration level and
  reads the current into it. With V1 held at VR instead of VD, one of 20 samples at tt (9) stopped
  in an operating point with "timestep too small", after gmin and source stepping failed. V1 at its
  RUN level puts the open loop's driver and pass at their balance, where the output has no defined
  level. Fix: the search holds the pass off, as CAL does, and all 20 samples converged at once.

## Load step

The first three attempts kept the first cut's driver topology and changed sizes only, at tt with no
external capacitor:

1. Baseline nested Miller loop: 507 mV undershoot, 457 mV overshoot (``loadstep``). The output fell 270 mV
   in the first 60 ns while the pull-down could slew VG at only 0.2 V/us.
2. Inner Miller capacitor raised from 9.6 to 19 pF so that VOUT drags VG harder: 496 mV. Cause of the
   small gain: the coupling moves VG by the same share of the dip either way.
3. A capacitively coupled fast path: 2 pF from VOUT into a PMOS that adds to the pull-down's mirror input
   and into an NMOS that adds to the pull-up's, each idling at 2 uA: 252 mV (259 mV with 100 pF external).
   A first version had its bias port left open and did nothing. Found from its bias node at 0 V.

Cf into the self-cascode split node of the pull-down had no effect, because the triode lower device
takes most of the injected current.

### Analysis for a new driver

A 50 mA/us edge empties 180 pF (fast corner) by 200 mV in about 38 ns if the pass current does not move.
From 100 uA the pass needs about 130 mV more gate drive to reach 3 mA, so VG must fall by that much
within about 30 ns of the dip's start. With 20 pF of pass gate and the inner Miller capacitor that is
100 to 150 uA taken from VG directly, against 12 uA from the first cut's pull-down.

The driver therefore gets two class-B paths onto VG, a sink for a falling VOUT and a source for a
rising one, each off at rest so that neither adds quiescent current on VG nor gain in the small-signal
loop:

- Cf (4 pF) from VOUT into the source of a common-gate device idling at 2 uA. In the first tens of
  nanoseconds the source follows about 70% of the dip and the device's current grows exponentially
  with it (about 90 mV a decade). Once the device conducts, it passes Cf dVOUT/dt.
- That current is mirrored into a node that holds a fixed threshold current (5 to 7 uA against 4 to
  6 uA at rest), so nothing flows onward at rest. The excess is mirrored 20 times onto VG.
- Integrated on the gate, a derivative current gives a VG movement of N Cf dVOUT / C_G, about four
  times the dip. It acts as an active Miller capacitor and adds damping, not integral action, so it
  does not ring against the output capacitor.
- Both common-gate devices have their gates referred to ground (the rise path's PMOS has its gate on
  VSS), so a VIN edge does not trigger them. Capacitors from VIN into their sources add the current
  that the VOUT side of the gate (Cgd plus the inner Miller capacitor) needs when VIN moves.
- The thresholds compare an NMOS against a PMOS mirror of the same reference. Their output devices
  have 2 um channels, so that channel-length modulation at VIN 3.3 V does not lift the rest current
  over the threshold.

### Attempts with the new driver

Deviations below take both extremes over both edges (see the bench note below). ``charge_deficit_pc``
and ``vg_move_50ns_mv`` are the ``loadstep`` figures of the same runs.

4. Class-B fall path (common gate, x4 and x10 mirrors, threshold 0.25 uA at the common gate) and a
   proportional rise path (NMOS gate coupled from VOUT through 2 pF and 400k, excess over a PMOS
   threshold mirrored x10 onto VG). The first cut's VIN-referenced GP coupling was removed.
   Deviation 127.8 / 124.3 mV (tt, 0 / 100 pF), 139.9 / 138.0 mV (slow_cold), 131.4 / 126.1 mV
   (fast_hot). Charge deficit 13.5, 16.4 and 12.5 pC, VG movement 161 to 204 mV. Phase margin at
   FB 60.6 deg at worst (fast_hot, 100 uA, 100 pF), iq 51.0 uA (tt), dropout 143.9 mV. Missed
   elsewhere: the line transient fell to 0.846 V (tt, ``linetran`` with 10 us holds), because the
   derivative sink cannot hold a steady current while VIN falls, and the new ``stab_vg`` read
   39.0 deg at tt, 100 uA, 100 pF (the first cut reads 38.3 deg there).
5. Both paths derivative (a PMOS common gate for the rise), VIN feed-forward capacitors into both
   common-gate sources and the inner Miller capacitor raised to 14.4 pF for ``stab_vg``. Undershoot
   132 mV but overshoot 207.8 mV (tt, 0 pF), charge deficit 20.2 pC, VG movement 157 mV. Cause: at
   the end of a falling ramp the gate must keep moving at about 1.5 V/us, and a derivative path
   delivers that only while VOUT keeps rising. The line transient read 1.005 / 1.327 V (tt). Not
   committed.
6. Attempt 5 plus the proportional share of attempt 4 in the rise path, both common gates at 2 uA,
   x2 and x20 mirrors, 2 um mirror outputs, XPF1 and XMBS widened for headroom at 1.8 V, VIN
   feed-forward of 1.2 pF (fall) and 2.1 pF (rise), inner Miller capacitor 16.8 pF, XCFN 2 pF and the
   rise path gated by V1 (see below). This is the committed cut. Deviation 136.5 / 132.2 mV (tt,
   0 / 100 pF), 172.4 / 172.3 mV (slow_cold), 144.7 / 136.4 mV (fast_hot). Charge deficit 20.7, 25.1
   and 16.2 pC (0 pF), VG movement in the first 50 ns 162 / 178, 145 / 154 and 184 / 206 mV. The row
   is met at every corner with 0 and 100 pF.

The 120 mV stretch is missed by 12 to 52 mV. The first 40 ns are set by the common gate's turn-on
(its source must fall about 60 mV before the sink reaches 100 uA) and by the charging of the 40 um
sink's gate. At slow_cold the ramp itself adds about 90 mV, because VG must fall 0.47 V in 1 us and
only the main pull-down (12 uA) and a weak derivative current hold it there. A proportional share on
the fall side would need a device whose current rises as VOUT falls with a ground-referred gate,
which the 1.8 V supply does not leave room for.

### Review of the new driver

Figures below come from ``signoff sim`` runs of this branch with the drawn ea extracted. The
``rest`` bench takes an operating point of ``ldo_core`` at 100 uA and 100 pF and prints the
detectors' currents onto VG.

- Enable overshoot: with the rise path already gated by V1, ``enable`` reads ``vout_peak_v`` 1.2013 V
  (slow_cold) and 1.2016 V (fast_hot), so the soft-start ramp is no longer pushed back. Row
  ``enable_overshoot`` (at most 1.212 V) covers it, and no driver change was needed.
- Rest current under mismatch, first cut: ``rest`` at fast_hot over 60 samples had four samples
  sinking 4.3 to 10.2 uA through XMS (DX up to 0.47 V). The fall replica sits 5.97 uA against a
  7.0 uA threshold there, and the rise replica 9.16 uA against about 10.1 uA.
- Thresholds raised to 7 uA (XMT) and 10 uA (XMH), with XNR1 and XNR2 doubled: no sample conducts
  at rest (fast_hot, 60 samples), but ``loadstep`` at slow_cold fell to 241.8 mV (cext 0). The
  dip sits at the end of the 1 us ramp, where only a weak derivative current over the threshold
  holds VG, so the fall dead zone trades directly against the binding row. Not committed.
- XMT at 6 uA and XMH at 8 uA: 213.9 mV (slow_cold, cext 0). XMT at 5 uA with XPR at 2/2 um
  for matching: 203.0 mV, because the longer XPR gives the common gate less bias. Not committed.
- Committed cut: XMT back at 5 uA and XPR at 1/1 um, XPF2 at 32/4 um (same W/L, less
  channel-length modulation at 3.3 V and four times the area), XMH at 8 uA, XNR1 and XNR2 doubled
  for matching and for the headroom of XMCP. ``rest`` at fast_hot over 60 samples: sink at most
  0.157 uA, source at most 0.006 uA, fall replica 5.57 uA nominal against 7.0 uA (about 2.9 sigma of
  the replica's 0.495 uA). ``stab_vg`` at 100 uA and 100 pF over 20 samples: 50.6 to 55.0 deg
  (fast_hot), 54.9 to 59.5 deg (tt). ``loadstep`` deviation 170.8 / 166.8 mV (tt, 0 / 100 pF),
  195.3 mV (slow_cold, 0 pF), 185.4 / 177.1 mV (fast_hot). ``iq`` 57.9 uA (tt). At slow_cold the other rows hold: phase margin 54.3 deg at worst, ``stab_vg`` 64.2 deg
  nominal and 62.7 deg over 20 samples, ``psr`` 84.9 dB at 1 kHz, line transient 1.131 to 1.315 V,
  2 excursions in ``smallstep``, dropout 145.1 mV. These benches were not rerun at tt and fast_hot.

The review asked for a 4 sigma dead zone on the fall side. We did not reach it without losing
``load_step`` at slow_cold, and the 32/4 um mirror also cost speed at the crossings (``load_step``
207.4 mV at ff_hot_low, ``line_transient_low`` 1.078 V at ss_bcs, ``light_step_ringing`` 3 at
ff_hot_low with 100 pF, ``gate_loop_mismatch`` 38.8 deg at ff_wcs). The next three cuts recover it.

- XPF2 back at 16/2 um with a PMOS cascode XPC on its drain, gate from a long diode XPCD on VIN fed
  with 1 uA (run ``build/sim/a1_rest``, ``a1_ls_sc``). XPF2 then sits at 0.40 V VSD at fast_hot and
  copies exactly twice XPF1, and P1 carries a third of the former gate area. ``loadstep`` read
  179.9 / 179.7 mV (slow_cold, 0 / 100 pF), but ``rest`` at fast_hot missed with 3 of 20 samples
  sinking up to 8.77 uA. The fall replica is 5.89 uA nominal there, because XPR's own channel-length
  modulation at 3.3 V lifts the common-gate current (2.96 uA) over IBIASF (2.65 uA).
- XMT moved from IBIASF to NBS (20/1 um, five times XMBS), so the threshold follows the current
  that sets XMSN and the dead zone stays near 0.8 of the threshold at every VIN (runs ``a2_rest``,
  ``a2_ls_sc``, ``a2_cross``). ``rest`` at fast_hot over 20 samples: sink at most 0.0036 uA, DX at
  most 0.12 V. ``loadstep`` 161.5 / 160.8 mV (slow_cold). At the crossings ``load_step`` still read
  207.9 mV at ff_hot_low with 0 pF, now from the overshoot (the undershoot was 167.2 mV), so the
  rise threshold binds there.
- XMH back at 7 uA. This is the committed cut. ``rest`` at fast_hot over 20 samples: source at most
  0.023 uA, sink at most 0.0036 uA (``a3_rest``). At the crossings ``load_step`` reads 168.6 / 161.4 mV
  (ff_hot_low, 0 / 100 pF, ``a3_cross_ls``), ``line_transient_low`` 1.1448 V at ss_bcs,
  ``light_step_ringing`` 3 at ff_hot_low with 100 pF as before (``a3_cross``) and
  ``gate_loop_mismatch`` 54.3 deg at ff_wcs over 20 samples (``a3_cross_vg``).

Figures of the committed cut at the locked corners (run ``build/sim/a3_locked``):

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| ``load_step``, 0 / 100 pF (mV) | 147.9 / 143.0 | 161.4 / 160.8 | 154.2 / 147.3 |
| ``line_transient_low`` (V) | 1.1478 | 1.1456 | 1.1493 |
| ``line_transient_high`` (V) | 1.2947 | 1.2983 | 1.2908 |
| ``light_step_ringing`` | 2 | 2 | 2 |
| ``gate_loop_mismatch``, 20 samples (deg) | 54.7 to 59.4 | | 48.6 to 53.1 |

``phase_margin`` is 46.8 deg at worst (fast_hot, 100 uA, 100 pF), ``gate_loop_margin`` 51.6 deg at
worst (same point), ``psr_1k`` 83.9 dB at worst and ``iq`` 59.3 uA at tt (1.4 uA more than the previous
cut, of which the cascode bias takes 1 uA). The stretch rows stay missed (``load_step_stretch`` and ``psr_100k``, 14.4 dB at slow_cold).
We did not run ``psr_100k`` on the previous cut, so we cannot say whether this cut moved it. The rise
side has no cascode yet, so its dead zone still shrinks with VIN, and ``light_step_ringing`` at
ff_hot_low with 100 pF is the row that remains. Finding 3 (XPR out of saturation below 1.75 V at
slow_cold) and the 200 pF case of the review were not rerun here.

Other failures met on the way:

- **The bench hid part of the deviation.** The first ``loadstep`` took the minimum over the rising
  edge and the maximum over the falling edge only. The first cut also fell to 0.965 V after the falling
  edge (236 mV, tt). Fix: both extremes over both edges.
- **GP coupling fooled by VIN edges.** Attempt 3's PMOS gate was biased from a VIN-referred diode
  through 100k, so a 1.5 V/us VIN edge left it 300 mV behind and switched the pull-down fully on.
  Fix: XMFP is a fixed 2 uA share of the pull-down input.
- **Rise path on at rest.** With XMCP at 10/1 um its source sat 40 mV above N1 and the rise threshold
  was crossed at rest (DH 1.91 V at tt). Fix: XMCP 2/1 um, wider XNR1.
- **Threshold crossed at VIN 3.3 V.** With 1 um mirror outputs the rest current rose over the rise
  threshold at slow_cold 3.3 V, the VG source stayed on and held V1 at 0.12 V and VOUT 70 mV low for
  18 us (``linetran``). Fix: 2 um output devices; a DC sweep of VIN from 1.8 to 3.3 V at each corner
  now keeps DX below 0.17 V and DH within 0.21 V of VIN.
- **Fall path dead at slow_cold 1.8 V.** P1 sat at 0.77 V and SN at 0.75 V, so XMCN was in triode
  and the slow_cold deviation was 236 mV. Fix: wider XPF1 and XMBS (P1 0.91 V, SN 0.69 V).
- **Rise path fought the soft-start.** A soft-start ramp raises VOUT at 0.1 to 0.25 V/us, about as fast
  as a falling load does, so the rise path held VG up while the error amplifier drove V1 to ground. The
  output rose at only 30 mV/us and then overshot to 1.310 V (``enable`` and the VIN-late supply-order
  run at tt, against 1.2014 V on the first cut). Fix: XME in the rise path's source, gated by V1,
  lets it act only while V1 is near its regulation level (0.62 to 0.76 V) and not while the error
  amplifier asks for more pass current. ``enable`` then peaks at 1.2015 V and settles in 88.0 us.
- **Line transient after an edge.** A derivative path restores the current but not the voltage, so the
  output stayed 100 mV off after each VIN edge while the error amplifier slewed V1 back at 0.1 V/us.
  Fix: the VIN feed-forward capacitors, so the output moves little during the edge.

## Bias

- **Output resistance of the first self-cascodes.** 0.5 um upper devices moved ITAIL 7 %/V. Fix: upper
  devices of 2 um (NMOS) and 1 um (PMOS) at 16 and 40 times the lower W/L, 0.2 to 0.7 % at 1.4 V.
- **Core current 8 % low** with six 50 um segments. Fix: eleven 25 um segments, the unit resistor made of
  39 of the same segment.
- **Start-up stuck at nanoamperes** (t_start 80 us in ``startup``). Cause: the kick was released by a PMOS
  on VP while VN, loaded by several pF, was still near 0 V. Fix: the flag is cleared by an NMOS on VN,
  preset by ENB and lifted by a 100 fF capacitor when VIN ramps with ENB low.
- **Smaller upper device on N2** to cut the 1 kHz supply sensitivity of IBIAS2 and IBIAS3 (0.019 to
  0.016 uA/V) made the DC change at 1.4 V worse (0.23 to 0.78 %) and was reverted.

## Controller and its tests

- **Reset check read unknown outputs at time zero.** An rstb declared low creates no negedge event in
  Icarus, so the asynchronous reset never fired before the first clock. The test drives rstb from 1 to 0.
- **vlnggen names the library after a .v source.** With .sv sources the library came out as ``.so``.
  The make fragment renames it after the build.

## Model

The model bench fits the model's parameters from block runs at each corner and compares the
model's load-step undershoot with the transistors'. Each attempt below was run with
`signoff sim signoff/thuvel.toml model` at tt, slow_cold and fast_hot.

- **Attempt 1: detectors fitted on linear output ramps.** The gate responds to the output's
  slope through the class-B detectors, and the first fit used ramps of 3 and 8 V/us. The model
  missed by 15.7 % at tt (125 mV against 148 mV). Cause: on a linear ramp the detector sets in
  20 to 30 ns late, while under a load step the output falls as a parabola and the detector
  has charged its input already. Fix: the detectors are fitted on parabolic outputs of 1e14 and
  2.5e14 V/s2, the shape of a load ramp that the loop has not met yet. A replay of the
  transistor bench's own output waveform into the gate deck reproduced the bench's VG within
  1 mV, which showed that VG depends on VOUT alone and that the fit, not the structure of the
  bench, was at fault.
- **A detector built as a common-gate node with an exponential output.** It fitted the ramps
  as well, but the node's leak came out near 1 nA, so the node drifted during the soft-start
  ramp and the load step found it 0.4 V off its rest. Fix: two lags, a dead zone and a limit,
  as in the model now.
- **Attempt 2: an EKV pass device.** With the fall detector fitted on parabolas, tt met at 12 %
  and slow_cold at 12 %, and fast_hot missed at 70 to 83 %. The first dip matched within 1 mV,
  and the second dip, at the end of the load ramp, did not. Cause: the EKV curve through four
  points was off by up to 1.4 % between them, and an unfitted DIBL default of 0.05 V/V moved VG
  by 40 mV at fast_hot. Fix: the pass device is a table of VSG at 17 currents from its own DC
  sweep, with ln(I) interpolated, and the DIBL term is measured at VOUT 1.0 V (0.005 V/V).
- **Attempt 3: slew limits from a step on FB.** tt met at 0.05 %, slow_cold at 7.8 %, and
  fast_hot still missed at 76 % (272 mV against 154 mV). Cause: in the model the driver's
  conductance to VIN draws its g VSG from the same clipped current, about 3 uA of the 7 uA at
  fast_hot and 50 mA, so the gate slewed slower than in the block run that set the limit.
  Fix: the sink limit is taken from an output stepped down by 150 mV and held, with the
  conductance's share added back at the VSG of the measurement. The source limit comes from an
  FB step with the output held, because a rising output wakes the rise detector, which takes VG
  to VIN at once. With this the model is within 0.1 % at tt, 7.6 % at slow_cold and 0.5 % at
  fast_hot.
- **The model ran away after the load was released.** With those parameters the model's output
  climbed to VIN at tt after the falling load edge, and rang by 100 mV at slow_cold. Two causes.
  When the gate reached VIN, the model clipped VSG but had already coupled the unclipped gate
  step into VOUT through the Miller capacitor, so each clip pumped charge into the output. And
  the fall detector, fitted only on fast parabolic falls, fired on the slow sag of the output
  after its overshoot and pulsed the pass device on. Fix: the gate's clamp recomputes the
  output's step with the clamped gate, and the fall detector is fitted on a slow fall of
  0.3 V/us as well, where the transistors also show it acting. The output then settles after
  the release by about 35 us, as on the transistors.
- **Attempt 4: the slow fall in the detector fit.** tt and fast_hot stay met (0.9 % and 2.4 %),
  and slow_cold misses at 28 % (207 mV against 161 mV). With the fit cut to 150 iterations and
  the slow fall sampled to 1 us, to save CI time, the CI run of ea8521c gives 3.6 %, 43.9 % and
  2.6 %; the slow_cold figure moves this much because of the second dip's sensitivity below. At slow_cold the transistors' worst
  point is the second dip, at the end of the load ramp. There the gate slews faster than the
  driver's own limit allows, and the difference comes from the Miller capacitor and the fall
  detector acting on the output's sag of 0.1 to 0.2 V/us, so the depth of that dip follows the
  detector's response to slow falls. Two lags, a dead zone and a limit cannot match the fast
  parabolas and the slow falls at once: adding a second slow fall at 0.15 V/us raised the fit's
  residue to 35 mV at slow_cold and left the miss at 27 %. The detector with its input node and
  an exponential output, fitted on the parabolas and the slow fall together, left 25 mV of
  residue at tt, worse than the two lags (4.5 mV). The miss stayed open until attempt 5.
- **Attempt 5: the dead zone from the detector's onset.** In the model bench's runs at slow_cold
  (CI run of 4a25494) the model's VG followed the transistors' within 1 mV through the load ramp,
  while VOUT fell at 0.08 V/us on the transistors and at 0.34 to 0.10 V/us in the model. The
  output capacitance carries only some tens of uA, the difference between the pass and load
  currents, so the output sags as fast as the driver needs to make its gate current. The fitted
  dead zone, 0.27 V/us at slow_cold, lay far above the transistors' sag, so in the model only the
  main path's limit drove the gate until the output fell faster. A fall whose slope grows by
  0.1 V/us each microsecond, added to the gate deck, shows the detector's diode node DX at
  0.08 V at rest and crossing 0.4 V, where its twenty-fold mirror starts to sink, at 0.11 V/us
  at slow_cold, 0.135 V/us at tt and 0.19 V/us at fast_hot. Fix: the dead zone is that onset
  slope, and only the gain, the lag and the limit are fitted. The gains came out at 1.0 to
  1.3e-10 A s/V, near the 1.6e-10 that the mirrors and the 4 pF give (20 x 2 x 4 pF), where the
  four-parameter fit had found 7e-10. `signoff sim signoff/thuvel.toml model` at the three
  corners: tt 0.34 % (147.4 against 147.9 mV), slow_cold 8.54 % (175.2 against 161.4 mV),
  fast_hot 0.38 % (153.7 against 154.2 mV), and the model settles after the release at each. With
  the inner Miller capacitor at 15.6 pF (Regulation loop) the CI run of a5531fb gives
  0.53 %, 9.75 % (173.4 against 158.0 mV) and 0.43 %. The row is met; the 5 % aim is not, at
  slow_cold.

- **Attempt 6: the release path (overshoot and dip).** The model rose 280 mV against the
  transistors' 140 mV at tt after the load was released, and 430 mV at fast_hot. Four causes were
  found and mended in turn, each checked with `signoff sim signoff/thuvel.toml model` at the three
  corners:
  - One fixed gate capacitance: the model's VG rose 20 to 30 % too fast even where no detector
    acts, because the gate's capacitance grows from 25.6 pF at 100 uA to 31.5 pF at 50 mA (tt).
    Fix: the loop deck measures it at five load currents and the model interpolates it against VSG.
  - The source slew limit read at 100 uA between 0.9 and 1.7 us, when VG had already reached VIN.
    The fit then pushed the rise detector's input lag to its bound and the dip missed by 40 % at
    fast_hot (54 against 90 mV). Fix: the limit is read at 50 mA between 0.9 and 1.3 us (16 and 20 uA
    at tt and fast_hot instead of 8 and 2 uA).
  - The rise detector with two equal lags could not match the release. Fix: its input node has its
    own lag (near 1 us, because that node follows the output's level) beside an output lag near
    10 ns, fitted from 50 mA on a held 40 mV step, a slowly steepening rise and a parabola.
  - The old onset run still had the last parabola's 0.32 V rise switched on, which moved the fall
    detector's onset at tt from 0.127 to 0.135 V/us. Fix: the onset run starts from rest.
  A separate input lag for the fall detector as well lowered the fit's residue (10.2 to 6.4 mV at tt)
  but raised the dip error to 17.1 % at slow_cold and 9.0 % at fast_hot, so it was taken out again.
  With the rest, the model is within 2.5 % on the undershoot, 2.7 % on the overshoot and 6.7 % on
  the dip at every corner; the 5 % aim is missed on the dip at slow_cold (6.70 %) and fast_hot
  (6.26 %).
- **A detector that never turns on stopped the bench.** With the buffer slip in place the fall
  detector's diode node never reached its level in the onset run, and the bench exited without a
  figure. Fix: an onset run that finds no onset sets the dead zone at the run's top slope and prints
  a line that says so; the model then follows the slip and its own undershoot reads 424 to 484 mV.
- **The minimiser took a cost that was no number as a worse point** and returned a minimum at the
  edge of the bad region, and the complex division divided in integers when both numbers were
  integers. Both were found by the new tests of the measurement scripts and mended in
  `model/fit.tcl`.

## Logic bench and flow

- **Clock-stop cases failed on a correct controller.** The bench counted state clocks from the
  point where it began following the sequence, mid-CAL. Fix: a monitor counts clocks from the
  last entry into BIAS.
- **An input without an input delay stays unconstrained.** `set_max_delay -from en` left
  `en_meta[0]/D` unconstrained in OpenSTA. Fix: en and rstb get `set_input_delay 0` beside the
  20 ns bound and a hold false path, and the flow script fails whenever `check_setup` is not
  clean.
- **Icarus 12 in /usr/bin cannot compile the benches.** The runners stop unless `iverilog` is
  version 13 or later.

## Datasheet benches

- **Shutdown current.** A 1 uA target with EN low is out of reach: the supply monitor's
  dividers stay on and draw 1.26 uA at tt and 2.06 uA at fast_hot from VIN, and all of the VDDD
  current. The own row `ioff` is set at 4 uA. A sampled or higher-value monitor would be needed.
- **A `save` line empties `.noise`.** ngspice then reports no data for the noise analysis. The
  noise deck has no save line.
- **A node named `gnd` is ngspice's ground alias.** The sense source across it was shorted. The
  node is called `vss`.
- **A DC sweep ends just short of its end value,** so `meas dc ... at=3.3` failed. The deck reads
  the first and last points by index.

## CI time

- **CI ran over its 30 minutes.** `.ci/run` on a clean clone of 4a25494 took 31 min 31 s. The
  spec group's runs added up to 12,870 s on 8 cores, so the runs were packed well and only less
  work could help. The enable bench's 63 whole-circuit runs were 7,048 s of it. Cause: a whole
  enable run (96 s at tt, alone on the machine) spent 80 s of its analysis loading the matrix
  for 33,007 iterations over 11,805 timepoints, and the square clock's four breakpoints a
  period each restarted the timestep from a fraction of a nanosecond: a quiet microsecond took
  about 45 timepoints, where the circuit itself needed about 10. Fix: the whole-circuit benches
  clock the controller with a rail-to-rail sine that rises through VDDD/2 at 0.5 us, as the
  square clock did. CLK feeds only the controller's input bridge, which switches at its
  thresholds, so the controller sees the same clock. The enable run at tt took 67 s alone, and
  in CI the enable bench's 63 runs added up to 4,712 s (run of 04f839d) against 7,048 s
  (4a25494). Every trim code and offset at tt came out as before within 0.2 uV, and the settling
  times 20 to 60 ns later.
- **The load step ran at a 2 ns step through quiet stretches.** 25,000 timepoints over 50 us
  took 76 s at tt and 92 s at slow_cold. A 4 to 10 ns limit cut that to 20 to 52 s but moved the
  undershoot by up to 1 mV, because the dip is then sampled more coarsely. Fix: the step stays at
  2 ns and the run is shorter. The output settles within 1 mV some 8 us after each edge at tt and
  slow_cold, so the deck holds each load for 12 us instead of 19 and starts the step at 5 us:
  32 us in all. The four runs at tt and slow_cold gave the same undershoots, overshoots and
  charge deficits as before to the printed digits, and in CI the six runs added up to 268 s
  against 494 s (runs of 04f839d and 4a25494).
- **A whole calibration took 135 s at fast_hot.** The calibration deck ran at 20 ns steps and a
  reltol of 1e-3 to 100 us, too long for the 22 calibrations of ``decision``. Fix: the enable
  bench's settings (100 ns, 2e-3) and a stop 1 us after CAL falls, 66 s alone on the machine. The
  calibration bench at tt still keeps codes 16 and 17 0.1 LSB either side of its boundary.

## Comparator and supply monitor

- **False good on a 100 us VIN ramp (1.54 V).** The monitor's output sat on the good side while its
  mirror was still uncharged, and the hysteresis latched the glitch. Fix: the output is taken on the side
  that wins when the supply is bad.
- **RSTB pulse at VIN 0.75 to 1.0 V.** As the bias woke, the second stage's pull-up came up before the
  starved first stage could pull it down. Fix: each comparator ends in a current comparison, and a trickle
  sink holds the internal nodes at their bad state.
- **VREF threshold at 0.467 V at fast_hot.** Too close to 0.5 V. Fix: the tap lowered from 0.35 to
  0.32 VDDD.
- **Comparator operating point failed.** A floating tail in the disabled comparator stopped convergence.
  Fix: the tail is pulled to VSS while disabled.
- **Comparator drew 40 to 120 nA with ENB high.** The load nodes floated. Fix: they are pulled low while
  disabled.
- **Comparator bias starved at slow_cold.** The series switch on IBIAS dropped 0.8 V. Fix: a wider switch.
- **Longer comparator loads** to cut mismatch pushed the input pair into triode at 0.3 V common mode and
  gave wrong decisions. They were kept at 2/16. A later cut that doubles the latch mirror is not
  committed, because it came after the full sign-off run.

## Soft-start and reference

- **VREF kicked by 76 mV when CAL started** (``enable``, tt, first cut). CAL closed the ea's input switch
  and SSBYP together. The input gate was still at 0 V and Css was 25 to 70 mV short after BIAS, so both
  took their charge straight from VREF through its 10 k. Fix: the input switch selects REFI from the start
  of BIAS, so the gate charges with Css through Rss, and BIAS was lengthened from 24 to 48 clocks so
  REFI is within a few mV of VREF when SSBYP closes.
- **Soft-start draw of 1.2 uA.** 0.5 V over 410 k each time Css started from 0 V, 12 mV through the
  source. Fix: Rss of 2 M (eight 250 k segments) with Css of 3.6 pF, about the same tau with the ea's
  gates, so the draw is at most 0.25 uA.
- **VREF still fell 38 mV at CAL start** after that fix. Cause: in BIAS V1 was held at VIN, which pulled
  the pair's tail up through the reverse-biased output device. Releasing V1 dropped the tail by about
  1 V and its gate capacitance pulled REFI and, through SSBYP, VREF. Fix: V1 sits on VD (V1RST) in
  BIAS, so the tail is at its working level before the search. 4.2 mV at tt remained.
- **Switch and Rss edges on a bare VREF pin.** The Rss end and the switches' channel charge still moved
  VREF by 4 to 5.4 mV (tt, fast_hot), and at RAMP start the tail's settling pulled REFI to -0.14 V, which
  raised the draw. Fix: a 20 pF reference decoupling capacitor inside the soft-start block, and Css
  released one clock into RAMP so the tail settles while Css is still grounded. ``enable`` gives 2.8 mV at
  tt, 2.8 mV at slow_cold and 3.0 mV at fast_hot.
- **Output overshoot of 1.2275 V in RAMP** with a 3 pF Css and 1.5 M (tau near 5.6 us). The loop lagged the
  faster ramp and then overshot it. Fix: tau back near 8.5 us, with 64 RAMP clocks instead of 96, which is
  still more than 5 tau at the slowest corner. The peak is 1.2014 V at tt.
## Layout

The first build of `layout/ea.tcl` failed DRC on four rule groups in `signoff run signoff/ea.toml`
(KLayout main and extra decks) and LVS on the schematic. The second build passed both.

- **pSD around the hv gates (pSD.i, pSD.i1, pSD.j, pSD.j1).** 151 PMOS and 14 NMOS markers on the side
  of the gate without a poly contact. Cause: the kit's Magic generator places its guard ring at the
  thin-oxide gate spacing, which leaves 0.22 um of pSD where hv devices need 0.40 um. Fix: every MOS is
  drawn with `set_y_to_guard 0.45`, which moves the ring 0.2 um further out.
- **Metal1 minimum area (M1.d), 260 markers.** The via patches on the 0.26 by 0.16 um contact pads of
  the 0.3 um DAC units and of the short gates stayed under 0.09 um2. Fix: S and D patches of 0.24 by
  0.40 um that grow away from the gate pad, and gate patches of 0.41 by 0.23 um that grow up from it.
- **Oversized Via1 on Rm (V1.a).** Our via over the rppd terminal merged with the generator's own
  via into one cut. Fix: Rm is drawn with `vias 0`.
- **Cm and Cc plate straps (M5.f, TM1.b).** The generator's plate tabs in a 3 by 3 cap_cmim array
  end at different heights, so a bar drawn against the bounding box left 0.3 um and 1.1 um notches.
  Fix: the Metal5 and TopMetal1 bars overlap the cap edges by 1.5 um.
- **LVS refused the schematic** because of the estimated wire loads (CWV1, CWVD, CWIN, CWVX). They
  were removed from `spice/ea.sp` now that the extracted netlist carries the wiring.
- **Comparator offset near the budget.** The committed comparator gave 3 sigma of 4.45 mV at tt
  (``comp_offset``, 20 samples) against the 5 mV budget, and a later cut had read about 5.2 mV. The
  input pair (15u/2u) gives about 1.2 mV sigma and the NMOS loads with their latch copies (2u/16u at
  0.5 uA) most of the rest, since their gm is about a third of the pair's. Fix: a 2 uA tail, and loads
  and latch copies of 4u/16u at 1 uA each, which keeps DL where it was and cuts the loads' share by
  about 1.4. The 3 sigma range is then -4.22 to 4.02 mV at tt, -4.34 to 3.94 mV at slow_cold and
  -4.22 to 3.90 mV at fast_hot (``comp_offset``, 20 samples), with ``comp_tb`` met at each corner.
- **A larger input pair loads V1 too much.** A 20u/2u pair gave 63.7 fF at V1 (``comp_tb``, tt) and
  an 18u/2u pair 59.0 fF at fast_hot, against 60 fF, because the pair's drain overlap is multiplied by
  the gain to DL. The pair stays at 15u/2u (50.9 fF at fast_hot), so its own 1.2 mV sigma is most of
  what is left.
- **Stacked loads stopped the simulation.** A first fix stacked two 4u/16u devices in each load and
  copy and doubled the latch devices. At slow_cold 3 of 20 ``comp_offset`` samples stopped with
  timestep too small at a falling strobe edge, because the middle nodes of the stacks had no
  capacitance; 1 fF of wire load on each cleared it. Single 4u/32u devices stopped in the same way at
  tt (4 of 6 samples) and were not followed further.
- **Stacked loads were too slow.** The same cut missed ``comp_tb`` at tt (3 of 6 decisions, delay
  226 ns against 200 ns). The stacks put four times the gate area on DL and DR, so the preamp could not
  follow the bench's 4 mV input reversal 0.1 us before a strobe, and the 2u/2u latch devices slowed the
  regeneration at 0.5 uA. The stacks and the larger latch were dropped for the 2 uA tail above.
- **VREF below 0.4 V with VDDD late.** ``vddd_late`` at fast_hot reads a lowest VREF of 0.394 V
  against 0.4 V, while ``vin_late`` (0.417 V) and ``en_high`` (0.406 V) stay above it. The bench
  prints the lowest value but not its time. The likely cause is the dip at the start of calibration,
  when Css is refilled from VREF through the bandgap's 10 k (second review, case 15). The sequencing
  and soft-start change (Soft-start and reference) mended it: ``vddd_late``, ``vin_late`` and
  ``en_high`` at fast_hot now read 0.497 V.

## Light-load recalibration

- **The light-load flag oscillated.** Its first cut took LL from two inverters after the comparison
  node D, so LL followed D, and the hysteresis leg, switched by LL, turned off as the load rose past
  the threshold. That is negative feedback, and on a slow load ramp LL toggled every few hundred
  nanoseconds. Fix: three inversions, so LL is high while the load is light, and the extra sink leg is
  on only then; the flag now snaps over with 34 to 38 % hysteresis.
- **The flag's first inverter drew tens of microamperes.** On a 30 mA/ms load ramp D crosses the
  middle of the supply in microseconds, and a 2 um long first inverter drew up to 125 uA at fast_hot
  while it did. Fix: that inverter is 20 um long; what is left is the snap itself, which lasts tens of
  nanoseconds, and the flag's static current at 100 uA load is 0.22 to 0.35 uA with its bias output.
- **An injected offset that went nowhere.** A current source written as `IOS 0 xc.v1` in a bench of
  ldo_core met no node, because there V1 is a net of the bench itself, and the residual did not move.
  Fix: in the benches of ldo_core the current goes into the bench's own v1; in the benches of the
  whole regulator, where V1 is inside the instance, it goes into xdut.v1 as the calibration bench
  does. 42 nA into V1 moves the residual by 1.03 to 1.18 mV, about one LSB.
- **Controller, flow and tests.** The flow's Yosys front end refused a `return` in a function, so
  the function assigns to its own name. Icarus 13 refused constant bit selects inside `always_comb`,
  so those selects are continuous assigns and the step's controls come from a case table. Icarus
  13's `$isunknown` on a concatenation read true with every bit known, so the directed test gathers
  the outputs into one vector first. The reset test first drove the residual comparator's decision
  unknown through every strobe, which left the code unknown as an unknown comp does in CAL; it now
  drives it unknown only outside the strobe windows. The directed test's first version missed a
  coarse move taken on the 1.5 LSB decisions alone, and now holds 48 cases in which one decision
  disagrees.
- **A port added to the bias block broke the calibration bench.** Its gain deck still connected
  the bias block with nine nodes after the light-load flag's bias output was added, and the
  calibration bench stopped on it. The tests of the measurement scripts ran the bench before and
  after their change and found it; the deck now loads the new output as the others are loaded.

- **The first residual comparator did not converge in the whole regulator.** It had 209 devices,
  with delay stages of its own to order the switches, and the enable bench stopped with "timestep
  too small" at its first strobe. Fix: a lean comparator of 60 devices, whose switch order comes
  from two gates and slow pull-downs instead of delay lines; it converged at once and adds about a
  quarter of the time to a tracking step that the first one did.
- **The comparator's noise reversed the code across the mid-scale carry.** The logic bench swept a
  fixed offset across the 31 to 32 boundary with the carry 0.35 LSB long (0.85 LSB in all) and 0.1 mV
  rms of decision noise, and the code went back twice in 2,100 steps. With a dead band of 1 LSB the
  carry leaves 0.15 LSB, and the code crosses about one sigma early and returns on about 1.6 sigma,
  so the window must be at least (0.85 + 2.65 sigma) / 2. The rcomp_noise bench estimated the
  first cut's noise at 86 uV rms at tt and 107 uV at fast_hot, most of it the divider's 117 kOhm on
  FB and the preamp's loads over VO's 1.5 MHz. Fix: a 37 fF capacitor on VO halves the noise band
  (55 uV at tt, 71 uV at fast_hot), and the window cells are 1.1 units; the window bench, which
  runs the controller's own order of thresholds, reads the window at 0.53 to 0.56 LSB.
  The sweep now runs with 70 uV, the fast_hot estimate rounded up.
- **The comparator's error after auto-zero missed its row at fast_hot.** The row takes 0.2 mV at
  3 sigma over 20 samples, so that with the noise row's 0.22 mV the two add to at most 0.3 mV.
  - The lean first cut (window cells of one unit at 0.3 by 10 um, latch preamp pair 2 by 1 um, latch
    devices 1 by 1 um): about 0.25 mV at fast_hot, with 0.32 mV of noise.
  - Window cells at 11 times the area (1.56 by 33 um) and 74 fF on VO: noise 0.20 mV, but the
    centre's sigma rose from 0.077 to 0.093 mV, and the cells' gates on IUNIT kicked VOUT by 204 uV
    when CELLS switched, over the 200 uV row. The cells went back to their first size.
  - The latch preamp pair at 7.5 times the area (6 by 2.5 um) and 37 fF on VO: -0.317 mV at
    fast_hot. The same samples, held static at the +0.5 LSB threshold with GO fixed (the
    rcomp_noise bench's DC trip), spread by only 0.032 mV sigma, so the pair and the cells were not
    the cause.
  - Fix: the latch itself. Its cross-coupled NMOS at 1 by 1 um and its current mirrors at 2 by 8 um
    carry an offset that only the preamp's gain of 100 to 150 divides. At 2 by 2 um and 4 by 16 um
    the centre's sigma is 0.045 mV at fast_hot (0.144 mV at 3 sigma) and the delay 69 ns at
    slow_cold. Latch PMOS at 4 by 4 um as well raised the supply current by 6 uA and moved the trips
    by 0.45 mV, so the PMOS stayed at 1 by 1 um.
  - Open: the window cells then went from 1.1 to 1.25 units, so that the window stays above
    0.5 LSB at fast_hot (0.497 before, 0.530 after), and the CI run of 0df6033 read -0.244 mV at
    3 sigma at fast_hot against 0.2 mV (0.117 mV at tt). The row stands in the pending list. The
    two rows pull against each other at fast_hot, where the window is narrowest and the spread
    widest; a window less dependent on the corner would free both.
- **The mid-scale borrow kicked VOUT by 12 to 17 mV.** Code 32 to 31 in RUN moved VOUT by 11.98 mV
  at tt and 16.7 mV at fast_hot (31 to 32: 1.4 to 3.6 mV). Two charges land on V1: every DAC cell
  node that changes side moves by about 110 mV, the V1 to VD difference, taking its charge from VD
  (which the ea's mirror turns into a deficit on V1) or dumping it into V1; and every trim line
  couples about 4.4 fF into V1 or VD and swings the whole of VIN. On the borrow four lines set and
  one clears, so the line charge adds to the cells' (about 7 x 4.4 fF x VIN); on the carry it
  cancels them. Shifter outputs made to make before they break changed 11.98 to 11.2 mV, and
  slowing T4 alone with an RC made it worse (16.8 mV), because V1 then lacks the lower cells'
  current for the whole ramp. The controller cannot help, because its smallest skew is a 1 us clock,
  about four times the charge to correct. Fix: a trim-line cell between the up shifters and the
  DAC. The set lines ramp over about 300 ns from copies of the DAC unit, and on a clear the MSB's
  cell stays on VD for about 220 ns, which takes the charge back as it arrives. The borrow now
  moves VOUT by 1.41 to 1.54 mV over the corners (the 0.5 LSB step itself included), and at most
  2.27 mV over 24 mismatch samples of the ldo_core bench. In CAL the slowest edge ends within
  330 ns, inside the 1 us V1 reset, and the search keeps the same code. The quiescent current
  rises by 0.85 uA.
- **A line edge at 2 mA aborted a tracking step.** With the load at 2 mA, just under the light-load
  threshold, VIN's fall from 3.3 to 2.5 V in 1 us took LL low and aborted step 9 of recal_steps.
  The line transient's own load is 1 mA, so the bench's line edges now run at 1 mA; the step to
  2 mA keeps its own edge.
- **The carry bench read the error injection as the carry.** At slow_cold the steps start 4 us later,
  so the injected error's fall at 232 us landed inside the 5 us window after the 31 to 32 carry and
  read as 6.28 mV. It now falls at 236 us. The abort's error rose only 0.9 us before the step it
  tests, so the loop had not settled (-0.09 mV against 0.9 mV); it now rises after step 4's last
  strobe.

## CI time with the tracking mode

- **CI runs over its 30 minutes again.** On a clean clone of 0df6033 the spec group took 2,460 s
  against 1,241 s at the release, and the faults group 643 s (local run of 3b0315c) against 168 s.
  The local run's spec runs added up to 17,165 s of one core, 2,145 s on 8, so the group is bound
  by its work. About 7,000 s of it is the mode: three tracking steps in each of the enable bench's
  21 runs at tt (about 45 s a step), the whole-regulator `recal_steps` and `recal_carry`, the
  comparator's benches with 60 mismatch runs of `rcomp_error`, and 250 more devices in every
  whole-regulator run. Tried: `trtol=15` gave the same codes in the same time (246 s against 238 s
  at tt); `chgtol=1e-13` halved the time but changed the trim code (15 against 16), so it was
  dropped. Done: `recal_steps` at tt only, the whole-regulator carry and abort at tt and
  slow_cold, and the carry itself judged at every corner on ldo_core (15 s a run). Not done: a
  tracking bench on ldo_core for `recal_offset`'s 20 samples, and the model's fault at one corner.
- **The mid-scale decision bench sets the end of CI.** `.ci/run` on a clean clone of 7b42782 took
  67 min 14 s (spec group 3,300 s). `decision` is one run of 22 whole calibrations in series, and
  as a row of the project's own it starts once every run of the locked rows has started: 24
  minutes into the group, for 30 minutes, 7 minutes after every other run had ended. The
  calibration deck was made about twice as fast for it (Design failures, CI time). Not done: a
  shorter serial path for it.
