splitter gain at 1.5 GHz, loaded by the equalizer
* The splitter is driven as in the chain: inp from a 100 ohm source standing for the preamplifier's
* output, and inn at the same level behind 100 ohm and the reference's 3.6 pF of MIM. Both sit at
* 1.15 V, near the preamplifier's output level at every corner. The bias is the block benches'.

.include $ROOT/cells/coil.spice
.include $ROOT/cells/ctle.spice
.include $ROOT/cells/bias_ref.spice
.include $ROOT/cells/idac.spice

vsupply vdd 0 {vdd}

.include $ROOT/benches/block_bias.spice

* preamplifier output and its copy
vdrive drive 0 dc 1.15 ac 1
rdrive drive inp 100
vcopy copy 0 1.15
rcopy copy inn 100
xcopy_decap1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcopy_decap2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xdut inp inn split_p split_n vbn vdd 0 splitter

* next stage: the equalizer at eq 7, its high-pass gates at their largest share of current
xctle split_p split_n ctle_p ctle_n eq0 eq1 eq2 vbn vdd 0 ctle
veq0 eq0 0 {vdd}
veq1 eq1 0 {vdd}
veq2 eq2 0 {vdd}

* estimated wire between blocks, 0.15 fF/um
cw_inp inp 0 8f
cw_inn inn 0 8f
cw_split_p split_p 0 8f
cw_split_n split_n 0 8f
cw_ctle_p ctle_p 0 8f
cw_ctle_n ctle_n 0 8f
cw_vbn vbn 0 45f

.control
op
let tail_v = v(xdut.tail)
let load_drop_v = v(vdd) - v(split_p)
let output_offset_mv = 1000*(v(split_p) - v(split_n))
echo "tail_v = $&tail_v"
echo "output_offset_mv = $&output_offset_mv"
echo "load_drop_v = $&load_drop_v"
ac dec 40 1e6 3e9
let gain = db((v(split_p) - v(split_n)) / v(inp))
meas ac gain_lf_db find gain at=10e6
meas ac gain_db find gain at=1.5e9
let pole_loss_db = gain_lf_db - gain_db
echo "pole_loss_db = $&pole_loss_db"
.endc
.end
