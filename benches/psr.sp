* Piewake rejection of the analog supply, referred to the open-circuit voltage, at 1 kHz and over the speech band
* Only the analog supply is driven. The sequencer's buffers sit on the digital supply.
.include audio_channel.spice

vpressure pressure 0 dc 0 ac 1

.control
op
let rest_offset = v(out) - v(ref)
print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) v(xchannel.pbias) rest_offset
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

* signal path, 1 kHz and the band
ac lin 11 500 1.5k
let signal_gain = mag(v(out)/v(voc))
ac dec 20 100 20k
let band_signal_gain = mag(v(out)/v(voc))

* supply path, same operating point
alter vpressure ac = 0
alter vsupply ac = 1
ac dec 20 100 20k
let band_psr = db(ac2.band_signal_gain / mag(v(out)))
meas ac psr_band_db min band_psr from=100 to=20k
meas ac psr_band_at_hz min_at band_psr from=100 to=20k
meas ac psr_100_db find band_psr at=100
ac lin 11 500 1.5k
let psr = db(ac1.signal_gain / mag(v(out)))
let pbias_ripple = mag(v(vdd) - v(xchannel.pbias))
meas ac ref_ripple find vm(ref) at=1k
meas ac bufout_ripple find vm(xchannel.bufout) at=1k
meas ac gate_ripple find pbias_ripple at=1k
meas ac out_ripple find vm(out) at=1k
meas ac psr_db find psr at=1k
.endc
.end
