* ctle: split-path peaking equalizer
* A high-pass pre-stage drives tanks of two coils in series, resonated near 1.7 GHz and damped to a
* Q near 2.5 (about 40 ohm at 1.5 GHz, a few ohm at DC). Two summing pairs share one R_u/4 load:
* pair A takes the flat input, pair B the tank outputs. eq[2:0] steers 3.5 mA of the 4 mA summer tail
* from A to B in binary steps of 0.5 mA; the load current stays 4 mA, so the output common mode
* stays at vdd - 0.20 V for every code.
* Each steered unit is a pair of tail sources, one under A and one under B; the code switches their
* gates between vbn and vss, so no switch sits in series with a tail.
* Copies made with m carry mult = m: the kit scales mismatch by mult only, so the one draw of an
* m-copy then has the spread of m fingers.
.subckt ctle inp inn outp outn eq0 eq1 eq2 vbn vdd vss
* high-pass pre-stage pair, 4 mA a side near gm/Id 10 (40 mS)
xmh1 hpn inp htail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6
xmh2 hpp inn htail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6
* pre-stage tail 8 mA: 384 vbn units
xmht htail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=384 mult=384 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tanks: two coils in series a side
xln1 vdd lmn vss coil
xln2 lmn hpn vss coil
xlp1 vdd lmp vss coil
xlp2 lmp hpp vss coil
* tank capacitors, 4.05 pF a side: 1.7 GHz with 2 nH and the node's own 0.3 pF
xctn1 vdd hpn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctn2 vdd hpn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctn3 vdd hpn sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xctp1 vdd hpp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctp2 vdd hpp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctp3 vdd hpp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* tank damping R_u/8 a side (50 ohm): Q near 2.5
xrdn1 vdd hpn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdn2 vdd hpn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdn3 vdd hpn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdn4 vdd hpn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdn5 vdd hpn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdn6 vdd hpn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdn7 vdd hpn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdn8 vdd hpn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdp1 vdd hpp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdp2 vdd hpp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdp3 vdd hpp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdp4 vdd hpp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdp5 vdd hpp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdp6 vdd hpp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdp7 vdd hpp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrdp8 vdd hpp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
* summer load R_u/4 a side (100 ohm)
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrln3 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrln4 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp3 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrlp4 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
* summer pair A, flat path, up to 2 mA a side; narrow (gm/Id near 6) for linear range
xma1 outn inp atail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xma2 outp inn atail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* summer pair B, peaking path, polarity adds to A at 1.5 GHz
xmb1 outp hpn btail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmb2 outn hpp btail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
* fixed flat tail 0.5 mA: 24 vbn units
xmta atail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
* steered tails: bit k moves 0.5 mA * 2^k from A to B
xmua0 atail ga0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmub0 btail gb0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmua1 atail ga1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmub1 btail gb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmua2 atail ga2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=96 mult=96 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmub2 btail gb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=96 mult=96 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tail gate switches: pass vbn or clamp to vss
xmsa0 ga0 eqb0 vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca0 ga0 eqt0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb0 gb0 eqt0 vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb0 gb0 eqb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa1 ga1 eqb1 vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca1 ga1 eqt1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb1 gb1 eqt1 vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb1 gb1 eqb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa2 ga2 eqb2 vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca2 ga2 eqt2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb2 gb2 eqt2 vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb2 gb2 eqb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* code buffers: complement and true
xmib0p eqb0 eq0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib0n eqb0 eq0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit0p eqt0 eqb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmit0n eqt0 eqb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib1p eqb1 eq1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib1n eqb1 eq1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit1p eqt1 eqb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmit1n eqt1 eqb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib2p eqb2 eq2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib2n eqb2 eq2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit2p eqt2 eqb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmit2n eqt2 eqb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctle
