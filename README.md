# Thuvel

Thuvel is a 1.2 V, 50 mA capacitor-less low-dropout regulator for the IHP SG13G2 process, built for
a wearable health-monitor chip. It runs from a 1.8 to 3.3 V rail over -20 to 85 C and needs only its
own 200 pF MIM output capacitor. Each time it is enabled, it trims the offset of its error amplifier
with a 5-bit current DAC, found by a successive-approximation search in SystemVerilog, and then closes
the loop and soft-starts.

Every analog block is a hand-written transistor netlist on the kit's sg13_hv devices, rppd resistors
and cap_cmim capacitors. The controller runs in ngspice through d_cosim and Verilator against the
transistors.

```
 VREF ─► softstart ─REFI─┬──────────────┐
                         │ (CAL)        │
 FB ─────────────────────┴─► ea(fb)     └─► ea(ref)
                              │ V1
        Cc: VOUT─►VX ─────────┤◄──── Cm+Rm: VOUT (open in CAL)
                              ├─► gain2 ─► buffer ─VG─► pass ─► VOUT ─┬─ cout 200 pF
                              │   Cm2: VOUT─►VG ▲  ▲ Cf fast path      ├─ divider ─► FB
                              └─► comp ◄─ VD                          └─ load
 VIN, VDDD ─► supgood ─► RSTB
 CLK, EN ─► thuvel_ctrl (RTL, d_cosim) ◄─ lshift_dn ◄─ comp, supgood
            └─► lshift_up (VDDD to VIN, forced off while RSTB is low) ─► analog blocks
```

## Results

Figures come from `signoff run signoff/thuvel.toml` on the schematic (no block is drawn yet), with
estimated wire loads in every netlist. The typical column is the tt corner (2.5 V, 27 C); the worst
column is the worst over tt, slow_cold (ss, 1.8 V, -20 C) and fast_hot (ff, 3.3 V, 85 C), and over 20
fixed-seed mismatch samples where the row has them.

Figures were made by `signoff run signoff/thuvel.toml` (SIGNOFF OPEN) in this tree.

| figure | limit | typical (tt) | worst over corners and samples | from |
|---|---|---|---|---|
| output after enable, 1 mA | 1.188 to 1.212 V | 1.2012 V | 1.2010 V (slow_cold) | schematic, `enable` |
| enable to within 1% | at most 200 us | 87.9 us | 99.1 us (slow_cold) | schematic, `enable` |
| offset after trim, magnitude | at most 1 mV | 0.73 mV (worst of 20 samples) | 0.76 mV (fast_hot) | schematic, `enable`, 20 samples a corner |
| offset before trim, 3 sigma | reported | 2.39 / 2.50 mV | | schematic, `offset_raw`, 20 samples at tt |
| trim span above / below the zero-shift code | at least 16 mV | 17.09 / 17.09 mV | 16.75 mV (slow_cold) | schematic, `trimdac` |
| phase margin, 100 uA to 50 mA, 0 and 100 pF | at least 45 deg | 55.9 deg | 53.1 deg (fast_hot, 100 uA, 100 pF) | schematic, `stab` (Tian) |
| bias start-up | at most 20 us | 4.5 us | 5.4 us (slow_cold) | schematic, `startup` |
| dropout at 50 mA, slow and cold | at most 250 mV | | 144 mV (slow_cold) | schematic, `dropout` |
| PSR at 1 kHz, 1 mA, 1.8 to 3.3 V | at least 50 dB | 88.8 dB | 86.4 dB (fast_hot, 1.8 V) | schematic, `psr` |
| PSR at 100 kHz (stretch) | at least 28 dB | 15.7 dB | 12.9 dB (slow_cold, 1.8 V) | schematic, `psr`, missed |
| load step 100 uA to 50 mA, 1 us edges | at most 200 mV | 263 to 270 mV | 309 mV (fast_hot, 100 pF) | schematic, `loadstep`, missed |
| load step (stretch) | at most 120 mV | 263 to 270 mV | 309 mV | schematic, `loadstep`, missed |
| quiescent current, 100 uA load, 2.5 V | at most 90 uA | 39.5 uA | | schematic, `iq` |
| model against transistors, undershoot | at most 15 % | | | not built |
| logic bench, reset test, flow | 0 failures, 100 cases, 0 unknown, 0 violations, no negative slack | | | not built |

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and judges every row of the
  specification. Only `SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that every
  miss is on the pending list in `signoff/pending`.
- ngspice 45 with its d_cosim code model and the `vlnggen` script, Verilator and Icarus Verilog.
- tclsh, make and patch (CI installs these from Debian).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Use

Run the enable bench at typical, which builds the controller library first and prints VOUT, the
offset after trim and the settling time:

    make enable

Run every test: `signoff run` on the whole configuration, the project's own tests, and the pending
list:

    make test

`make bench-NAME CORNER=slow_cold` runs one bench at one corner while designing.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a leaf block; `ldo_core.sp` and `thuvel.sp` are the parents; `ctrl_cosim.sp` holds the d_cosim instance and its bridges |
| `rtl/` | `thuvel_ctrl.sv`, the sequencer and search, and its co-simulation wrapper |
| `benches/` | one ngspice deck a specification bench; `core_pins.inc` drives the control pins of `ldo_core` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | the search test, the supply-order runs, the calibration step, the planted fault and the listed misses |
| `doc/` | the design review, the design failures and the datasheet notes |
| `mk/` | the make fragment that builds the controller library |

## Status

The whole regulator regulates at every corner on transistors with its sequencer. `signoff run` ends
with SIGNOFF OPEN: every miss is on the pending list. The load-step row is missed by 60 to 110 mV
after three attempts recorded in the design failure notes (Load step). The real-number model, the logic
bench with its reset test and flow, the drawn error amplifier, the datasheet and three of the four
planted faults are not built yet and are listed in `signoff/pending`.
