* Piewake audio band from the microphone's open-circuit voltage
.include audio_channel.spice

vpressure pressure 0 dc 0 ac 1

.control
op
let rest_offset = v(out) - v(ref)
print v(in) v(xchannel.bufout) v(xchannel.sum) v(out) v(ref) rest_offset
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

* gate element at in and feedback stack, at rest
let in_rest_mv = 1000 * v(in)
let in_element_pa = 1e12 * @n.xchannel.xbuffer.xmr1.nsg13_lv_nmos[ids]
let stack_drop_mv = 1000 * (v(out) - v(xchannel.sum))
let stack_element_pa = 1e12 * @n.xchannel.xfeedback.xstack0.nsg13_lv_pmos[ids]
print in_rest_mv in_element_pa stack_drop_mv stack_element_pa

* 100 points a decade put every corner within 0.02% of a sweep at 1000 (tt_1v20_27)
ac dec 100 1 2meg
let gain = db(v(out)/v(voc))
let gain_in = db(v(in)/v(voc))
let gain_stack = db(v(out)/v(xchannel.bufout))

* A failed meas keeps the vector's old value, so each one starts from a value that no
* measure can give, and a value still there afterwards fails the run.
let unmeasured = 1e30
let gain_1k_db = unmeasured
let in_gain_1k_db = unmeasured
let stack_gain_1k_db = unmeasured
let gain_20_db = unmeasured
let gain_100_db = unmeasured
let gain_20k_db = unmeasured
let in_gain_20_db = unmeasured
let stack_gain_20_db = unmeasured
meas ac gain_1k_db find gain at=1k
meas ac in_gain_1k_db find gain_in at=1k
meas ac stack_gain_1k_db find gain_stack at=1k
meas ac gain_20_db find gain at=20
meas ac gain_100_db find gain at=100
meas ac gain_20k_db find gain at=20k
meas ac in_gain_20_db find gain_in at=20
meas ac stack_gain_20_db find gain_stack at=20
foreach level gain_1k_db in_gain_1k_db stack_gain_1k_db gain_20_db gain_100_db gain_20k_db in_gain_20_db stack_gain_20_db
  if $level >= unmeasured
    echo "void: no $level in the sweep"
    quit 1
  end
end

* corners, 3 dB below each transfer's 1 kHz value
let gain_relative = gain - gain_1k_db
let in_relative = gain_in - in_gain_1k_db
let stack_relative = gain_stack - stack_gain_1k_db
let hp_hz = unmeasured
let lp_hz = unmeasured
let in_hp_hz = unmeasured
let stack_hp_hz = unmeasured
meas ac hp_hz when gain_relative=-3 rise=last from=1 to=1k
meas ac lp_hz when gain_relative=-3 fall=1 from=1k to=2meg
if hp_hz >= unmeasured
  echo "void: no high-pass corner between 1 Hz and 1 kHz"
  quit 1
end
if lp_hz >= unmeasured
  echo "void: no low-pass corner between 1 kHz and 2 MHz"
  quit 1
end

* The two parts of the low edge may lie below the sweep, so they are printed only when found.
meas ac in_hp_hz when in_relative=-3 rise=last from=1 to=1k
meas ac stack_hp_hz when stack_relative=-3 rise=last from=1 to=1k
if in_hp_hz >= unmeasured
  echo "the gate node's transfer stays within 3 dB of its 1 kHz value down to 1 Hz"
end
if stack_hp_hz >= unmeasured
  echo "the stack's transfer stays within 3 dB of its 1 kHz value down to 1 Hz"
end

let g20_db = gain_20_db - gain_1k_db
let g100_db = gain_100_db - gain_1k_db
let g20k_db = gain_20k_db - gain_1k_db
let in20_db = in_gain_20_db - in_gain_1k_db
let stack20_db = stack_gain_20_db - stack_gain_1k_db
print g20_db g100_db g20k_db in20_db stack20_db
.endc
.end
