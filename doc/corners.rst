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

CROSSED_PLACEHOLDER
