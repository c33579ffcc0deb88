* agrim front end, top
* The calibration search runs as its RTL through d_cosim. Every deck that uses this cell defines
*   .model cal_sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=200p)
* The bridges below sit at the logic's own pins; d_cosim fills each vector most significant bit first.
.subckt agrim_afe in outp outn vref clk_cal rst_n eq0 eq1 eq2 gain0 gain1 gain2
+ cal_done cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 vdd vss

* analog core
xcore in outp outn vref eq0 eq1 eq2 gain0 gain1 gain2
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 half cmp_clk cmp_out vdd vss afe_core

* logic pins, every delay set
* The input bridge has no unknown band: an input passing through X gives Icarus two posedges on
* one clock edge whenever the time step is short enough to land inside the band.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
abridge_in [clk_cal rst_n cmp_out] [logic_clk logic_rst_n logic_cmp] logic_in
alogic [logic_clk logic_rst_n logic_cmp]
+ [logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_half logic_done logic_cmp_clk] cal_sar_logic
abridge_out [logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_half logic_done logic_cmp_clk]
+ [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 half cal_done cmp_clk] logic_out
.ends agrim_afe
