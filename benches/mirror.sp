Talvik V2I mirror nonlinearity, copy current against diode current over the input range

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
IREF ibias 0 4.8u
RREF ibias 0 10meg

* INPUT THROUGH THE SENSOR IMPEDANCE
VSOURCE source 0 0.3
RSOURCE source vin 10k

* CIRCUIT UNDER TEST, LOOP CLOSED AS IN THE CHANNEL
XBIAS vdda 0 ibias vbp vbpc talvik_bias
XV2I vdda 0 vin loop loop iout vbp vbpc talvik_v2i

* OUTPUT HELD AT THE RING'S ICTL VOLTAGE
* An nfet_01v8_lvt diode of the ring's unit (2.4/0.6 um, 4 fingers) at 22 uA, the top of the
* ictl range, sets the voltage, so the cascode sees the least headroom that the ring allows.
IREPLICA vdda replica 22u
XREPLICA replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=2.4 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12 nrd=0 nrs=0 sa=0 sb=0 sd=0
EHOLD hold 0 replica 0 1
VCOPY iout hold 0

.control
set num_threads=1
save v(vdda) v(iout) v(xv2i.drain) v(xv2i.copy) v(xv2i.cascode) v(xv2i.tail) v(xv2i.gate) v(xv2i.first) v(xv2i.stage1) i(vcopy)
save @m.xv2i.xm9.msky130_fd_pr__pfet_01v8_lvt[id]

* INPUT SWEEP, 0.1 TO 0.5 V
dc vsource 0.1 0.5 0.02
let input = abs(@m.xv2i.xm9.msky130_fd_pr__pfet_01v8_lvt[id])
let copy = i(vcopy)
let last = length(copy) - 1
if last < 20
  echo "input sweep stopped early"
  quit 1
end
let span = copy[last] - copy[0]
if span <= 0
  echo "copy current does not rise with the input"
  quit 1
end

* BEST-FIT LINE
let input_mean = mean(input)
let copy_mean = mean(copy)
let slope = mean((input - input_mean)*(copy - copy_mean))/mean((input - input_mean)^2)
let residual = copy - copy_mean - slope*(input - input_mean)
let mirror_ratio = slope
let mirror_nonlinearity_pct = 100*vecmax(abs(residual))/span
print mirror_ratio
print mirror_nonlinearity_pct

* HEADROOM AT BOTH ENDS OF THE INPUT
let drain_error_mv = 1000*(v(xv2i.drain) - v(xv2i.copy))
let cascode_vsd = v(xv2i.copy) - v(iout)
let cascode_gate = v(xv2i.cascode)
let follower_drain = v(xv2i.drain)
let opamp_tail_vsd = v(vdda) - v(xv2i.tail)
let opamp_output_room = v(vdda) - v(xv2i.gate)
let pair_vsd_fb = v(xv2i.tail) - v(xv2i.first)
let pair_vsd_in = v(xv2i.tail) - v(xv2i.stage1)
echo "at 0.1 V then 0.5 V:"
print input[0] input[last] copy[0] copy[last]
print drain_error_mv[0] drain_error_mv[last] cascode_vsd[0] cascode_vsd[last] cascode_gate[0] cascode_gate[last]
print follower_drain[last] opamp_tail_vsd[last] opamp_output_room[last] pair_vsd_fb[0] pair_vsd_in[0]
quit 0
.endc

.end
