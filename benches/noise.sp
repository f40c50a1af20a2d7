* Piewake input-referred noise from 20 Hz to 20 kHz, referred to the open-circuit voltage
* The microphone's elements are noiseless, so this is the readout's own noise. ngspice has
* no periodic noise analysis, so the figure is an estimate from the audio operating point.
.include ../spice/piewake_channel.spice
.include mic.spice
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
vpressure pressure 0 dc 0 ac 1

xmic pressure voc in 0 mic_mems
xcontrols vdd_dig 0 en settle settle_n static_controls settling=0
xchannel vdd 0 in out ref en settle settle_n piewake_channel
xload out 0 cap_cmim w=81.6u l=81.6u

* The loop's operating point can fall into a latched solution without a hint.
.nodeset v(out)={0.6*vdd} v(xchannel.sum)={0.6*vdd} v(ref)={0.6*vdd}

.control
op
let rest_offset = v(out) - v(ref)
print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) rest_offset
if abs(rest_offset) > 0.1
  echo "void: out rests more than 0.1 V from ref"
  quit 1
end
ac dec 50 20 20k
let gainmag = mag(v(out)/v(voc))
noise v(out) vpressure dec 50 20 20k
setplot noise1
let gain = ac1.gainmag
wrdata noise.txt onoise_spectrum gain
setplot noise2
print onoise_total
.endc
.end
