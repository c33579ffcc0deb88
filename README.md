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
of the output, so data on the line upsets neither the loop nor the calibration. It puts a
high-pass corner of 0.13 to 2.2 MHz on the data path at eq 0 with gain 0 and with gain 7 and at
the eye code (the offset_loop bench in the run named under Results; the design is in Output
offset correction: plan).

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1
devices, with the coil as the one lumped model. The preamplifier and the splitter are drawn in
Magic Tcl from the kit's device generators (`layout/`) with every matched device in continuous
strips with end dummies and every strap and via sized to the kit's current limits, pass DRC and
LVS, and are simulated from their capacitance extraction in every bench of the chain. Beside CI
they are also run with wire resistance and with each finger's drawn diffusion stress (Corners
beside CI, sections Drawn blocks with wire resistance and Drawn blocks with diffusion stress).
The other blocks are schematics with
junction areas on every device and estimated wire loads. The calibration search is synthesisable
SystemVerilog: it runs in ngspice through d_cosim with Icarus, has a self-checking bench around a
real-number model of the DAC, replica and comparator, and goes through the stock OpenROAD flow on
sky130_fd_sc_hd. A real-number SystemVerilog model of the chain (`model/`), fitted at each corner
to that corner's transistor runs at every (eq, gain) pair that it is used at, carries the records
too long for CI: compression and THD over
amplitude, the eye over eq code and cable length, and the calibration over the untrimmed spread.
The datasheet is `doc/datasheet.rst`.

| preamplifier | splitter |
|---|---|
| ![preamplifier layout](doc/preamp.png) | ![splitter layout](doc/splitter.png) |

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 7c3b267 on 2026-12-21 (the whole
`signoff run` of `signoff/agrim.toml` and `signoff/agrim_layout.toml` on this machine; both SIGNOFF
PASS, every planted fault caught); the commits after it change documents only. Against the run of
250b861 named here before, only the offset loop's phase margin moved, since its bench now reads gain
7 where it had read gain 4 (Design failures, section Offset loop read at gain 4 for gain 7).
`make results` writes the table from that run's values: the worst of each row at each corner (the
least for a lower limit, the greatest for an upper one, the range for a two-sided row or one with no
limit). The datasheet holds the same table. In the chain's benches the preamplifier and splitter are
their extracted layouts (capacitance only) and every other block is its schematic; the model rows
come from the real-number model fitted at each corner to that corner's transistor runs; the flow
rows from the routed netlist of the stock OpenROAD flow. Mismatch rows give the worst of 30
fixed-seed samples. The noise row is an estimate from `.noise`, because ngspice's devices are silent
in the transient eye. Stretch rows gate nothing: THD misses its 2 % at every corner, on the model as
on the transistors, and stands in `signoff/pending`.

<!-- generated by scripts/results.tcl from the clean-clone signoff run of commit 7c3b267 on 2026-12-21 -->
| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| eye height at typical (mV) | >= 60 | 151.7 |  |  |  | extracted preamplifier and splitter, other blocks schematic |
| eye height, PRBS7 through the cable, calibrated (mV) | >= 60 | 151.7 | 126.1 | 185.1 | 217.8 | extracted preamplifier and splitter, other blocks schematic |
| eye width (UI) | >= 0.5 | 0.724 | 0.689 | 0.681 | 0.770 | extracted preamplifier and splitter, other blocks schematic |
| power (mW) | <= 70 | 40.2 |  |  |  | extracted preamplifier and splitter, other blocks schematic |
| worst \|S11\|, 10 MHz to 1.5 GHz (dB) | <= -10 | -23.43 | -13.37 | -15.64 | -16.44 | extracted preamplifier and splitter, other blocks schematic |
| worst \|S11\|, 10 MHz to 1 GHz (dB), stretch | <= -15 | -26.67 | -17.03 | -20.48 | -16.44 | extracted preamplifier and splitter, other blocks schematic |
| low-frequency gain, gain 7, eq 0 (dB) | >= 12 | 19.57 | 17.54 | 21.13 | 22.35 | extracted preamplifier and splitter, other blocks schematic |
| boost at 1.5 GHz, eq 7 (dB) | >= 6 | 8.56 | 7.17 | 7.77 | 9.92 | extracted preamplifier and splitter, other blocks schematic |
| input 1-dB compression at 750 MHz, gain 0, eq 0 (mVpp) | >= 100 | 156.3 | 168.8 | 138.2 | 150.8 | extracted preamplifier and splitter, other blocks schematic |
| replica I·R error after trim, 30 samples (%) | <= 5 | 1.40 | 1.54 | 1.31 | 1.51 | schematic |
| reset release to cal_done (ns) | <= 300 | 149.3 | 149.3 | 149.3 | 149.3 | schematic |
| untrimmed I·R at code 16 (%), printed | none | -2.1 | -3.8 | -6.1 | 0.5 | schematic |
| preamplifier loop phase margin (deg) | >= 45 | 73.1 | 75.7 | 75.0 | 72.2 | extracted preamplifier and splitter, other blocks schematic |
| reference loop gain, largest (dB) | <= -2 | -9.08 | -9.19 | -8.96 | -9.02 | schematic |
| reference Vgs/R loop phase margin (deg) | >= 45 | 69.4 | 72.1 | 71.1 | 66.4 | schematic |
| reference settling after the 1 us and 10 us ramps (us) | <= 1 | 0.33 | 0.47 | 0.59 | 0.20 | schematic |
| \|model - transistors\| at 1.5 GHz, worst of every swept (eq, gain) pair (dB) | <= 1 | 0.120 | 0.149 | 0.095 | 0.029 | model, fitted to this corner's transistor runs |
| THD, 100 mVpp at 100 MHz, gain 0, eq 0 (%), stretch | <= 2 | 6.61 | 8.20 | 9.05 | 5.14 | model, fitted to this corner's transistor runs |
| logic bench, failed checks | <= 0 | 0 |  |  |  | RTL in Icarus |
| reset test, unknown outputs | <= 0 | 0 |  |  |  | RTL in Icarus |
| setup slack, routed, slow and fast corners (ns) | >= 0 | 1.430 |  |  |  | routed netlist from the stock flow |
| hold slack, routed, slow and fast corners (ns) | >= 0 | 0.208 |  |  |  | routed netlist from the stock flow |
| detailed-route and antenna violations | <= 0 | 0 |  |  |  | routed netlist from the stock flow |
| comparator trip point with kickback (mV), own row | -1 to 1 | 0.50 | 0.50 | 0.50 | 0.00 | schematic |
| I·R error, reset released 1 us after the ramp (%), own row | <= 5 | 0.94 | 0.86 | 0.69 | 0.57 | schematic |
| reference settling after a 1 ms ramp (us), own row | <= 1 | 0.00 | 0.00 | 0.00 | 0.00 | schematic |
| output offset at the eye code, 30 samples (mV), own row | -10 to 10 | -3.3 to 4.2 | -3.8 to 4.6 | -3.3 to 3.8 | -2.8 to 3.8 | extracted preamplifier and splitter, other blocks schematic |
| offset loop phase margin, three codes (deg), own row | >= 45 | 92.3 | 93.7 | 90.7 | 89.5 | extracted preamplifier and splitter, other blocks schematic |
| preamplifier copy loop phase margin (deg), own row | >= 45 | 65.2 | 67.7 | 66.6 | 64.4 | extracted preamplifier and splitter, other blocks schematic |
| worst \|S11\|, 30 samples (dB), own row | <= -10 |  |  | -14.38 | -15.53 | extracted preamplifier and splitter, other blocks schematic |
| low-frequency gain, 30 samples (dB), own row | >= 12 |  |  | 20.28 | 21.94 | extracted preamplifier and splitter, other blocks schematic |
| 1-dB compression, gain 0, eq 0, 30 samples (mVpp), own row | >= 100 |  |  | 136.2 |  | extracted preamplifier and splitter, other blocks schematic |
| preamplifier loop phase margin, 30 samples (deg), own row | >= 45 |  |  | 73.9 | 71.5 | extracted preamplifier and splitter, other blocks schematic |
| copy loop phase margin, 30 samples (deg), own row | >= 45 |  |  | 65.0 | 63.2 | extracted preamplifier and splitter, other blocks schematic |
| half the eye height over the rms output noise, estimate from .noise, own row | >= 7 | 48.7 | 43.5 | 50.4 | 51.7 | extracted preamplifier and splitter, other blocks schematic |
| 1-dB compression, gain 0, eq 0, trim held from the other temperature end (mVpp), own row | >= 100 |  | 137.8 | 169.8 |  | extracted preamplifier and splitter, other blocks schematic |
| \|model - transistors\| of the 1-dB input at 752 MHz, gain 0, eq 0 (dB), own row | <= 1 | 0.237 | 0.282 | 0.043 | 0.128 | model, fitted to this corner's transistor runs |
| worst \|S11\| of the preamplifier loaded by the splitter (dB) | <= -10 | -24.52 | -13.85 | -16.22 | -16.44 | extracted block in its own bench |
| worst \|S11\| to 1 GHz, the same, stretch (dB) | <= -15 | -26.50 | -17.45 | -21.11 | -16.44 | extracted block in its own bench |
| splitter gain at 1.5 GHz, own row (dB) | 0.5 to 4.5 | 2.42 | 1.50 | 2.15 | 3.75 | extracted block in its own bench |
<!-- end of generated results -->

The drawn blocks, from `signoff/agrim_layout.toml` in the same run: zero DRC errors in the kit's
KLayout deck and in Magic, LVS matched, and the planted layout fault caught. The preamplifier
covers 9,557 µm² with 855 fF of wiring, the splitter 2,774 µm² with 482 fF (12,534 and 3,159 µm²
before they were drawn again with strips, end dummies and sized straps). Beside CI, with wire
resistance and with each finger's drawn stress, every limit of the two blocks holds and the
preamplifier's out - ref stays within 0.4 mV (Corners beside CI, sections Drawn blocks with wire
resistance and Drawn blocks with diffusion stress).

From the same run: the eye runs at eq 6 and gain 4 at every corner, recorded in `benches/eye.sp`;
the held trim codes are 17, 17, 19 and 15 at tt, ss_hot, ss_cold and ff_cold without mismatch. The
offset_loop bench reads the offset loop at eq 0 with gain 0 and with gain 7 and at the eye code:
there it puts a high-pass corner of 0.13 to 2.2 MHz on the data path and has 6.4 to 25.5 dB of loop
gain over the four corners. At gain 0 the loop's gain falls as the eq code rises, because steering
the equalizer's tail into its peaking path lowers the chain's low-frequency gain, which is inside
the loop; at eq 7 it is under unity at ss_hot, where the loop is stable but cancels less than half
of the offset. The bench does not read those codes. The loop's filtered output moves by at most 0.11
mV across the eye window. The output noise at the eye code, integrated from 1 MHz to 3 GHz by
`.noise`, is 1.45 to 2.09 mV rms, so half the eye height is 43 to 52 times it. The model's eye at
the eye code reads 155.8, 126.8, 187.8 and 223.3 mV at tt, ss_hot, ss_cold and ff_cold, 0.05 to 0.23
dB above the transistor eye bench's, and the model bench's own transistor run of the THD row's tone
gives 6.28, 8.12, 8.79 and 4.67 %, against the model's row above. The calibration logic synthesises
to 49 cells (584 µm²) and is placed with 86 instances, taps and buffers included. The crossed
corners are in Corners beside CI, section Crossed corners.

### Eye at the worst output offsets

`make eye-samples` ran the offset bench's 30 samples at tt and ff_cold, then the eye deck of each
corner with the mismatch of its three samples of largest output offset (the same draws: the
preamplifier's offset at the deck's operating point equals the offset bench's to the printed
digit). Extracted preamplifier and splitter, eye code eq 6, gain 4; run on 2026-12-20 on commit
a1ce342, whose circuits are those of the run named under Results.

| corner | sample | output offset (mV) | eye height (mV) | eye width (UI) |
|---|---|---|---|---|
| tt | nominal | | 151.7 | 0.724 |
| tt | 16 | 4.20 | 142.0 | 0.741 |
| tt | 14 | 3.88 | 166.0 | 0.748 |
| tt | 30 | 3.39 | 143.1 | 0.747 |
| ff_cold | nominal | | 217.8 | 0.770 |
| ff_cold | 14 | 3.79 | 235.6 | 0.788 |
| ff_cold | 16 | 3.69 | 208.8 | 0.777 |
| ff_cold | 30 | 3.23 | 212.9 | 0.783 |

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
Netgen and KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, gnuplot, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification on the benches here; its last line is the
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
| `make layout-rc` | the drawn blocks' S11 and splitter benches at every corner, extracted with wire resistance |
| `make layout-stress` | the same benches with each finger's drawn SA and SB added to the extracted netlist |
| `make model-compression` | the model's gain at 752 MHz and THD at 100 MHz over input amplitude, at the eye code and at gain 0, eq 0, from the model bench's fit at tt |
| `make model-eye` | the eye on the model at every eq code through 0 to 18 dB of cable at 1.5 GHz, from the model bench's fit at tt |
| `make model-calibration` | the calibration on the trim model with the real search over untrimmed I·R from 0.78 to 1.45, with and without comparator offset |
| `make results` | the results tables of this README and the datasheet, from the last whole `signoff run` in `build/` |
| `make plots` | the datasheet's curves in `doc/`, from the last whole `signoff run` in `build/` (needs gnuplot) |

CI runs `.ci/run`, which installs what it needs (make, Tcl with tcllib and gnuplot from Debian's
packages) and calls `make test` on a clean clone; it took 42.6 minutes on 8 cores for the commit
named under Results, and 29.3 minutes for 250b861, whose benches lacked only the offset loop's
repair (184 CPU-minutes, with a model sweep running beside it on the same machine). The make
targets beside CI take 3 to 60 minutes on 8 cores; their results are in Corners beside CI, the
datasheet and above.

Each of these records comes from the model, beside CI, on 2026-12-20. `make model-compression`
and `make model-eye` ran on the parameters of a model bench run at tt on commit 250b861, whose
circuits and model are those of the run named under Results; `make model-calibration` ran on
commit 3a2e527:

| target | result |
|---|---|
| `make model-compression` | the model's chain is 1 dB compressed at 89.9 mVpp at the pin at the eye code and at 154.4 mVpp at gain 0, eq 0; THD at 100 mVpp is 7.9 % at the eye code and 6.6 % at gain 0, eq 0, where the transistors give 6.2 % (`make thd`, commit 3a2e527), almost all of it the preamplifier's second harmonic |
| `make model-eye` | the eye over eq codes and cable loss, and the code to set for each length: the datasheet, section Choosing the eq and gain codes |
| `make model-calibration` | 204 points from 0.78 to 1.45 of the nominal untrimmed I·R, at 0 and ±12 mV of comparator offset: none failed, worst held error 1.30 % with no offset and 2.66 % with offset, cal_done 151 ns after release at every point |

## Limits

- The offset loop nulls the mean of the output. PRBS7's mean costs about 1.4 mV (a hand
  calculation in Output offset correction: plan); a pattern that
  holds one level for microseconds, such as the pathological patterns of serial digital video,
  would shift the output by most of its swing.
- The VGA's codes are not equal steps: code 1 adds about 11 dB to code 0, and codes 1 to 7 span
  about 3 dB (the gain bench in the run named under Results).
- THD of a 100 mVpp, 100 MHz tone at gain 0, eq 0 misses the specification's 2 % stretch figure
  at every corner, on the model (table above) as on the transistors: almost all of it is the
  second harmonic of the single-ended preamplifier. The stages are sized for the 1-dB input, not
  for 2 % at 100 mVpp.
- The model leaves the offset loop out and takes the pin as matched to the line. It holds the
  (eq, gain) pairs that its bench sweeps (every eq code at gain 4, every gain code at eq 6, and
  eq 0 with gain 0) and stops at any other; each stage compresses as stepped at its pair, the
  preamplifier and splitter carry their second harmonic, and at the gain codes other than 4 at
  eq 6, whose compression is not stepped, the model is linear. Its third harmonic at 100 MHz
  reads about 40 % high, because the limiters are fitted at 752 MHz.
- Sign-off extracts the drawn blocks with capacitance only. With wire resistance the worst
  |S11| to 1 GHz at ss_hot is -14.46 dB, over the -15 dB stretch figure (Corners beside CI,
  section Drawn blocks with wire resistance).
- The noise figure is an estimate from `.noise`: ngspice's devices are silent in the transient
  eye.
- Only the preamplifier and the splitter are drawn; the other analog blocks are schematics with
  estimated wire loads, and the calibration logic is routed alone by the stock flow.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `preamp`, `splitter`, `ctle`, `coil`, `vga`, `offset_loop`, `bias_ref`, `idac`, `comparator`, `cal_logic` (the search through d_cosim), `afe_core` (all analog blocks) and the top `agrim_afe` |
| `layout/` | Magic Tcl scripts that draw the preamplifier and the splitter and write each finger's SA and SB, the flat device extraction for the stress run, and the picture script |
| `rtl/` | `cal_sar`, the calibration search, and its co-simulation wrapper |
| `model/` | real-number SystemVerilog models: the signal path (`agrim_afe_model`) with its testbench, and the DAC, replica and comparator (`agrim_trim_model`) |
| `flow/` | the script, configuration and constraints that take `cal_sar` through the stock OpenROAD flow on sky130_fd_sc_hd, and its timing and report readers |
| `cable/` | the cable model generator and its parameter file |
| `benches/` | ngspice decks, each named after the block it judges, the Tcl command benches for match, gain, boost, compression, mismatch, drift, noise and the model with their deck builders (`deck.tcl`, `core_decks.tcl`), the block benches' bias, the logic's SystemVerilog benches and their runner, and the eye-samples driver |
| `scripts/` | PRBS7 source generator, eye measurement, compression point, the fingers' diffusion stress, model fit and sweeps, sample selection, results tables and plots |
| `sweeps/` | the configurations that run beside CI: the crossed corners, and the drawn blocks with wire resistance and with the drawn diffusion stress |
| `tests/` | tests of the scripts and the logic; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its results table and plots, the design review record, the offset loop's plan, the crossed corners and the design failures met |

## References

P. Park, "A 4PAM/2PAM coaxial cable receiver analog front-end targeting 40Gb/s in 90-nm CMOS",
MASc thesis, University of Toronto, 2008: sections 2.2 (cable model), 3.2.2 and 4.1.2 to 4.1.5
(preamplifier, splitter, split-path equalizer and VGA).
