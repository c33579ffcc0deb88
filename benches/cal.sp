cal bench: bias_ref, idac, replica, comparator and the search logic through d_cosim, 400 ns
* Figures: ir_error_pct (replica against vref after cal_done), flag_ns (reset release to cal_done),
* untrimmed_pct (replica against 0.90 V at code 16, before trim), code (held), ideal_code (fractional
* code that lands exactly with the half unit on, 0.9*48/V16 - 32.5, from the untrimmed replica; it
* takes the DAC as linear). All from the schematic.

* supply
Vdd vdd 0 {vdd}

* reference and calibration blocks
Xref vbp vbu vdd 0 bias_ref
Xdac code0 code1 code2 code3 code4 half vbp vbn replica vdd 0 idac
Xcmp replica vref comp_clk comp_out vdd 0 comparator

* vref: 0.900 V through 1 kohm, decoupled on chip by two MIM plates (about 3.6 pF)
Vref vref_pin 0 0.9
Rref vref_pin vref 1k
XCD1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* clock and reset from sources with 50 ohm and 100 ps edges; reset released at 41 ns
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src clk_cal 50
Cclk clk_cal 0 100f
Vrst rst_src 0 pwl(0 0 41n 0 41.1n {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 100f

* wire estimates: 45 fF on vbn and the DAC control lines, 8 fF on the other nets between blocks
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

* search logic: bridges at its own pins only, every delay set
.model cal_sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=200p)
* one threshold at vdd/2: a band between in_low and in_high passes an unknown, and 0-x-1 is two
* rising edges to the logic
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
Abr_in [clk_cal rst_n comp_out] [d_clk d_rst_n d_comp] logic_in
Alogic [d_clk d_rst_n d_comp] [d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_done d_cclk] cal_sar_logic
Abr_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_done d_cclk] [code4 code3 code2 code1 code0 half cal_done comp_clk] logic_out

.control
* the A elements already force trtol=1; kept explicit, the decisions need it
option trtol=1
tran 100p 400n
* untrimmed: code 16, half off, before release
meas tran v_untrimmed avg v(replica) from=35n to=40n
* flag: reset release to cal_done
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
* held replica, last 40 ns
meas tran v_held avg v(replica) from=360n to=400n
meas tran c0 find v(code0) at=399n
meas tran c1 find v(code1) at=399n
meas tran c2 find v(code2) at=399n
meas tran c3 find v(code3) at=399n
meas tran c4 find v(code4) at=399n
meas tran h_end find v(half) at=399n
let held_code = (c0 gt 0.9) + 2*(c1 gt 0.9) + 4*(c2 gt 0.9) + 8*(c3 gt 0.9) + 16*(c4 gt 0.9)
let ir_error = abs(v_held - 0.9)/0.9*100
let flag = (t_done - t_release)*1e9
let untrimmed = (v_untrimmed - 0.9)/0.9*100
* ideal fractional code: the unit drop is V16/48, and the held current counts the half unit
let ideal = 0.9*48/v_untrimmed - 32 - 0.5
echo "ir_error_pct = $&ir_error"
echo "flag_ns = $&flag"
echo "untrimmed_pct = $&untrimmed"
echo "code = $&held_code"
echo "ideal_code = $&ideal"
echo "half_v = $&h_end"
.endc
.end
