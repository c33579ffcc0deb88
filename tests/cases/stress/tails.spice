* tails, extracted by Magic
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 tailr inn outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
