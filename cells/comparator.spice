* comparator: StrongARM latch with an SR latch and an RC copy of the replica node
* Evaluates while clk is high; out is high when inp > inn and holds through the reset phase.
* inn reaches its input device through 9 R_u and a MIM that copy the replica node, so the
* kickback charge of the pair moves both inputs alike (connect inn to the decoupled vref node).
.subckt comparator inp inn clk out vdd vss

* RC copy of the replica node
Xrcopy0 inn copy_1 vss sky130_fd_pr__res_high_po w=2.85 l=2.25  ; R_u, as the replica string
Xrcopy1 copy_1 copy_2 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrcopy2 copy_2 copy_3 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrcopy3 copy_3 copy_4 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrcopy4 copy_4 copy_5 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrcopy5 copy_5 copy_6 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrcopy6 copy_6 copy_7 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrcopy7 copy_7 copy_8 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrcopy8 copy_8 inn_g vss sky130_fd_pr__res_high_po w=2.85 l=2.25
XCC inn_g vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7  ; 272 fF: the replica node MIM (200 fF) and DAC switch drains

* StrongARM
Xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; tail, on while clk is high
Xmin_p di_p inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; input pair, 2.5 um2 each for about 4 mV sigma
Xmin_n di_n inn_g tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmxn_p x_p x_n di_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cross-coupled nFETs
Xmxn_n x_n x_p di_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmxp_p x_p x_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cross-coupled pFETs
Xmxp_n x_n x_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmrs_xp x_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; reset of the outputs
Xmrs_xn x_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmrs_dp di_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; reset of the pair drains
Xmrs_dn di_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers: the SR latch must not load x_p and x_n by its state, or the comparator keeps its last
* decision (about 5 mV of hysteresis without them)
Xmb1p_p xb_p x_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up: trips near 0.5 V, under the
Xmb1n_p xb_p x_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; common dip of x before regeneration (vdd - |Vtp|)
Xmb2p_p s_p xb_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb2n_p s_p xb_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmb1p_n xb_n x_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmb1n_n xb_n x_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb2p_n s_n xb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb2n_n s_n xb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SR latch of two NAND gates: s_p follows x_p, falls when inp > inn and sets q
Xmlset_pa q s_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NAND, equal sides
Xmlset_pb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlset_na q s_p set_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlset_nb set_s qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlrst_pa qb s_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlrst_pb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlrst_na qb s_n rst_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlrst_nb rst_s q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter from qb, so q and qb carry equal loads
Xmout_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmout_n out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdum_p q_dummy q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; dummy load on q
Xmdum_n q_dummy q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
