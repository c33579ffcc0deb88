* idac: 5-bit pFET current DAC with a matched replica output
* I = Iu*(32 + code + half/2) in each output. Every group of units has a steering pair whose gates
* swing to vss or vdd; the on switch runs saturated with its gate at 0 V, so it is also the cascode
* of its units and both outputs see the same unit drain voltage (about Vsg of the switch).
* The main output and the replica output are two instances of one column, so they match by
* construction. Each unit is its own instance, and so its own mismatch draw.

* DAC unit
.subckt idac_unit drain vbp vdd
Xunit drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; Iu = 5.2 uA, 0.2 V overdrive, 12 um2 for 1% sigma
.ends idac_unit

* binary groups of units
.subckt idac_units2 drain vbp vdd
Xhalf0 drain vbp vdd idac_unit
Xhalf1 drain vbp vdd idac_unit
.ends idac_units2

.subckt idac_units4 drain vbp vdd
Xhalf0 drain vbp vdd idac_units2
Xhalf1 drain vbp vdd idac_units2
.ends idac_units4

.subckt idac_units8 drain vbp vdd
Xhalf0 drain vbp vdd idac_units4
Xhalf1 drain vbp vdd idac_units4
.ends idac_units8

.subckt idac_units16 drain vbp vdd
Xhalf0 drain vbp vdd idac_units8
Xhalf1 drain vbp vdd idac_units8
.ends idac_units16

.subckt idac_units32 drain vbp vdd
Xhalf0 drain vbp vdd idac_units16
Xhalf1 drain vbp vdd idac_units16
.ends idac_units32

* switch driver of one bit: fast fall, so that both switches of a pair overlap on
.subckt idac_driver bit bit_b bit_t vdd vss
Xmp1 bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak rise
Xmn1 bit_b bit vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; strong fall
Xmp2 bit_t bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn2 bit_t bit_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends idac_driver

* one output: 32 fixed units, the five bits and the half unit, each group behind its steering pair
* The switches are 2 um a unit, so every group sits at the same current density.
.subckt idac_column output code0_b code1_b code2_b code3_b code4_b half_b
+ code0_t code1_t code2_t code3_t code4_t half_t vbp vdd vss
Xfix s_fix vbp vdd idac_units32
Xsw_fix output vss s_fix vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58  ; always on, saturated: cascode
Xb4 s_b4 vbp vdd idac_units16
Xsw_b4 output code4_b s_b4 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; to the output while the bit is high
Xdp_b4 vss code4_t s_b4 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; to vss while the bit is low
Xb3 s_b3 vbp vdd idac_units8
Xsw_b3 output code3_b s_b3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdp_b3 vss code3_t s_b3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xb2 s_b2 vbp vdd idac_units4
Xsw_b2 output code2_b s_b2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdp_b2 vss code2_t s_b2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb1 s_b1 vbp vdd idac_units2
Xsw_b1 output code1_b s_b1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdp_b1 vss code1_t s_b1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb0 s_b0 vbp vdd idac_unit
Xsw_b0 output code0_b s_b0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdp_b0 vss code0_t s_b0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh0 h_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; half unit: two units in series, Iu/2
Xh1 s_bh vbp h_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsw_bh output half_b s_bh vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdp_bh vss half_t s_bh vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends idac_column

.subckt idac code0 code1 code2 code3 code4 half vbp vbn replica vdd vss

* switch drivers
Xdrive0 code0 code0_b code0_t vdd vss idac_driver
Xdrive1 code1 code1_b code1_t vdd vss idac_driver
Xdrive2 code2 code2_b code2_t vdd vss idac_driver
Xdrive3 code3 code3_b code3_t vdd vss idac_driver
Xdrive4 code4 code4_b code4_t vdd vss idac_driver
Xdrive_half half half_b half_t vdd vss idac_driver

* main output into the vbn diode
Xmain vbn code0_b code1_b code2_b code3_b code4_b half_b
+ code0_t code1_t code2_t code3_t code4_t half_t vbp vdd vss idac_column

* replica output into 9 R_u
Xreplica replica code0_b code1_b code2_b code3_b code4_b half_b
+ code0_t code1_t code2_t code3_t code4_t half_t vbp vdd vss idac_column

* vbn diode: 12 contract fingers, 250 uA at target
Xmnd_0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; W=5 L=0.5, 20.8 uA each
Xmnd_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_8 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_9 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_10 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmnd_11 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* replica: 9 R_u, 0.90 V at target
XCR replica vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF: shrinks the comparator kick, settles in 8 ns at ss_hot
Xrrep0 replica rep_1 vss sky130_fd_pr__res_high_po w=2.85 l=2.25  ; R_u, 3.6 kohm in all
Xrrep1 rep_1 rep_2 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrrep2 rep_2 rep_3 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrrep3 rep_3 rep_4 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrrep4 rep_4 rep_5 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrrep5 rep_5 rep_6 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrrep6 rep_6 rep_7 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrrep7 rep_7 rep_8 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xrrep8 rep_8 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends idac
