* agrim front end, top
* The calibration search (cal_logic) runs as its RTL through d_cosim; every deck that uses this cell
* defines the cal_sar_logic model that cal_logic names.
.subckt agrim_afe in outp outn vref clk_cal rst_n eq0 eq1 eq2 gain0 gain1 gain2
+ cal_done cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 vdd vss

* analog core
xcore in outp outn vref eq0 eq1 eq2 gain0 gain1 gain2
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 half cmp_clk cmp_out vdd vss afe_core

* calibration search
xlogic clk_cal rst_n cmp_out cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 half cal_done cmp_clk
+ cal_logic
.ends agrim_afe
