agrim-frontend datasheet
========================

agrim_afe is a 3 Gb/s NRZ receiver front end for 75-ohm coaxial cable, delivered as hard IP on
SKY130 (sky130A) for a serial-digital-video receiver. You connect the cable, through an off-chip
coupling capacitor, to its single-ended input, and its differential output to your slicer. Inside,
a shunt-feedback preamplifier matches the line, a splitter makes the signal differential, a
split-path equalizer with 1 nH coils gives 7 to 10 dB of boost at 1.5 GHz at its highest code,
and a VGA sets the level. Every resistively loaded stage after the preamplifier takes its tail
current from one calibrated line. At reset release a successive-approximation search trims a
5-bit current DAC until a replica tail current in a replica of the load resistors drops exactly
the reference voltage. Tail current times load resistance then sits at 0.40 V in every stage, so gain, output
common mode and swing do not follow the spread of the poly resistors. A continuous offset loop
holds the output's offset near zero with data on the line.

Block diagram
-------------

::

    board                             agrim_afe
    source 75R - cable - 10 nF - pad - in -+- preamp ---- out -+
                                           +- copy ------ ref -+- splitter - ctle - vga -+- outp/outn - slicer
                                                                      ^       eq[2:0]  gain[2:0]
                                                                      +---- offset_loop <-+
    vref - 1k ------------ comparator <-- replica <--+-- idac <-- bias_ref (beta multiplier + Vgs/R)
    clk_cal, rst_n - cal_sar - cal_code[4:0] ---------+     +-- vbn: tails of splitter, ctle, vga, offset_loop
                       +-- cal_done                        bias_ref -- vbu: preamplifier (untrimmed)

The chain is DC-coupled from the preamplifier to the slicer. The offset loop low-passes
``outp - outn`` at about 100 kHz and steers a 0.4 mA tail between the splitter's loads, which puts a
high-pass corner of 0.13 to 2.2 MHz on the data path at eq 0 with gain 0 and with gain 7 and at the
eye code (eq 6, gain 4), the codes that its bench reads. The preamplifier runs from the untrimmed
bias ``vbu``, so its input level does not move with the trim code. The calibration search is
synthesisable SystemVerilog (``cal_sar``); in every simulation of the chain it runs as RTL in Icarus
through ngspice's d_cosim, and the stock OpenROAD flow places and routes it alone on sky130_fd_sc_hd
with positive setup and hold slack at its slow and fast corners.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - analog input
     - single-ended 75-ohm input; it sits at the preamplifier's gate voltage, so couple it off
       chip (10 nF or more)
   * - outp, outn
     - analog output
     - differential output to the slicer, common mode about vdd - 0.2 V, in phase with ``in``
   * - vref
     - analog input
     - 0.900 V, ground-referenced, through 1 kohm, decoupled on chip by 3.6 pF
   * - clk_cal
     - digital input
     - 50 MHz calibration clock
   * - rst_n
     - digital input
     - asynchronous reset, active low; calibration starts at its release
   * - eq0, eq1, eq2
     - digital input
     - equalizer code, 0 for none, 7 for the most boost
   * - gain0, gain1, gain2
     - digital input
     - VGA code, 0 for the least gain, 7 for the most
   * - cal_done
     - digital output
     - high once the trim code is held
   * - cal_code0 to cal_code4
     - digital output
     - the held trim code, for test

The digital pins swing from vss to vdd. The benches drive the eq and gain pins through 1 kohm, and
``clk_cal`` and ``rst_n`` through 100 ohm with 100 ps edges.

Operating conditions
--------------------

These are the conditions under which the results below were simulated.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply
     - 1.62 to 1.98 V (1.80 V typical)
   * - temperature
     - 0 to 85 C
   * - data
     - 3 Gb/s NRZ, PRBS7 in the eye bench
   * - launch
     - 100 mVpp into a matched 75-ohm load (200 mV of source EMF behind 75 ohm)
   * - cable
     - 75-ohm coax model with 9 dB of loss at 1.5 GHz (root-f skin and f dielectric loss)
   * - input coupling and pad
     - 10 nF off chip, 150 fF of pad and ESD capacitance at ``in``
   * - vref
     - 0.900 V through 1 kohm
   * - clk_cal
     - 50 MHz, 100 ps edges, through 100 ohm
   * - output load
     - a slicer input pair of nfet_01v8 (4 µm / 0.15 µm a side, 100 µA tail) and 20 fF of wire
       on each output
   * - corners
     - tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, high R and C), ss_cold (1.62 V, 0 C, high R
       and C), ff_cold (1.98 V, 0 C, low R and C)

Ten more crossings of process, supply, temperature and passives were run on each block's short
benches beside the sign-off; their results are in *Corners beside CI*, section *Crossed
corners*.

Power-up and calibration
------------------------

You bring the IP up in this order:

#. Hold ``rst_n`` low while vdd and vref come up. While it is low the trim code is 16, the
   half-step unit of the DAC is off, and ``cal_done`` is low.
#. Run ``clk_cal`` and set the eq and gain codes. Data may already be on the cable. The eye
   bench sends PRBS7 from the start of its run through the calibration.
#. Release ``rst_n`` at least 1 µs after vdd and vref are valid.
#. Wait for ``cal_done``. The search takes two clock cycles to synchronise the release, then one
   bit a cycle from the top bit down. For each bit the DAC takes its trial code on a rising edge
   of ``clk_cal``, the comparator fires on the falling edge, and the decision is stored on the
   next rising edge. ``cal_done`` rises on the eighth rising edge after the release, 140 to
   180 ns at 50 MHz depending on where the release falls against ``clk_cal``. The half-step unit
   turns on with ``cal_done``, so the held current is within half a step of its target, and the
   comparator's clock stops.
#. Take the output as valid only once the off-chip coupling capacitor has charged to the pin's
   bias through the line and the pin, which takes several of its time constants after power-up
   (microseconds with 10 nF, longer with a larger capacitor) and ends well after ``cal_done``;
   the eye bench starts from an operating point with it already charged.
#. Read the held code on ``cal_code[4:0]`` if you test it. It stays until the next reset.

.. list-table::
   :header-rows: 1

   * - event
     - time
     - source
   * - ``rst_n`` released after vdd and vref are valid
     - at least 1 µs
     - startup bench, schematic: I·R error 0.57 to 0.94 % with this timing
   * - release to ``cal_done``
     - 149.3 ns at every corner, at most 300 ns by the specification
     - cal bench, schematic
   * - offset loop high-pass corner
     - 0.13 to 2.2 MHz at eq 0 with gain 0 and with gain 7 and at the eye code
     - offset loop bench, extracted preamplifier and splitter

The trim is not repeated as the temperature changes. With the code held from one end of 0 to
85 C, the 1-dB input at the other end is 137.8 mVpp or more at the slow corners (the drift row
below). To calibrate again, pull ``rst_n`` low and release it. The code returns to 16 while
``rst_n`` is low, so the output level and gain move until ``cal_done`` rises again.

Choosing the eq and gain codes
------------------------------

Set the eq code for the cable's loss at 1.5 GHz and the gain code for the slicer's input range.
The table gives the eye on the model of the chain (fitted by the model bench at tt to the
transistor runs of commit 250b861, extracted preamplifier and splitter) through the bench cable
type at each length, PRBS7 launched at 100 mVpp, gain 4, from ``make model-eye``. Each cell is
eye height (mV, differential) / eye width (UI); 0 means closed.

.. list-table::
   :header-rows: 1

   * - eq
     - 0 dB (0 m)
     - 3 dB (11.4 m)
     - 6 dB (22.7 m)
     - 9 dB (34.1 m)
     - 12 dB (45.5 m)
     - 15 dB (56.9 m)
     - 18 dB (68.2 m)
   * - 0
     - 439 / 0.88
     - 271 / 0.73
     - 123 / 0.49
     - 0
     - 0
     - 0
     - 0
   * - 1
     - 483 / 0.89
     - 360 / 0.81
     - 201 / 0.63
     - 77 / 0.36
     - 0
     - 0
     - 0
   * - 2
     - 437 / 0.90
     - 369 / 0.83
     - 256 / 0.71
     - 125 / 0.50
     - 50 / 0.30
     - 0
     - 0
   * - 3
     - 398 / 0.90
     - 337 / 0.84
     - 270 / 0.75
     - 164 / 0.59
     - 84 / 0.45
     - 0
     - 0
   * - 4
     - 363 / 0.89
     - 306 / 0.84
     - 248 / 0.77
     - 185 / 0.66
     - 115 / 0.55
     - 38 / 0.25
     - 0
   * - 5
     - 317 / 0.87
     - 270 / 0.84
     - 222 / 0.78
     - 175 / 0.69
     - 131 / 0.61
     - 65 / 0.42
     - 0
   * - 6
     - 278 / 0.84
     - 237 / 0.82
     - 195 / 0.78
     - 156 / 0.71
     - 127 / 0.65
     - 81 / 0.51
     - 34 / 0.24
   * - 7
     - 223 / 0.31
     - 199 / 0.77
     - 165 / 0.76
     - 136 / 0.74
     - 117 / 0.70
     - 84 / 0.63
     - 63 / 0.43

.. list-table:: Eq code with the highest eye on the model
   :header-rows: 1

   * - cable loss at 1.5 GHz
     - 0 dB
     - 3 dB
     - 6 dB
     - 9 dB
     - 12 dB
     - 15 dB
     - 18 dB
   * - eq code
     - 1
     - 2
     - 3
     - 4
     - 5
     - 7
     - 7

Between the lengths run, take the code of the nearer one.

The eye height that the specification asks (60 mV, 0.5 UI) is met on the model up to 12 dB at
eq 4 to 7 and up to 15 dB at eq 6 and 7 only; no code opens 18 dB to 0.5 UI. Eq 7 over a short
cable over-peaks (0.31 UI at 0 m). These are model figures: the model leaves the offset loop out,
takes the pin as matched to the line, and compresses each stage as stepped at its (eq, gain) pair,
with the second harmonic of the preamplifier and splitter. At 9 dB and eq 6 it gives 156 mV and
0.71 UI where the transistor eye bench gives the figure in the results below.

The sign-off's eye bench runs eq 6, gain 4 at every corner on the 9 dB cable. The model puts eq 4
ahead there (185 against 156 mV); the transistor eye at eq 4 was not run. Keep the gain code so
that the swing at ``outp - outn`` stays inside the slicer's range: the VGA's codes are not equal
steps (code 1 adds about 11 dB to code 0, and codes 1 to 7 span about 3 dB; see the gain curve),
and at the eye code the chain reaches its 1-dB point at 89.9 mVpp at the pin on the model, where
at gain 0, eq 0 it reaches it at 154.4 mVpp (``make model-compression``), so over a short cable
you lower the gain code or the launch. The specification's compression row and the results below
are read at gain 0, eq 0. At gain 0 the 1-dB input falls as the eq code rises: at eq 7 it is
86.2 mVpp at ff_cold, under the specification's 100 mVpp, and 101.4 mVpp at ss_cold, at its edge
(the compression bench with the eq pins at 7 and steps 5 mV of EMF apart near the point, one run
at each corner on the circuits of commit 74baaf5, extracted preamplifier and splitter).

Results
-------

Every figure in the table comes from the clean-clone sign-off run of commit 7c3b267 on
2026-12-21 (``signoff run`` of the front end's and the drawn blocks' configurations, both SIGNOFF
PASS, every planted fault caught). ``make results`` writes it from that run's values, and the
project overview (*agrim-frontend*, section *Results*) holds the same table. Each cell is the worst
figure at that corner: the least for a lower limit, the greatest for an upper one, and the range
for a two-sided row or one with no limit. The source column says what was simulated: in the
chain's benches the preamplifier and splitter are their extracted layouts (capacitance only) and
every other block is its schematic; the model rows come from the real-number model fitted at each
corner to that corner's transistor runs; the logic rows from the RTL in Icarus; the flow rows from
the routed netlist of the stock OpenROAD flow, timed at the slow and fast Liberty corners with a 5 %
derate. Mismatch rows give the worst of 30 fixed-seed samples and run at the corners that the
sign-off configuration names for them (compression over mismatch at ss_cold alone, the corner of
least 1-dB input); the drift row calibrates at one end of 0 to 85 C and runs at the other, at the
slow corners. The noise row is an estimate from ``.noise``: ngspice's devices are silent in the
transient eye, so the bench sets half the eye height of its own short PRBS7 run at the eye code
against the output's rms noise integrated from 1 MHz to 3 GHz (1.45 to 2.09 mV). An empty cell is
a corner that the row is not run at. Stretch rows gate nothing.

.. include:: results.rst

The eye was also run, beside the sign-off, with the mismatch of the three samples of largest
output offset at tt and ff_cold (``make eye-samples``, extracted preamplifier and splitter, eq 6,
gain 4, on commit a1ce342, whose circuits are this revision's). Their eyes are 142.0 to 166.0 mV
and 0.741 to 0.748 UI at tt, and 208.8 to 235.6 mV and 0.777 to 0.788 UI at ff_cold
(*agrim-frontend*, section *Eye at the worst output offsets*).

Curves
------

``make plots`` (``scripts/plots.tcl`` through gnuplot) draws these curves from the runs of a whole
sign-off. The ones shown come from the same clean-clone run as the results table (commit
7c3b267), with the preamplifier and the splitter extracted and every other block as its
schematic, at every corner unless the caption says otherwise.

.. figure:: eye.png

   Eye at tt, eq 6, gain 4: 3 Gb/s PRBS7 launched at 100 mVpp through the bench cable, after
   calibration. The bits of the measured window (two PRBS7 periods from 200 ns) are folded over
   two UI around the best sampling phase that the eye measurement found, and the bar marks the
   eye height that it measured (151.7 mV, 0.724 UI).

.. figure:: s11.png

   \|S11\| at the input pin, gain 0, eq 0, calibrated, with the specification's limit and its
   stretch limit. The worst point is at 1.5 GHz at tt, ss_hot and ss_cold (-13.37 dB at
   ss_hot), and at 10 MHz at ff_cold.

.. figure:: gain.png

   Differential gain from the pin at 10 MHz over the gain codes, eq 0, calibrated. The
   specification bounds code 7.

.. figure:: boost.png

   Gain at 1.5 GHz over gain at 10 MHz for each eq code, gain 7. The specification bounds
   code 7.

.. figure:: compression.png

   Gain change against the smallest step of a 750 MHz tone, gain 0, eq 0, read by Fourier through
   a Hann window at each step of the compression bench. The dots are the 1-dB inputs that the
   bench reports, and the dashed line the specification's 100 mVpp. The steps stop at the first
   past 1 dB; the model's curve over a wider range at the eye code is in the project overview
   (``make model-compression``).

Layout
------

The preamplifier and the splitter are drawn in Magic Tcl from the kit's device generators and
pass DRC (the kit's KLayout deck and Magic) and LVS in the same run. Every matched group (M1 and
its copy, the pFET loads, the I3 sinks, the splitter's pair and tails) sits in continuous strips
with an end dummy at each end, placed so that each group sees the same mean diffusion stress, and
every strap and via array is sized to the kit's current limits. The sign-off extracts
capacitance only; beside it, the blocks are run with wire resistance and with each finger's drawn
SA and SB (*Corners beside CI*, sections *Drawn blocks with wire resistance* and *Drawn blocks
with diffusion stress*), where every limit holds, out - ref stays within 0.4 mV and only the
stretch \|S11\| to 1 GHz misses at ss_hot with wire resistance (-14.46 dB). The calibration logic is
placed and routed alone by the stock OpenROAD flow on sky130_fd_sc_hd: 49 cells (584 µm²) after
synthesis, 86 instances placed with taps and buffers in a 60 µm by 60 µm die, with no
detailed-route or antenna violation. The other blocks (equalizer, VGA, offset loop,
reference, DAC and comparator) are not drawn yet, so the IP's total area is not known. Their
schematics carry junction areas on every device and estimated wire loads.

.. list-table::
   :header-rows: 1

   * - drawn block
     - area (µm²)
     - wiring (fF)
   * - preamp
     - 9,557
     - 855
   * - splitter
     - 2,774
     - 482

.. list-table::

   * - .. image:: preamp.png
     - .. image:: splitter.png
   * - preamplifier
     - splitter

The pictures are made by ``make pictures`` from the built layouts.

Limits
------

- The offset loop nulls the mean of the output. PRBS7's mean costs about 1.4 mV, but a pattern
  that holds one level for microseconds, such as the pathological patterns of serial digital
  video, shifts the output by most of its swing.
- The VGA's codes are not equal steps: code 1 adds about 11 dB to code 0, and codes 1 to 7 span
  about 3 dB.
- At the crossing of ff, 1.62 V, 85 C and low poly, the offset loop's gain at gain code 0, eq 0
  is -0.45 dB at every frequency. The loop is stable there but cancels only about half of the
  offset, and its phase margin is not defined. At the eye code its gain is 9.7 dB there
  (*Corners beside CI*, section *Crossed corners*). At gain 0 the loop's gain also falls as the
  eq code rises, because steering the equalizer's tail into its peaking path lowers the chain's
  low-frequency gain inside the loop: at eq 7 it is under unity at ss_hot, a locked corner, where
  the loop is stable but cancels less than half of the offset. The offset loop bench reads eq 0
  and the eye code only.
- At the crossing of ff, 1.98 V, 0 C and high poly the 1-dB input at gain 0, eq 0 is 121.5 mVpp,
  the least of the ten crossings run beside the sign-off (*Corners beside CI*, section *Crossed
  corners*).
- There is no input attenuator. The 1-dB input at gain 0, eq 0 is 138.2 mVpp at ss_cold, so a
  full 800 mVpp launch over a short cable compresses the chain. There is no adaptive equalizer
  control; you set the eq code.
- The trim is made once, at reset release, and does not follow the temperature. The 1-dB input
  with the code held from the other end of 0 to 85 C is run at the slow corners alone (the drift
  row).
- The noise figure is an estimate from ``.noise`` at the eye code; ngspice's devices are silent
  in transient, so the eye itself is noiseless.
- THD of a 100 mVpp, 100 MHz tone at gain 0, eq 0 misses the specification's 2 % stretch figure
  at every corner on the model (5.1 to 9.1 %), as on the transistors (4.7 to 8.8 % in the model
  bench's own transistor run): almost all of it is the second harmonic of the single-ended
  preamplifier. The stages are sized for the 1-dB input, not for 2 % at 100 mVpp.
- The model leaves the offset loop out and takes the pin as matched to the line. It holds the
  (eq, gain) pairs that its bench sweeps (every eq code at gain 4, every gain code at eq 6, and
  eq 0 with gain 0), compresses each stage as stepped at its pair, carries the second harmonic
  of the preamplifier and splitter, and is linear at the gain codes other than 4 at eq 6. Its eye
  at the eye code reads 0.05 to 0.23 dB above the transistor eye bench's.
- With wire resistance the worst \|S11\| to 1 GHz at ss_hot is -14.46 dB, over the -15 dB
  stretch figure; sign-off extracts capacitance only.
- Only the preamplifier and the splitter are drawn.
