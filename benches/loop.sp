* Piewake loop gain of the OTA's feedback, audio and fast settle in both gain ranges
* Tian's probe sits between the OTA's output and everything that it drives.
.include mic.spice
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
vpressure pressure 0 0

* audio, 20 dB: fast settle open
xmic_audio pressure voc_audio in_audio 0 mic_mems
xcontrols_audio vdd_dig 0 en_audio settle_audio open_audio range_audio range_n_audio static_controls settling=0 high=0
xbias_audio vdd 0 en_audio settle_audio pbias_audio nbias_audio rbias_audio piewake_bias
xbuffer_audio vdd 0 in_audio bufout_audio pbias_audio rbias_audio piewake_buffer
xfeedback_audio vdd 0 bufout_audio sum_audio out_audio ref_audio settle_audio open_audio en_audio rbias_audio nbias_audio range_audio range_n_audio piewake_feedback
xota_audio vdd 0 ref_audio sum_audio amp_audio nbias_audio piewake_ota
vprobe_audio amp_audio out_audio dc 0 ac 0
iprobe_audio 0 amp_audio dc 0 ac 0
xload_audio out_audio 0 cap_cmim w=81.6u l=81.6u

* fast settle, 20 dB: switch closed
xmic_settle pressure voc_settle in_settle 0 mic_mems
xcontrols_settle vdd_dig 0 en_settle settle_settle open_settle range_settle range_n_settle static_controls settling=1 high=0
xbias_settle vdd 0 en_settle settle_settle pbias_settle nbias_settle rbias_settle piewake_bias
xbuffer_settle vdd 0 in_settle bufout_settle pbias_settle rbias_settle piewake_buffer
xfeedback_settle vdd 0 bufout_settle sum_settle out_settle ref_settle settle_settle open_settle en_settle rbias_settle nbias_settle range_settle range_n_settle piewake_feedback
xota_settle vdd 0 ref_settle sum_settle amp_settle nbias_settle piewake_ota
vprobe_settle amp_settle out_settle dc 0 ac 0
iprobe_settle 0 amp_settle dc 0 ac 0
xload_settle out_settle 0 cap_cmim w=81.6u l=81.6u

* audio, 26 dB
xmic_audio_high pressure voc_audio_high in_audio_high 0 mic_mems
xcontrols_audio_high vdd_dig 0 en_audio_high settle_audio_high open_audio_high range_audio_high range_n_audio_high static_controls settling=0 high=1
xbias_audio_high vdd 0 en_audio_high settle_audio_high pbias_audio_high nbias_audio_high rbias_audio_high piewake_bias
xbuffer_audio_high vdd 0 in_audio_high bufout_audio_high pbias_audio_high rbias_audio_high piewake_buffer
xfeedback_audio_high vdd 0 bufout_audio_high sum_audio_high out_audio_high ref_audio_high settle_audio_high open_audio_high en_audio_high rbias_audio_high nbias_audio_high range_audio_high range_n_audio_high piewake_feedback
xota_audio_high vdd 0 ref_audio_high sum_audio_high amp_audio_high nbias_audio_high piewake_ota
vprobe_audio_high amp_audio_high out_audio_high dc 0 ac 0
iprobe_audio_high 0 amp_audio_high dc 0 ac 0
xload_audio_high out_audio_high 0 cap_cmim w=81.6u l=81.6u

* fast settle, 26 dB
xmic_settle_high pressure voc_settle_high in_settle_high 0 mic_mems
xcontrols_settle_high vdd_dig 0 en_settle_high settle_settle_high open_settle_high range_settle_high range_n_settle_high static_controls settling=1 high=1
xbias_settle_high vdd 0 en_settle_high settle_settle_high pbias_settle_high nbias_settle_high rbias_settle_high piewake_bias
xbuffer_settle_high vdd 0 in_settle_high bufout_settle_high pbias_settle_high rbias_settle_high piewake_buffer
xfeedback_settle_high vdd 0 bufout_settle_high sum_settle_high out_settle_high ref_settle_high settle_settle_high open_settle_high en_settle_high rbias_settle_high nbias_settle_high range_settle_high range_n_settle_high piewake_feedback
xota_settle_high vdd 0 ref_settle_high sum_settle_high amp_settle_high nbias_settle_high piewake_ota
vprobe_settle_high amp_settle_high out_settle_high dc 0 ac 0
iprobe_settle_high 0 amp_settle_high dc 0 ac 0
xload_settle_high out_settle_high 0 cap_cmim w=81.6u l=81.6u

* The loop's operating point can fall into a latched solution without a hint.
.nodeset v(out_audio)={0.6*vdd} v(sum_audio)={0.6*vdd} v(ref_audio)={0.6*vdd}
.nodeset v(out_settle)={0.6*vdd} v(sum_settle)={0.6*vdd} v(ref_settle)={0.6*vdd}
.nodeset v(out_audio_high)={0.6*vdd} v(sum_audio_high)={0.6*vdd} v(ref_audio_high)={0.6*vdd}
.nodeset v(out_settle_high)={0.6*vdd} v(sum_settle_high)={0.6*vdd} v(ref_settle_high)={0.6*vdd}
* With four channels in the deck, ss_1v08_m20 found one bias in its zero state without these
.nodeset v(nbias_audio)=0.2 v(bufout_audio)={0.35*vdd}
.nodeset v(nbias_settle)=0.2 v(bufout_settle)={0.35*vdd}
.nodeset v(nbias_audio_high)=0.2 v(bufout_audio_high)={0.35*vdd}
.nodeset v(nbias_settle_high)=0.2 v(bufout_settle_high)={0.35*vdd}

.control
op
print v(in_audio) v(bufout_audio) v(sum_audio) v(out_audio) v(ref_audio)
foreach case audio settle audio_high settle_high
  let offset_$case = v(out_$case) - v(ref_$case)
  print offset_$case
  if abs(offset_$case) > 0.1
    echo "void: out_$case rests more than 0.1 V from ref_$case"
    quit 1
  end
  * ref rests on its filter alone, and a false op leaves it near vss with out beside it
  let ref_offset_$case = v(ref_$case) - 0.6*v(vdd)
  if abs(ref_offset_$case) > 0.05
    echo "void: ref_$case more than 50 mV from 0.6 of the supply"
    quit 1
  end
end

* voltage drive, then current drive
foreach case audio settle audio_high settle_high
  alter vprobe_$case ac = 1
end
ac dec 20 10 100meg
foreach case audio settle audio_high settle_high
  alter vprobe_$case ac = 0
  alter iprobe_$case ac = 1
end
ac dec 20 10 100meg

let phase_margin_deg = 180
foreach case audio settle audio_high settle_high
  let loop_$case = -1/(1-1/(2*(ac1.i(vprobe_$case)*ac2.v(amp_$case)-ac1.v(amp_$case)*ac2.i(vprobe_$case))+ac1.v(amp_$case)+ac2.i(vprobe_$case)))
  let gain_$case = db(loop_$case)
  let phase_$case = 180/pi*ph(loop_$case)
  meas ac unity_$case when gain_$case=0 fall=last
  meas ac phase_at_$case find phase_$case when gain_$case=0 fall=last
  let margin_$case = 180 - abs(phase_at_$case)
  if margin_$case < phase_margin_deg
    let phase_margin_deg = margin_$case
  end
end
print margin_audio margin_settle margin_audio_high margin_settle_high phase_margin_deg
.endc
.end
