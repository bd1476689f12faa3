.subckt talvik_input vdda vssa vin fb src ibias iout vbp vbpc

* REFERENCE BIAS
* vbp and vbpc leave the block as well, because the trim DAC in the core shares them.
xbias vdda vssa ibias vbp vbpc talvik_bias

* V-TO-I CONVERTER
* fb and src stay apart here and the level above joins them, so a bench can open the loop there.
xv2i vdda vssa vin fb src iout vbp vbpc talvik_v2i

.ends talvik_input
