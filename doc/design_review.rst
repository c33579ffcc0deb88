Design review record
====================

The plan was reviewed before any circuit existed, by hand calculation on the specification
and the architecture. Each finding below was worked as a concrete failing case, and each fix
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
     - ``cal`` bench at every corner (a stepped trip-point run is not built yet).

Second review
-------------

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
       when the die changes temperature after calibration.
     - high
     - bias_ref adds a Vgs/R current to the PTAT current that feeds the DAC.
     - Not yet covered: the run that calibrates at one temperature extreme and measures at
       the other is pending.
   * - 10
     - The DC-coupled chain has no offset budget; a 3-sigma offset can exceed half of a
       60 mV eye.
     - high
     - Pending: an eye run over mismatch samples printing the output offset.
     - Pending.
   * - 11
     - Reset released before the reference settles holds a wrong trim code.
     - medium
     - The port table requires rst_n low until 1 us after vdd and vref are valid.
     - ``startup`` bench releases reset 1 us after the ramp, calibrates and prints the
       final I·R error.
