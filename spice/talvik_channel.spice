* Talvik channel: bias, V-to-I converter and oscillator core
.subckt talvik_channel vdda vssa vin ibias trim0 trim1 trim2 trim3 trim4 clk_vco

* BIAS
xbias vdda vssa ibias vbp vbpc talvik_bias

* V-TO-I, LOOP CLOSED AT FB
xv2i vdda vssa vin feedback feedback isig vbp vbpc talvik_v2i

* OSCILLATOR CORE
xcore vdda vssa vbp vbpc trim0 trim1 trim2 trim3 trim4 isig clk_vco talvik_core

* WIRE ESTIMATES
* Bias lines run across the V2I and the DAC array, about 150 um of metal 2 each.
cwire_vbp vbp vssa 15f
cwire_vbpc vbpc vssa 15f
cwire_isig isig vssa 10f
.ends talvik_channel
