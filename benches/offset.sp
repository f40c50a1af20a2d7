* Piewake output offset from the divider level, one mismatch sample
.include audio_channel.spice

vpressure pressure 0 0

.control
op
let vos_mv = 1000 * (v(out) - v(ref))
print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) vos_mv
.endc
.end
