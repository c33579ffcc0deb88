Design review record
====================

The plan was reviewed before any circuit existed, by hand calculation on the specification
and the architecture. Later changes to the plan get the same review. Each finding below was worked as a concrete failing case, and each fix
is in the design. The last column names the test or run that covers the finding today. No
limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the half-LSB unit on while deciding, the search returns floor(T - 0.5) and holds
       0.5 to 1.5 steps low (-3.7 % at ss_hot).
     - high
     - The unit is off while deciding and on in both DAC outputs once the code is held.
     - ``tests/run_cal_sar.tcl`` (targets 33.3, 40.49, 48.0, 48.45 and 61.9 units, held
       value within half a unit); the ``cal`` bench prints ``code`` beside ``ideal_code``.
   * - 2
     - The accuracy budget used 2.5 sigma for 120 samples, where the largest of 120 draws
       reaches 3.9 sigma.
     - medium
     - Random terms are budgeted at 3.9 sigma of their root sum of squares (4.2 % in all).
     - ``cal`` bench, 30 mismatch samples at each of the four corners (row ``ir_error``).
   * - 3
     - Four stages each 0.5 dB compressed at their nominal swing give a chain 1-dB point
       near 70 mVpp.
     - high
     - The sum of (v_i / v1dB_i)^2 is budgeted at 0.5 at ss_cold and ff_cold.
     - ``p1db`` bench at every corner prints each stage's swing ratio.
   * - 4
     - At ss, 1.62 V, 0 C the preamplifier output had no headroom for its swing.
     - high
     - M1 near a gm/Id of 10, pFET load holding at 0.30 V, splitter Vgs under 0.65 V with
       0.25 V on its tail.
     - ``p1db`` bench prints the least pFET Vsd and splitter tail voltage at the 1-dB input.
   * - 5
     - The split path could not reach 6 dB of boost with a single 1 nH tank.
     - high
     - Two coils in series a side, resonated near 1.7 GHz at a Q of about 2.5; 12 mA in the
       equalizer; splitter at 3 mA with a 133 ohm load.
     - ``boost`` bench at every corner, printing the splitter's output pole.
   * - 6
     - The trim moved the preamplifier's input bias, which the board capacitor holds for
       1.5 us, leaving out - ref offset through the whole data run.
     - high
     - M1's current is untrimmed; only I3 and its pFET share follow the trim.
     - ``eye`` bench prints ``in_step_mv`` across calibration and the output mean.
   * - 7
     - The VGA had no minimum gain (about -40 dB at code 0).
     - medium
     - An always-on triode device sets the minimum gain.
     - ``gain`` bench prints every gain code at every corner.
   * - 8
     - Comparator kickback dips the replica node by 1 to 2.7 %.
     - medium
     - vref reaches the comparator through an on-chip RC copy of the replica node.
     - ``trip`` bench: code 16, vref at the replica level, 0.5 mV steps in series with the
       replica input; project row ``kickback_trip`` holds the trip point within ±1 mV.

Second review
-------------

A second reading of the plan and the specification found three cases. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A purely PTAT trim current, held after calibration, lets I·R drift by -24 % to +31 %
       when the die changes temperature after calibration (0.40 V to 0.31 V from 85 C to 0 C).
     - high
     - bias_ref adds a Vgs/R current to the PTAT current that feeds the DAC. At a held code
       the replica I·R now moves by -0.4 % to +1.5 % of its 27 C value from 0 to 85 C.
     - Scratch runs at 0, 27 and 85 C only. The run that calibrates at one temperature
       extreme and checks headroom and p1db at the other is pending.
   * - 10
     - The DC-coupled chain has no offset budget, and a 3-sigma offset could exceed half of
       a 60 mV eye.
     - high
     - The ``offset`` bench over 30 mismatch samples a corner gave up to 23 mV at the output
       at the eye code (3.8 to 4.1 mV sigma at the preamplifier), where the eye's least
       one-sided opening is 40 mV. Fixed by the offset loop (cases 16 and 22 to 27).
     - Project row ``output_offset`` (10 mV each way, so 30 mV stays on each side of 0 V),
       30 samples at every corner.
   * - 11
     - Reset released before the reference settles holds a wrong trim code.
     - medium
     - The port table requires rst_n low until 1 us after vdd and vref are valid.
     - ``startup`` bench: reset released 1 us after the ramp, then calibration; project row
       ``startup_calibration`` holds the replica error under 5 %.

Review of the changes
---------------------

Three changes to the plan were reviewed by reading and hand calculation, with two bench runs:
the preamplifier runs wholly from the untrimmed vbu at 1.4 to 1.7 mA, the splitter is a
source-degenerated pair with split tails, and the VGA pair is wider with a new bank.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - M1 takes the pFET load less I3, and the load's gate line came from two units, so the
       load's 2.6 % sigma became about 5 % sigma of M1 current (±14 mV on out at 3 sigma).
     - medium
     - The gate line is built from eight units a side.
     - Project rows ``preamp_stability_mismatch``, ``s11_mismatch`` and ``p1db_mismatch``, 30
       samples at ss_cold and ff_cold.
   * - 13
     - The VGA codes gave two gain levels: code 1 added 8 to 11 dB and codes 4 to 7 added
       1.4 dB together.
     - medium
     - The always-on device is about one bank step, so the codes span about 10 dB with a
       first step of 4 dB. Steps equal in dB would need a bank weighted in dB.
     - ``gain`` bench prints every code at every corner.
   * - 14
     - The S11 sweep stopped short of 1.5 GHz, so the reported worst was 0.55 to 0.7 dB too
       good.
     - low
     - A linear grid that lands on 1.0 and 1.5 GHz, the maximum taken over the whole grid.
     - ``tests/measure.test.tcl`` (a load whose reflection rises to the band edge).
   * - 15
     - The driven splitter source follows 0.71 of out, against 0.5 for a shared tail, so the
       tail keeps only about 0.1 V above saturation at ss_cold.
     - low
     - None needed; the least tail voltage is printed.
     - ``p1db`` bench prints ``splitter_tail_min``.

Review of the changed plan
--------------------------

A separate reading of the plan as changed after the first cut found six cases, restated here.
Each was held against the first cut's sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A start-up offset search clocked at 20 ns (exactly 60 UI, and gcd(60, 127) = 1) samples
       each PRBS7 bit once at one phase, so with data on the line its count is the bits, not the
       offset; an unlocked count moves about 0.1 % per mV.
     - high
     - A continuous offset loop (``offset_loop``), which sees the mean of the output. Its plan
       was reviewed on its own (cases 22 to 27).
     - ``offset`` bench (row ``output_offset``); ``eye`` bench with PRBS7 on the line from
       power-up, printing the loop's drift across the window.
   * - 17
     - The preamplifier's quarter-size copy is a shunt-feedback amplifier with 3.6 pF at each
       end, and its stability was not shown.
     - medium
     - None needed: its phase margin is 64 to 69 degrees, mismatch included.
     - ``loop`` bench prints ``copy_phase_margin_deg``; project rows ``copy_stability`` and
       ``copy_stability_mismatch``.
   * - 18
     - A model that carries the splitter as a flat gain misses the pole that the equalizer's
       gates put on its loads (0.9 to 2.5 dB at 1.5 GHz).
     - medium
     - The model will fit the splitter with its loaded pole at each eq code.
     - Not built yet: the model is listed in ``signoff/pending``.
   * - 19
     - The headroom window at ``out`` and ``ref`` looked empty for the plan's figures.
     - held
     - No change. The circuit keeps the pFET load above 0.38 V and the splitter tail near
       0.25 V at the 1-dB input at ss_cold.
     - ``p1db``, ``drift`` and ``mismatch`` benches print ``pfet_vsd_min`` and
       ``splitter_tail_min``.
   * - 20
     - The compression budget looked unable to close by hand (stage shares at least 0.58).
     - held
     - No change; the measured 1-dB input is 130 to 170 mVpp.
     - ``p1db`` at every corner, ``p1db_mismatch`` and ``drift_p1db``.
   * - 21
     - ``ref`` looked like a 0.55 kohm node at 1.5 GHz.
     - low
     - Already handled: 3.6 pF of MIM on ``ref``.
     - ``s11`` and ``boost`` benches.

Review of the offset loop plan
------------------------------

The offset loop's plan (Output offset correction: plan) was reviewed before it was built, by a reading
given only the specification and the plan, with small hand-check simulations of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The error amplifier (W/L = 20/4 at 10 uA a side) is in moderate inversion: gain 6 to 7.5,
       not 14, so the loop gain at the eye code is about 4.5.
     - high
     - The same gate area at W/L = 40.
     - ``offset_loop`` bench prints the loop gain at the eye code and at the codes of the most
       and least loop gain.
   * - 23
     - The residual budget, with the real loop gain, the error amplifier's measured 1.6 mV sigma,
       the PRBS7 mean and the code step after calibration, reaches 10.4 to 12.1 mV in the eye
       window.
     - high
     - The gain fix, and a measured residual in place of the hand budget.
     - ``output_offset`` at every corner; the ``eye`` bench prints ``loop_drift_mv``.
   * - 24
     - The 80 um feedback pair puts 41 to 46 fF and its gate-drain coupling on each splitter
       output: about 1 dB less 1.5 GHz gain.
     - medium
     - A 20 um cascode on each feedback drain, gate at vdd.
     - ``boost`` and ``gain`` benches at every corner.
   * - 25
     - The loop makes the chain AC-coupled, so a low-frequency gain read near the loop's corner
       loses up to 2.4 dB at 1 MHz.
     - medium
     - The gain rows read at 10 MHz, at least 5 times the loop's corner (0.13 to 2.1 MHz over the
       codes and corners), where the loss is under 0.2 dB. The model will carry the high-pass
       pole.
     - ``gain`` bench; ``offset_loop`` bench prints the corner.
   * - 26
     - The loop nulls the data's mean, not only the offset: a signal that holds one level for
       microseconds (the pathological patterns of serial digital video) shifts the output by most
       of its swing.
     - medium
     - None in this design: the specification's data is PRBS7, whose mean (1/127 of the swing)
       costs about 1.4 mV. The limit is stated in the README.
     - ``eye`` bench (PRBS7 from power-up).
   * - 27
     - Droop and arithmetic slips: PRBS7's running disparity spans 14.6 bits, not 7, so the
       wander is about 2.7 % of the swing at 0.9 MHz; two loop-gain figures and the splitter's
       load drop were misstated.
     - low
     - The plan's text was corrected.
     - ``offset_loop`` bench prints the corner at three codes.

Repairs after the first cut
---------------------------

The first cut's sign-off run and a reading of its benches left the cases below open. Each is now
covered as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The reference's Vgs/R loop (MN5, MN6, XCB) is negative feedback with no stability
       evidence.
     - medium
     - None needed: 66 to 72 degrees of phase margin.
     - ``refloop`` bench, ``vgs_phase_margin_deg`` (row ``bias_loop_stability``).
   * - 29
     - ``reference_startup`` read 0 us at every corner because the reference settles inside the
       10 us ramp, so the row showed no margin; a start-up branch that turns off too early would
       pass a fast ramp and fail a slow one.
     - medium
     - The ``startup`` bench runs 1 us, 10 us and 1 ms ramps in one transient and prints
       ``settle_us`` for each (all three judged), with the time from vdd crossing 1.62 V.
     - Row ``reference_startup``; the planted start-up fault.
   * - 30
     - ``ir_error`` judges the replica alone, not the stages that the trim serves.
     - medium
     - The ``cal`` bench runs the whole analog core and prints each calibrated stage's load drop
       (splitter, equalizer summer, VGA) against 0.40 V.
     - ``cal`` bench, 30 samples at every corner.
   * - 31
     - The ``eye`` and ``sweep-untrimmed`` make targets had no rules, and the d_cosim bridges
       were copied into five decks.
     - low
     - Both targets built; the bridges are the cell ``cal_logic``.
     - ``make sweep-untrimmed`` (results in Corners beside CI, section Untrimmed I·R).
   * - 32
     - A clean-clone CI run took 34 minutes against the 30 it aims at.
     - medium
     - Shorter windows and coarser time steps where a run showed no change: the cal bench runs
       240 ns, the startup clock runs only around the release, the compression sweep stops at
       its 1-dB step, and the eye runs 285 ns at a 10 ps step.
     - A clean-clone CI run of this revision took 55 minutes on 8 cores, still over the 30 that
       it aims at: the 60 compression runs of ``p1db_mismatch`` take half of its 392 CPU-minutes
       and the four eye runs about 17 minutes each. Open.
   * - 33
     - The project's own slicer load sat among fixtures, and a pending line named a bench that
       exists.
     - low
     - The load is ``benches/slicer_load.spice``; the line is gone.
     - None needed.
   * - 34
     - The signal path had no mismatch run.
     - medium
     - 30 samples of the loop, match, gain and compression at ss_cold and ff_cold, one
       calibration a sample.
     - Project rows ``s11_mismatch``, ``lf_gain_mismatch``, ``p1db_mismatch``,
       ``preamp_stability_mismatch`` and ``copy_stability_mismatch``.
   * - 35
     - A trim held from one end of 0 to 85 C was not run at the other.
     - medium
     - The ``drift`` bench calibrates at the corner's temperature and compresses at the other.
     - Project row ``drift_p1db`` at ss_hot and ss_cold, with the headroom prints.
   * - 36
     - The crossings that the ranges allow were not run; the gain at ff, 1.62 V, 85 C with low
       poly was 8.6 dB against 12 dB.
     - high
     - The VGA's pair and bank were widened (Design failures, section VGA and boost): lf_gain is now 13.07 dB at
       the worst crossing. Every row holds at the ten crossings except the offset loop's phase
       margin at gain code 0 at ff, 1.62 V, 85 C with low poly, where its gain is below 1;
       listed in ``signoff/pending``.
     - ``make crossed``; figures in Corners beside CI, section Crossed corners.
   * - 37
     - The preamplifier and splitter were not drawn.
     - high
     - Magic Tcl scripts from the kit's device generators, with the matching of the plan.
     - ``signoff/agrim_layout.toml``: DRC, LVS, the extracted preamplifier's S11 and the
       splitter's own row; the planted layout fault.
   * - 38
     - The cal benches run the search with 200 ps from clock to code pin, but the routed search
       puts the code at its pins about 2.6 ns after the rising edge at the slow Liberty corner,
       which leaves the DAC and replica about 7.4 ns before the comparator fires; the replica was
       sized to settle in 8 ns at ss_hot.
     - medium
     - None needed: the replica's R*C is 0.72 ns. The cal bench at ss_hot, in a copy with the code
       lines held 2.4 ns and 6 ns late inside cal_logic, held the same code (17) and the same I*R
       error (0.860 %) as without the delay. The flow's constraints hold the code within 4 ns of the
       edge.
     - ``flow`` bench (``flow/cal_sar.sdc``, setup slack at the slow corner); the delayed cal runs
       were made once beside CI, on 2026-12-20.

Review of the plan for a real SDI link
--------------------------------------

The plan's section on the SDI link (input attenuator, DC restoration, reach with automatic
equalization, drawing the rest, run time) was read by hand calculation with device constants
from the kit's model files. The five cases below are fixed in the plan and are built with the
part named in the last column; none is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - A plain nFET bypass from the pin to ``in`` (about 0.8 V) with its gate at 1.62 V keeps only
       0.15 to 0.25 V of overdrive under body bias at ss_hot. Its on-resistance and its own pole
       cost 0.75 to 1.15 dB at 1.5 GHz at any width, and the best width puts about 0.75 pF on the
       pin, -12 dB of \|S11\| by itself against the locked -10 dB.
     - high
     - Full gate drive (an isolated p-well with its body at the source and the gate driven above
       vdd within the oxide's limits), or a series inductive section that absorbs the pin's
       capacitance, carried in the ss_hot S11 budget.
     - Built with the input attenuator: the S11 bench in both modes at every corner.
   * - 40
     - The 18 dB pad's legs cannot return to an on-chip node: cancelling their DC current costs
       16.6 mA (73 mW at tt), and holding the attenuation flat through a 15 us stress line would
       need a node under 1.7 ohm.
     - high
     - The legs return to a new pin ``vterm``, decoupled on the board (4.7 uF) with about 100 pF
       on chip and held at a replica of Vgs1 through 1 kohm or more. The offset loop follows its
       12 mV drift over a stress line.
     - Built with the input attenuator: attenuation and flatness rows, and the stress-pattern
       eye with the pad switched in.
   * - 41
     - The extra boost for 18 dB of cable has no power budget: a second peaking stage at today's
       12 mA brings tt to about 65 mW before any limiter or detector, and boost taken from the
       flat path costs 6 dB of low-frequency gain.
     - medium
     - The reach work starts from a current table of every block in every mode at tt, inside
       70 mW, and the adaptation sets gain together with eq.
     - Built with reach and automatic equalization: power rows in every mode, and the model's
       convergence record over 0 to 18 dB with the output level printed.
   * - 42
     - The stress-pattern eye does not fit CI: at the loop's slowest corner (0.13 MHz) five time
       constants in each polarity take 12 us, 30 to 40 minutes of one core a corner.
     - medium
     - Once the data's mean no longer drives the loop, its slowest corner rises to 0.65 MHz or
       more, its gain spread over the codes narrows, and each polarity is a run of its own.
     - Built with the DC restoration: the stress-pattern bench's CPU time and CI's time.
   * - 43
     - With a long cable and a low eq code, an isolated bit after 19 equal bits reaches about 0.3
       of its step, so a shared limiter goes quiet for a whole line: the eq detector steps down
       and the DC loop settles 0.1 of the swing from the crossing (14 mV at 140 mV).
     - medium
     - Both loops freeze while the limited copy toggles less than about once in 8 UI, and the
       adaptation restarts from the top eq code at reset and on loss of transitions.
     - Built with the DC restoration and with automatic equalization: the stress-pattern eye at
       a long cable and a low code, and the model's convergence record with the stress pattern.

Review of the drawn core
------------------------

The two drawn blocks were read as a layout designer would, re-extracted with wire resistance and
with each finger's drawn SA and SB, and their benches run again at the four corners. The first
drawing passed sign-off only because capacitance-only extraction sees neither. The cases below
were found that way and are now fixed; the runs that cover them are ``make layout-rc`` and
``make layout-stress`` (figures in Corners beside CI, sections Drawn blocks with wire resistance
and Drawn blocks with diffusion stress).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - Each copy finger of the preamplifier (M1's copy, its pFET load and its sink) was a lone
       diffusion island at SA = SB = 0.29 um, while M1's fingers sat in strips. With the drawn
       stress, out - ref was -57 to -64 mV and the splitter's output offset -89 to -103 mV, about
       the eye's least one-sided opening after the offset loop's 53 mV of range.
     - high
     - M1 and its copy, the loads and the sinks are continuous strips with end dummies, the
       copy's fingers inside, placed for equal mean stress; the pFET diode sits 6.9 um from the
       well edge.
     - ``make layout-stress``: out - ref -0.39 mV at every corner.
   * - 45
     - The preamplifier's supply straps and vias ran over the kit's current limits (a load row's
       2.2 mA into one via2, 4.6 times its limit); the drop starved M1 to 1.26 mA, and S11 at
       ss_hot read -10.3 dB with wire resistance.
     - high
     - Every strap and via array sized by hand, with its current and cut count in the script;
       vdd and vss on metal3 straps through the middle of the arrays.
     - ``make layout-rc``: S11 -11.91 dB at ss_hot, M1 at 1.48 mA at tt.
   * - 46
     - The splitter missed its gain row with wire resistance (-0.19 dB at ss_hot against 0.5 dB):
       single via2 cuts on the tail tracks and vss resistance cut both tails.
     - high
     - Via arrays and wide tracks, the degeneration between the source columns, vdd and vss fed
       from the centre, the loads common-centroid.
     - ``make layout-rc``: 1.15 dB at ss_hot.
   * - 47
     - Long and unequal 1.5 GHz wiring: out on 278 um of metal3, in on 202 um; the splitter's
       outputs coupled unequally (outp to tail 12.5 fF against outn to tailr 6.3 fF).
     - medium
     - out and in on short central spines (50 and 37 um); the splitter's lower half is its upper
       half turned 180 degrees with the sides swapped, so each coupling equals its image.
     - Sign-off extraction: outn to tail and outp to tailr 22.4 fF each; the ``s11`` rows.
   * - 48
     - Sign-off sees neither effect.
     - medium
     - Two runs beside CI: wire resistance, and the drawn SA and SB of every finger, written by
       the layout scripts and added to the netlist of ``signoff extract``.
     - ``make layout-rc`` and ``make layout-stress``; ``tests/stress.test.tcl``.
   * - 49
     - The splitter's planted fault (one pair unit on the other side of the quad) would be drawn
       in both halves of the turned drawing and leave the netlist unchanged.
     - low
     - The fault is now a slip that the strips invite: the far-end dummy's tie drawn at the
       bottom, which shorts the last finger's gate to its source.
     - ``signoff/agrim_layout.toml``, fault ``splitter_dummy_tie_slipped``.
   * - 50
     - The model was compared with the sweeps it was fitted to, at gain 4 only; against its own
       gain-0 sweep at eq 6 it missed by 0.71 to 1.25 dB at 1.5 GHz.
     - high
     - The splitter, equalizer and VGA are fitted at every (eq, gain) pair that the model is
       used at, and ``agreement_db`` is the worst over every swept pair, each run in Icarus.
     - Row ``model_agreement``; the model bench prints its eye at the eye code.
   * - 51
     - The model compressed every stage at the 1-dB input of the eye code, so at gain 0, eq 0 its
       chain compressed at 50 to 82 mVpp where the transistors compress at 139 to 170 mVpp.
     - high
     - Each stage's limiter is fitted to stepped tones at the pair it is used at, and a stage
       whose compression is too small to read fails the bench.
     - Row ``model_compression``, against the bench's own transistor steps at gain 0, eq 0.
   * - 52
     - No noise figure was given.
     - medium
     - A ``.noise`` estimate at the eye code, integrated from 1 MHz to 3 GHz, against half the
       eye height of a short PRBS7 run at the same code.
     - Row ``noise_margin`` at every corner.
   * - 53
     - Benches named for their analysis, deck builders among the measurement scripts, unstamped
       decks, and the reference and DAC written out unit by unit.
     - low
     - Benches named after their blocks, deck builders in ``benches/``, each written deck
       stamped with its script, unit subcircuits in ``bias_ref`` and ``idac``, and the block
       benches' held code in one include.
     - None needed.
   * - 54
     - The model's stages compress through odd limiters, so it carries no second harmonic. A
       transistor deck of the THD row's tone at gain 0, eq 0 at tt gave 6.22 %, almost all of it
       the second harmonic of the single-ended preamplifier, where the model gave 1.73 %.
     - high
     - The preamplifier and splitter carry a second-order term ahead of their limiters, fitted in
       the model bench from its own transistor run of the same tone, which the bench prints beside
       the model's THD.
     - Row ``thd`` (stretch, on the model); ``make thd`` beside CI.

The redrawn blocks were then read by a reviewer new to them, as a layout designer would, with
their scripts, pictures, finger files and the runs beside CI. It found three cases and checked the
rest sound: every finger file against the drawing (358 and 244 fingers to 5 nm), the matched
groups' mean stress and centroids, the end dummies, the cut counts of every strap and via
against the current limits, and the symmetry of the splitter's couplings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - With wire resistance the preamplifier's S11 at ss_hot is -11.87 dB to 1.5 GHz and -14.40
       dB to 1 GHz, against -13.87 and -17.46 dB with capacitance only: 8.2 ohm of wire sits in
       series with Rf, 5.0 ohm between out and M1's drains and 2.6 ohm under M1's sources.
     - medium
     - Rf's heads on via1 over their whole metal1, 1.6 um rails and 12 via2 cuts to the spines:
       6.9 ohm in series with Rf and -14.46 dB to 1 GHz at ss_hot. About 5 ohm a head stays in
       the heads' poly contacts. The locked row holds; the stretch figure stays unmet beside CI
       (``signoff/pending``, ``layout_rc_s11_stretch``).
     - ``make layout-rc``.
   * - 56
     - Each middle pair unit of the splitter lands its output on the far collector through one
       via2 cut: 0.375 mA at tt and 0.445 mA at ff_cold with low poly, 93 % of the cut's limit.
     - low
     - The crossing columns widen to 1.0 um over the far collector, so two cuts land, as at the
       end units' drops.
     - Cut count in the GDS; ``make layout-rc``.
   * - 57
     - The splitter's substrate tap strips between the gate channels had no metal: their middle
       sat about 415 ohm from the ring.
     - low
     - Metal1 with a full row of contacts along each strip, about 4 ohm from the ring.
     - DRC and LVS in ``signoff/agrim_layout.toml``.

Review of the documents
-----------------------

A reading of the documents against the codes that the benches set found one case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - Loop gain, high-pass corner and 1-dB input were given for every code but read at eq 0 and
       the eye code; power-up ended before the coupling capacitor charged.
     - medium
     - Figures name their codes; power-up adds the charging.
     - Datasheet and README.
