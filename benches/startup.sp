* Talvik start-up from a supply ramp, no initial condition
.include $ROOT/spice/talvik_channel.spice
.include $ROOT/build/kit/sky130_fd_sc_hd__dfxtp_1.spice

* SUPPLY AND REFERENCE RAMP TOGETHER IN 100 NS
vsupply vdda 0 pwl(0 0 100n {vdd})
iref ibias 0 pwl(0 0 100n 4.8u)
rref ibias 0 10meg

* LOWEST INPUT AND CODE 0, THE SLOWEST START
vsensor sensor 0 dc 0.1
rsensor sensor vin 10k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k

xchannel vdda 0 vin ibias trim0 trim1 trim2 trim3 trim4 clk_vco talvik_channel

* COUNTER CLOCK PINS
xload1 clk_vco 0 0 0 vdda vdda unused1 sky130_fd_sc_hd__dfxtp_1
xload2 clk_vco 0 0 0 vdda vdda unused2 sky130_fd_sc_hd__dfxtp_1
xload3 clk_vco 0 0 0 vdda vdda unused3 sky130_fd_sc_hd__dfxtp_1
xload4 clk_vco 0 0 0 vdda vdda unused4 sky130_fd_sc_hd__dfxtp_1
xload5 clk_vco 0 0 0 vdda vdda unused5 sky130_fd_sc_hd__dfxtp_1
xload6 clk_vco 0 0 0 vdda vdda unused6 sky130_fd_sc_hd__dfxtp_1
xload7 clk_vco 0 0 0 vdda vdda unused7 sky130_fd_sc_hd__dfxtp_1

* Supplies start at 0 V, so the operating point is skipped and every node starts from ground
.control
save v(clk_vco)
tran 0.1n 1.6u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk_vco)
.endc
.end
