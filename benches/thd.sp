* Piewake distortion for a 20 mV peak input at 1 kHz
.include audio_channel.spice

* 1.6 Pa gives 20 mV peak open circuit
vpressure pressure 0 dc 0 sin(0 1.6 1k)

.control
op
let rest_offset = v(out) - v(ref)
print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) rest_offset
if abs(rest_offset) > 0.1
  echo "void: out rests more than 0.1 V from ref"
  quit 1
end
tran 1u 10m 0 1u
meas tran out_peak max v(out) from=8m to=10m
meas tran out_trough min v(out) from=8m to=10m
echo "8e-3 2" > window.txt
wrdata thd.txt v(out) v(voc)
.endc
.end
