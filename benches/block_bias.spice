* block bench bias
* The drawn blocks' benches bias from bias_ref and the DAC held at code 17 with the half unit on,
* the code that the typical corner calibrates to, so I*R is off target by a few percent at the
* other corners. The deck includes cells/bias_ref.spice and cells/idac.spice and defines vdd.
xbias vbp vbu vdd 0 bias_ref
xdac code0 code1 code2 code3 code4 half vbp vbn replica vdd 0 idac
vcode0 code0 0 {vdd}
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vhalf half 0 {vdd}
