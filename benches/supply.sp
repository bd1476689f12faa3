* Talvik analog supply current at trim code 31
.include $ROOT/spice/talvik_channel.spice
.include $ROOT/build/kit/sky130_fd_sc_hd__dfxtp_1.spice

* SUPPLY
vsupply vdda 0 dc {vdd}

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

xchannel vdda 0 vin ibias trim0 trim1 trim2 trim3 trim4 clk_vco talvik_channel

* COUNTER CLOCK PINS
xload1 clk_vco 0 0 0 vdda vdda unused1 sky130_fd_sc_hd__dfxtp_1
xload2 clk_vco 0 0 0 vdda vdda unused2 sky130_fd_sc_hd__dfxtp_1
xload3 clk_vco 0 0 0 vdda vdda unused3 sky130_fd_sc_hd__dfxtp_1
xload4 clk_vco 0 0 0 vdda vdda unused4 sky130_fd_sc_hd__dfxtp_1
xload5 clk_vco 0 0 0 vdda vdda unused5 sky130_fd_sc_hd__dfxtp_1
xload6 clk_vco 0 0 0 vdda vdda unused6 sky130_fd_sc_hd__dfxtp_1
xload7 clk_vco 0 0 0 vdda vdda unused7 sky130_fd_sc_hd__dfxtp_1

* Holding ring_out low sets every other ring node, and ring_out is a net of the core in
* its schematic and its extraction alike
.ic v(xchannel.xcore.ring_out)=0

* The load cells draw from vdda too, so their clock-pin current is counted with the channel's
.control
save v(clk_vco) i(vsupply) v(vdda)
tran 0.1n 1u
let half = v(vdda)[0] / 2
meas tran t_first when v(clk_vco)=half rise=10
meas tran t_last when v(clk_vco)=half rise=40
meas tran i_average avg i(vsupply) from=$&t_first to=$&t_last
let idd_ua = -i_average * 1e6
print idd_ua
.endc
.end
