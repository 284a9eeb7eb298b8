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

RESULTS_TABLE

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

PENDING_TEXT
