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
* ref rests on its filter alone, and a false op leaves it near vss with out beside it
let ref_offset = v(ref) - 0.6*v(vdd)
if abs(ref_offset) > 0.05
  echo "void: ref more than 50 mV from 0.6 of the supply"
  quit 1
end
ac dec 10 100 10k
let gain = db(v(out)/v(voc))
meas ac gain_db find gain at=1k
.endc
.end
