* Piewake loop gain of the OTA's feedback, audio and fast settle
* Tian's probe sits between the OTA's output and everything that it drives.
.include mic.spice
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
vpressure pressure 0 0

* audio: fast settle open
xmic_audio pressure voc_audio in_audio 0 mic_mems
xcontrols_audio vdd_dig 0 en_audio settle_audio open_audio range_audio range_n_audio static_controls settling=0
xbias_audio vdd 0 en_audio settle_audio pbias_audio nbias_audio rbias_audio piewake_bias
xbuffer_audio vdd 0 in_audio bufout_audio pbias_audio rbias_audio piewake_buffer
xfeedback_audio vdd 0 bufout_audio sum_audio out_audio ref_audio settle_audio open_audio en_audio rbias_audio nbias_audio range_audio range_n_audio piewake_feedback
xota_audio vdd 0 ref_audio sum_audio amp_audio nbias_audio piewake_ota
vprobe_audio amp_audio out_audio dc 0 ac 0
iprobe_audio 0 amp_audio dc 0 ac 0
xload_audio out_audio 0 cap_cmim w=81.6u l=81.6u

* fast settle: switch closed
xmic_settle pressure voc_settle in_settle 0 mic_mems
xcontrols_settle vdd_dig 0 en_settle settle_settle open_settle range_settle range_n_settle static_controls settling=1
xbias_settle vdd 0 en_settle settle_settle pbias_settle nbias_settle rbias_settle piewake_bias
xbuffer_settle vdd 0 in_settle bufout_settle pbias_settle rbias_settle piewake_buffer
xfeedback_settle vdd 0 bufout_settle sum_settle out_settle ref_settle settle_settle open_settle en_settle rbias_settle nbias_settle range_settle range_n_settle piewake_feedback
xota_settle vdd 0 ref_settle sum_settle amp_settle nbias_settle piewake_ota
vprobe_settle amp_settle out_settle dc 0 ac 0
iprobe_settle 0 amp_settle dc 0 ac 0
xload_settle out_settle 0 cap_cmim w=81.6u l=81.6u

* The loop's operating point can fall into a latched solution without a hint.
.nodeset v(out_audio)={0.6*vdd} v(sum_audio)={0.6*vdd} v(ref_audio)={0.6*vdd}
.nodeset v(out_settle)={0.6*vdd} v(sum_settle)={0.6*vdd} v(ref_settle)={0.6*vdd}

.control
op
let offset_audio = v(out_audio) - v(ref_audio)
let offset_settle = v(out_settle) - v(ref_settle)
print v(in_audio) v(bufout_audio) v(sum_audio) v(out_audio) v(ref_audio) offset_audio offset_settle
if abs(offset_audio) > 0.1
  echo "void: out rests more than 0.1 V from ref"
  quit 1
end
* ref rests on its filter alone, and a false op leaves it near vss with out beside it
let ref_offset = v(ref_audio) - 0.6*v(vdd)
if abs(ref_offset) > 0.05
  echo "void: ref more than 50 mV from 0.6 of the supply"
  quit 1
end

alter vprobe_audio ac = 1
alter vprobe_settle ac = 1
ac dec 20 10 100meg
alter vprobe_audio ac = 0
alter vprobe_settle ac = 0
alter iprobe_audio ac = 1
alter iprobe_settle ac = 1
ac dec 20 10 100meg

let loop_audio = -1/(1-1/(2*(ac1.i(vprobe_audio)*ac2.v(amp_audio)-ac1.v(amp_audio)*ac2.i(vprobe_audio))+ac1.v(amp_audio)+ac2.i(vprobe_audio)))
let loop_settle = -1/(1-1/(2*(ac1.i(vprobe_settle)*ac2.v(amp_settle)-ac1.v(amp_settle)*ac2.i(vprobe_settle))+ac1.v(amp_settle)+ac2.i(vprobe_settle)))
let gain_audio = db(loop_audio)
let gain_settle = db(loop_settle)
let phase_audio = 180/pi*ph(loop_audio)
let phase_settle = 180/pi*ph(loop_settle)
meas ac unity_audio when gain_audio=0 fall=last
meas ac unity_settle when gain_settle=0 fall=last
meas ac phase_at_audio find phase_audio when gain_audio=0 fall=last
meas ac phase_at_settle find phase_settle when gain_settle=0 fall=last
let margin_audio = 180 - abs(phase_at_audio)
let margin_settle = 180 - abs(phase_at_settle)
let phase_margin_deg = margin_settle
if margin_audio < margin_settle
  let phase_margin_deg = margin_audio
end
print margin_audio margin_settle phase_margin_deg
.endc
.end
