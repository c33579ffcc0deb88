# agrim-frontend

agrim-frontend is a 3 Gb/s NRZ receiver front end for 75-ohm coaxial cable, built as hard IP on
SKY130 for a serial-digital-video receiver chip. It takes a single-ended, AC-coupled input from the
cable and hands a differential signal to an on-chip slicer. A shunt-feedback preamplifier matches
the line, a splitter makes the signal differential, a split-path equalizer with 1 nH coils gives
the high-frequency boost, and a VGA sets the level. Every resistively loaded stage takes its tail
current from one calibrated line: at reset release a successive-approximation search trims a 5-bit
current DAC until a replica tail current, flowing in a replica of the load resistors, drops exactly
the reference voltage. Tail current times load resistance then sits at 0.40 V in every stage, so
gain, common mode and swing no longer follow the spread of the poly resistors.

```
 board                             agrim_afe
 source 75R ─ cable ─ 10 nF ─ pad ─ in ─┬─ preamp ─── out ─┐
                                        └─ copy ────── ref ─┴─ splitter ─ ctle ─ vga ─ outp/outn ─ slicer
                                                                            eq[2:0]  gain[2:0]
 vref ─ 1k ──────────── comparator ◄── replica ◄─┬─ idac ◄── bias_ref (beta multiplier + Vgs/R)
 clk_cal, rst_n ─ cal_sar ─ cal_code[4:0] ───────┘    └── vbn: tails of splitter, ctle, vga
                     └── cal_done                     bias_ref ── vbu: preamplifier (untrimmed)
```

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1
devices, with the coil as the one lumped model. The calibration search is synthesisable
SystemVerilog and runs in ngspice through d_cosim with Icarus. Nothing is drawn yet: every figure
below comes from the schematic, with junction areas on every device and estimated wire loads.

## Results

Every figure below comes from the schematic, in the whole `signoff run signoff/agrim.toml` of this
revision (run on this machine on 2026-12-19, the same run that CI makes). Mismatch rows show the worst
of 30 fixed-seed samples at each corner. Nothing comes from an extracted layout or from the model yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| eye height, PRBS7 through the cable, calibrated (mV) | >= 60 | 108.2 | 94.6 | 140.8 | 151.9 |
| eye width (UI) | >= 0.5 | 0.777 | 0.768 | 0.758 | 0.805 |
| power (mW) | <= 70 at tt | 39.5 | | | |
| worst \|S11\|, 10 MHz to 1.5 GHz (dB) | <= -10 | -23.2 | -13.1 | -15.5 | -16.6 |
| worst \|S11\|, 10 MHz to 1 GHz (dB), stretch | <= -15 | -25.6 | -16.9 | -20.5 | -16.6 |
| low-frequency gain, gain 7, eq 0 (dB) | >= 12 | 15.3 | 13.5 | 16.9 | 18.2 |
| boost at 1.5 GHz, eq 7 (dB) | >= 6 | 10.2 | 9.1 | 9.8 | 11.3 |
| input 1-dB compression at 750 MHz, gain 0 (mVpp) | >= 100 | 154.7 | 169.8 | 135.6 | 147.9 |
| replica I·R error after trim, worst of 30 samples (%) | <= 5 | 1.40 | 1.54 | 1.31 | 1.51 |
| reset release to cal_done (ns) | <= 300 | 149.3 | 149.3 | 149.3 | 149.3 |
| untrimmed I·R at code 16 (%), printed | | -2.1 | -3.8 | -6.1 | +0.5 |
| preamplifier loop phase margin (deg) | >= 45 | 70.8 | 73.0 | 72.2 | 70.5 |
| reference loop gain, largest (dB) | <= -2 | -9.1 | -9.2 | -9.0 | -9.0 |
| reference settling after a 10 us ramp (us) | <= 1 | 0 | 0 | 0 | 0 |
| comparator trip point with kickback (mV), own row | -1 to 1 | 0.5 | 0.5 | 0.5 | 0 |
| I·R error, reset released 1 us after the ramp (%), own row | <= 5 | 0.94 | 0.86 | 0.68 | 0.57 |
| output offset at the eye code, worst of 30 samples (mV), own row | -10 to 10 | -17.2 | 16.8 | 19.9 | -23.2 |

The eye runs at eq 5 and gain 4 at every corner, recorded in `benches/eye.sp`. The held trim codes
are 17, 17, 19 and 15 at tt, ss_hot, ss_cold and ff_cold without mismatch. The VGA spans 5.7 to
15.3 dB of chain gain at tt over its eight codes, and the equalizer -4.6 to +10.2 dB of boost.

The output offset over mismatch is not met: the chain is DC-coupled from the preamplifier to the
slicer and has no offset trim yet, so up to 23 mV of offset eats into the eye's 40 mV least
one-sided opening. The rows of the model, the logic's sign-off bench and its OpenROAD flow are not
built yet, so the verdict is SIGNOFF OPEN. `signoff/pending` lists them with every other part not yet built.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog input | single-ended 75-ohm input, AC-coupled off chip (10 nF or more) |
| outp, outn | analog output | differential output to the slicer, common mode about vdd - 0.2 V, in phase with `in` |
| vref | analog input | 0.900 V, ground-referenced, through 1 kohm, decoupled on chip by 3.6 pF |
| clk_cal | digital input | 50 MHz calibration clock |
| rst_n | digital input | asynchronous reset, low active. Hold it low until at least 1 us after vdd and vref are valid; calibration starts at its release |
| eq0, eq1, eq2 | digital input | equalizer setting, 0 for none, 7 for maximum |
| gain0, gain1, gain2 | digital input | VGA setting, 0 for minimum, 7 for maximum |
| cal_done | digital output | high once the trim code is held, 150 ns after reset release |
| cal_code0 to cal_code4 | digital output | the held trim code, for test |

## Using it

You need ngspice 45 with d_cosim and Icarus Verilog 13, tclsh 8.6 with tcllib, GNU make, the sky130A
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of
the specification on the benches here; its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the logic, cable model and PRBS source, then runs the whole chain at typical and prints its eye and calibration code |
| `make test` | the test command: unit tests of the scripts and the logic, then `signoff run signoff/agrim.toml` whole |
| `signoff sim signoff/agrim.toml BENCH --corner CORNER` | one bench at one corner, while designing |

CI runs `.ci/run`, which installs what it needs and calls `make test` on a clean clone.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `preamp`, `splitter`, `ctle`, `coil`, `vga`, `bias_ref`, `idac`, `comparator`, `afe_core` (all analog blocks) and the top `agrim_afe` |
| `rtl/` | `cal_sar`, the calibration search, and its co-simulation wrapper |
| `cable/` | the cable model generator and its parameter file |
| `benches/` | ngspice decks and the Tcl command bench for match, gain, boost and compression |
| `scripts/` | PRBS7 source generator, eye measurement, compression point |
| `tests/` | tests of the scripts and the logic; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review record and the design failures met |

## References

P. Park, "A 4PAM/2PAM coaxial cable receiver analog front-end targeting 40Gb/s in 90-nm CMOS",
MASc thesis, University of Toronto, 2008: sections 2.2 (cable model), 3.2.2 and 4.1.2 to 4.1.5
(preamplifier, splitter, split-path equalizer and VGA).
