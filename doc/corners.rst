Corners beside CI
=================

CI runs the four corners that the specification locks (tt, ss_hot, ss_cold, ff_cold). The ranges
also allow crossings of supply, temperature, process and the passives, and these are run beside
CI by the make targets below. The calibration blocks are schematics; the crossed runs of the
signal path use the extracted preamplifier and splitter with the other blocks' schematics.

Untrimmed I·R
-------------

The DAC reaches 33 to 62 units, so the untrimmed I·R at code 16 must lie between 0.78 and 1.45 of
its target (-22 % to +45 %) at every corner. The table gives the untrimmed error in percent and the
held code in brackets, from ``make sweep-untrimmed`` (``signoff sim sweeps/crossed.toml cal
--samples 0 --at temp=0,27,85``, nominal devices). The reference current is a voltage over
res_high_po, so the passives' corner hardly moves it; supply and process do.

.. list-table::
   :header-rows: 1

   * - process, supply, passives
     - 0 C
     - 27 C
     - 85 C
   * - tt, 1.80 V, typical
     - -2.6 (17)
     - -2.1 (17)
     - -0.5 (16)
   * - ss, 1.62 V, high
     - -6.1 (19)
     - -5.5 (18)
     - -3.8 (17)
   * - ss, 1.62 V, low
     - -5.3 (18)
     - -4.5 (18)
     - -2.7 (17)
   * - ss, 1.98 V, high
     - +2.4 (14)
     - +2.8 (14)
     - +4.4 (14)
   * - ff, 1.98 V, low
     - +0.5 (15)
     - +1.0 (15)
     - +2.7 (14)
   * - ff, 1.98 V, high
     - -0.5 (16)
     - +0.0 (16)
     - +1.6 (15)
   * - ff, 1.62 V, low
     - -8.0 (20)
     - -7.3 (19)
     - -5.5 (18)
   * - ff, 1.62 V, high
     - -9.0 (20)
     - -8.4 (20)
     - -6.7 (19)
   * - sf, 1.62 V, typical
     - -11.2 (22)
     - -10.5 (21)
     - -8.7 (20)
   * - fs, 1.62 V, typical
     - -3.0 (17)
     - -2.4 (17)
     - -0.7 (16)

The spread is -11.2 % to +4.4 %, inside the DAC's range at every corner, with the replica within
1.1 % of its target after the trim.

Crossed corners
---------------

Each block's short benches ran once at the ten crossings below, from ``make crossed``
(``signoff sim sweeps/crossed.toml s11 gain boost p1db loop refloop startup cal offset offset_loop
trip --samples 0``, nominal devices) on 2026-12-20, with the circuits of this revision. Since
then the compression bench reads its Fourier sums through a Hann window (Design failures, section
Benches), so the p1db row was run again at the ten crossings (``signoff sim sweeps/crossed.toml
p1db``); its figures below are from that run. The startup bench has since been split in two
(``startup`` and ``startup_slow``); its figures below are from the one bench before the split. The
mismatch rows (``ir_error``, ``output_offset`` and the signal path's) and the eye are not run at
the crossings.

The preamplifier and the splitter were then drawn again (Design review record, section Review of
the drawn core), so the benches that use them ran again at the ten crossings on commit a1ce342 on
2026-12-20 (``signoff sim sweeps/crossed.toml s11 gain boost p1db loop offset offset_loop noise
--samples 0``, extracted layouts). The rows of those benches below are from that run; the
reference, calibration, start-up and comparator rows do not use the drawn blocks and are from the
earlier one. The ``offset_loop`` bench's section at gain 7 was then repaired (Design
failures, section Offset loop read at gain 4 for gain 7), so that bench ran again at the ten
crossings on 2026-12-21 with the bench of commit 0c0dd41 (``signoff sim sweeps/crossed.toml
offset_loop --samples 0``, extracted layouts); its row below is from that run.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (C)
     - passives
   * - ff_hot_low_rc
     - ff
     - 1.62
     - 85
     - low
   * - ff_hot_high_rc
     - ff
     - 1.62
     - 85
     - high
   * - ff_cold_high_rc
     - ff
     - 1.98
     - 0
     - high
   * - ss_cold_high_supply
     - ss
     - 1.98
     - 0
     - high
   * - ss_cold_low_rc
     - ss
     - 1.62
     - 0
     - low
   * - ss_hot_low_rc
     - ss
     - 1.62
     - 85
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.62
     - 0, 85
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.62
     - 0, 85
     - typical

Worst figure of each row over the ten crossings, with the crossing that gave it:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
     - best
   * - s11 (dB)
     - at most -10
     - -14.44
     - ff_hot_high_rc
     - -24.56
   * - lf_gain (dB)
     - at least 12
     - 13.07
     - ff_hot_low_rc
     - 25.93
   * - boost (dB)
     - at least 6
     - 7.77
     - fs_hot
     - 9.28
   * - p1db, gain 0, eq 0 (mVpp)
     - at least 100
     - 121.5
     - ff_cold_high_rc
     - 191.9
   * - preamp_stability (deg)
     - at least 45
     - 70.2
     - ff_cold_high_rc
     - 78.4
   * - copy_stability (deg)
     - at least 45
     - 61.3
     - ff_cold_high_rc
     - 71.2
   * - reference_stability (dB)
     - at most -2
     - -8.82
     - ss_cold_low_rc
     - -9.23
   * - bias_loop_stability (deg)
     - at least 45
     - 67.1
     - ss_cold_low_rc
     - 71.8
   * - reference_startup (us, three ramps)
     - at most 1
     - 0.57
     - sf_cold
     - 0.29
   * - startup_calibration (%)
     - at most 5
     - 0.88
     - ss_cold_high_supply
     - 0.01
   * - cal_time (ns)
     - at most 300
     - 149.3
     - every crossing
     - 149.3
   * - kickback_trip (mV)
     - -1 to 1
     - 1.0
     - ff_hot_high_rc, ff_cold_high_rc, ss_cold_high_supply
     - 0
   * - noise_margin
     - at least 7
     - 34.5
     - ss_hot_low_rc
     - 58.7
   * - offset_loop_stability (deg)
     - at least 45
     - not measured
     - ff_hot_low_rc
     - 88.3 to 97.0 elsewhere

Every row holds at every crossing but one. At ff_hot_low_rc with gain code 0 and eq 0 the offset
loop's gain is -0.45 dB at every frequency, so the loop has no unity-gain crossing, its phase
margin is not defined, and the bench's measure fails. The loop is stable there but cancels only
about half of the offset at that code; at the eye code its gain is 9.7 dB there. It stands in
``signoff/pending`` as ``crossed_offset_loop``. The loop gain at gain code 0 and eq 0, the least
of the codes that the bench reads, is also low at sf_hot (1.9 dB), ff_hot_high_rc (2.5 dB) and
ss_hot_low_rc (3.1 dB). It is not the least over the codes: at gain 0 the loop gain falls as the
eq code rises, and the bench reads no eq code but 0 and the eye code's 6.

Before the VGA was resized for these crossings, lf_gain read 8.98 dB at ff_hot_low_rc, 9.36 dB at
ss_hot_low_rc, 11.52 dB at sf_hot and 11.59 dB at fs_hot (Design failures, section VGA and boost).

Headroom at the 1-dB input, from the p1db run again at the crossings: the least pFET Vsd of the
preamplifier is 0.357 V (fs_cold) and the least splitter tail is 0.258 V (ss_cold_low_rc and
sf_cold), over the 0.25 V that the plan budgets. Read through the earlier flat window, the 1-dB
inputs were higher and the tail fell to 0.242 V at ss_cold_low_rc.

Drawn blocks with wire resistance
---------------------------------

Sign-off extracts the preamplifier and the splitter with capacitance only, which sees no wire
resistance. ``make layout-rc`` extracts both with wire resistance as well
(``sweeps/layout_rc.toml``) and runs the preamplifier's S11 bench and the splitter's bench at the
four corners. The table gives the run of commit 3adfcc6 on 2026-12-20, extracted layout.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - worst \|S11\| to 1.5 GHz (dB)
     - at most -10
     - -17.94
     - -11.91
     - -13.44
     - -19.12
   * - worst \|S11\| to 1 GHz (dB), stretch
     - at most -15
     - -23.70
     - -14.46
     - -16.60
     - -19.12
   * - splitter gain at 1.5 GHz (dB)
     - 0.5 to 4.5
     - 2.07
     - 1.15
     - 1.77
     - 3.37
   * - preamplifier out - ref (mV)
     - a few mV
     - -0.16
     - -0.12
     - -0.01
     - -0.29

Every limit holds. The stretch figure to 1 GHz misses at ss_hot by 0.5 dB; it gates nothing. The
first drawing gave -10.30 dB of S11 and -0.19 dB of splitter gain at ss_hot in the same run of commit 9e322f2
(Design failures, sections Preamplifier layout and Splitter layout, second drawing).

Drawn blocks with diffusion stress
----------------------------------

The kit's MOS models carry the length-of-diffusion stress effect, but Magic writes no ``sa`` or
``sb``. The layout scripts write each finger's channel and its drawn SA and SB beside the GDS
(``build/layout/CELL.fingers``), and ``make layout-stress`` adds them to the netlist of
``signoff extract`` (``scripts/stress.tcl``, matched by position through Magic's flat extraction)
and runs the same benches on it (``sweeps/layout_stress.toml``). The table gives the run of commit
c0ba9eb on 2026-12-20, extracted layout with the drawn stress.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - worst \|S11\| to 1.5 GHz (dB)
     - at most -10
     - -25.35
     - -14.15
     - -16.67
     - -16.06
   * - worst \|S11\| to 1 GHz (dB), stretch
     - at most -15
     - -25.35
     - -17.89
     - -21.89
     - -16.06
   * - splitter gain at 1.5 GHz (dB)
     - 0.5 to 4.5
     - 2.63
     - 1.74
     - 2.39
     - 3.94
   * - preamplifier out - ref (mV)
     - a few mV
     - -0.39
     - -0.38
     - -0.39
     - -0.39
   * - splitter output offset (mV)
     - a few mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00

Every limit holds. In the first drawing the copy's fingers were lone islands (SA = SB = 0.29 um)
and out - ref was -57 to -64 mV with the drawn stress. The mean of 1/(SA+L/2) + 1/(SB+L/2) over
each matched group, from the finger files, is 0.571 and 0.605 per um for M1 and its copy, 0.276
for both pFET loads, 0.305 and 0.304 for the I3 sinks and their copy, 0.891 for both sides of the
splitter's pair and 0.144 for both its tails.
