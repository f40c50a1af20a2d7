* Piewake woken by its sequencer while a loud 1 kHz tone is at its peak
* The tone starts before enable, as speech would, and is at its peak when settle falls at
* 250.5 us, where Cin stores it.
.include ../spice/piewake_channel.spice
.include ../spice/wake_sequencer.spice
.include mic.spice
.include clocking.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}

* settle falls 102 cycles after the first clock edge that follows enable
xhub vdd_dig 0 clk rst_n enable gain_high hub_signals enable_time=148.3u clock_cycles=400

* 1.6 Pa gives 20 mV peak open circuit. The tone starts from zero, because a pressure held at
* the operating point would deflect the model's membrane as if it were static.
vpressure pressure 0 dc 0 sin(0 1.6 1k 0.5u)
xmic pressure voc in 0 mic_mems
xsequencer vdd_dig 0 clk rst_n enable gain_high bias_en settle settle_n range range_n ready average wake_sequencer_cosim settle_count=100
xchannel vdd 0 in out ref bias_en settle settle_n range range_n average piewake_channel
xload out 0 cap_cmim w=81.6u l=81.6u

.control
save v(out) v(voc) v(ref) v(settle)
tran 0.5u 2.35m 0 0.5u
meas tran release_time when v(settle)=0.5 fall=1
meas tran voc_release find v(voc) at=release_time
let voc_release_mv = 1000 * voc_release
print voc_release_mv
echo "$&release_time" > release_time.txt
wrdata handover.txt v(out) v(voc) v(ref)
.endc
.end
