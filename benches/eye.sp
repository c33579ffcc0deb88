agrim eye bench: PRBS7 through the cable from t = 0, calibration, then the eye
* The run starts from a DC operating point with the supply up and the coupling capacitor charged.
* Data is on the line from t = 0, through the calibration (reset released at 20 ns, cal_done near
* 170 ns) and into the eye window, two PRBS7 periods from 200 ns (bit 600) to 284.67 ns.
* The equalizer and gain codes below are the recorded eye code, the same at every corner.

.param eq_code=6 gain_code=4
.csparam half_supply={vdd/2}
.csparam supply={vdd}
.model cal_sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=200p)
.include $ROOT/build/cable/cable.spice
.include $ROOT/build/prbs/prbs7.spice
.include $ROOT/benches/slicer_load.spice
.include $ROOT/cells/afe_core.spice
.include $ROOT/cells/agrim_afe.spice

* supply and reference
vsupply vdd 0 {vdd}
vref_source vref_bench 0 0.9
rref vref_bench vref 1k

* cable, board coupling capacitor and pad
xcable emf line 0 cable
ccouple line in 10n
cpad in 0 150f

* calibration clock and reset
* The logic's asynchronous reset acts on an edge in simulation, so rst_n falls at 2 ns.
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clock_source clk_cal 100
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})
rreset reset_source rst_n 100

* equalizer and gain pins
veq0 eq0_source 0 {vdd*(eq_code-2*floor(eq_code/2))}
veq1 eq1_source 0 {vdd*(floor(eq_code/2)-2*floor(eq_code/4))}
veq2 eq2_source 0 {vdd*floor(eq_code/4)}
vgain0 gain0_source 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain1_source 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain2_source 0 {vdd*floor(gain_code/4)}
req0 eq0_source eq0 1k
req1 eq1_source eq1 1k
req2 eq2_source eq2 1k
rgain0 gain0_source gain0 1k
rgain1 gain1_source gain1 1k
rgain2 gain2_source gain2 1k

* front end and slicer load
xdut in outp outn vref clk_cal rst_n eq0 eq1 eq2 gain0 gain1 gain2
+ cal_done cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 vdd 0 agrim_afe
xload outp outn slicer_load

.save v(outp) v(outn) v(in) v(cal_done) i(vsupply)
+ v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3) v(cal_code4)
+ v(xdut.xcore.xoffset.sense_p) v(xdut.xcore.xoffset.sense_n) v(xdut.xcore.out) v(xdut.xcore.ref)

.control
* A 20 ps step reads the eye at tt within 0.2 mV and 0.002 UI of a 10 ps step, in half the time.
tran 2p 285n 0 20p

* calibration
meas tran flag_time when v(cal_done)=half_supply rise=1
let flag_ns = flag_time*1e9 - 20.05
* one whole PRBS7 period on each side, so the data's own mean cancels
meas tran in_before avg v(in) from=127.333n to=169.667n
meas tran in_after avg v(in) from=200n to=242.333n
let in_step_mv = abs(in_after - in_before)*1000
let code = 0
let weight = 1
foreach bit 0 1 2 3 4
  meas tran level find v(cal_code$bit) at=199n
  if level > half_supply
    let code = code + weight
  end
  let weight = weight * 2
end
echo "cal_flag_ns = $&flag_ns"
echo "cal_code = $&code"
echo "in_step_mv = $&in_step_mv"

* power over the data window
meas tran supply_current avg i(vsupply) from=200n to=284.667n
let power_mw = -supply_current*supply*1000
echo "power_mw = $&power_mw"

* preamplifier offset at the operating point, before data and trim
let preamp_difference = v(xdut.xcore.out) - v(xdut.xcore.ref)
meas tran preamp_offset find preamp_difference at=0
let preamp_offset_mv = preamp_offset*1000
echo "preamp_offset_mv = $&preamp_offset_mv"

* offset loop: its filtered output across the window, so that an unsettled loop shows as drift
let sensed = v(xdut.xcore.xoffset.sense_p) - v(xdut.xcore.xoffset.sense_n)
meas tran sensed_start avg sensed from=200n to=210n
meas tran sensed_end avg sensed from=274.667n to=284.667n
let sensed_start_mv = sensed_start*1000
let sensed_drift_mv = (sensed_end - sensed_start)*1000
echo "loop_sensed_mv = $&sensed_start_mv"
echo "loop_drift_mv = $&sensed_drift_mv"

* differential output for scripts/eye.tcl
let differential = v(outp) - v(outn)
wrdata eye.txt differential
.endc
.end
