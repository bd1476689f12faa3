* Talvik analog supply current at trim code 31, split by block
.include $ROOT/spice/talvik_channel.spice
.include $ROOT/build/kit/sky130_fd_sc_hd__dfxtp_1.spice
.include $ROOT/build/xschem/talvik_trim_dac.spice

* SUPPLY, ONE METER PER BLOCK
vsupply vdda 0 dc {vdd}
vinput_meter vdda vdda_input dc 0
vcore_meter vdda vdda_core dc 0
vflop_meter vdda vdda_flop dc 0

* SENSOR BEHIND 10 KOHM
vsensor sensor 0 dc {vin}
rsensor sensor vin 10k

* REFERENCE CURRENT WITH FINITE OUTPUT RESISTANCE
iref ibias 0 dc 4.8u
rref ibias 0 10meg

* TRIM CODE 31
vtrim trim_drive 0 dc {vdd}
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k
rtrim4 trim_drive trim4 1k

* CHANNEL
* The cells and wire estimates of talvik_channel, each drawn cell on its own supply meter
xinput vdda_input 0 vin feedback feedback ibias isig vbp vbpc talvik_input
xcore vdda_core 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 isig clk_vco talvik_core
cwire_vbp vbp 0 10f
cwire_vbpc vbpc 0 9f
cwire_isig isig 0 3f
cwire_feedback feedback 0 1.5f

* TRIM DAC REPLICA
* The extracted core has one vdda, so the DAC's share is read from a copy of its schematic that
* shares the bias lines and sources its current into the ring's ictl voltage. The copy has a
* supply of its own, which the total leaves out.
vdac_meter vdac_supply vdda_dac dc 0
vdac_supply vdac_supply 0 dc {vdd}
xdac_replica vdda_dac 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 dac_out talvik_trim_dac
vdac_out dac_out dac_held dc 0
edac_hold dac_held 0 isig 0 1

* COUNTER FLOPS
xload1 clk_vco 0 0 0 vdda_flop vdda_flop unused1 sky130_fd_sc_hd__dfxtp_1
xload2 clk_vco 0 0 0 vdda_flop vdda_flop unused2 sky130_fd_sc_hd__dfxtp_1
xload3 clk_vco 0 0 0 vdda_flop vdda_flop unused3 sky130_fd_sc_hd__dfxtp_1
xload4 clk_vco 0 0 0 vdda_flop vdda_flop unused4 sky130_fd_sc_hd__dfxtp_1
xload5 clk_vco 0 0 0 vdda_flop vdda_flop unused5 sky130_fd_sc_hd__dfxtp_1
xload6 clk_vco 0 0 0 vdda_flop vdda_flop unused6 sky130_fd_sc_hd__dfxtp_1
xload7 clk_vco 0 0 0 vdda_flop vdda_flop unused7 sky130_fd_sc_hd__dfxtp_1

* Holding ring_out low sets every other ring node, and ring_out is a net of the core in
* its schematic and its extraction alike
.ic v(xcore.ring_out)=0

.control
save v(clk_vco) i(vsupply) i(vinput_meter) i(vcore_meter) i(vflop_meter) i(vdac_meter) v(vdda)
tran 0.1n 1u
let half = v(vdda)[0] / 2
meas tran t_first when v(clk_vco)=half rise=10
meas tran t_last when v(clk_vco)=half rise=40
meas tran i_average avg i(vsupply) from=$&t_first to=$&t_last
meas tran i_input avg i(vinput_meter) from=$&t_first to=$&t_last
meas tran i_core avg i(vcore_meter) from=$&t_first to=$&t_last
meas tran i_flop avg i(vflop_meter) from=$&t_first to=$&t_last
meas tran i_dac avg i(vdac_meter) from=$&t_first to=$&t_last
let idd_ua = -i_average * 1e6
let input_ua = i_input * 1e6
let dac_ua = i_dac * 1e6
let ring_buffer_ua = (i_core - i_dac) * 1e6
let flops_ua = i_flop * 1e6
print idd_ua
print input_ua
print dac_ua
print ring_buffer_ua
print flops_ua
.endc
.end
