* Channel in audio from its operating point, microphone on `pressure`
* The deck that includes this defines the source vpressure.
.include ../spice/piewake_channel.spice
.include mic.spice
.include controls.spice
.param gain_high=0

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}

xmic pressure voc in 0 mic_mems
xcontrols vdd_dig 0 en settle settle_n range range_n average static_controls settling=0 high={gain_high}
xchannel vdd 0 in out ref en settle settle_n range range_n average piewake_channel
xload out 0 cap_cmim w=81.6u l=81.6u

* The loop's operating point can fall into a latched solution without a hint.
.nodeset v(out)={0.6*vdd} v(xchannel.sum)={0.6*vdd} v(ref)={0.6*vdd}
