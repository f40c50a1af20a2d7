* Piewake distortion at 1 kHz for a 20 mV peak input, 10 mV in the 26 dB range
.include audio_channel.spice

* 1.6 Pa gives 20 mV peak open circuit, halved to 10 mV in the 26 dB range
vpressure pressure 0 dc 0 sin(0 {1.6/(1+gain_high)} 1k)

.control
op
let rest_offset = v(out) - v(ref)
print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) rest_offset
if abs(rest_offset) > 0.1
  echo "void: out rests more than 0.1 V from ref"
  quit 1
end
* ref rests on its filter alone, and a false op leaves it near vss with out beside it
let ref_offset = v(ref) - 0.6*v(vdd)
if abs(ref_offset) > 0.05
  echo "void: ref more than 50 mV from 0.6 of the supply"
  quit 1
end
* 60 ms, because the rectified shift at in (time constant 11 ms at tt_1v20_27) and the stack's
* high-pass (14 ms) still moved the THD by 14% at 10 ms
tran 1u 60m 0 1u
meas tran out_peak max v(out) from=58m to=60m
meas tran out_trough min v(out) from=58m to=60m
echo "58e-3 2" > window.txt
wrdata thd.txt v(out) v(voc)
.endc
.end
