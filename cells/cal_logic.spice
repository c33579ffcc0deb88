* cal_logic: calibration search through d_cosim
* The search runs as its RTL in Icarus. Every deck that uses this cell defines
*   .model cal_sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=200p)
* because only a deck knows the project's root. The bridges sit at the logic's own pins, every delay
* is set, and d_cosim fills each vector most significant bit first.
.subckt cal_logic clk_cal rst_n cmp_out code0 code1 code2 code3 code4 half cal_done cmp_clk
* One threshold at vdd/2: an input passing through an unknown band reaches Icarus as 0, X, 1, which
* is two rising edges whenever the time step is short enough to land inside the band.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
abridge_in [clk_cal rst_n cmp_out] [logic_clk logic_rst_n logic_cmp] logic_in
alogic [logic_clk logic_rst_n logic_cmp]
+ [logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_half logic_done logic_cmp_clk] cal_sar_logic
abridge_out [logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_half logic_done logic_cmp_clk]
+ [code4 code3 code2 code1 code0 half cal_done cmp_clk] logic_out
.ends cal_logic
