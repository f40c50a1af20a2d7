* Piewake overload: a 1 kHz tone five times the loudest input for 5 ms, then silence
.include audio_channel.spice

* 8 Pa gives 100 mV peak open circuit, which rails out
bpressure pressure 0 v = 8*sin(2*3.14159265*1k*time)*(time < 5m ? 1 : 0)

.control
save v(out) v(ref) v(vdd) v(xchannel.xfeedback.divref)
op
let rest_offset = v(out) - v(ref)
let ref_offset = v(ref) - 0.6*v(vdd)
print v(out) v(ref) v(xchannel.xfeedback.divref) rest_offset ref_offset
if abs(rest_offset) > 0.1
  echo "void: out rests more than 0.1 V from ref"
  quit 1
end
if abs(ref_offset) > 0.05
  echo "void: ref more than 50 mV from 0.6 of the supply"
  quit 1
end
tran 2u 40m 0 2u
meas tran ref_start find v(ref) at=0
meas tran out_start find v(out) at=0
let ref_drop = ref_start - v(ref)
let out_shift = v(out) - out_start
meas tran ref_lowest min v(ref) from=0 to=40m
meas tran ref_drop_max max ref_drop from=0 to=40m
meas tran ref_drop_end find ref_drop at=40m
meas tran out_shift_end find out_shift at=40m
let ref_drop_mv = 1000*ref_drop_max
let ref_drop_end_mv = 1000*ref_drop_end
let out_shift_end_mv = 1000*out_shift_end
print ref_drop_mv ref_drop_end_mv out_shift_end_mv
.endc
.end
