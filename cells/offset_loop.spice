* offset_loop: continuous output offset cancellation
* A low-pass of outp - outn drives an error amplifier, whose outputs steer a small tail between the
* splitter's loads, so every stage from the preamplifier to the VGA sits inside the loop. The
* dominant pole is the sense low-pass (about 100 kHz), so the loop crosses unity near T times that
* and the data path gets a high-pass corner there. The chain from the splitter's outputs to
* outp - outn inverts, so the feedback device driven by error_p sinks from split_n.
* The error amplifier's tail and loads are a trimmed vbn unit and res_high_po: their drop is a
* calibrated I*R, so its output sits near vdd - 0.5 V at every corner.
* Copies made with m carry mult = m: the kit scales mismatch by mult only.
.subckt offset_loop outp outn split_p split_n vbn vdd vss

* sense low-pass: 200 kohm a side, 4 pF between the filtered nodes (two MIM, one each way round)
xrsp1 outp sense_pm vss sky130_fd_pr__res_high_po w=0.35 l=96
xrsp2 sense_pm sense_p vss sky130_fd_pr__res_high_po w=0.35 l=96
xrsn1 outn sense_nm vss sky130_fd_pr__res_high_po w=0.35 l=96
xrsn2 sense_nm sense_n vss sky130_fd_pr__res_high_po w=0.35 l=96
xcs1 sense_p sense_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcs2 sense_n sense_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* error amplifier: large gates for offset (160 um2 a side), W/L = 40 for weak inversion
xmep error_n sense_p error_tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmen error_p sense_n error_tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one vbn unit, 20.8 uA at the calibrated I*R
xmet error_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* loads 48 kohm a side: 10.4 uA drops 0.5 V, a gain near 12
xrlp1 vdd error_pm vss sky130_fd_pr__res_high_po w=0.35 l=23
xrlp2 error_pm error_p vss sky130_fd_pr__res_high_po w=0.35 l=23
xrln1 vdd error_nm vss sky130_fd_pr__res_high_po w=0.35 l=23
xrln2 error_nm error_n vss sky130_fd_pr__res_high_po w=0.35 l=23

* feedback pair, 0.2 mA a side near 4 mS
xmfp fold_n error_p feedback_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfn fold_p error_n feedback_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 19 vbn units, 0.4 mA
xmft feedback_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=19 mult=19 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascodes, gates at vdd: they keep the pair's 80 um drains and its gate-drain coupling off the
* splitter's outputs, which set the chain's 1.5 GHz gain
xmcp split_n vdd fold_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcn split_p vdd fold_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends offset_loop
