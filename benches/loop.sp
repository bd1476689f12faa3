Talvik V2I loop stability, Tian probes in the op-amp loop and the mirror cascode loop

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
IREF ibias 0 4.8u
RREF ibias 0 10meg

* INPUT THROUGH THE SENSOR IMPEDANCE
VSOURCE source 0 {vin}
RSOURCE source vin 10k

* CIRCUIT UNDER TEST
XINPUT vdda 0 vin fb src ibias iout vbp vbpc talvik_input

* NEXT STAGE: OSCILLATOR CORE AT MID CODE
rtrim_low trim_low 0 1k
rtrim_high trim_high vdda 1k
XCORE vdda 0 vbp vbpc trim_low trim_low trim_low trim_low trim_high iout clk_vco talvik_core

* LOOP BREAKS
* The op-amp loop opens between the ports src and fb, which the channel joins.
VPROBE src fb DC 0 AC 1
IPROBE 0 fb DC 0 AC 0
* The cascode loop opens at the metal link R3 on the sense line. The probe source shorts the
* link, so no current flows in it during the current injection that the formula reads. R3 is
* drawn as an rmetal1 resistor, so copy and sense stay apart in the extracted block, where
* signoff renames xinput.xv2i.copy to xinput.xv2i_copy.
VSENSE xinput.xv2i.copy xinput.xv2i.sense DC 0 AC 0
ISENSE 0 xinput.xv2i.sense DC 0 AC 0

.control
set num_threads=1

* OP-AMP LOOP, VOLTAGE THEN CURRENT INJECTION
ac dec 20 10 1g
let tv = -v(src)/v(fb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
let ti = -i(vprobe)/(i(vprobe)+1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter @iprobe[acmag] = 0

* CASCODE LOOP, VOLTAGE THEN CURRENT INJECTION
alter @vsense[acmag] = 1
ac dec 20 10 1g
let tv = -v(xinput.xv2i.copy)/v(xinput.xv2i.sense)
alter @vsense[acmag] = 0
alter @isense[acmag] = 1
ac dec 20 10 1g
let ti = -i(vsense)/(i(vsense)+1)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)

* MARGIN OF EACH LOOP
let which = 0
repeat 2
  if which = 0
    echo "op-amp loop through the follower and 50 kohm (src to fb):"
    let gain = abs(ac2.loop)
    let phase = 180/pi*cph(ac2.loop)
  else
    echo "mirror cascode amplifier loop (copy to sense):"
    let gain = abs(ac4.loop)
    let phase = 180/pi*cph(ac4.loop)
  end

  * A loop must start as negative feedback, or its margin means nothing.
  if abs(phase[0]) > 45
    echo "loop phase at low frequency is not near 0 degrees"
    quit 1
  end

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

  let loop_gain_10hz_db = 20*log10(gain[0])
  print loop_gain_10hz_db

  let fraction = ln(gain[crossing-1])/(ln(gain[crossing-1]) - ln(gain[crossing]))
  let phase_margin_deg = 180 + phase[crossing-1] + fraction*(phase[crossing] - phase[crossing-1])
  print phase_margin_deg
  let which = which + 1
end
quit 0
.endc

.end
