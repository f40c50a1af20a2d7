* Piewake audio band from the microphone's open-circuit voltage, in both gain ranges
.include audio_channel.spice

vpressure pressure 0 dc 0 ac 1

.control
* Figures of the 26 dB range carry _high before their unit.
foreach high 0 1
  set hz = _hz
  set db = _db
  set mv = _mv
  set pa = _pa
  set volt = _v
  if $high = 1
    set hz = _high_hz
    set db = _high_db
    set mv = _high_mv
    set pa = _high_pa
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

  * gate element at in and feedback stack, at rest
  let in_rest$mv = 1000 * v(in)
  let in_element$pa = 1e12 * @n.xchannel.xbuffer.xmr1.nsg13_lv_nmos[ids]
  let stack_drop$mv = 1000 * (v(out) - v(xchannel.sum))
  let stack_element$pa = 1e12 * @n.xchannel.xfeedback.xstack0.nsg13_lv_pmos[ids]
  print in_rest$mv in_element$pa stack_drop$mv stack_element$pa

  * 100 points a decade put every corner within 0.02% of a sweep at 1000 (tt_1v20_27)
  ac dec 100 1 2meg
  let gain = db(v(out)/v(voc))
  let gain_in = db(v(in)/v(voc))
  let gain_stack = db(v(out)/v(xchannel.bufout))

  * A failed meas keeps the vector's old value, so each one starts from a value that no
  * measure can give, and a value still there afterwards fails the run.
  let unmeasured = 1e30
  let gain_1k$db = unmeasured
  let in_gain_1k$db = unmeasured
  let stack_gain_1k$db = unmeasured
  let gain_20$db = unmeasured
  let gain_100$db = unmeasured
  let gain_20k$db = unmeasured
  let in_gain_20$db = unmeasured
  let stack_gain_20$db = unmeasured
  meas ac gain_1k$db find gain at=1k
  meas ac in_gain_1k$db find gain_in at=1k
  meas ac stack_gain_1k$db find gain_stack at=1k
  meas ac gain_20$db find gain at=20
  meas ac gain_100$db find gain at=100
  meas ac gain_20k$db find gain at=20k
  meas ac in_gain_20$db find gain_in at=20
  meas ac stack_gain_20$db find gain_stack at=20
  foreach level gain_1k$db in_gain_1k$db stack_gain_1k$db gain_20$db gain_100$db gain_20k$db in_gain_20$db stack_gain_20$db
    if $level >= unmeasured
      echo "void: no $level in the sweep"
      quit 1
    end
  end

  * corners, 3 dB below each transfer's 1 kHz value
  let gain_relative = gain - gain_1k$db
  let in_relative = gain_in - in_gain_1k$db
  let stack_relative = gain_stack - stack_gain_1k$db
  let hp$hz = unmeasured
  let lp$hz = unmeasured
  let in_hp$hz = unmeasured
  let stack_hp$hz = unmeasured
  meas ac hp$hz when gain_relative=-3 rise=last from=1 to=1k
  meas ac lp$hz when gain_relative=-3 fall=1 from=1k to=2meg
  if hp$hz >= unmeasured
    echo "void: no high-pass corner between 1 Hz and 1 kHz, gain_high=$high"
    quit 1
  end
  if lp$hz >= unmeasured
    echo "void: no low-pass corner between 1 kHz and 2 MHz, gain_high=$high"
    quit 1
  end

  * The two parts of the low edge may lie below the sweep, so they are printed only when found.
  meas ac in_hp$hz when in_relative=-3 rise=last from=1 to=1k
  meas ac stack_hp$hz when stack_relative=-3 rise=last from=1 to=1k
  if in_hp$hz >= unmeasured
    echo "the gate node's transfer stays within 3 dB of its 1 kHz value down to 1 Hz, gain_high=$high"
  end
  if stack_hp$hz >= unmeasured
    echo "the stack's transfer stays within 3 dB of its 1 kHz value down to 1 Hz, gain_high=$high"
  end

  let g20$db = gain_20$db - gain_1k$db
  let g100$db = gain_100$db - gain_1k$db
  let g20k$db = gain_20k$db - gain_1k$db
  let in20$db = in_gain_20$db - in_gain_1k$db
  let stack20$db = stack_gain_20$db - stack_gain_1k$db
  print g20$db g100$db g20k$db in20$db stack20$db
end
.endc
.end
