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
* Drawn as four strips of ten 5 um fingers a side in a common-centroid quad, each strip with an
* end dummy tied to its source, so every finger of both sides sits in the same diffusion. Shared
* diffusion halves the drain junctions; the source areas take in the end dummies' diffusion.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40 mult=40 ad=0.825 as=1.3 pd=5.33 ps=8.52
xm2 outp inn tailr vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40 mult=40 ad=0.825 as=1.3 pd=5.33 ps=8.52
* split tails 1.5 mA each: 72 vbn units a side, drawn as two strips that hold both tails, their
* drain columns alternating ABBA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=72 mult=72 ad=0.725 as=0.745 pd=5.29 ps=5.437
xmtr tailr vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=72 mult=72 ad=0.725 as=0.745 pd=5.29 ps=5.437
* source degeneration R_u/6 (67 ohm) between the tails
xrd1 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd2 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd3 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd4 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd5 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrd6 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
* loads R_u/3 a side (133 ohm), common-centroid in one row with the degeneration
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrn2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrn3 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrp3 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends splitter
