* vga: source-degenerated pair with a switched triode bank
* Split tails leave no DC across the degeneration, so the code moves gain and not the common mode.
* An always-on triode device sets the minimum gain; without it code 0 would leave only the tails'
* output resistance between the sources.
* Copies made with m carry mult = m: the kit scales mismatch by mult only, so the one draw of an
* m-copy then has the spread of m fingers.
.subckt vga inp inn outp outn gain0 gain1 gain2 vbn vdd vss
* input pair, 1 mA a side, wide for gm: maximum gain is about gm*R_L
xm1 outn inp sn vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2 outp inn sp vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
* split tails, 1 mA each: 48 vbn units
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58
* loads R_u/2 a side (200 ohm)
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
* always-on degeneration, about 200 ohm: minimum gain. It is about one bank step, so the first
* code step is near 6 dB and the eight codes spread over about 10 dB.
xmdeg sn vdd sp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* switched degeneration bank, binary weighted, about 5 mS a step
xmg0 sn gt0 sp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmg1 sn gt1 sp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmg2 sn gt2 sp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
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
