# Crossings

The locked corners pair slow transistors with low supply, cold and worst-case passives, and fast
transistors with high supply, hot and best-case passives. The specification's ranges also allow
the crossings below, so each standalone block's shortest bench was run once at each of them,
outside CI, with `make crossings`. The configuration `tests/crossings/crossings.toml` includes
`signoff/thuvel.toml` and adds the four corners, so every figure is judged against the block's
own rows. It lives outside `signoff/` because CI runs every configuration there.

| crossing | process | VIN | temperature | passives (res, cap, hbt) | VDDD |
|---|---|---|---|---|---|
| ss_cold | ss | 1.8 V | -20 C | wcs | 1.08 V |
| ff_hot_low | ff | 1.8 V | 85 C | bcs | 1.08 V |
| ss_bcs | ss | 1.8 V | -20 C | bcs | 1.08 V |
| ff_wcs | ff | 3.3 V | 85 C | wcs | 1.32 V |

Slow and cold at 1.8 V is the locked slow_cold corner itself. It is run again so that all the
crossings stand in one table. The passive crossings keep the supply and temperature of the locked
corner of the same process and swap only the passives.

## Runs

The benches are `comp_tb` (comp), `supgood_tb` (supgood), `lshift_tb` (lshift_up and lshift_dn),
`softstart_tb` (softstart), and `bias_tb` and `startup` (bias). All ran on the schematics, one
run per bench and crossing, 24 runs in about 15 minutes on one core. The comparator is the cut
with the 2 uA tail. The soft-start rows were run again after its change to 2 M and 3.6 pF (`signoff sim
tests/crossings/crossings.toml softstart_tb` at the four crossings).

| bench | row | limit | unit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| comp_tb | comp_decisions | 6 to 6 |  | 6 | 6 | 6 | 6 |
| comp_tb | comp_delay | at most 200 | ns | 17.87 | 18.08 | 17.87 | 31.94 |
| comp_tb | comp_off_current | at most 10 | nA | 1.8e-05 | 0.07023 | 1.8e-05 | 0.2202 |
| comp_tb | comp_input_cap | at most 60 | fF | 50 | 50.68 | 50 | 50.89 |
| comp_tb | comp_kickback | at most 1 | mV | 0.1712 | 0.2057 | 0.1712 | 0.2166 |
| supgood_tb | supgood_vin_rise | 1.55 to 1.75 | V | 1.681 | 1.684 | 1.677 | 1.696 |
| supgood_tb | supgood_vin_fall | 1.0 to 1.40 | V | 1.183 | 1.194 | 1.187 | 1.169 |
| supgood_tb | supgood_vddd_rise | 0.6 to 1.0 | V | 0.8334 | 0.8584 | 0.8315 | 0.8123 |
| supgood_tb | supgood_current | at most 2 | uA | 0.6556 | 0.7615 | 0.752 | 1.884 |
| supgood_tb | supgood_vin_absent | at most 0.1 | V | 1.1e-10 | 1.4e-10 | 5.0e-12 | 2.3e-10 |
| supgood_tb | supgood_edges_fast | 1 to 1 |  | 1 | 1 | 1 | 1 |
| supgood_tb | supgood_edges_slow | 1 to 1 |  | 1 | 1 | 1 | 1 |
| lshift_tb | lshift_forced | at most 0.1 | V | 1.8e-11 | 6.7e-08 | 1.8e-11 | 6.9e-08 |
| lshift_tb | lshift_forced_complement | at least 1.3 | V | 1.8 | 1.8 | 1.8 | 3.3 |
| lshift_tb | lshift_vddd_absent | at most 0.1 | V | 4.3e-12 | 6.7e-08 | 4.3e-12 | 6.9e-08 |
| lshift_tb | lshift_vin_absent | at most 0.1 | V | 1.5e-11 | 1.6e-07 | 1.5e-11 | 1.2e-07 |
| lshift_tb | lshift_rise | at most 50 | ns | 2.781 | 1.92 | 2.781 | 1.329 |
| lshift_tb | lshift_fall | at most 50 | ns | 8.357 | 7.081 | 8.357 | 3.782 |
| lshift_tb | lshift_static | at most 10 | nA | 1.5e-05 | 0.1212 | 1.5e-05 | 0.2255 |
| softstart_tb | softstart_tau | 5 to 12 | us | 9.943 | 7.044 | 6.883 | 10.18 |
| softstart_tb | softstart_run_error | at most 0.05 | mV | 1.7e-09 | 1.8e-05 | 1.5e-09 | 7.1e-06 |
| bias_tb | bias_tail_supply | -5 to 5 | % | -0.7131 | -0.524 | -0.7343 | -0.5104 |
| bias_tb | bias_unit_supply | -5 to 5 | % | -0.4851 | -0.3333 | -0.5046 | -0.3241 |
| bias_tb | bias_buffer_supply | -5 to 5 | % | -0.261 | -0.2013 | -0.2668 | -0.1975 |
| startup | bias_startup | at most 20 | us | 5.38 | 4.84 | 4.84 | 4.68 |

Every row is met at every crossing. `supgood_current` is a row of the typical corner alone,
because the monitor's 2 uA budget is set at 2.5 V; its crossing figures are printed for reference
(1.88 uA at ff_wcs). The comparator holds no kit resistor or capacitor, so its passive crossings
repeat its transistor corners.

We found no block that stops working or misses a row at a crossing, so no row was added and no
block was changed for this step.

## Tracking blocks at the crossings

The light-load flag, the supply flag, the residual comparator and the carry on ldo_core were run
at the four crossings with `signoff sim tests/crossings/crossings.toml llsense_tb vinok_tb
rcomp_noise rcomp_window rcomp_decide rcomp_kick carry_core`, on 0df6033's netlists, the ea
extracted where a bench holds it. `rcomp_decide` ran at ss_cold, ff_hot_low and ss_bcs with its
earlier targets, 0.2 LSB either side of the nominal thresholds, and at ff_wcs with its present
ones; at ff_wcs the earlier targets gave 7 right decisions of 9, because the -1.5 LSB trip sat at
1.25 LSB there, which led to the present targets.

| bench | row | limit | unit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| llsense_tb | ll_threshold | 1 to 5 | mA | 2.378 | 3.564 | 3.022 | 2.931 |
| llsense_tb | ll_hysteresis | at least 20 | % | 37.03 | 36.67 | 35.82 | 38.36 |
| llsense_tb | ll_static | at most 1 | uA | 0.2155 | 0.3487 | 0.27 | 0.2814 |
| llsense_tb | ll_delay | | us | 0.1983 | 0.2562 | 0.2253 | 0.2761 |
| vinok_tb | vinok_rise | | V | 1.674 | 1.677 | 1.674 | 1.709 |
| vinok_tb | vinok_fall | | V | 1.626 | 1.62 | 1.626 | 1.581 |
| vinok_tb | vinok_current | at most 0.5 | uA | 0.04245 | 0.04552 | 0.04245 | 0.2079 |
| rcomp_noise | rcomp_noise | at most 0.22 | mV | 0.1405 | 0.215 | 0.1539 | 0.1918 |
| rcomp_window | rcomp_window | 0.5 to 0.7 | LSB | 0.6131 | 0.5687 | 0.5904 | 0.5891 |
| rcomp_window | rcomp_wide_plus | 1 to 2 | LSB | 1.832 | 1.635 | 1.61 | 1.501 |
| rcomp_window | rcomp_wide_minus | 1 to 2 | LSB | 1.667 | 1.478 | 1.612 | 1.568 |
| rcomp_decide | rcomp_decisions | at least 9 | | 9 | 9 | 9 | 9 |
| rcomp_decide | rcomp_delay | at most 300 | ns | 70.2 | 51.51 | 57.1 | 138 |
| rcomp_kick | rcomp_kickback | at most 200 | uV | 37 | 55 | 53 | 36 |
| rcomp_kick | rcomp_off | at most 10 | nA | 4.959 | 6.3 | 5.985 | 5.765 |
| carry_core | recal_carry_up | at most 5 | mV | 1.397 | 1.76 | 1.491 | 3.11 |
| carry_core | recal_carry_down | at most 5 | mV | 1.41 | 5.935 | 3.316 | 3.201 |

One row misses: the borrow from 32 to 31 moves VOUT by 5.94 mV at ff_hot_low (fast, hot, 1.8 V,
best-case passives) against 5 mV. The trim lines take the borrow's charge back with a fixed wait
of the MSB cell, set at the locked corners, where the borrow moves VOUT by 1.41 to 1.52 mV; at
this crossing the wait and the charge no longer match. Its cause was not analysed further. The
miss is listed here, with the other crossings, outside the pending list of the locked corners.

## Regulation loop at the crossings

`make crossings-core` runs the loop's benches (`trimdac`, `stab`, `stab_vg`, `psr`, `loadstep`,
`linetran`, `smallstep`) at the same four crossings, with the drawn ea extracted and every other
block as its schematic. The table gives the worst value of each row at each crossing, from one run
of these benches with the driver of commit a5531fb (inner Miller capacitor 15.6 pF), made with
`signoff sim tests/crossings/crossings.toml` and the target's bench list at the four crossings
(7.2 minutes on six cores). The stretch rows are printed for reference.

| row | limit | unit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| trim_span_up | at least 16 | mV | 16.75 | 17.54 | 16.8 | 17.37 |
| trim_span_down | at least 16 | mV | 16.75 | 17.54 | 16.8 | 17.37 |
| phase_margin | at least 45 | deg | 55.65 | 47.14 | 49.49 | 54.65 |
| psr_1k | at least 50 | dB | 85.03 | 83.92 | 87.41 | 82.33 |
| psr_100k (stretch) | at least 28 | dB | 14.98 (miss) | 20.32 (miss) | 21.0 (miss) | 14.36 (miss) |
| load_step | at most 200 | mV | 158.0 | 167.8 | 149.7 | 158.4 |
| load_step_stretch | at most 120 | mV | 158.0 (miss) | 167.8 (miss) | 149.7 (miss) | 158.4 (miss) |
| line_transient_low | at least 1.08 | V | 1.146 | 1.149 | 1.145 | 1.147 |
| line_transient_high | at most 1.32 | V | 1.297 | 1.290 | 1.293 | 1.294 |
| gate_loop_margin | at least 45 | deg | 62.06 | 50.54 | 59.21 | 53.61 |
| light_step_ringing | at most 2 |  | 2 | 2 | 2 | 2 |
| gate_loop_mismatch (20 samples) | at least 45 | deg | 60.45 | 47.19 | 57.69 | 52.01 |

Every binding row is met at every crossing. With the earlier inner Miller capacitor of 16.8 pF,
`light_step_ringing` counted 3 alternating excursions at ff_hot_low with 100 pF external: after
the load fell, the output rose 30.2 mV, fell back 19.2 mV below its final value, and came back
3.2 mV above it, against a band of 3.0 mV. The regulation loop's margin there was 45.8 deg. The
inner Miller capacitor also sets the regulation loop's pole at VG, and at 15.6 pF that margin is
47.1 deg and the third excursion stays inside the band; the attempts on the way are in Design
failures, section Regulation loop.

The driver passed through two cuts on the way (design review, case 20). The one before the mismatch
mend met every binding row here. The first mend, with a long 32/4 um fall mirror, missed
`load_step` (207.4 mV at ff_hot_low), `line_transient_low` (1.078 V at ss_bcs) and
`gate_loop_mismatch` (38.8 deg at ff_wcs). The cascoded mirror of the committed cut recovers them.

## Calibration level at the crossings

`v1level_tb` compares the calibration level VR in CAL with V1 in RUN on ldo_core at 1 mA. It ran
once at each crossing on the netlists of the change that added `v1level`, without mismatch
(`signoff sim tests/crossings/crossings.toml v1level_tb`).

| row | limit | unit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| calibration_level | -40 to 40 | mV | 8.80 | 7.75 | 10.02 | -8.43 |

## Not run here

- The comparator's offset (`comp_offset`, 20 mismatch samples), the calibration level under
  mismatch and the whole-circuit benches (`enable`, `decision`, the supply-order runs,
  `calibration`) were not run at the crossings.
