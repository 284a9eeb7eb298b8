# Thuvel: 1.2 V, 50 mA capacitor-less LDO with self-trimmed offset

Thuvel is a low-dropout regulator IP for IHP SG13G2. It makes 1.2 V at up to 50 mA from a 1.8 to
3.3 V rail over -20 to 85 C, and it needs no external capacitor: a 200 pF MIM capacitor on the die
holds its output, and up to 100 pF more may be added. Every time it is enabled, it measures the
offset of its own error amplifier with the inputs shorted to the reference and cancels it with a
5-bit current DAC, found by a successive-approximation search in its controller. The output then
soft-starts and READY rises about 138 us after EN.

The regulator has three stages. A PMOS-input error amplifier with split-length loads (indirect
compensation) drives a gain stage, which drives a class-AB buffer onto the gate of a PMOS pass
device. The buffer adds class-B sink and source currents, triggered by the output's own slope
through small capacitors, so the gate moves fast on a load step while the buffer idles at 12 uA.

## Block diagram

```
 VREF ─┬─ 20 pF ─► softstart ─REFI─┬──────────────┐
       │                           │ (CAL, BIAS)  │
 FB ───┼───────────────────────────┴─► ea(fb)     └─► ea(ref)         [ea drawn and extracted]
       │                                │ V1
       │          Cc: VOUT─►VX ─────────┤◄──── Cm+Rm: VOUT (open in CAL)
       │                                ├─► gain2 ─► buffer ─VG─► pass ─► VOUT ─┬─ cout 200 pF
       │                                │   Cm2: VOUT─►VG ▲  ▲ fall and rise    ├─ divider ─► FB
       │                                │                    detectors from VOUT └─ load
       │                                └─► comp ◄─ VD
 VIN, VDDD ─► supgood ─► RSTB
 CLK, EN ─► thuvel_ctrl ◄─ lshift_dn ◄─ comp, supgood
            └─► lshift_up (VDDD to VIN, forced off while RSTB is low) ─► analog blocks
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | regulator input, every analog block |
| VSS | supply | 0 V | ground and substrate |
| VOUT | output | 1.2 V | regulated output, 100 uA to 50 mA, up to 100 pF external |
| VDDD | supply | 1.2 V, +-10 % | controller and the low side of the level shifters |
| VREF | input | 0.5 V | reference from the chip's bandgap, assumed behind 10 kOhm |
| CLK | input | VDDD | 1 MHz, must run while EN is high |
| EN | input | VDDD | high starts bias, trim and soft-start; low powers the regulator down |
| READY | output | VDDD | high once the soft-start has ended, low with EN |
| TRIM[4:0] | output | VDDD | trim code, kept at enable and moved by the tracking steps in RUN, for test |

VREF sees a 20 pF decoupling capacitor inside the regulator. Its DC load is a gate leakage in the
pA range. The transient demand is about 2 pC into the 20 pF at power-up and at most 0.25 uA
(0.5 V over the 2 MOhm soft-start resistor) at the start of BIAS and one clock into RAMP. Through
a 10 kOhm source the reference moves by at most 3.02 mV over the whole enable sequence (row
`vref_kick` in the table below).

The regulator holds itself off until both VIN and VDDD are above the supply monitor's trips,
whatever EN does. So EN may be tied high, VIN may come after EN, and VDDD may come after VIN.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.8 | 2.5 | 3.3 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| load current | 0.1 | | 50 | mA |
| external capacitance on VOUT | 0 | | 100 | pF |
| CLK | | 1 | | MHz |
| VREF | | 0.5 | | V |

## Enable sequence

| state | clocks | what happens |
|---|---|---|
| OFF | - | RSTB or EN low: bias off, pass gate tied to VIN, soft-start capacitor grounded |
| BIAS | 48 | bias and DAC currents settle, the amplifier's inputs sit on the reference |
| CAL | 21 | five trials of four clocks each: reset, integrate for 2 us, strobe; one clock to end |
| SS_RESET | 2 | pass gate held off, soft-start capacitor grounded |
| RAMP | 64 | loop closed; the reference into the loop rises with a time constant near 8 us |
| RUN | - | READY high |

EN passes a two-stage synchroniser, so READY rises 138 clock edges after EN (147.5 us in the
controller's own bench, row `ctrl_ready_time`). The search keeps a trial bit when the comparator
finds V1 above VD, a higher code lowers V1, and the half-LSB cell is on during CAL only, so the
kept code leaves at most half an LSB (about 0.55 mV) of offset.

## Tracking in RUN

The trim is found at enable, at that moment's temperature and supply. Over -20 to 85 C it drifts
(DRIFT_FIGURE), so in RUN the regulator makes a tracking step every 65,536 clocks (65.5 ms at
1 MHz) while the load is light and VIN is above its operating minimum. A step keeps the loop
closed. It powers a residual comparator that compares FB with the reference at the error
amplifier's gates, and moves the code by half an LSB only when every decision agrees.

| parameter | value |
|---|---|
| period | 65,536 clocks, 65.5 ms at 1 MHz |
| light-load flag LL, load rising / falling | LL_FIGURE |
| supply flag VINOK, VIN rising / falling | VINOK_FIGURE |
| step length | 38 clocks, the comparator powered for 32 |
| decisions | three rounds of four, at +0.5, -0.5, +1.5 and -1.5 LSB, after an auto-zero each |
| code step | 0.5 LSB (about 1.3 mV at VOUT); 1 LSB when all three decisions at 1.5 LSB agree as well |
| added supply current | ADDED_FIGURE |

In RUN the code is {TRIM[4:0], inverted HALF}, so code 32 is zero shift and every step of one
moves the input by +0.5 LSB, the mid-scale carry included. TRIM[4:0] follows the steps.

```
clock    0   4   8   12  16  20  24  28  32  36
RCEN     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
RAZ      ‾‾‾‾\_______/‾\_______/‾\____________________
STROBE   _____/\/\/\/\___/\/\/\/\___/\/\/\/\_________
LL,VINOK ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾  (a fall anywhere aborts the step)
code     ====================================X=====
```

A fall of LL or VINOK at any point of a step, EN low, a supply below the monitor's trip or a
stopped clock leave the code unchanged, and READY as the enable sequence sets it. A load above the
light-load threshold therefore holds the code, and a sag of VIN to 1.35 V for as long as 1 s
leaves it unchanged.

## Electrical characteristics

The conditions are the operating conditions above, 1 mA load, unless a row says otherwise.
Typical is tt (2.5 V, 27 C). Min and max are over the three corners tt, slow_cold (ss, 1.8 V,
-20 C, worst-case passives) and fast_hot (ff, 3.3 V, 85 C, best-case passives), and over 20
fixed-seed mismatch samples at each corner where the row has them.

Sources:
- **extracted**: the error amplifier is simulated from its drawn layout's extracted netlist, and
  every other block from its schematic with estimated wire loads.
- **schematic**: no drawn block in the bench.
- **model**: the real-number model, with its parameters fitted at the same corner.

Every figure comes from `.ci/run` on a clean clone of commit a5531fb (`signoff run
signoff/thuvel.toml`, SIGNOFF PASS), unless the row names another run. The whole-circuit benches
clock CLK with a rail-to-rail 1 MHz sine, which the controller's input bridge in the simulation
takes as a square wave.

| parameter | conditions | min | typ | max | unit | limit | source, bench |
|---|---|---|---|---|---|---|---|
| output voltage after enable | | 1.2010 | 1.2011 | 1.2011 | V | 1.188 to 1.212 | extracted, `enable` |
| enable to VOUT within 1 % | EN to 1 % band | 104.2 | 109.8 | 119.9 | us | 200 | extracted, `enable` |
| offset after trim, magnitude | 20 samples a corner | 0.001 | | 0.726 | mV | 1 | extracted, `enable` |
| offset before trim, 3 sigma about the mean | 20 samples a corner | -2.31 | | +2.79 | mV | reported | extracted, `offset_raw` |
| trim span above and below the zero-shift code | | 16.75 | 17.09 | 17.48 | mV | at least 16 | extracted, `trimdac` |
| phase margin | 100 uA to 50 mA, 0 and 100 pF | 48.1 | 53.1 | 59.2 | deg | at least 45 | extracted, `stab` (Tian's method) |
| bias start-up | after a slow VIN ramp | 4.14 | 4.52 | 5.38 | us | 20 | schematic, `startup` |
| dropout | 50 mA, slow_cold | | | 145.1 | mV | 250 | extracted, `dropout` |
| PSR at 1 kHz | 1 mA, VIN 1.8, 2.5 and 3.3 V | 83.9 | 84.9 | 86.3 | dB | at least 50 | extracted, `psr` |
| PSR at 100 kHz (stretch) | 1 mA | 15.0 | 17.6 | 20.9 | dB | at least 28, missed | extracted, `psr` |
| load step deviation | 100 uA to 50 mA and back, 1 us edges | 143.2 | 148.5 | 158.0 | mV | 200 | extracted, `loadstep` |
| load step deviation (stretch) | | | 148.5 | 158.0 | mV | 120, missed | extracted, `loadstep` |
| quiescent current | 100 uA load, tt | | 59.3 | | uA | 90 | extracted, `iq` |
| ground current at full load | 50 mA, tt and fast_hot | | 58.5 | 77.7 | uA | 90 (own) | extracted, `ground` |
| input current with EN low | VIN and VDDD, output at 0 V | 1.07 | 1.77 | 2.88 | uA | 4 (own) | extracted, `ioff` |
| line regulation | 50 mA, VIN 1.8 to 3.3 V, DC | 0.033 | 0.038 | 0.048 | mV/V | +-0.5 (own) | extracted, `regulation` |
| load regulation | 100 uA to 50 mA, DC | -0.065 | -0.029 | -0.026 | mV | +-1 (own) | extracted, `regulation` |
| output noise, 10 Hz to 100 kHz (estimate) | 1 mA, RUN | 49.9 | 50.1 | 51.9 | uV rms | 100 (own) | extracted, `noise` (.noise) |
| output noise density at 1 kHz (estimate) | 1 mA, RUN | 207 | 221 | 235 | nV/rtHz | 400 (own) | extracted, `noise` (.noise) |
| reference disturbance over the enable | 10 kOhm source | 2.82 | 2.84 | 3.02 | mV | 5 (own) | extracted, `enable` |
| highest output from EN on | | 1.2013 | 1.2014 | 1.2016 | V | 1.212 (own) | extracted, `enable` |
| line transient, VIN 1.8 to 3.3 V and back in 1 us | 1 mA | 1.1463 | | 1.2974 | V | 1.08 to 1.32 (own) | extracted, `linetran` |
| supply monitor trip, VIN rising / falling | | 1.681 / 1.173 | 1.686 / 1.178 | 1.691 / 1.183 | V | | schematic, `supgood_tb` |
| supply monitor trip, VDDD rising | | 0.811 | 0.812 | 0.833 | V | | schematic, `supgood_tb` |
| model against transistors, load-step undershoot | see below | 0.43 | 0.53 | 9.75 | % | 15 | model, `model` |

The noise figures are estimates from an ngspice `.noise` analysis of the regulation loop in RUN.
ngspice has no periodic noise analysis, so the clocked parts (comparator, controller) are not in
it. They include the 10 kOhm source resistance of the reference but not the reference's own noise.

The PSR at 100 kHz and the load step's stretch goal are missed. Both are stretch rows of the
specification and gate nothing.

### Model against transistors

The model bench fits the model's parameters from block runs at each corner, runs the model on
the load step of the `loadstep` bench, and simulates that load step on the transistors itself.

| corner | transistors | model | error | limit |
|---|---|---|---|---|
| tt | 148.5 mV | 147.7 mV | 0.53 % | 15 % |
| slow_cold | 158.0 mV | 173.4 mV | 9.75 % | 15 % |
| fast_hot | 154.3 mV | 153.7 mV | 0.43 % | 15 % |

At slow_cold the transistors' worst point is the second dip, at the end of the load ramp, where
the output sags only as fast as the fall detector needs to drive the gate. The model takes the
detector's dead zone from the slope at which the detector's diode node turns on under a slowly
steepening fall, and fits only its gain, lag and limit; the remaining 9.75 % at slow_cold is
within the 15 % of the specification and above the 5 % aimed at. Design failures, section Model,
records the five attempts.

### Logic

| parameter | value | limit | source |
|---|---|---|---|
| logic bench failures | 0 of 104 cases | 0 in at least 100 | controller in Icarus around the model, `logic` |
| outputs unknown after reset | 0 bits in 24 scenarios | 0 | controller alone in Icarus, `reset` |
| routing and antenna violations | 0 | 0 | stock OpenROAD flow, `flow` |
| worst setup slack, slow and fast libraries, 5 % derate | 19.64 | at least 0 | ns, `flow` |
| worst hold slack | 0.106 | at least 0 | ns, `flow` |

These come from the same CI run of a5531fb. The setup slack's worst path is the reset
synchroniser's recovery against its 20 ns bound. Paths on CLK keep 498.9 ns.

## Area

| part | area | source |
|---|---|---|
| error amplifier, drawn | 40,314 um2 | extracted layout (`signoff/ea.toml`) |
| output capacitor, eight 25 pF cap_cmim plates | 133,300 um2 | device sizes |
| pass device, W = 10 mm, L = 0.45 um | about 29,000 um2 | device sizes, twice W (L + 1 um) |
| other capacitors (buffer, soft-start, VREF decoupling) | 37,300 um2 | device sizes |
| resistors (divider, soft-start, supply monitor, bias) | about 28,800 um2 | device sizes, three times W L |
| other transistors (bias, buffer, gain stage, comparator, shifters) | about 17,100 um2 | device sizes, twice W (L + 1 um) |
| controller | 3,221 um2 of cells, 35 % utilisation | stock OpenROAD flow |
| total of the parts | about 0.29 mm2 | before routing between blocks |

Only the error amplifier is drawn. The other figures are estimates from the netlists' device
sizes, with the overheads in the table.

## Curves

All curves are made by `make plots` from runs of the benches named in each picture. The layout
picture is made by `make layout-png`.

Load step at tt, transistors and model:

![load step](plots/loadstep.png)

PSR against frequency at VIN 1.8, 2.5 and 3.3 V:

![PSR](plots/psr.png)

Loop gain and phase at 100 uA and 50 mA:

![loop](plots/loop.png)

The enable sequence at tt (VOUT, the trim code and READY):

![enable](plots/enable.png)

Offset before and after trim over the 20 mismatch samples at tt:

![offset](plots/offset.png)

Dropout at 50 mA, tt and slow_cold:

![dropout](plots/dropout.png)

The drawn error amplifier:

![error amplifier layout](ea_layout.png)

## Chip simulation with the model

`model/thuvel_model.sv` models the whole regulator with real-valued VIN, VDDD, VREF, load current
and VOUT, and instantiates the controller `rtl/thuvel_ctrl.sv` unchanged, so a chip simulation
sees the real enable sequence and trim search. Its parameters are read from a file of name and
value lines; `model/thuvel_tt.params` holds the typical ones, made by `make model-params` from
the model bench at tt, and the model bench writes one at every corner into its run folder.

    thuvel_model #(.PARAMS("model/thuvel_tt.params"), .STEP(0.25)) u_ldo (
      .vin(vin), .vddd(vddd), .vref(vref), .iload(iload), .vout(vout),
      .clk(clk), .en(en), .ready(ready), .trim(trim));

- The model integrates at a fixed step (ns). 0.25 ns or less follows a load step at 50 mA. The
  logic bench uses 5 ns at 1 mA, where every case gives the same verdict as at 2 ns.
- The raw offset of the error amplifier is the variable `offset` (V), set before EN rises.
- `iin` holds the VIN current for the chip's power budget.
- The model follows the load-step undershoot within the figures above. Its overshoot when the
  load is released is larger than the transistors' (1.48 V against 1.34 V at tt, see the load
  step curve), and it has no noise.
