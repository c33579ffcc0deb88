refloop bench: loop gain of the beta multiplier's positive-feedback loop over frequency
* The loop runs through np (pFET mirror gate, MN2 drain), MP1, ng and MN2. It is broken in the bench
* only, by Blackman's impedance relation at np: an AC current into np of the running reference gives
* Z, the same into a second copy whose ng is held at AC ground (MN2's gate drive gone, loop dead)
* gives Z0. Shorting np kills the loop, so Z = Z0/(1 - L) and the loop gain is L = 1 - Z0/Z.
* Figures: loop_gain_db (largest |L| over 1 Hz to 10 GHz), loop_gain_dc_db. From the schematic.

Vdd vdd 0 {vdd}

* running reference
Xrun vbp_run vbu_run vdd 0 bias_ref
Iin_run 0 xrun.np dc 0 ac 1

* loop held dead: ng at AC ground through a large capacitor (open at DC)
Xdead vbp_dead vbu_dead vdd 0 bias_ref
Iin_dead 0 xdead.np dc 0 ac 1
Cdead xdead.ng 0 1

* the DAC's gate load on vbp
Cload_run vbp_run vdd 6p
Cload_dead vbp_dead vdd 6p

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
.endc
.end
