* Piewake loop gain of the OTA's feedback, audio and both parts of fast settle, in both gain ranges
* Tian's probe sits between the OTA's output and everything that it drives.
.include mic.spice
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
vpressure pressure 0 0
.param gain_high=0
.param averaging=0

* audio, 20 dB: fast settle open
xmic_audio pressure voc_audio in_audio 0 mic_mems
xcontrols_audio vdd_dig 0 en_audio settle_audio open_audio range_audio range_n_audio average_audio static_controls settling=0 high={gain_high}
xbias_audio vdd 0 en_audio settle_audio pbias_audio nbias_audio rbias_audio piewake_bias
xbuffer_audio vdd 0 in_audio bufout_audio pbias_audio rbias_audio piewake_buffer
xfeedback_audio vdd 0 bufout_audio sum_audio out_audio ref_audio settle_audio open_audio en_audio rbias_audio nbias_audio range_audio range_n_audio average_audio piewake_feedback
xota_audio vdd 0 ref_audio sum_audio amp_audio nbias_audio piewake_ota
vprobe_audio amp_audio out_audio dc 0 ac 0
iprobe_audio 0 amp_audio dc 0 ac 0
xload_audio out_audio 0 cap_cmim w=81.6u l=81.6u

* fast settle, 20 dB: switch closed, Cin's plate on the buffer or on its averaging element
xmic_settle pressure voc_settle in_settle 0 mic_mems
xcontrols_settle vdd_dig 0 en_settle settle_settle open_settle range_settle range_n_settle average_settle static_controls settling=1 high={gain_high} averaging={averaging}
xbias_settle vdd 0 en_settle settle_settle pbias_settle nbias_settle rbias_settle piewake_bias
xbuffer_settle vdd 0 in_settle bufout_settle pbias_settle rbias_settle piewake_buffer
xfeedback_settle vdd 0 bufout_settle sum_settle out_settle ref_settle settle_settle open_settle en_settle rbias_settle nbias_settle range_settle range_n_settle average_settle piewake_feedback
xota_settle vdd 0 ref_settle sum_settle amp_settle nbias_settle piewake_ota
vprobe_settle amp_settle out_settle dc 0 ac 0
iprobe_settle 0 amp_settle dc 0 ac 0
xload_settle out_settle 0 cap_cmim w=81.6u l=81.6u

* The loop's operating point can fall into a latched solution without a hint.
.nodeset v(out_audio)={0.6*vdd} v(sum_audio)={0.6*vdd} v(ref_audio)={0.6*vdd}
.nodeset v(out_settle)={0.6*vdd} v(sum_settle)={0.6*vdd} v(ref_settle)={0.6*vdd}

.control
* Both ranges and both parts of fast settle from one deck, one after the other. Four channels in
* one operating point left one of them dead at ss_1v08_m20 or at slow transistors with bcs
* passives, and three did in the 26 dB range at ss_1v08_m20.
* The audio channel is judged in the passes with the plate on the buffer.
foreach pass 0 1 2 3
  set high = 0
  set averaging = 0
  set tag = ""
  set cases = ( audio settle )
  if $pass = 1
    set averaging = 1
    set cases = ( settle )
  end
  if $pass = 2
    set high = 1
    set tag = _high
  end
  if $pass = 3
    set high = 1
    set averaging = 1
    set tag = _high
    set cases = ( settle )
  end
  alterparam gain_high=$high
  alterparam averaging=$averaging
  reset

  op
  print v(in_audio) v(bufout_audio) v(sum_audio) v(out_audio) v(ref_audio)
  let offset_audio = v(out_audio) - v(ref_audio)
  let offset_settle = v(out_settle) - v(ref_settle)
  if $averaging = 0
    echo "offset_audio$tag = $&offset_audio"
    echo "offset_settle$tag = $&offset_settle"
  else
    echo "offset_average$tag = $&offset_settle"
  end
  foreach case audio settle
    let offset = v(out_$case) - v(ref_$case)
    if abs(offset) > 0.1
      echo "void: out_$case rests more than 0.1 V from ref_$case, gain_high=$high"
      quit 1
    end
    * ref rests on its filter alone, and a false op leaves it near vss with out beside it
    let ref_offset = v(ref_$case) - 0.6*v(vdd)
    if abs(ref_offset) > 0.05
      echo "void: ref_$case more than 50 mV from 0.6 of the supply, gain_high=$high"
      quit 1
    end
  end

  * voltage drive, then current drive
  alter vprobe_audio ac = 1
  alter vprobe_settle ac = 1
  ac dec 20 10 100meg
  set voltage_run = $curplot
  alter vprobe_audio ac = 0
  alter vprobe_settle ac = 0
  alter iprobe_audio ac = 1
  alter iprobe_settle ac = 1
  ac dec 20 10 100meg
  set current_run = $curplot

  foreach case $cases
    set label = $case
    if $averaging = 1
      set label = average
    end
    let loop = -1/(1-1/(2*({$voltage_run}.i(vprobe_$case)*{$current_run}.v(amp_$case)-{$voltage_run}.v(amp_$case)*{$current_run}.i(vprobe_$case))+{$voltage_run}.v(amp_$case)+{$current_run}.i(vprobe_$case)))
    let gain_loop = db(loop)
    let phase_loop = 180/pi*ph(loop)
    * A failed meas keeps the vector's old value, so it starts from one that no measure gives.
    let phase_at_$label$tag = 1e30
    meas ac unity_$label$tag when gain_loop=0 fall=last
    meas ac phase_at_$label$tag find phase_loop when gain_loop=0 fall=last
    if phase_at_$label$tag >= 1e30
      echo "void: no unity crossing of the $label loop, gain_high=$high"
      quit 1
    end
    let margin = 180 - abs(phase_at_$label$tag)
    echo "margin_$label$tag = $&margin"
    set margin_$label$tag = "$&margin"
  end
end

let phase_margin_deg = 180
foreach margin $margin_audio $margin_settle $margin_average $margin_audio_high $margin_settle_high $margin_average_high
  if $margin < phase_margin_deg
    let phase_margin_deg = $margin
  end
end
print phase_margin_deg
.endc
.end
