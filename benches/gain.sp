* Piewake gain at 1 kHz from the microphone's open-circuit voltage
.include audio_channel.spice

vpressure pressure 0 dc 0 ac 1

.control
op
let rest_offset = v(out) - v(ref)
print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) rest_offset
if abs(rest_offset) > 0.1
  echo "void: out rests more than 0.1 V from ref"
  quit 1
end
ac dec 10 100 10k
let gain = db(v(out)/v(voc))
meas ac gain_db find gain at=1k
.endc
.end
