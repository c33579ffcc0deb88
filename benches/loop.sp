preamplifier loop gain, input open
* The shunt-feedback loop closes inside the cell, so it is read without a cut: a second copy of the
* preamplifier has in and out held by sources at the open-input operating point, and its two-port
* admittances give the return ratio of M1. The passive part is reciprocal (y12 = y21 without gm), so
*   T = y12 (y12 - y21) / (y11 y22 - y12^2)
* and T = gm*RL at low frequency. The open-input copy carries the pad capacitance; so does the measured one.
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
xmeas in2 out2 ref2 vbu vdd 0 preamp
.control
op
let vin_op = v(in1)
let vout_op = v(out1)
echo "open_in_v = $&vin_op"
echo "open_out_v = $&vout_op"
alter vin dc = vin_op
alter vout dc = vout_op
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
.endc
.end
