* agrim front end, analog core
* The calibration logic sits outside this cell (agrim_afe), so AC benches can hold the code lines.
* The bias and trim blocks come first: a deck of those blocks alone, in this order and ahead of any
* other kit device, draws the same mismatch for them as a deck of the whole core, so a trim found
* by the short deck holds for the core of the same sample.
.subckt afe_core in outp outn vref eq0 eq1 eq2 gain0 gain1 gain2
+ code0 code1 code2 code3 code4 half cmp_clk cmp_out vdd vss

* bias and trim
xbias vbp vbu vdd vss bias_ref
xdac code0 code1 code2 code3 code4 half vbp vbn replica vdd vss idac
xcomparator replica vref cmp_clk cmp_out vdd vss comparator

* vref decoupling, 3.6 pF
xvref_decap1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvref_decap2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* signal path
xpreamp in out ref vbu vdd vss preamp
xsplitter out ref split_p split_n vbn vdd vss splitter
xctle split_p split_n ctle_p ctle_n eq0 eq1 eq2 vbn vdd vss ctle
* The preamplifier inverts, so the last stage's outputs cross to keep outp in phase with in.
xvga ctle_p ctle_n outn outp gain0 gain1 gain2 vbn vdd vss vga

* output offset loop, back into the splitter's loads
xoffset outp outn split_p split_n vbn vdd vss offset_loop

* estimated wire, 0.15 fF/um
* The preamplifier and splitter are drawn and abut, so out and ref carry their extracted wiring only.
cw_split_p split_p vss 8f
cw_split_n split_n vss 8f
cw_ctle_p ctle_p vss 8f
cw_ctle_n ctle_n vss 8f
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_vbn vbn vss 45f
cw_vbu vbu vss 45f
cw_vbp vbp vss 20f
cw_eq0 eq0 vss 45f
cw_eq1 eq1 vss 45f
cw_eq2 eq2 vss 45f
cw_gain0 gain0 vss 45f
cw_gain1 gain1 vss 45f
cw_gain2 gain2 vss 45f
cw_code0 code0 vss 45f
cw_code1 code1 vss 45f
cw_code2 code2 vss 45f
cw_code3 code3 vss 45f
cw_code4 code4 vss 45f
cw_half half vss 45f
cw_cmp_clk cmp_clk vss 20f
cw_cmp_out cmp_out vss 20f
.ends afe_core
