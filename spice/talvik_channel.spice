* Talvik channel: input block (bias and V-to-I converter) and oscillator core
.subckt talvik_channel vdda vssa vin ibias trim0 trim1 trim2 trim3 trim4 clk_vco

* INPUT BLOCK, LOOP CLOSED AT FB
xinput vdda vssa vin feedback feedback ibias isig vbp vbpc talvik_input

* OSCILLATOR CORE
xcore vdda vssa vbp vbpc trim0 trim1 trim2 trim3 trim4 isig clk_vco talvik_core

* WIRE ESTIMATES
* Both cells carry their own extracted wiring, so only the routes between their pins are left.
* The input block sits 5 um left of the core with their origins level, and each route is 0.4 um
* of metal 3 at about 0.09 fF/um: vbp 113 um, vbpc 105 um, isig 29 um, fb to src 16 um.
cwire_vbp vbp vssa 10f
cwire_vbpc vbpc vssa 9f
cwire_isig isig vssa 3f
cwire_feedback feedback vssa 1.5f
.ends talvik_channel
