* Piewake distortion for a 20 mV peak input at 1 kHz
.include ../spice/piewake_channel.spice
.include mic.spice
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
* 1.6 Pa gives 20 mV peak open circuit
vpressure pressure 0 dc 0 sin(0 1.6 1k)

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
tran 1u 10m 0 1u
meas tran out_peak max v(out) from=8m to=10m
meas tran out_trough min v(out) from=8m to=10m
echo "8e-3 2" > window.txt
wrdata thd.txt v(out) v(voc)
.endc
.end
