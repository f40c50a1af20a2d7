* Piewake input-referred noise from 20 Hz to 20 kHz, referred to the open-circuit voltage, in both gain ranges
* The microphone's elements are noiseless, so this is the readout's own noise. ngspice has
* no periodic noise analysis, so the figure is an estimate from the audio operating point.
.include audio_channel.spice

vpressure pressure 0 dc 0 ac 1

.control
* The 26 dB range's spectrum goes to its own table, and only the 20 dB run keeps every device's.
foreach high 0 1
  set table = noise.txt
  set volt = _v
  if $high = 1
    set table = noise_high.txt
    set volt = _high_v
  end
  alterparam gain_high=$high
  reset

  op
  let rest_offset$volt = v(out) - v(ref)
  print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) rest_offset$volt
  if abs(rest_offset$volt) > 0.1
    echo "void: out rests more than 0.1 V from ref, gain_high=$high"
    quit 1
  end
  * ref rests on its filter alone, and a false op leaves it near vss with out beside it
  let ref_offset = v(ref) - 0.6*v(vdd)
  if abs(ref_offset) > 0.05
    echo "void: ref more than 50 mV from 0.6 of the supply, gain_high=$high"
    quit 1
  end
  ac dec 50 20 20k
  set gain_plot = $curplot
  let gainmag = mag(v(out)/v(voc))
  noise v(out) vpressure dec 50 20 20k 1

  * noise leaves its totals current, with the spectra one plot before
  setplot previous
  let gain = {$gain_plot}.gainmag
  wrdata $table onoise_spectrum gain
  if $high = 0
    * every device's spectrum, for the breakdown by block
    set filetype=ascii
    write noise_devices.raw
    setplot next
    print onoise_total
  end
end
.endc
.end
