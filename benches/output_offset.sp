output offset at the recorded eye code
* The chain is DC-coupled from the preamplifier to the slicer, so device mismatch appears as a
* differential offset at outp - outn, which the offset loop cancels down to its own residual. The
* input is AC-coupled, so the operating point is the offset. The DAC holds code 17 with the half
* unit on (the tt code; the offset barely moves with it) and eq and gain sit at the eye code of
* benches/eye.sp. offset_mv is signed.

.include $ROOT/benches/slicer_load.spice
.include $ROOT/cells/afe_core.spice

vsupply vdd 0 {vdd}
vref_source vref_bench 0 0.9
rref vref_bench vref 1k

* board capacitor and pad, open at DC
vport port 0 0
rport port line 75
ccouple line in 10n
cpad in 0 150f

* code 17, half on, comparator idle
vcode0 code0 0 {vdd}
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vhalf half 0 {vdd}
vcomparator_clock cmp_clk 0 0

* eye code: eq 6, gain 4
veq0 eq0 0 0
veq1 eq1 0 {vdd}
veq2 eq2 0 {vdd}
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 {vdd}

xcore in outp outn vref eq0 eq1 eq2 gain0 gain1 gain2
+ code0 code1 code2 code3 code4 half cmp_clk cmp_out vdd 0 afe_core
xload outp outn slicer_load

.control
op
let offset_mv = (v(outp) - v(outn))*1000
let preamp_offset_mv = (v(xcore.out) - v(xcore.ref))*1000
echo "offset_mv = $&offset_mv"
echo "preamp_offset_mv = $&preamp_offset_mv"

* offset loop: correction and headroom
let correction_mv = (v(xcore.xoffset.error_p) - v(xcore.xoffset.error_n))*1000
let error_level = (v(xcore.xoffset.error_p) + v(xcore.xoffset.error_n))/2
let error_tail = v(xcore.xoffset.error_tail)
let feedback_tail = v(xcore.xoffset.feedback_tail)
let fold_least = min(v(xcore.xoffset.fold_p), v(xcore.xoffset.fold_n))
echo "loop_correction_mv = $&correction_mv"
echo "error_output_level_v = $&error_level"
echo "error_tail_v = $&error_tail"
echo "feedback_tail_v = $&feedback_tail"
echo "feedback_drain_least_v = $&fold_least"
.endc
.end
