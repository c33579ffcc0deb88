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
0.25 to 0.68 MHz on the data path (`doc/offset_plan.rst`).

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

RESULTS_PLACEHOLDER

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

CI runs `.ci/run`, which installs what it needs and calls `make test` on a clean clone. The
make targets beside CI take 15 to 60 minutes on 8 cores; their results are in `doc/corners.rst`.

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
