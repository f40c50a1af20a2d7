* Piewake input-referred noise from 20 Hz to 20 kHz, referred to the open-circuit voltage
* The microphone's elements are noiseless, so this is the readout's own noise. ngspice has
* no periodic noise analysis, so the figure is an estimate from the audio operating point.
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
ac dec 50 20 20k
let gainmag = mag(v(out)/v(voc))
noise v(out) vpressure dec 50 20 20k 1
setplot noise1
let gain = ac1.gainmag
wrdata noise.txt onoise_spectrum gain

* every device's spectrum, for the breakdown by block
set filetype=ascii
write noise_devices.raw

setplot noise2
print onoise_total
.endc
.end
