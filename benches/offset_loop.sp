offset loop gain, phase margin and high-pass corner
* The loop closes inside afe_core, so it is read without a cut, by Blackman's impedance relation at
* the error amplifier's outputs: a differential AC current into error_p and error_n of the running
* core gives Z, the same into a second core whose sense nodes are held at AC ground (error
* amplifier's input gone, loop dead) gives Z0, and T = Z0/Z - 1. The loop's unity-gain frequency is
* also the high-pass corner that it puts on the data path. Read at the eye code (eq 6, gain 4) and
* at eq 0 with gain 7 and with gain 0, the most and the least loop gain of the gain codes at eq 0.
* At gain 0 the loop gain falls further as the eq code rises and is under unity at eq 7 at ss_hot,
* where the loop is stable but has no unity crossing to read; this bench does not read those codes.

.include $ROOT/benches/slicer_load.spice
.include $ROOT/cells/afe_core.spice

* supply for the pins' alters
* An alter in the control section takes no {vdd}: ngspice drops a braced value with only a
* warning and keeps the old one.
.csparam supply={vdd}
vsupply vdd 0 {vdd}
vref_source vref_bench 0 0.9
rref vref_bench vref 1k

* board capacitor and pad, open at DC
vport port 0 0
rport port line 75
ccouple line in 10n
cpad in 0 150f
vport_dead port_dead 0 0
rport_dead port_dead line_dead 75
ccouple_dead line_dead in_dead 10n
cpad_dead in_dead 0 150f

* code 17, half on, comparator idle
vcode0 code0 0 {vdd}
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vhalf half 0 {vdd}
vcomparator_clock cmp_clk 0 0

* equalizer and gain pins, set by the control block
veq0 eq0 0 0
veq1 eq1 0 {vdd}
veq2 eq2 0 {vdd}
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 {vdd}

* running core
xcore in outp outn vref eq0 eq1 eq2 gain0 gain1 gain2
+ code0 code1 code2 code3 code4 half cmp_clk cmp_out vdd 0 afe_core
xload outp outn slicer_load
iinject_p 0 xcore.xoffset.error_p dc 0 ac 0.5
iinject_n 0 xcore.xoffset.error_n dc 0 ac 0.5 180

* loop held dead at the sense nodes
xdead in_dead outp_dead outn_dead vref eq0 eq1 eq2 gain0 gain1 gain2
+ code0 code1 code2 code3 code4 half cmp_clk cmp_out_dead vdd 0 afe_core
xload_dead outp_dead outn_dead slicer_load
cdead_p xdead.xoffset.sense_p 0 1
cdead_n xdead.xoffset.sense_n 0 1
iinject_dead_p 0 xdead.xoffset.error_p dc 0 ac 0.5
iinject_dead_n 0 xdead.xoffset.error_n dc 0 ac 0.5 180

.control
* eye code
ac dec 20 100 100meg
let z = v(xcore.xoffset.error_p) - v(xcore.xoffset.error_n)
let z0 = v(xdead.xoffset.error_p) - v(xdead.xoffset.error_n)
let loop = z0/z - 1
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
let dc_db = loop_db[0]
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let margin = 180 + phase_at_unity
let corner_mhz = unity_hz/1e6
echo "offset_loop_gain_dc_db = $&dc_db"
echo "offset_high_pass_mhz = $&corner_mhz"
echo "offset_phase_margin_deg = $&margin"
echo "offset_loop_gain_eye_db = $&dc_db"
echo "offset_high_pass_eye_mhz = $&corner_mhz"

* most loop gain at eq 0: gain 7
alter veq1 dc = 0
alter veq2 dc = 0
alter vgain0 dc = $&supply
alter vgain1 dc = $&supply
ac dec 20 100 100meg
let z = v(xcore.xoffset.error_p) - v(xcore.xoffset.error_n)
let z0 = v(xdead.xoffset.error_p) - v(xdead.xoffset.error_n)
let loop = z0/z - 1
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
let dc_db = loop_db[0]
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let margin = 180 + phase_at_unity
let corner_mhz = unity_hz/1e6
echo "offset_loop_gain_dc_db = $&dc_db"
echo "offset_high_pass_mhz = $&corner_mhz"
echo "offset_phase_margin_deg = $&margin"
echo "offset_loop_gain_most_db = $&dc_db"
echo "offset_high_pass_most_mhz = $&corner_mhz"

* least loop gain at eq 0: gain 0
alter vgain0 dc = 0
alter vgain1 dc = 0
alter vgain2 dc = 0
ac dec 20 100 100meg
let z = v(xcore.xoffset.error_p) - v(xcore.xoffset.error_n)
let z0 = v(xdead.xoffset.error_p) - v(xdead.xoffset.error_n)
let loop = z0/z - 1
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
let dc_db = loop_db[0]
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let margin = 180 + phase_at_unity
let corner_mhz = unity_hz/1e6
echo "offset_loop_gain_dc_db = $&dc_db"
echo "offset_high_pass_mhz = $&corner_mhz"
echo "offset_phase_margin_deg = $&margin"
echo "offset_loop_gain_least_db = $&dc_db"
echo "offset_high_pass_least_mhz = $&corner_mhz"
.endc
.end
