* pair, extracted by Magic
.subckt pair inp inn outp outn vss
X0 outp inn tailr vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15
X2 tail inp outn vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15
X3 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15
X4 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends
