startup bench: supply ramps from 0 V, then a calibration released 1 us after the 10 us ramp
* Two references start from their own supply ramps: 10 us (it also feeds the DAC, comparator and
* logic for the calibration that follows) and 1 us; the 1 ms ramp is the bench startup_slow.
* settle_us is printed for each ramp: the time after the ramp's end until the reference current
* stays within 1% of its final value. A reference that has not started also sits still, so one
* under 10 uA is judged as never settled. From the schematic.

.model cal_sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=200p)
.csparam supply={vdd}

* supply ramps; each reference's own supply current is its reference current
vmain vdd 0 pwl(0 0 10u {vdd})
vsense_main vdd vdd_main 0
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vsense_fast vdd_fast vdd_fast_ref 0

* 10 us ramp: reference, DAC, comparator and logic
xref vbp vbu vdd_main 0 bias_ref
xdac code0 code1 code2 code3 code4 half vbp vbn replica vdd 0 idac
xcomparator replica vref comparator_clock decision vdd 0 comparator
xlogic clk_cal rst_n decision code0 code1 code2 code3 code4 half cal_done comparator_clock cal_logic

* 1 us ramp: reference and DAC at code 16
xref_fast vbp_fast vbu_fast vdd_fast_ref 0 bias_ref
xdac_fast 0 0 0 0 vdd_fast 0 vbp_fast vbn_fast replica_fast vdd_fast 0 idac

* vref: 0.900 V through 1 kohm, decoupled on chip
vref_source vref_bench 0 0.9
rref vref_bench vref 1k
xcd1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* clock and reset, 50 ohm and 100 ps edges; reset released 1 us after the ramp
* The clock runs for 16 cycles from just before the release: the search needs ten.
vclock clock_source 0 pwl(0 0
+ 10990n 0 10990.1n {vdd} 11000n {vdd} 11000.1n 0
+ 11010n 0 11010.1n {vdd} 11020n {vdd} 11020.1n 0
+ 11030n 0 11030.1n {vdd} 11040n {vdd} 11040.1n 0
+ 11050n 0 11050.1n {vdd} 11060n {vdd} 11060.1n 0
+ 11070n 0 11070.1n {vdd} 11080n {vdd} 11080.1n 0
+ 11090n 0 11090.1n {vdd} 11100n {vdd} 11100.1n 0
+ 11110n 0 11110.1n {vdd} 11120n {vdd} 11120.1n 0
+ 11130n 0 11130.1n {vdd} 11140n {vdd} 11140.1n 0
+ 11150n 0 11150.1n {vdd} 11160n {vdd} 11160.1n 0
+ 11170n 0 11170.1n {vdd} 11180n {vdd} 11180.1n 0
+ 11190n 0 11190.1n {vdd} 11200n {vdd} 11200.1n 0
+ 11210n 0 11210.1n {vdd} 11220n {vdd} 11220.1n 0
+ 11230n 0 11230.1n {vdd} 11240n {vdd} 11240.1n 0
+ 11250n 0 11250.1n {vdd} 11260n {vdd} 11260.1n 0
+ 11270n 0 11270.1n {vdd} 11280n {vdd} 11280.1n 0
+ 11290n 0 11290.1n {vdd} 11300n {vdd} 11300.1n 0)
rclock clock_source clk_cal 50
cclock clk_cal 0 100f
vreset reset_source 0 pwl(0 0 11.001u 0 11.0011u {vdd})
rreset reset_source rst_n 50
creset rst_n 0 100f

* wire estimates
cw_vbn vbn 0 45f
cw_code0 code0 0 45f
cw_code1 code1 0 45f
cw_code2 code2 0 45f
cw_code3 code3 0 45f
cw_code4 code4 0 45f
cw_half half 0 45f
cw_replica replica 0 8f
cw_vref vref 0 8f
cw_clock comparator_clock 0 8f
cw_decision decision 0 8f

.control
save v(vdd) v(replica) i(vsense_main) i(vsense_fast) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(half) v(cal_done)
* Time points at most 20 ns apart: settle_us is read at the time points, and at 200 ns the print
* from 1.62 V read 0.31 us where a 25 ns grid read 0.44 us (tt).
tran 1n 11.3u 0 20n

* 10 us ramp, final value just before the release
let iref = i(vsense_main)
meas tran i_final avg iref from=10.9u to=11u
let running = abs(i_final) gt 10e-6
let err = running*abs(iref - i_final)/abs(i_final) + (1 - running)
let window_end = 11u + (1 - running)*0.25u
let late_miss = (time ge 10u) * (time lt window_end) * (err gt 0.01) * time
let t_last = vecmax(late_miss)
let settle = (t_last gt 10u) * (t_last - 10u) * 1e6
let i_final_ua = abs(i_final)*1e6
echo "settle_us = $&settle"
echo "settle_main_ramp_us = $&settle"
echo "iref_main_ua = $&i_final_ua"

* 10 us ramp, from vdd crossing the least supply, 1.62 V
meas tran t_supply when v(vdd)=1.62 rise=1
let late_miss = (time ge t_supply) * (time lt window_end) * (err gt 0.01) * time
let t_last = vecmax(late_miss)
let settle_supply = (t_last gt t_supply) * (t_last - t_supply) * 1e6
echo "settle_from_least_supply_us = $&settle_supply"

* 1 us ramp
let iref = i(vsense_fast)
meas tran i_final avg iref from=10.9u to=11u
let running = abs(i_final) gt 10e-6
let err = running*abs(iref - i_final)/abs(i_final) + (1 - running)
let window_end = 11u + (1 - running)*0.25u
let late_miss = (time ge 1u) * (time lt window_end) * (err gt 0.01) * time
let t_last = vecmax(late_miss)
let settle = (t_last gt 1u) * (t_last - 1u) * 1e6
let i_final_ua = abs(i_final)*1e6
echo "settle_us = $&settle"
echo "settle_fast_ramp_us = $&settle"
echo "iref_fast_ua = $&i_final_ua"

* calibration after the 10 us ramp
meas tran v_held avg v(replica) from=11.2u to=11.25u
meas tran c0 find v(code0) at=11.24u
meas tran c1 find v(code1) at=11.24u
meas tran c2 find v(code2) at=11.24u
meas tran c3 find v(code3) at=11.24u
meas tran c4 find v(code4) at=11.24u
let cal_code = (c0 gt 0.9) + 2*(c1 gt 0.9) + 4*(c2 gt 0.9) + 8*(c3 gt 0.9) + 16*(c4 gt 0.9)
let ir_error = abs(v_held - 0.9)/0.9*100
echo "ir_error_pct = $&ir_error"
echo "cal_code = $&cal_code"
.endc
.end
