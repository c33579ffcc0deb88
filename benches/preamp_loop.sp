preamplifier loop gain, input open, and the loop of its reference copy
* The shunt-feedback loop closes inside the cell, so it is read without a cut: a second copy of the
* preamplifier has in and out held by sources at the open-input operating point, and its two-port
* admittances give the return ratio of M1. The passive part is reciprocal (y12 = y21 without gm), so
*   T = y12 (y12 - y21) / (y11 y22 - y12^2)
* and T = gm*RL at low frequency. The open-input copy carries the pad capacitance; so does the measured one.
* The quarter-size reference copy is a shunt-feedback amplifier too, from rg to ref, with 3.6 pF at
* each end. It is read the same way, with rg and ref of the measured copy held at the open levels.
vdd vdd 0 {vdd}
* untrimmed bias from the reference, the preamplifier's only bias line
xbias vbp vbu vdd 0 bias_ref
* open-input copy: pad capacitance only, splitter gate load and wire on out
cpad1 in1 0 150f
cout1 out1 0 0.3p
xopen in1 out1 ref1 vbu vdd 0 preamp
* measured copy: in and out held at the open copy's levels
cpad2 in2 0 150f
cout2 out2 0 0.3p
vin in2 0 dc 0.7 ac 0
vout out2 0 dc 1.0 ac 0
vcopy_gate xmeas.rg 0 dc 0.7 ac 0
vcopy_out ref2 0 dc 1.0 ac 0
xmeas in2 out2 ref2 vbu vdd 0 preamp
.control
op
let vin_op = v(in1)
let vout_op = v(out1)
let copy_gate_op = v(xopen.rg)
let copy_out_op = v(ref1)
echo "open_in_v = $&vin_op"
echo "open_out_v = $&vout_op"
echo "copy_gate_v = $&copy_gate_op"
echo "copy_out_v = $&copy_out_op"
alter vin dc = vin_op
alter vout dc = vout_op
alter vcopy_gate dc = copy_gate_op
alter vcopy_out dc = copy_out_op
* drive in: y11, y21
alter vin ac = 1
alter vout ac = 0
ac dec 50 1e6 20e9
let y11 = -i(vin)
let y21 = -i(vout)
* drive out: y12, y22
alter vin ac = 0
alter vout ac = 1
ac dec 50 1e6 20e9
let y12 = -i(vin)
let y22 = -i(vout)
let y11 = ac1.y11
let y21 = ac1.y21
let t = y12*(y12 - y21)/(y11*y22 - y12*y12)
let tmag = db(t)
let tph = 180*cph(t)/pi
meas ac t_lf_db find tmag at=1e6
meas ac ph_lf find tph at=1e6
meas ac f_unity_hz when tmag=0 fall=1
meas ac phase_at_unity find tph when tmag=0 fall=1
let pm = 180 + phase_at_unity
let fu_ghz = f_unity_hz/1e9
echo "loop_gain_lf_db = $&t_lf_db"
echo "loop_phase_lf_deg = $&ph_lf"
echo "unity_gain_ghz = $&fu_ghz"
echo "phase_margin_deg = $&pm"

* reference copy: drive rg, then ref
alter vin ac = 0
alter vout ac = 0
alter vcopy_gate ac = 1
alter vcopy_out ac = 0
ac dec 50 1e6 20e9
let y11 = -i(vcopy_gate)
let y21 = -i(vcopy_out)
alter vcopy_gate ac = 0
alter vcopy_out ac = 1
ac dec 50 1e6 20e9
let y12 = -i(vcopy_gate)
let y22 = -i(vcopy_out)
let y11 = ac3.y11
let y21 = ac3.y21
let t = y12*(y12 - y21)/(y11*y22 - y12*y12)
let tmag = db(t)
let tph = 180*cph(t)/pi
meas ac copy_t_lf_db find tmag at=1e6
meas ac copy_f_unity_hz when tmag=0 fall=1
meas ac copy_phase_at_unity find tph when tmag=0 fall=1
let copy_pm = 180 + copy_phase_at_unity
let copy_fu_mhz = copy_f_unity_hz/1e6
echo "copy_loop_gain_lf_db = $&copy_t_lf_db"
echo "copy_unity_gain_mhz = $&copy_fu_mhz"
echo "copy_phase_margin_deg = $&copy_pm"
.endc
.end
