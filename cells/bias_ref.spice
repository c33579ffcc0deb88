* bias_ref: beta multiplier reference with a Vgs/R share
* The vbp diode carries a PTAT share plus Vgs5/R2, weighted so that the DAC unit current times R_u
* stays flat from 0 to 85 C. vbu is the untrimmed nMOS bias at the contract density (20.83 uA per
* W=5 L=0.5 finger at tt). pFET threshold is near 1 V, so no nFET stack sits under a pFET diode.
* four R_u in series
.subckt bias_ref_string4 top bottom vss
Xunit0 top mid1 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xunit1 mid1 mid2 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xunit2 mid2 mid3 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
Xunit3 mid3 bottom vss sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends bias_ref_string4

* four core nFET units, each its own mismatch draw
.subckt bias_ref_nfet4 drain gate source vss
Xunit0 drain gate source vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xunit1 drain gate source vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xunit2 drain gate source vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xunit3 drain gate source vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias_ref_nfet4

.subckt bias_ref vbp vbu vdd vss

* core pFET mirror, 11.4 uA a side at tt
Xmp1_0 ng np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; PTAT unit, 5.7 uA, 0.1 V overdrive: np sits 1.25 V under vdd at ss_cold
Xmp1_1 ng np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp2_0 np np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; diode side
Xmp2_1 np np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* core nFET pair, K = 8
Xmn1_0 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; diode, 2.85 uA a unit, moderate inversion
Xmn1_1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn1_2 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn1_3 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn2_0 np ng sb vss bias_ref_nfet4  ; eight times MN1, in groups of four units
Xmn2_1 np ng sb vss bias_ref_nfet4
Xmn2_2 np ng sb vss bias_ref_nfet4
Xmn2_3 np ng sb vss bias_ref_nfet4
Xmn2_4 np ng sb vss bias_ref_nfet4
Xmn2_5 np ng sb vss bias_ref_nfet4
Xmn2_6 np ng sb vss bias_ref_nfet4
Xmn2_7 np ng sb vss bias_ref_nfet4
* core resistor, 16 R_u (6.4 kohm)
Xrb0 sb sb_4 vss bias_ref_string4
Xrb1 sb_4 sb_8 vss bias_ref_string4
Xrb2 sb_8 sb_12 vss bias_ref_string4
Xrb3 sb_12 vss vss bias_ref_string4

* start-up: st is high only while ng sits near 0 V
Xmst_p st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up, under 1 uA
Xmst_n0 st ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; two MN1 units, 5.7 uA once running
Xmst_n1 st ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmst np st ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls np down into ng, off once st is low

* Vgs/R loop: MN6 holds va at the Vgs of MN5 (weak inversion), so I(R2) = Vgs5/R2
Xmp5 vb np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; PTAT unit, 5.7 uA bias of MN5
Xmn5_0 vb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; Vgs sense, 0.7 uA a unit: weak inversion, -0.7 mV/K
Xmn5_1 vb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn5_2 vb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn5_3 vb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn5_4 vb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn5_5 vb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn5_6 vb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn5_7 vb va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmn6_0 fold vb va vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; follower, carries Vgs5/R2 (30 uA at tt)
Xmn6_1 fold vb va vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  ; dominant pole of the Vgs/R loop, about 0.45 pF
* R2, 44 R_u (17.6 kohm)
Xr2_0 va va_4 vss bias_ref_string4
Xr2_1 va_4 va_8 vss bias_ref_string4
Xr2_2 va_8 va_12 vss bias_ref_string4
Xr2_3 va_12 va_16 vss bias_ref_string4
Xr2_4 va_16 va_20 vss bias_ref_string4
Xr2_5 va_20 va_24 vss bias_ref_string4
Xr2_6 va_24 va_28 vss bias_ref_string4
Xr2_7 va_28 va_32 vss bias_ref_string4
Xr2_8 va_32 va_36 vss bias_ref_string4
Xr2_9 va_36 va_40 vss bias_ref_string4
Xr2_10 va_40 vss vss bias_ref_string4

* fold: PTAT source into fold, MN6 takes Vgs5/R2, the rest goes through MPF into vbp
Xmpf_0 fold np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; PTAT units, 46 uA in all
Xmpf_1 fold np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmpf_2 fold np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmpf_3 fold np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmpf_4 fold np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmpf_5 fold np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmpf_6 fold np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmpf_7 fold np vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmpg vbp vss fold vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; common gate, holds fold about 1 V up
* vbp pull: 57 uA PTAT, less the 46 uA fold source, plus Vgs5/R2: 11 uA PTAT + 30 uA CTAT
Xmn7_0 vbp ng vss vss bias_ref_nfet4  ; PTAT pull, 2.85 uA a unit, 20 units
Xmn7_1 vbp ng vss vss bias_ref_nfet4
Xmn7_2 vbp ng vss vss bias_ref_nfet4
Xmn7_3 vbp ng vss vss bias_ref_nfet4
Xmn7_4 vbp ng vss vss bias_ref_nfet4

* vbp diode: 8 DAC units
Xmpo_0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; DAC unit, 41 uA in all, Iu = 5.1 uA at tt
Xmpo_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpo_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpo_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpo_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpo_5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpo_6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpo_7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; holds vbp against switch kicks, about 0.8 pF

* vbu: four DAC units into one contract finger
Xmpu_0 vbu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 4 Iu = 20.8 uA
Xmpu_1 vbu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpu_2 vbu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpu_3 vbu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmnu vbu vbu vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; contract finger W=5 L=0.5
.ends bias_ref
