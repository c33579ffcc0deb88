* preamp: shunt-feedback input amplifier with active bias
* Input match and gain: with an ideal shunt-feedback stage the pin sees
* Rin = (Rf + RL)/(1 + gm*RL) and the gain from the pin is Rf/Rin - 1 whatever gm and RL.
* Rf = R_u/2 (200 ohm) gives a gain near 2 at Rin near 70 ohm.
* M1's current is the pFET load's current less I3, so a small error of the load is a large error of
* M1. The load is therefore L = 0.4: at ss, 1.62 V, 0 C its copy holds 0.86 of the diode's current at
* 0.45 V of Vsd. W = 4 keeps the drain capacitance low, which sets the 1.5 GHz match.
* The long load also raises RL, so Rin = 75 ohm asks only about 16 mS, and M1 runs near a gm/Id of 11.
* Bias: M1, I3 and the whole pFET load run from the untrimmed vbu, so V(in) does not move with the
* trim code, which the board capacitor would hold as offset. I3*Rf still tracks the poly spread,
* because the reference current is a voltage over res_high_po.
* Output level: out = Vgs1 + I3*Rf. Vgs1 is about 0.85 V at ss, 1.62 V, 0 C, so I3*Rf = 0.32 V puts out
* near 1.17 V there: the splitter's tail keeps 0.25 V and the load 0.30 V at the 1-dB input.
* Copies made with m carry mult = m: the kit scales mismatch by mult only, so the one draw of an
* m-copy then has the spread of m fingers.
.subckt preamp in out ref vbu vdd vss
* input device M1, 1.4 to 1.7 mA near gm/Id 11 (15 to 19 mS); narrow for Vgs1 and linear range
* Drawn as sixteen 4.375 um fingers in one strip with the copy's four and a dummy at each end. Every
* drain and source is shared by two fingers, so each finger has half a column a side; the junction
* areas on this and the other drawn devices are the extracted ones.
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.18 ad=10.51 as=10.51 pd=74.88 ps=74.88
* feedback Rf = R_u/2, one pair of units
xrf1 out in vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrf2 out in vss sky130_fd_pr__res_high_po w=2.85 l=2.25
* gate sink I3 = 1.6 mA: 76 vbu units of 20.8 uA, I3*Rf = 0.32 V
xm3 in vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=76 mult=76 ad=0.725 as=0.725 pd=5.29 ps=5.29
* pFET load: 1.8 mA for M1 and 1.6 mA for I3, 164 units of 20.8 uA; L = 0.4 for output resistance
xmp out pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 m=164 mult=164 ad=0.58 as=0.58 pd=4.29 ps=4.29
* pFET gate line: eight units from vbu, each its own instance. M1 takes the load less I3, so a
* load error grows by 3.4/1.8 in M1, and the line's own mismatch must stay small.
xmb0 pu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmb1 pu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmb2 pu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmb3 pu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmb4 pu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmb5 pu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmb6 pu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmb7 pu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmd0 pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmd1 pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmd2 pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmd3 pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmd4 pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmd5 pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmd6 pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmd7 pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=0.58 as=0.58 pd=4.29 ps=4.29
* reference copy at quarter size: same Vgs1 and I3*Rf, input AC-grounded
xr1 ref rg vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.18 ad=2.63 as=2.63 pd=18.72 ps=18.72
xrr1 ref rfm vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrr2 rfm rg vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xr3 rg vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=19 mult=19 ad=0.725 as=0.725 pd=5.29 ps=5.29
xrp ref pu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 m=41 mult=41 ad=0.58 as=0.58 pd=4.29 ps=4.29
* reference gate to ground, 3.6 pF
xcg1 rg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg2 rg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* reference output decoupling, 3.6 pF: holds ref still against the splitter's tail
xcr1 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends preamp
