Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that is now in the
design. Figures come from schematic runs at the corner named.

Preamplifier
------------

Input match at 5 mA
   With Rf near 225 ohm, Rin = (Rf + RL)/(1 + gm RL) reaches 75 ohm at about 20 mS, so M1 at the
   planned 5 mA pulled Rin to about 30 ohm. Fix: M1 runs at 1.4 to 1.7 mA.

Starved M1 at ss_cold
   |S11| reached -9.8 dB at ss_cold. The pFET load at L = 0.15 held only 0.65 of its diode's
   current at low Vsd, so M1's share fell to 0.64 mA and Rin rose. Fix: pFET load at L = 0.4
   and a narrower M1 (-15.7 dB at ss_cold afterwards).

Input level moved with the trim code
   With I3 and its pFET share on the trimmed line, the output level moved by I3·Rf with the code
   and M1's output resistance turned that into 1.5 mV of V(in) a code step (21 mV from code 0 to
   16 at tt). The board capacitor holds V(in) for microseconds, so the difference appeared as
   40 mV of output offset in the first eye run. Fix: I3 and the whole pFET load run from the
   untrimmed vbu; V(in) now moves by less than 0.01 mV from code 0 to 31.

Gate line of two units
   The pFET load's gate line first came from two vbu units. M1 takes the load less I3, so the
   line's mismatch grows by 3.4/1.8 in M1, and two units gave about 5 % sigma of M1's current.
   Fix: eight units, each its own instance.

Vgs1 above the plan
   Vgs1 is about 0.75 to 0.85 V in this kit, not 0.65 V, so I3·Rf = 0.45 V would crowd the pFET
   load. Fix: I3·Rf = 0.32 V.

Splitter and equalizer
----------------------

Compression below 100 mVpp
   The first chain was 2 dB compressed at 103 mVpp (1-dB point near 65 mVpp). The splitter pair
   and the equalizer's flat pair ran too far into weak inversion. Fix: a narrower flat pair, and
   a splitter with split tails joined by R_u/6 of source degeneration.

Splitter tail under 0.25 V at ss_cold
   The plain pair held its tail at 0.24 V at DC and 0.21 V at the 1-dB input. Fix: a wider pair
   (gm/Id near 15) and the higher preamplifier output level.

Degeneration too strong
   R_u/4 in the splitter left 12.2 dB of chain gain at ss_hot against the 12 dB row. Fix: R_u/6
   (14.1 dB at ss_hot).

VGA
---

Gain codes bunched at the top
   A bank of 20, 40 and 80 um at L = 0.15 beside an always-on device of 8 um at L = 0.5 took the
   gain from 2.9 dB at code 0 to 13.6 dB at code 1, with 3 dB over the other six codes. The first
   bank step was five times the always-on conductance. Fix: a wider pair (120 um), a bank of 6, 12
   and 24 um and an always-on device of 16 um, about one bank step, so the codes span 5.7 to
   15.3 dB at tt with a first step of 4 dB.

Mismatch model
--------------

Copies made with m over-counted mismatch
   The kit scales a device's mismatch by its own mult parameter, not by the instance's m, so a
   tail or load of 164 copies drew the spread of one finger. The first offset run gave 25 mV
   sigma at the output. Fix: every m-copy carries mult = m; the same run gives 8 to 11 mV
   sigma.

Calibration logic
-----------------

Double clock edges in co-simulation
   With an unknown band between the input bridge's thresholds, a clock edge crossing the band
   inside one short time step reached Icarus as 0 to X to 1, two posedges, and the search ended
   after 70 ns instead of 150 ns in the eye run. Fix: both thresholds of the input bridge at
   vdd/2.

Code 0 at the operating point
   The asynchronous reset acts on the falling edge of rst_n in simulation, so a bench that starts
   with rst_n low leaves the search registers unknown until the first clock edge, and the DAC
   sits at code 0 at the operating point. Fix: benches lower rst_n 2 ns after the start; the
   preamplifier no longer depends on the code (above).

Output offset loop
------------------

Error amplifier gain half the plan
   The planned error amplifier (W/L = 20/4 at 10 uA a side) runs in moderate inversion, not weak,
   and gives a gain near 7 instead of 14, so the loop gain at the eye code would have been about
   4.5. Fix: the same 160 um2 of gate at W/L = 40 (four 20/2 fingers a side).

Feedback drains on the splitter's outputs
   An 80 um feedback pair puts about 45 fF of drain and 19 fF of gate-drain capacitance on each
   splitter output, which cost about 1 dB of 1.5 GHz gain in a hand-check deck. Fix: a 20 um
   cascode on each feedback drain, gate at vdd.

Benches
-------

Second transient restarts the logic
   A startup deck that ran the 1 ms ramp as a second ``tran`` after the calibration transient
   lost its co-simulated logic (d_cosim warns of mismatched input counts, which voids the run).
   Fix: one 1.2 ms transient for all three ramps, with the calibration clock as a 16-cycle PWL
   burst around the reset release, so that the long ramp costs no clock edges.

Settling read on a coarse grid
   The startup bench reads settle_us at the transient's time points, which were up to 200 ns
   apart so that the 1 ms ramp stayed affordable. On a 25 ns grid the print from 1.62 V at tt
   read 0.44 us where the 200 ns points read 0.31 us. Fix: the 1 ms ramp is a bench of its own
   (startup_slow, with its own row at the same limit), and the 1 us and 10 us ramps run on time
   points at most 20 ns apart.

Compression window too early
   A Fourier window that began after three cycles of the 750 MHz tone read the smallest step's
   input 2 % high, because the pin's bias was still settling from the start of the tone. The
   1-dB point moved with it. Fix: the window begins after four cycles and holds five.

Compression reference read high through a flat window
   The fix above was not enough: through a flat window the 20 mV step still read the pin 0.54 dB
   above an AC run of the same deck at tt, while its output matched the AC run. The reference gain
   came out low, so every later step looked less compressed, and p1db read 193.1 mVpp at tt and
   166.9 at ss_cold (clean-clone run of 2026-12-20). Found by the model bench, whose own Fourier
   reads use a Hann window. Fix: a Hann window over the same five cycles, and steps 20 mV of EMF
   apart again, since the 1-dB input now lies lower: 157.1 mVpp at tt and 139.1 at ss_cold
   (single p1db runs, extracted preamplifier and splitter).

Offset loop read at gain 4 for gain 7
   The ``offset_loop`` bench set gain 7 for its section of most loop gain with ``alter vgain0 dc =
   {vdd}``. ngspice takes no braced parameter in a control-section alter: it printed "Unable to
   determine the value", kept 0 V on gain0 and gain1 and ran on, so that section read eq 0 with
   gain 4: 20.2 dB of loop gain at ss_hot, where gain 7 gives 20.7 dB (single ``offset_loop`` runs
   at ss_hot before and after the fix, extracted preamplifier and splitter). Fix: the supply comes
   to the control section as ``.csparam supply={vdd}`` and the alters take ``$&supply``, as in the
   eye bench.

Layout
------

Metal1 area on the pFET gate pads
   The preamplifier's first drawing had 213 metal1 minimum-area errors on the unconnected bottom
   gate pads of the pFET loads. Fix: a metal1 strip joins the pads.

Latch-up spacing in the splitter's tails
   The middles of the 29 um tail rows sat more than 15 um from a substrate tap (rule LU.2, 92
   places in Magic). Fix: tap strips in the three gate channels, tied to the guard ring.

Splitter pair redrawn as fingers
   Drawing the 200 um pair as forty 5 um fingers moves it to another model bin with halved
   junctions. Its low-frequency gain rose by 0.4 to 0.5 dB and its tail fell by 18 mV at ss_cold
   (a fixed-input schematic run of both versions), so the tail margin at the 1-dB input is read
   again in every compression run.

Copy on diffusion islands of its own
   The first drawing put each finger of M1's copy, and each unit of the copy's pFET load and I3
   sink, on a diffusion island of its own (SA = SB = 0.29 um), while M1, the loads and the sinks
   stood in strips of four. The kit's length-of-diffusion terms move threshold and mobility with
   1/(SA + L/2) + 1/(SB + L/2), and Magic writes no SA or SB, so the capacitance extraction did not
   see it: with the drawn SA and SB added to the extracted netlist (a run beside CI), out - ref read
   -57 to -64 mV at every corner and M1 ran 35 to 47 % above its extracted current. Fix: every row
   is one continuous strip with a dummy finger at each end, and the copy's fingers stand inside the
   strips of the devices that they copy, placed so that each matched group has the same mean of
   that sum (per um: M1 0.571 and its copy 0.605; loads 0.276, their copy 0.276 and the diode
   0.280; sinks 0.305, their copy 0.304 and the gate line 0.298). On the new drawing the stress
   run of the drawn blocks (``sweeps/layout_stress.toml``, 2026-12-20) prints out - ref of -0.38
   to -0.39 mV at the four corners and worst |S11| of -14.17 dB at ss_hot; the s11 deck's
   operating point run by hand with the same SA and SB puts M1 2.8 to 3.3 % above its extracted
   current.

Supply straps and vias over their current limits
   In the first drawing each load row sent 2.2 mA along 118 um of 0.7 um metal2 (3.2 mA/um against
   2.8) into one via2 cut (4.6 times its 0.48 mA), and vss and in ran over their via limits too.
   With wire resistance extracted (the drawn blocks beside CI) the drop starved M1 from 1.54 to
   1.26 mA at tt, and worst |S11| read -10.3 dB at ss_hot. Fix: vdd and vss on 2.4 um metal3 straps
   through the middle of the arrays, and every rail, via and contact array sized by hand to the
   kit's limits with 20 % margin (the figures stand beside each in the layout script). With wire
   resistance M1 now carries 1.48 mA at tt and worst |S11| reads -11.87 dB at ss_hot (the drawn
   blocks with wire resistance, beside CI, 2026-12-20).

Long input and output wiring
   in and out ran to metal3 trunks at the block's left edge: 278 um of metal3 on out (104 fF) and
   202 um on in (63 fF), about 1.5 dB of S11 at ss_hot. Fix: the devices stand in one column,
   sinks, M1, Rf and loads from the bottom, with in and out on spines of 37 and 50 um on its axis,
   labelled where they meet M1. The wiring on out and in is still 103 and 64 fF in the sign-off
   extraction: most of it now lies in the drain columns of the 164 load units and their rails,
   which the trunks no longer hide. Worst |S11| at ss_hot moved from -13.79 to -13.87 dB, and the
   block's wiring fell from 983 to 853 fF and its area from 12,534 to 9,557 um2 (sign-off run of
   the drawn blocks, 2026-12-20).

Degeneration in M1's contacts
   With metal over each of M1's sources only where its rail crosses, and the ports at the middles
   of their spines, the extraction with wire resistance put 5.1 ohm between M1's sources and the
   vss port and 6.0 ohm between its drains and the out port; local interconnect runs at about
   75 ohm/um along a column. Fix: in and out labelled where they meet M1 (4.3 and 5.0 ohm), and
   M1's sources covered whole (2.8 ohm). Its drains keep metal over their rail only, which saves
   5 fF on out for 1.6 ohm.

Gate pads on one side move the device
   Given gate contacts on top only, the kit's generator centres the cell and not the channel: the
   channel sits 0.155 um (5/0.5) and 0.18 um (4/0.4) below the cell's origin. The wiring, drawn
   from the channel's centre, gave 116 metal1 spacing errors. Fix: the style table holds that
   offset and the strips are placed by it.

Latch-up distance in the load well
   With the well's tap strips 15.1 um from the middle of the 27 um load strips, Magic reported five
   P-diffusion places beyond 15 um of an N-tap (LU.3). Fix: tap strips 0.8 um closer.

Wire in series with Rf
   With wire resistance extracted (the drawn blocks beside CI), the net solved from the extraction
   put 4.2 ohm between the out port and Rf and 4.0 ohm between the in port and Rf (8.2 ohm on
   200 ohm), and worst |S11| read -11.87 dB at ss_hot and -14.40 dB to 1 GHz against the 1-GHz
   stretch figure of -15. Each Rf head met its rail through 14 via1 cuts on a 0.8 um metal2 rail.
   Fix: via1 over each head's whole metal1 (35 cuts) and 1.6 um rails laid over the resistor
   bodies, meeting their spines through 12 via2 cuts: 3.6 and 3.4 ohm, and -11.91 dB at ss_hot,
   -14.46 dB to 1 GHz (still short of -15), -17.93 dB at tt. The capacitance-only sign-off figure
   at ss_hot moved from -13.87 to -13.85 dB. Full-head vias on the 0.8 um rails alone gave 7.9 ohm
   and -11.88 dB. About 5 ohm a head stays that the rails and vias do not account for; by the
   extractor's 152 ohm a cut it is most likely the heads' polysilicon contacts, which the kit's
   resistor model also carries as its end resistance, so that run may count them twice. The rest of the loss to wire resistance at tt (-24.5 to
   -17.9 dB) lies elsewhere: M1's sources sit 2.6 ohm from the vss port, and its drains 5.0 ohm
   from the out port.

VGA and boost
-------------

Gain at hot low-supply crossings
   With the trim holding I·R, the gain still falls where gm/Id falls: hot, at 1.62 V, with low
   poly (30 % more tail current for the same I·R). lf_gain read 8.98 dB at ff, 1.62 V, 85 C with low
   poly and 9.36 dB at ss, 1.62 V, 85 C with low poly, against 12 dB. The 6 to 24 um bank also lost
   most of its conductance there (about 0.1 V of overdrive over a threshold raised by body bias).
   Fix: a 280 um pair (four 70 um fingers, gm/Id near 15 at that corner) and a bank of 48, 96 and
   192 um, for 12.69 dB there and more elsewhere. A longer pair (L = 0.16 to 0.18) gave more gain
   but compressed at code 0.

VGA codes bunched at the top again
   The bank that holds the hot corners is about nine times the always-on device, so code 1 adds
   about 11 dB and codes 1 to 7 span only about 3 dB. No row bounds the spacing; steps equal in dB
   would need a bank weighted in dB rather than in binary, which is not done.

Drawn preamplifier narrows the chain
   With the extracted preamplifier in place of its schematic, the boost at ss_hot fell from 8.38 to
   6.97 dB (and to 6.33 dB with the extracted splitter too): about 170 fF of wiring on ``out``
   (110 fF of it to vdd) lowered the pole that the splitter bench prints from 1.19 to 0.90 GHz.

Eye code moved to eq 6
   With the wider VGA and the drawn blocks, the chain's boost at eq 5 fell to 1 dB at ss_hot, and
   the eye at the first cut's code (eq 5, gain 4) narrowed to 0.564 UI there. Eye runs at eq 6 and
   eq 7 gave 126 and 110 mV with 0.671 and 0.705 UI at ss_hot, and 221 and 206 mV with 0.772 and
   0.804 UI at ff_cold (``signoff sim signoff/agrim.toml eye --at eq_code=6,7``). The recorded code
   is now eq 6, gain 4.

Offset loop weak at gain code 0 when hot
   The loop's gain follows the VGA's gain, so at gain code 0 at ff, 1.62 V, 85 C with low poly it
   falls to -0.45 dB and the loop has no crossover; the offset there is cancelled by only about
   half. Not fixed; listed in ``signoff/pending``.

Splitter layout, second drawing
-------------------------------

Splitter gain lost to wire resistance
   With wire resistance extracted, the first drawing gave 0.65, -0.19 and 0.35 dB at 1.5 GHz at
   tt, ss_hot and ss_cold against the 0.5 dB minimum (2.19, 1.19 and 1.85 dB with capacitance
   only). Single via2 cuts on 0.45 um tracks added to the 67 ohm degeneration (1.39 dB), and the
   resistance of vss cut both tails by 16 to 19 %. Fix: the degeneration units sit between the
   source columns of the pair units above and below them, every strap and via array is sized
   from the current limits, and vdd and vss come in on fourth- and third-metal straps fed from
   the centre. With wire resistance the gain is now 2.06, 1.14, 1.75 and 3.35 dB at tt, ss_hot,
   ss_cold and ff_cold (``signoff sim sweeps/layout_rc.toml splitter``, extracted layout).

Outputs coupled unequally
   The outputs were equal in length but not in coupling: outp to tail 12.5 fF against outn to
   tailr 6.3 fF, inp to outp 2.4 fF against inn to outn 0.4 fF, and full-length source and drain
   metal put 42 fF from outn to tail. Fix: the lower half is the upper half turned by 180 degrees
   with the sides swapped, so each coupling of one side equals its image (outn to tail and outp
   to tailr 22.4 fF, inp to outn and inn to outp 5.7 fF, capacitance extraction), and the pair's
   columns keep first metal only where their tracks cross. Putting inn's track next to the load
   collector rather than inp's took 2.5 fF off inp to outn.

Load centroids apart
   The outn and outp loads' centroids were 10.5 um apart. Fix: loads and degeneration share one
   row on the centre line, n p r r r p X n r r r n p between end dummies (X a dummy), whose loads
   of each side have their centroid at the block's centre.

Matched fingers in islands of their own
   Each pair unit was a strip of ten fingers with no dummy in its diffusion, the dummies were
   islands beside them, and each tail had strips of its own. Fix: each pair unit is one strip
   with an end dummy at each end tied to its source, and both tails share two strips with their
   drain columns ABBA. From the finger file, the mean 1/(SA+L/2)+1/(SB+L/2) is 0.891 per um on
   both sides of the pair and 0.144 per um on both tails, and the stress run
   (``sweeps/layout_stress.toml``) prints no output offset above 1e-9 mV.

Turned pair strips lost their columns
   The turned half first placed the same pair strip as the upper half. Its first metal sits at the
   top of the source columns and the bottom of the drain columns, so in the turned copy the vias
   landed where the strip had none, and LVS found 44 groups of transistors where the schematic
   has 4. Fix: the turned half places the strip generated with the coverage turned.

Stress run mixed up the tails
   The stress script matches an unlabelled net of the layout to any unnamed net of the netlist,
   so with tail and tailr unlabelled it gave the two tails 0.131 and 0.157 per um of mean stress
   and printed 0.26 to 0.33 mV of output offset; with the block below the origin, Magic's names of
   unlabelled nets carried negative coordinates, which the script did not take as unlabelled.
   Fix: tail and tailr are labelled on third metal, and the cell's origin is the ring's lower
   left corner. The script now holds each unlabelled net to one netlist net, and reads Magic's
   n as a minus sign, with a test of each.

Unit swap hidden by the turned drawing
   The first drawing's planted fault, one pair unit drawn on the other side of the quad, would be
   drawn in both halves of the new drawing and so move one unit of each side: the netlist would
   stay the same and LVS could not see it, though the common centroid would be lost. The planted fault is now a slip
   that the strips invite: the far-end dummy's tie drawn at the bottom, where only the first
   dummy's gate pad is, which shorts the last finger's gate to its source.

Middle units' outputs on one via2 cut
   Each middle pair unit's output column crosses the resistor row and landed on the other half's
   collector through a single via2 cut, which carried the unit's whole drain current: 0.375 mA at
   tt and about 0.445 mA at ff_cold with low poly, 78 and 93 % of the 0.48 mA a cut, with twice
   the via resistance of the end units, whose drops land on two cuts. Fix: the crossing columns
   widen outwards from 0.6 to 1.0 um over the far collector and land on two cuts, as the drops
   do (two cuts at each of the four landings, counted in the GDS). The gain at 1.5 GHz stays
   within 0.01 dB: 2.42, 1.50, 2.15 and 3.75 dB at tt, ss_hot, ss_cold and ff_cold with
   capacitance only, 2.06, 1.13, 1.75 and 3.35 dB with wire resistance (``signoff sim`` of
   ``signoff/agrim_layout.toml`` and ``sweeps/layout_rc.toml``, splitter, extracted layout).

Tap strips without metal
   The substrate tap strip between each pair row and its tail strip was diffusion and local
   interconnect with contacts only, 64.8 um long and 0.5 um wide, reaching the ring at its two
   ends: its middle sat about 415 ohm from the ring (12.8 ohm a square). Fix: first metal along
   the whole strip with a row of contacts, 0.29 um from the gate drops, about 4 ohm from the ring
   at its middle by the same count. With the two-cut landings it adds 5 fF of wiring (477.3 to
   482.3 fF), mostly to vss, and moves no coupling of an output by more than 0.1 fF; each still
   equals its image (capacitance extraction, ``signoff run signoff/agrim_layout.toml``).

Behavioural model
-----------------

Agreement read at one gain code
   The model fitted the equalizer at gain 4 only and was compared with the same sweeps, so its
   agreement row read 0.03 dB while at gain 0, eq 6 it missed the transistors by 0.7 to 1.25 dB
   and 5.5 to 6.8 degrees at 1.5 GHz: the VGA's input loads the equalizer differently at each
   gain code. Fix: the splitter, equalizer and VGA are fitted at every (eq, gain) pair that the
   bench sweeps, the model stops at a pair it does not hold, and the row is the worst over every
   swept pair, each run in Icarus.

Compression taken at the eye code for every code
   Each stage kept one 1-dB input, read at eq 6, gain 4 and applied at every code, so the model's
   chain compressed at 50 to 82 mVpp at gain 0, eq 0 against 139 to 170 mVpp on the p1db bench.
   Fix: each stage's compression is fitted at the pair it is used at, from steps at two to four
   levels, and a stage whose largest step is compressed by less than 0.1 dB fails the bench.

VGA at gain 0 unreadable in the chain
   At gain 0, eq 0 the equalizer saturates (0.275 V peak at its output) before the VGA compresses:
   over the core's steps the VGA's gain rose by 0.08 dB instead of falling. Fix: the VGA is stepped
   alone at the equalizer's output level. Stepped to 0.65 V peak it was 0.57 dB compressed at tt,
   but at ff_cold its gain still rose by 0.13 dB there and the bench failed; it is now stepped to
   0.9 V peak, past what the equalizer can deliver, so that its limiter is read at every corner.

Codes switched inside one transient
   Stepping every pair inside one transient, with the code pins switched between steps, read the
   chain 2 to 4 dB low one period after an eq switch: the equalizer's tail gates settle through
   their switches and disturb vbn for nanoseconds. Stepping the whole core at all nine pairs
   instead took 134 s of block deck at tt against 35 s. Fix: the core is stepped at gain 0, eq 0
   alone (the preamplifier and splitter compressed alike to 0.01 dB at all nine pairs), and the
   equalizer with its VGA is stepped at each pair in a deck of its own.

Tanh too soft for the splitter and equalizer
   With a tanh fitted to each stage's steps, the model's 1-dB input at gain 0, eq 0 was 139.4 mVpp
   against 158.4 on the transistors in the same bench (1.11 dB, tt). A tanh loses gain as the square
   of its input, the splitter and equalizer as its 2.5th to 2.7th power, so the tanh fitted to the
   largest steps overstated the loss near the chain's 1-dB input. Fix: a limiter
   x / (1 + |x/S|^N)^(1/N) whose order N is fitted with its scale.

VGA's gain rises at gain 0
   With limiters of fitted order, the model's 1-dB input at gain 0, eq 0 read 0.21 to 0.38 dB
   from the transistors at tt, ss_hot and ss_cold, but 137.2 against 154.5 mVpp (1.03 dB) at
   ff_cold. The VGA's triode degeneration raises its gain at gain 0 by 0.1 to 0.3 dB over the
   swings that the equalizer gives it (alone at ff_cold: +0.19 dB at 0.5 V peak), so the chain
   compresses less than the sum of its other stages, and a limiter can only lose gain. Fix: a
   cubic expansion of the VGA at gain 0, eq 0, fitted to its steps in the core.

Equalizer stepped alone reads less compression
   Driven differentially from ideal sources, the equalizer at eq 0 lost 0.43 dB at 219 mV peak at
   tt, against 0.57 dB at 217 mV in the core, where the splitter also hands it a common-mode
   swing. Not fixed: the eq codes at gain 4 are stepped alone to keep the bench's time; at gain 0,
   eq 0, where the rows are read, the chain's figure comes from the core.

No even-order distortion in the model
   Every stage of the model compressed through an odd limiter, so its THD row (100 mVpp, 100 MHz
   at the pin, gain 0, eq 0) read 1.73 % at tt, all odd, while the whole front end on transistors
   (``make thd``) gave 6.22 %, mostly second harmonic: the preamplifier is a single-ended
   common-source stage whose square law the splitter passes on as a differential signal. Fix: a
   second-order term x + A2 HP(x^2) ahead of the preamplifier's and the splitter's limiters,
   fitted from the same tone run on the transistors in the model bench, with the square's DC taken
   out by a 10 MHz high-pass. The model now reads 6.60, 8.17, 9.03 and 5.13 % at tt, ss_hot,
   ss_cold and ff_cold against 6.29, 8.09, 8.76 and 4.66 % on the transistors in the same bench
   runs (pin at 100.8 to 101.1 mVpp); its second harmonic is within 0.26 points of theirs.

Pin's second harmonic taken off the preamplifier's
   The first fit referred each stage's second harmonic to its input and took off the one that its
   input already carried, the preamplifier's included: the pin carries 2.9 % of second harmonic at
   tt, opposite in phase to the preamplifier's, so the preamplifier's term came out at 4.22 per V
   instead of 3.06. The model then read 9.02 % THD (8.81 % second) against 6.29 % (6.15 %) on the transistors in
   the same run at tt. The pin's harmonic is the preamplifier's own, fed back through its feedback
   resistor into the 75-ohm source, and the model's input stage is linear, so the model never
   carries it. Fix: the preamplifier's term is read against the pin's fundamental alone (3.06 per V
   at tt, 2.46 to 4.00 over the corners); the splitter's still has its input's harmonic taken off.

Second-order term fitted by its size
   A2 was first given the size of the stage's own second harmonic with the sign of its real part,
   and the fit failed beyond 45 degrees off the real axis. The splitter's own harmonic is small
   (0.3 to 0.4 % against the 4.5 to 8.6 % that it passes on) and lies 23 to 34 degrees off its
   axis over the four corners, too near that bound for a term of that size. Fix: A2 is the
   least-squares one, from the real part, and the phase is printed beside it.

Limiters overstate the odd harmonics at 100 MHz
   The limiters are fitted to the 752 MHz steps, and at 100 MHz the model's third harmonic is 1.78,
   1.51, 2.25 and 1.98 % at tt, ss_hot, ss_cold and ff_cold against 1.31, 1.10, 1.88 and 1.36 % on
   the transistors in the same runs; most of the model's excess THD is this. Not fixed: the THD
   row is mostly second order, and the compression row, which the limiters serve, is read at
   752 MHz.

Second-order term moves the 1-dB input
   With the preamplifier's term at 4.22 per V the model's 1-dB input at gain 0, eq 0 fell from
   158.7 to 150.9 mVpp at tt (0.42 dB from the transistors' 158.4, 0.017 dB before); at 3.06 per V
   it is 154.2 mVpp (0.24 dB), and the row reads 0.29, 0.05 and 0.12 dB at ss_hot, ss_cold and
   ff_cold. The square's DC, still in the model during the 23 ns of the 752 MHz tone, shifts the
   limiters off centre, and the second harmonic takes some of their headroom: in model runs at tt
   at 79 mV peak, A2 = 3.06 per V cost 0.053 dB of gain with the high-pass and 0.020 dB with the
   DC taken out exactly. Not fixed: the row stays met at every corner.
