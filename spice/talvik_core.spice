.subckt talvik_core vdda vssa vbp vbpc trim0 trim1 trim2 trim3 trim4 iin out

* TRIM DAC AND SIGNAL CURRENT
* iin is the ring's ictl node, so the DAC output and the V2I mirror join there.
xdac vdda vssa vbp vbpc trim0 trim1 trim2 trim3 trim4 iin talvik_trim_dac

* RING AND BUFFER
xring vdda vssa iin ring_out talvik_ring
xbuffer vdda vssa ring_out out talvik_buffer

.ends talvik_core
