Talvik V2I mirror nonlinearity, copy current against diode current over the input range

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
IREF ibias 0 4.8u
RREF ibias 0 10meg

* INPUT THROUGH THE SENSOR IMPEDANCE
VSOURCE source 0 0.3
RSOURCE source vin 10k

* CIRCUIT UNDER TEST, LOOP CLOSED AS IN THE CHANNEL
XINPUT vdda 0 vin loop loop ibias iout vbp vbpc talvik_input

* OUTPUT HELD AT THE RING'S ICTL VOLTAGE
* An nfet_01v8_lvt diode of 2.4/0.6 um (4 fingers) at 22 uA, the top of the ictl range, holds the
* output 0.10 to 0.13 V above the ring's own diode MND at that current (0.711 V against 0.598 V at
* tt), so the cascode sees less headroom here than in the channel.
IREPLICA vdda replica 22u
XREPLICA replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=2.4 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12 nrd=0 nrs=0 sa=0 sb=0 sd=0
EHOLD hold 0 replica 0 1
VCOPY iout hold 0

* DIODE CURRENT
* Extraction renumbers the diode device, so the fit takes v(src) as its abscissa. The diode carries
* the follower's current, v(src) over R2, and a best-fit line does not depend on the scale of its
* abscissa. On the schematic at tt the diode's own current gave 0.00722 % of span and v(src)
* 0.00720 %. The ratio needs the current, so a copy of R2 as its schematic draws it, eight
* segments of 1 by 18.06 um in series, takes v(src) and its current is the divisor. A drawn R2 that
* differs from that copy moves mirror_ratio alike.
ER2COPY r2_copy 0 loop 0 1
XR2COPYA r2_copy r2_c1 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
XR2COPYB r2_c1 r2_c2 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
XR2COPYC r2_c2 r2_c3 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
XR2COPYD r2_c3 r2_c4 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
XR2COPYE r2_c4 r2_c5 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
XR2COPYF r2_c5 r2_c6 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
XR2COPYG r2_c6 r2_c7 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
XR2COPYH r2_c7 r2_meter 0 sky130_fd_pr__res_high_po W=1 L=18.06 mult=1 m=1
VR2COPY r2_meter 0 0

.control
set num_threads=1
save v(loop) i(vr2copy) v(vdda) v(iout) v(xinput.xv2i.drain) v(xinput.xv2i.copy) v(xinput.xv2i.cascode) v(xinput.xv2i.tail) v(xinput.xv2i.gate) v(xinput.xv2i.first) v(xinput.xv2i.stage1) i(vcopy)

* INPUT SWEEP, 0.1 TO 0.5 V
dc vsource 0.1 0.5 0.02
let input = v(loop)
let diode = i(vr2copy)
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
let diode_mean = mean(diode)
let mirror_ratio = mean((diode - diode_mean)*(copy - copy_mean))/mean((diode - diode_mean)^2)
let mirror_nonlinearity_pct = 100*vecmax(abs(residual))/span
print mirror_ratio
print mirror_nonlinearity_pct

* HEADROOM AT BOTH ENDS OF THE INPUT
let drain_error_mv = 1000*(v(xinput.xv2i.drain) - v(xinput.xv2i.copy))
let cascode_vsd = v(xinput.xv2i.copy) - v(iout)
let cascode_gate = v(xinput.xv2i.cascode)
let follower_drain = v(xinput.xv2i.drain)
let opamp_tail_vsd = v(vdda) - v(xinput.xv2i.tail)
let opamp_output_room = v(vdda) - v(xinput.xv2i.gate)
let pair_vsd_fb = v(xinput.xv2i.tail) - v(xinput.xv2i.first)
let pair_vsd_in = v(xinput.xv2i.tail) - v(xinput.xv2i.stage1)
echo "at 0.1 V then 0.5 V:"
print input[0] input[last] diode[0] diode[last] copy[0] copy[last]
print drain_error_mv[0] drain_error_mv[last] cascode_vsd[0] cascode_vsd[last] cascode_gate[0] cascode_gate[last]
print follower_drain[last] opamp_tail_vsd[last] opamp_output_room[last] pair_vsd_fb[0] pair_vsd_in[0]
quit 0
.endc

.end
