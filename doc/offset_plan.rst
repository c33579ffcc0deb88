Output offset correction: plan
==============================

This is the plan as built. Its first version was reviewed before the circuit existed, and the
fixes of that review (cases 22 to 27 of the design review record) are in the text below.

The chain is DC-coupled from the preamplifier to the slicer. Device mismatch in the preamplifier
and its copy, the splitter, the equalizer and the VGA appears as a differential offset at
``outp - outn``. On the schematic, 30 fixed-seed samples a corner give 7.9 mV sigma at the output
at tt (3.9 mV sigma at the preamplifier, ``out - ref``) and up to 23 mV worst at ff_cold, at the
recorded eye code (eq 6, gain 4). The eye's least one-sided opening is about 40 mV, and the output
offset must stay within 10 mV each way over the mismatch run at every corner.

The chain, for reference: pin, preamplifier (about 6 dB, inverting), splitter (a degenerated
pair on 133 ohm loads, 3 to 4 dB), equalizer (flat and peaking pairs summed on 100 ohm loads),
VGA (a degenerated pair on 200 ohm loads), slicer load. The tails of the splitter, equalizer and
VGA come from ``vbn``, a current trimmed at start-up so that tail current times load resistance is
0.40 V; each resistively loaded output sits at vdd - 0.20 V. Supply 1.62 to 1.98 V, 0 to 85 C.

Choice
------

A continuous offset-cancellation loop is chosen over a start-up search. The calibration clock is
20 ns, exactly 60 UI of 3 Gb/s, and gcd(60, 127) = 1, so comparisons locked to it sample each
PRBS7 bit once at one phase and see the bits, not the offset. An unlocked count moves about 0.1 %
per mV, below PRBS7's own excess of ones. A cable receiver cannot count on a quiet line at
power-up, so a search would need a long, unlocked average. A linear loop has no such problem: it
sees the mean of the output, and the mean of PRBS7 is only 1/127 of its swing.

Circuit
-------

A new cell, ``offset_loop``, senses ``outp`` and ``outn`` and returns a differential current into
the splitter's loads (``split_p``, ``split_n``), so that every stage from the preamplifier to the
VGA sits inside the loop.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - purpose
   * - sense low-pass
     - 200 kohm of res_high_po from each output to a filtered node, 4 pF of MIM between the two
       filtered nodes
     - differential pole near 100 kHz; the loop's dominant pole. PRBS7 ripple at the filtered
       nodes stays near 3 mV, inside the linear range of the error amplifier. The 200 kohm
       loads the 200 ohm VGA outputs by 0.1 %.
   * - error amplifier
     - nFET pair of four W = 20, L = 2 fingers a side (160 um², W/L = 40) on one 20.8 uA
       ``vbn`` unit, res_high_po loads of about 48 kohm
     - gain near 12 (a 0.5 V drop in weak inversion; W/L = 5 sat in moderate inversion at a gain
       of 7). The loads drop I·R of a trimmed current, so the output common mode is about
       vdd - 0.5 V at every corner. Its input offset appears at the output one for one.
   * - feedback transconductor
     - nFET pair of four W = 20, L = 0.15 fingers a side, gates on the error amplifier's outputs,
       0.4 mA tail from 19 ``vbn`` units, drains through W = 20 cascodes (gates at vdd) on
       ``split_p`` and ``split_n``
     - about 4 mS a side; a differential input v gives gm·v·133 ohm at the splitter's output.
       Its offset is divided by the error amplifier's gain. The cascodes keep its 80 um of
       drain and its gate-drain coupling off the splitter's outputs.

Polarity is chosen for negative feedback: a positive ``outp - outn`` raises the current into the
splitter side that lowers ``outp``.

Loop gain and residual
----------------------

T = A_err · gm_fb · R_split · A_chain, where A_chain is the low-frequency gain from the splitter's
output to the VGA's output. At tt, A_chain is 1.22 at the eye code, 2.1 at gain 7 and eq 0, and
0.7 at gain 0 and eq 0 (first cut, before the VGA was widened). By hand T is about 8 at the eye
code. As built, with the wider VGA and the extracted preamplifier and splitter, the
``offset_loop`` bench reads 14.8 to 20.5 dB at the eye code (eq 6, gain 4) over the four locked
corners, 20.7 to 25.5 dB at gain 7 and eq 0, and 6.4 to 11.8 dB at gain 0 and eq 0. It reads no
other code. At gain 0 the loop gain falls as the eq code rises, because steering the equalizer's
tail into its peaking path lowers A_chain: at eq 7 it is under unity at ss_hot, where the loop is
stable but cancels less than half of the offset.

The residual output offset is the raw offset over 1 + T, plus the error amplifier's own offset
(about 1.6 mV sigma by a 30-sample run of the kit's mismatch, loads included): 23 mV / 6 = 3.8 mV
plus 3.7 mV, about 7.5 mV against 10 mV by hand. The ``offset`` bench measures the residual
itself over 30 samples at each corner.

Dynamics
--------

The dominant pole is the sense low-pass near 100 kHz, so the loop is nearly an integrator and
crosses unity near T · 100 kHz: 0.13 to 2.2 MHz over the locked corners at eq 0 with gain 0 and
with gain 7 and at the eye code, 0.39 to 1.24 MHz at the eye code alone.
That is also the closed-loop high-pass corner of the data path. PRBS7's running disparity spans
about 14.6 bits, so the baseline wanders by about 2.7 % of the swing at 0.9 MHz, and less at
these corners. The next pole is at the error amplifier's output (48 kohm on about 120 fF of
feedback gates, about 28 MHz); the chain's own poles are above 1 GHz. Phase margin by hand: above
80 degrees at every code.

The loop's time constant is 130 to 400 ns at the eye code. The operating point settles the loop
with code 16 in the DAC. The calibration then moves the held code, which changes the chain's
gain and so the raw output offset by a few percent of the raw offset, about 1 mV; most of that
remains when the eye window opens 30 ns after ``cal_done``. The eye transient prints the drift of
the loop's filtered output across the window, so that an unsettled loop shows.

The loop nulls the mean of the output. PRBS7's mean is 1/127 of its swing, about 1.4 mV at the
output. A pattern that holds one level for microseconds would shift the output by most of its
swing: the specification's data is PRBS7, and such patterns are outside this design.

Cost and headroom
-----------------

0.42 mA, 0.76 mW at 1.8 V. The feedback tail adds 0.2 mA to each splitter load, so the splitter's
outputs sit 27 mV lower (vdd - 0.227 V, both loads together 0.453 V); the equalizer pair's tails
keep about 0.6 V at ss_cold, against 0.30 V needed. The cascodes add about 15 fF to each splitter
output, against about 0.5 pF already there.

Checks
------

* ``offset`` bench, operating point of the whole core at the eye code, 30 samples at every
  corner: row ``output_offset`` (±10 mV).
* ``offset`` bench also prints the loop gain at DC and the high-pass corner of the data path.
* A loop bench breaks the loop at the feedback pair's gates (DC closed, AC open) and prints its
  phase margin at every corner: a project row at 45 degrees.
* ``eye`` bench: PRBS7 starts at t = 0, from an operating point with the coupling capacitor
  charged, so data is on the line through calibration and into the eye window; it prints the
  drift of the correction across the window.
