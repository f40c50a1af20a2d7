* Piewake output offset from the divider level, one mismatch sample
.include audio_channel.spice

vpressure pressure 0 0

.control
op
print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) v(xchannel.xfeedback.divref)
* ref rests on its filter alone, and a false op leaves it near vss with out beside it
let ref_offset = v(ref) - 0.6*v(vdd)
if abs(ref_offset) > 0.05
  echo "void: ref more than 50 mV from 0.6 of the supply"
  quit 1
end

* from the divider's tap, because ref sits a few mV below it on its filter
let vos_mv = 1000 * (v(out) - v(xchannel.xfeedback.divref))
print vos_mv
.endc
.end
