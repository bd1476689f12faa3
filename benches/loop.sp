Talvik V2I loop stability, Tian probe between src and fb
.include $ROOT/spice/talvik_core.spice

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
IREF ibias 0 10u
RREF ibias 0 10meg

* INPUT THROUGH THE SENSOR IMPEDANCE
VSOURCE source 0 {vin}
RSOURCE source vin 10k

* CIRCUIT UNDER TEST
XBIAS vdda 0 ibias vbp vbpc talvik_bias
XV2I vdda 0 vin fb src iout vbp vbpc talvik_v2i

* NEXT STAGE: OSCILLATOR CORE AT MID CODE
rtrim_low trim_low 0 1k
rtrim_high trim_high vdda 1k
XCORE vdda 0 vbp vbpc trim_low trim_low trim_low trim_low trim_high iout clk_vco talvik_core

* LOOP BREAK
VPROBE src fb DC 0 AC 1
IPROBE 0 fb DC 0 AC 0

.control
set num_threads=1

* VOLTAGE THEN CURRENT INJECTION
ac dec 20 10 1g
let tv = -v(src)/v(fb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
let ti = -i(vprobe)/(i(vprobe)+1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain = abs(loop)
let phase = 180/pi*cph(loop)

* The loop must start as negative feedback, or the margin below means nothing.
if abs(phase[0]) > 45
  echo "loop phase at low frequency is not near 0 degrees"
  quit 1
end

* UNITY-GAIN CROSSING
let count = length(gain)
let index = 1
let crossing = 0
while index < count
  if crossing = 0
    if gain[index] < 1
      if gain[index-1] >= 1
        let crossing = index
      end
    end
  end
  let index = index + 1
end
if crossing = 0
  echo "loop gain never falls through unity"
  quit 1
end

let fraction = ln(gain[crossing-1])/(ln(gain[crossing-1]) - ln(gain[crossing]))
let phase_margin_deg = 180 + phase[crossing-1] + fraction*(phase[crossing] - phase[crossing-1])
print phase_margin_deg
quit 0
.endc

.end
