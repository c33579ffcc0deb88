cal bench: bias_ref, idac, replica, comparator and the search logic through d_cosim, 240 ns
* The signal path is left out: it does not load the replica, and its drawn blocks would triple the
* run time. The stages' own load drops are printed by the trim transient of the command benches.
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

* clock and reset from sources with 50 ohm and 100 ps edges; reset released at 21 ns
* The logic's asynchronous reset acts on an edge in simulation, so rst_n falls at 2 ns.
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src clk_cal 50
Cclk clk_cal 0 100f
Vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 21n 0 21.1n {vdd})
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

* search logic
.model cal_sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=200p)
Xlogic clk_cal rst_n comp_out code0 code1 code2 code3 code4 half cal_done comp_clk cal_logic

.control
* the A elements already force trtol=1; kept explicit, the decisions need it
option trtol=1
tran 100p 240n 0 500p
* untrimmed: code 16, half off, before release
meas tran v_untrimmed avg v(replica) from=15n to=20n
* flag: reset release to cal_done
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
* held replica, last 30 ns
meas tran v_held avg v(replica) from=210n to=240n
meas tran c0 find v(code0) at=239n
meas tran c1 find v(code1) at=239n
meas tran c2 find v(code2) at=239n
meas tran c3 find v(code3) at=239n
meas tran c4 find v(code4) at=239n
meas tran h_end find v(half) at=239n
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
