* splitter: degenerated single-ended to differential pair
* inp takes the preamplifier output, inn its reference copy. Tail times load is 0.40 V, so the
* outputs sit at vdd - 0.20 V. Each side has its own 1.5 mA tail and R_u/6 joins the two sources:
* no DC crosses it, and the gain falls to about 2*RL/(R + 2/gm), 3 to 4 dB, about 3 dB below
* the plain pair, for a 1-dB input about twice as large. The wide pair (gm/Id near 15) keeps
* Vgs near 0.81 V at ss, 1.62 V, 0 C, so the tails hold 0.25 V at the 1-dB input.
* Copies made with m carry mult = m: the kit scales mismatch by mult only, so the one draw of an
* m-copy then has the spread of m fingers.
.subckt splitter inp inn outp outn vbn vdd vss
* input pair, 1.5 mA a side; wide for low Vgs
* Drawn as four units of ten 5 um fingers a side in a common-centroid quad. Shared diffusion halves
* the junctions; the source areas average in the two outer strips of each unit.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40 mult=40 ad=0.825 as=0.97 pd=5.33 ps=6.388
xm2 outp inn tailr vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40 mult=40 ad=0.825 as=0.97 pd=5.33 ps=6.388
* split tails 1.5 mA each: 72 vbn units a side, two rows of 36 fingers
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=72 mult=72 ad=0.725 as=0.765 pd=5.29 ps=5.584
xmtr tailr vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=72 mult=72 ad=0.725 as=0.765 pd=5.29 ps=5.584
* source degeneration R_u/6 (67 ohm) between the tails
xrd1 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd2 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd3 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd4 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd5 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd6 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
* loads R_u/3 a side (133 ohm)
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrn2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrn3 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrp3 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends splitter
