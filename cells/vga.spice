* vga: source-degenerated pair with a switched triode bank
* Split tails leave no DC across the degeneration, so the code moves gain and not the common mode.
* An always-on triode device sets the minimum gain; without it code 0 would leave only the tails'
* output resistance between the sources.
* Copies made with m carry mult = m: the kit scales mismatch by mult only, so the one draw of an
* m-copy then has the spread of m fingers.
.subckt vga inp inn outp outn gain0 gain1 gain2 vbn vdd vss
* input pair, 1 mA a side, four 70 um fingers: maximum gain is about gm*R_L, and the width keeps
* gm/Id near 15 at ff, 85 C with low poly (30% more tail current). L stays at 0.15: a pair at
* 0.16 to 0.18 has more output resistance but compresses at code 0 and lowers the 1-dB input.
xm1 outn inp sn vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 m=4 mult=4 ad=20.3 as=20.3 pd=140.58 ps=140.58
xm2 outp inn sp vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 m=4 mult=4 ad=20.3 as=20.3 pd=140.58 ps=140.58
* split tails, 1 mA each: 48 vbn units
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58
* loads R_u/2 a side (200 ohm)
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
* always-on degeneration: minimum gain. 17 um keeps the 1-dB input at minimum gain; a wider
* device raises the code-0 gain and lowers it.
xmdeg sn vdd sp vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
* switched degeneration bank, binary weighted in 48 um units. Hot at 1.62 V the gates see only
* about 0.1 V over a threshold raised by the sources' body bias, so the bank is wide enough that
* code 7 still loses under 1 dB to degeneration there.
xmg0 sn gt0 sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmg1 sn gt1 sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 m=2 mult=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmg2 sn gt2 sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 m=4 mult=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* code buffers: two inverters a bit
xmib0p gb0 gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib0n gb0 gain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit0p gt0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmit0n gt0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib1p gb1 gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib1n gb1 gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit1p gt1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmit1n gt1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib2p gb2 gain2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib2n gb2 gain2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit2p gt2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmit2n gt2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vga
