* Piewake gain at 1 kHz from the microphone's open-circuit voltage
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
ac dec 10 100 10k
let gain = db(v(out)/v(voc))
meas ac gain_db find gain at=1k
.endc
.end
