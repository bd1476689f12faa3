.subckt talvik_counter_cosim clk_vco clk_sample rst_n count0 count1 count2 count3 count4 count5 valid vdd=1.8

* INPUT BRIDGES
* in_low equals in_high on purpose. A band between them would pass x to Icarus, and 0 to x
* is already a posedge, so every clk_vco edge would count twice.
.model talvik_counter_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ainput [clk_vco rst_n clk_sample] [clk_vco_d rst_n_d clk_sample_d] talvik_counter_in

* COUNTER
* Benches write the vvp path over TALVIK_COUNTER_VVP. Vector nodes are listed MSB first.
.model talvik_counter_rtl d_cosim(simulation="ivlng" sim_args=["TALVIK_COUNTER_VVP"] delay=10p)
acounter [rst_n_d clk_sample_d clk_vco_d]
+ [valid_d count5_d count4_d count3_d count2_d count1_d count0_d] talvik_counter_rtl

* OUTPUT BRIDGES
.model talvik_counter_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
aoutput [count0_d count1_d count2_d count3_d count4_d count5_d valid_d]
+ [count0 count1 count2 count3 count4 count5 valid] talvik_counter_out

.ends talvik_counter_cosim
