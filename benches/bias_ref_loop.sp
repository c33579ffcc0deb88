refloop bench: loop gains of the reference's beta-multiplier loop and its Vgs/R loop
* The loop runs through np (pFET mirror gate, MN2 drain), MP1, ng and MN2. It is broken in the bench
* only, by Blackman's impedance relation at np: an AC current into np of the running reference gives
* Z, the same into a second copy whose ng is held at AC ground (MN2's gate drive gone, loop dead)
* gives Z0. Shorting np kills the loop, so Z = Z0/(1 - L) and the loop gain is L = 1 - Z0/Z.
* The Vgs/R loop (MN5 drain vb, follower MN6, source va on R2, back to MN5's gate) is negative
* feedback, read by the same relation at vb: a copy with va held at AC ground gives Z0, so
* Z = Z0/(1 + T) and T = Z0/Z - 1.
* Figures: loop_gain_db (largest |L| over 1 Hz to 10 GHz), loop_gain_dc_db, and the Vgs/R loop's
* vgs_loop_gain_dc_db, vgs_unity_gain_mhz and vgs_phase_margin_deg. From the schematic.

Vdd vdd 0 {vdd}

* running reference
Xrun vbp_run vbu_run vdd 0 bias_ref
Iin_run 0 xrun.np dc 0 ac 1

* loop held dead: ng at AC ground through a large capacitor (open at DC)
Xdead vbp_dead vbu_dead vdd 0 bias_ref
Iin_dead 0 xdead.np dc 0 ac 1
Cdead xdead.ng 0 1

* Vgs/R loop, running and held dead at va
Xvgs_run vbp_vgs_run vbu_vgs_run vdd 0 bias_ref
Iin_vgs_run 0 xvgs_run.vb dc 0 ac 1
Xvgs_dead vbp_vgs_dead vbu_vgs_dead vdd 0 bias_ref
Iin_vgs_dead 0 xvgs_dead.vb dc 0 ac 1
Cvgs_dead xvgs_dead.va 0 1

* the DAC's gate load on vbp
Cload_run vbp_run vdd 6p
Cload_dead vbp_dead vdd 6p
Cload_vgs_run vbp_vgs_run vdd 6p
Cload_vgs_dead vbp_vgs_dead vdd 6p

.control
op
ac dec 20 1 10g
let z = v(xrun.np)
let z0 = v(xdead.np)
let loop = 1 - z0/z
let loop_mag = abs(loop)
let loop_db = db(loop)
let peak_db = vecmax(loop_db)
let dc_db = loop_db[0]
echo "loop_gain_db = $&peak_db"
echo "loop_gain_dc_db = $&dc_db"
let vgs_loop = v(xvgs_dead.vb)/v(xvgs_run.vb) - 1
let vgs_db = db(vgs_loop)
let vgs_phase = 180*cph(vgs_loop)/pi
let vgs_dc_db = vgs_db[0]
meas ac vgs_unity_hz when vgs_db=0 fall=1
meas ac vgs_phase_at_unity find vgs_phase when vgs_db=0 fall=1
let vgs_pm = 180 + vgs_phase_at_unity
let vgs_unity_mhz = vgs_unity_hz/1e6
echo "vgs_loop_gain_dc_db = $&vgs_dc_db"
echo "vgs_unity_gain_mhz = $&vgs_unity_mhz"
echo "vgs_phase_margin_deg = $&vgs_pm"
.endc
.end
