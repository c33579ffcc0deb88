startup bench: supply ramp from 0 V in 10 us, then a calibration released 1 us after the ramp
* Figures: settle_us (time after the ramp until the reference current stays within 1% of its final
* value), ir_error_pct and cal_code (the calibration that follows). From the schematic.

* supply: ramp 0 to vdd in 10 us; the reference's own supply current is the reference current
Vdd vdd 0 pwl(0 0 10u {vdd})
Vsense vdd vdd_ref 0
Xref vbp vbu vdd_ref 0 bias_ref
Xdac code0 code1 code2 code3 code4 half vbp vbn replica vdd 0 idac
Xcmp replica vref comp_clk comp_out vdd 0 comparator

* vref: 0.900 V through 1 kohm, decoupled on chip
Vref vref_pin 0 0.9
Rref vref_pin vref 1k
XCD1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* clock and reset, 50 ohm and 100 ps edges; reset released 1 us after the ramp
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src clk_cal 50
Cclk clk_cal 0 100f
Vrst rst_src 0 pwl(0 0 11.001u 0 11.0011u {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 100f

* wire estimates
Cw_vbn vbn 0 45f
Cw_c0 code0 0 45f
Cw_c1 code1 0 45f
Cw_c2 code2 0 45f
Cw_c3 code3 0 45f
Cw_c4 code4 0 45f
Cw_half half 0 45f
Cw_rep replica 0 8f
Cw_ref vref 0 8f
Cw_cclk comp_clk 0 8f
Cw_cout comp_out 0 8f

* search logic, bridges at its own pins only; one threshold at vdd/2 (a band passes an unknown,
* and 0-x-1 is two rising edges to the logic)
.model cal_sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=200p)
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
Abr_in [clk_cal rst_n comp_out] [d_clk d_rst_n d_comp] logic_in
Alogic [d_clk d_rst_n d_comp] [d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_done d_cclk] cal_sar_logic
Abr_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_done d_cclk] [code4 code3 code2 code1 code0 half cal_done comp_clk] logic_out

.control
save v(replica) i(Vsense) v(code0) v(code1) v(code2) v(code3) v(code4) v(half) v(cal_done) v(rst_n)
tran 1n 11.4u
* reference current: final value just before the release, then the last time between the ramp's
* end and the release at which it sits more than 1% away (the search itself moves it after that)
* A reference that has not started also sits still, so it is judged as not settled at any time
* after the ramp: its window runs to the end of the transient. Running means over 10 uA.
let iref = i(Vsense)
meas tran i_final avg iref from=10.9u to=11u
let running = abs(i_final) gt 10e-6
let err = running*abs(iref - i_final)/abs(i_final) + (1 - running)
let window_end = 11u + (1 - running)*0.4u
let late_miss = (time ge 10u) * (time lt window_end) * (err gt 0.01) * time
let t_last = vecmax(late_miss)
let settle = abs((t_last gt 10u) * (t_last - 10u)) * 1e6
let late_miss_fine = (time ge 10u) * (time lt window_end) * (err gt 0.001) * time
let t_last_fine = vecmax(late_miss_fine)
let settle_fine = abs((t_last_fine gt 10u) * (t_last_fine - 10u)) * 1e6
meas tran err_ramp_end find err at=10u
let err_ramp_end_pct = err_ramp_end*100
let i_final_ua = i_final*1e6
echo "settle_us = $&settle"
echo "reference_running = $&running"
echo "settle_tenth_pct_us = $&settle_fine"
echo "ramp_end_error_pct = $&err_ramp_end_pct"
echo "iref_final_ua = $&i_final_ua"
* calibration after the ramp
meas tran t_done when v(cal_done)=0.9 rise=1
meas tran v_held avg v(replica) from=11.3u to=11.4u
meas tran c0 find v(code0) at=11.39u
meas tran c1 find v(code1) at=11.39u
meas tran c2 find v(code2) at=11.39u
meas tran c3 find v(code3) at=11.39u
meas tran c4 find v(code4) at=11.39u
let cal_code = (c0 gt 0.9) + 2*(c1 gt 0.9) + 4*(c2 gt 0.9) + 8*(c3 gt 0.9) + 16*(c4 gt 0.9)
let ir_error = abs(v_held - 0.9)/0.9*100
echo "ir_error_pct = $&ir_error"
echo "cal_code = $&cal_code"
.endc
.end
