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

RESULTS_TABLE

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
