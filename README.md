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
                                        └─ copy ────── ref ─┴─ splitter ─ ctle ─ vga ─┬─ outp/outn ─ slicer
                                                                   ▲       eq[2:0]  gain[2:0]
                                                                   └──── offset_loop ◄┘
 vref ─ 1k ──────────── comparator ◄── replica ◄─┬─ idac ◄── bias_ref (beta multiplier + Vgs/R)
 clk_cal, rst_n ─ cal_sar ─ cal_code[4:0] ───────┘    └── vbn: tails of splitter, ctle, vga, offset_loop
                     └── cal_done                     bias_ref ── vbu: preamplifier (untrimmed)
```

The chain is DC-coupled from the preamplifier to the slicer, so a continuous offset loop holds the
output's offset near zero: a 100 kHz low-pass of `outp - outn` drives an error amplifier whose
outputs steer a 0.4 mA tail between the splitter's loads, through cascodes. The loop sees the mean
of the output, so it works with data on the line from power-up, and it puts a high-pass corner of
0.13 to 2.1 MHz on the data path (Output offset correction: plan).

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1
devices, with the coil as the one lumped model. The preamplifier and the splitter are drawn in
Magic Tcl from the kit's device generators (`layout/`), pass DRC and LVS, and are simulated from
their capacitance extraction in every bench of the chain. The other blocks are schematics with
junction areas on every device and estimated wire loads. The calibration search is synthesisable
SystemVerilog and runs in ngspice through d_cosim with Icarus.

| preamplifier | splitter |
|---|---|
| ![preamplifier layout](doc/preamp.png) | ![splitter layout](doc/splitter.png) |

## Results

Every figure below comes from `.ci/run` on a clean clone of the commit before the one that recorded
them, whose circuits and benches are this revision's (the whole `signoff run` of
`signoff/agrim.toml` and `signoff/agrim_layout.toml`, run on this machine on 2026-12-20). The
preamplifier and splitter are their extracted layouts (capacitance only) in every bench that holds
them; every other block is its schematic. Mismatch rows give the worst of 30 fixed-seed samples.
Nothing comes from the model yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| eye height, PRBS7 through the cable, calibrated (mV) | >= 60 | 155.0 | 126.3 | 186.6 | 220.6 |
| eye width (UI) | >= 0.5 | 0.728 | 0.671 | 0.685 | 0.772 |
| power (mW) | <= 70 at tt | 40.2 | | | |
| worst \|S11\|, 10 MHz to 1.5 GHz (dB) | <= -10 | -23.6 | -13.5 | -15.7 | -16.4 |
| worst \|S11\|, 10 MHz to 1 GHz (dB), stretch | <= -15 | -26.7 | -17.0 | -20.5 | -16.4 |
| low-frequency gain, gain 7, eq 0 (dB) | >= 12 | 19.6 | 17.5 | 21.1 | 22.3 |
| boost at 1.5 GHz, eq 7 (dB) | >= 6 | 8.36 | 6.92 | 7.51 | 9.77 |
| input 1-dB compression at 750 MHz, gain 0 (mVpp) | >= 100 | 193.1 | 199.1 | 166.9 | 191.8 |
| replica I·R error after trim, worst of 30 (%) | <= 5 | 1.40 | 1.54 | 1.31 | 1.51 |
| reset release to cal_done (ns) | <= 300 | 149.3 | 149.3 | 149.3 | 149.3 |
| untrimmed I·R at code 16 (%), printed | | -2.1 | -3.8 | -6.1 | +0.5 |
| preamplifier loop phase margin (deg) | >= 45 | 72.7 | 75.2 | 74.5 | 71.7 |
| reference loop gain, largest (dB) | <= -2 | -9.1 | -9.2 | -9.0 | -9.0 |
| reference Vgs/R loop phase margin (deg) | >= 45 | 69.4 | 72.1 | 71.1 | 66.4 |
| reference settling after the 1 us, 10 us and 1 ms ramps, worst (us) | <= 1 | 0.33 | 0.48 | 0.58 | 0.21 |
| output offset at the eye code, 30 samples (mV), own row | -10 to 10 | -2.8 to 5.7 | -3.4 to 6.3 | -2.6 to 5.7 | -2.1 to 5.2 |
| offset loop phase margin, three codes (deg), own row | >= 45 | 92.8 | 94.2 | 91.1 | 89.9 |
| preamplifier copy loop phase margin (deg), own row | >= 45 | 65.9 | 68.3 | 67.2 | 65.0 |
| comparator trip point with kickback (mV), own row | -1 to 1 | 0.5 | 0.5 | 0.5 | 0 |
| I·R error, reset released 1 us after the ramp (%), own row | <= 5 | 0.94 | 0.86 | 0.69 | 0.57 |
| worst \|S11\|, 30 samples (dB), own row | <= -10 | | | -14.7 | -15.5 |
| low-frequency gain, 30 samples (dB), own row | >= 12 | | | 19.8 | 21.6 |
| 1-dB compression, 30 samples (mVpp), own row | >= 100 | | | 162.5 | 186.0 |
| preamplifier loop phase margin, 30 samples (deg), own row | >= 45 | | | 73.5 | 71.1 |
| copy loop phase margin, 30 samples (deg), own row | >= 45 | | | 66.0 | 64.0 |
| 1-dB compression, trim held from the other temperature end (mVpp), own row | >= 100 | | 166.3 | 200.2 | |

The drawn blocks, from `signoff/agrim_layout.toml` in the same run: zero DRC errors in the kit's
KLayout deck and in Magic, LVS matched, and the planted layout fault caught.

| drawn block | area (µm²) | wiring (fF) | row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| preamp | 12,534 | 983 | worst \|S11\| to 1.5 GHz (dB) | <= -10 | -24.4 | -13.8 | -16.1 | -16.4 |
| splitter | 3,159 | 465 | gain at 1.5 GHz, own row (dB) | 0.5 to 4.5 | 2.19 | 1.19 | 1.85 | 3.58 |

The eye runs at eq 6 and gain 4 at every corner, recorded in `benches/eye.sp`. The held trim codes
are 17, 17, 19 and 15 at tt, ss_hot, ss_cold and ff_cold without mismatch. The offset loop puts a
high-pass corner of 0.13 to 2.1 MHz on the data path and has 6.4 to 25.1 dB of loop gain over the
codes and corners; its filtered output moves by at most 0.11 mV across the eye window. The model's
rows, the logic's sign-off bench and its OpenROAD flow are not built yet, so the verdict of
`signoff/agrim.toml` is SIGNOFF OPEN; `signoff/agrim_layout.toml` is SIGNOFF PASS. The crossed
corners are in Corners beside CI, section Crossed corners.

### Eye at the worst output offsets

`make eye-samples` ran the offset bench's 30 samples at tt and ff_cold, then the eye deck of each
corner with the mismatch of its three samples of largest output offset (the same draws: the
preamplifier's offset at the deck's operating point equals the offset bench's to the printed
digit). Extracted preamplifier and splitter, eye code eq 6, gain 4; run on this revision, with its
summary step rerun after a fix to where it read the nominal eye.

| corner | sample | output offset (mV) | eye height (mV) | eye width (UI) |
|---|---|---|---|---|
| tt | nominal | | 155.0 | 0.728 |
| tt | 23 | 5.75 | 154.9 | 0.749 |
| tt | 12 | 3.47 | 151.6 | 0.748 |
| tt | 26 | 3.45 | 149.0 | 0.723 |
| ff_cold | nominal | | 220.6 | 0.772 |
| ff_cold | 23 | 5.17 | 221.1 | 0.779 |
| ff_cold | 12 | 3.51 | 226.4 | 0.785 |
| ff_cold | 3 | 3.16 | 209.6 | 0.782 |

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

You need ngspice 45 with d_cosim and Icarus Verilog 13, tclsh 8.6 with tcllib, GNU make, Magic,
Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. `signoff` judges every row of the specification on the benches here; its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the logic, cable model, PRBS source and layouts, then runs the whole chain at typical and prints its eye and calibration code |
| `make test` | the test command: unit tests of the scripts and the logic, then `signoff run` whole on every configuration in `signoff/` |
| `signoff sim signoff/agrim.toml BENCH --corner CORNER` | one bench at one corner, while designing |
| `make eye CORNER=ss_hot` | the eye bench at one corner |
| `make eye-samples` | the eye at the three worst output offsets of the mismatch run, at tt and ff_cold |
| `make crossed` | each block's short benches at the ten crossed corners of `sweeps/crossed.toml` |
| `make sweep-untrimmed` | the untrimmed I·R over 0, 27 and 85 C at every corner, locked and crossed |
| `make pictures` | the layout pictures in `doc/` |
| `make model-compression` | the model's gain at 752 MHz and THD at 100 MHz over input amplitude, at the eye code, from the model bench's fit at tt |
| `make model-eye` | the eye on the model at every eq code through 0 to 18 dB of cable at 1.5 GHz, from the model bench's fit at tt |

CI runs `.ci/run`, which installs what it needs and calls `make test` on a clean clone; it took 55
minutes on 8 cores for this revision. The make targets beside CI take 15 to 60 minutes on 8 cores;
their results are in Corners beside CI and above.

## Limits

- The offset loop nulls the mean of the output. PRBS7's mean costs about 1.4 mV; a pattern that
  holds one level for microseconds, such as the pathological patterns of serial digital video,
  would shift the output by most of its swing.
- The VGA's codes are not equal steps: code 1 adds about 11 dB to code 0, and codes 1 to 7 span
  about 3 dB.
- The model of the chain, the logic's own bench and its OpenROAD flow, and the datasheet are not
  built yet; `signoff/pending` lists them.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `preamp`, `splitter`, `ctle`, `coil`, `vga`, `offset_loop`, `bias_ref`, `idac`, `comparator`, `cal_logic` (the search through d_cosim), `afe_core` (all analog blocks) and the top `agrim_afe` |
| `layout/` | Magic Tcl scripts that draw the preamplifier and the splitter, and the picture script |
| `rtl/` | `cal_sar`, the calibration search, and its co-simulation wrapper |
| `model/` | real-number SystemVerilog models: the signal path (`agrim_afe_model`) with its testbench |
| `cable/` | the cable model generator and its parameter file |
| `benches/` | ngspice decks, the Tcl command benches for match, gain, boost, compression, mismatch and drift, and the eye-samples driver |
| `scripts/` | PRBS7 source generator, eye measurement, compression point, sample selection |
| `sweeps/` | the crossed-corner configuration that runs beside CI |
| `tests/` | tests of the scripts and the logic; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review record, the offset loop's plan, the crossed corners and the design failures met |

## References

P. Park, "A 4PAM/2PAM coaxial cable receiver analog front-end targeting 40Gb/s in 90-nm CMOS",
MASc thesis, University of Toronto, 2008: sections 2.2 (cable model), 3.2.2 and 4.1.2 to 4.1.5
(preamplifier, splitter, split-path equalizer and VGA).
