startup_slow bench: reference start-up on a 1 ms supply ramp
* A start-up branch that turns off too early, before the loop has gained enough current to hold
* itself, fails on a slow ramp. The reference and the DAC at code 16 start from a supply that
* rises from 0 V over 1 ms. settle_us is the time after the ramp's end until the reference
* current stays within 1% of its final value; a reference under 10 uA has not started and is
* judged as never settled. From the schematic.

.csparam supply={vdd}

* supply ramp; the reference's own supply current is its reference current
vslow vdd_slow 0 pwl(0 0 1m {vdd})
vsense_slow vdd_slow vdd_slow_ref 0

xref_slow vbp_slow vbu_slow vdd_slow_ref 0 bias_ref
xdac_slow 0 0 0 0 vdd_slow 0 vbp_slow vbn_slow replica_slow vdd_slow 0 idac

* wire estimate
cw_vbn vbn_slow 0 45f

.control
save i(vsense_slow) v(vdd_slow)
tran 1n 1.2m 0 200n

let iref = i(vsense_slow)
meas tran i_final avg iref from=1.15m to=1.2m
let running = abs(i_final) gt 10e-6
let err = running*abs(iref - i_final)/abs(i_final) + (1 - running)
let window_end = 1.2m + (1 - running)*1u
let late_miss = (time ge 1m) * (time lt window_end) * (err gt 0.01) * time
let t_last = vecmax(late_miss)
let settle = (t_last gt 1m) * (t_last - 1m) * 1e6
let i_final_ua = abs(i_final)*1e6
echo "settle_us = $&settle"
echo "iref_ua = $&i_final_ua"
.endc
.end
