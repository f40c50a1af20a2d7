* Piewake OTA slew in the channel's feedback network, large input steps, 10 pF load
.include ../spice/piewake_bias.spice
.include ../spice/piewake_feedback.spice
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}

* real bias and feedback network, audio configuration
xcontrols vdd_dig 0 en settle settle_n range range_n average static_controls settling=0
xbias vdd 0 en settle pbias nbias rbias piewake_bias
xfeedback vdd 0 bufout sum out ref settle settle_n en rbias nbias range range_n average piewake_feedback
xota vdd 0 ref sum out nbias piewake_ota
xload out 0 cap_cmim w=81.6u l=81.6u

* input at bufout: steps of 0.12 V away from rest and back, 10 ns edges, through 1 kohm
vin src 0 pwl(0 {0.5*vdd} 2u {0.5*vdd} 2.01u {0.5*vdd-0.12} 7u {0.5*vdd-0.12} 7.01u {0.5*vdd} 12u {0.5*vdd} 12.01u {0.5*vdd+0.12} 17u {0.5*vdd+0.12})
xsource src bufout 0 rppd w=2u l=7.7u b=0

.nodeset v(out)={0.6*vdd} v(sum)={0.6*vdd} v(ref)={0.6*vdd}

.control
save v(out) v(ref) v(sum) v(nbias) v(xota.tail) v(vdd)
op
let rest_offset = v(out) - v(ref)
print v(nbias) v(sum) v(out) v(ref) rest_offset
if abs(rest_offset) > 0.1
  echo "void: out rests more than 0.1 V from ref"
  quit 1
end
if v(nbias) < 0.05
  echo "void: nbias below 50 mV, bias dead"
  quit 1
end
* ref rests on its filter alone, and a false op leaves it near vss with out beside it
let ref_offset = v(ref) - 0.6*v(vdd)
if abs(ref_offset) > 0.05
  echo "void: ref more than 50 mV from 0.6 of the supply"
  quit 1
end

tran 5n 17u

* rest before each step, and the far end of each step
meas tran v_rest1 avg v(out) from=1.5u to=2u
meas tran v_high max v(out) from=2u to=7u
meas tran v_rest2 avg v(out) from=11.5u to=12u
meas tran v_low min v(out) from=12u to=17u
let span_rise = v_high - v_rest1
let span_fall = v_rest2 - v_low
let r30 = v_rest1 + 0.3*span_rise
let r70 = v_rest1 + 0.7*span_rise
let f70 = v_low + 0.7*span_fall
let f30 = v_low + 0.3*span_fall

if (span_rise < 0.15) | (span_fall < 0.15)
  echo "void: output step too small"
  quit 1
end

meas tran t_r30 when v(out)=$&r30 rise=1 from=2u to=7u
meas tran t_r70 when v(out)=$&r70 rise=1 from=2u to=7u
meas tran t_f70 when v(out)=$&f70 fall=1 from=12u to=17u
meas tran t_f30 when v(out)=$&f30 fall=1 from=12u to=17u
let sr_rise = 0.4*span_rise/(t_r70 - t_r30)/1e6
let sr_fall = 0.4*span_fall/(t_f30 - t_f70)/1e6
let t_mid_rise = (t_r30 + t_r70)/2
let t_mid_fall = (t_f30 + t_f70)/2
meas tran tail_rise find v(xota.tail) at=$&t_mid_rise
meas tran tail_fall find v(xota.tail) at=$&t_mid_fall

let slew_v_per_us = min(sr_rise, sr_fall)
let tail_v = min(tail_rise, tail_fall)
echo "slew_rise_v_per_us = $&sr_rise"
echo "slew_fall_v_per_us = $&sr_fall"
echo "slew_v_per_us = $&slew_v_per_us"
echo "tail_v = $&tail_v"
echo "out_rest_v = $&v_rest1"
.endc
.end
