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
     - Still open. The ``offset`` bench over 30 mismatch samples a corner gives up to
       23 mV at the output at the eye code (3.8 to 4.1 mV sigma at the preamplifier), where
       the eye's least one-sided opening is 40 mV. An offset trim at the splitter is the
       planned fix.
     - Project row ``output_offset`` (10 mV each way, so 30 mV stays on each side of 0 V);
       unmet and listed in ``signoff/pending``.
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
     - Pending: mismatch samples of the loop, s11 and p1db benches.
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
