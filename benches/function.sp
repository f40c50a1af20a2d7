* Piewake woken by its sequencer amplifies a 1 kHz speech-level tone
.include ../spice/piewake_channel.spice
.include ../spice/wake_sequencer.spice
.include mic.spice
.include clocking.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
.param gain_high=0

* The hub stops its clock after 120 cycles, after average has fallen, so the audio part of the run
* takes long steps. Only the sequencer sees the clock, and it holds audio without one.
xhub vdd_dig 0 clk rst_n enable gain_high hub_signals enable_time=10.3u clock_cycles=120 high={gain_high}

* 0.24 Pa gives 3 mV peak open circuit
vpressure pressure 0 dc 0 sin(0 0.24 1k 10.3u)
xmic pressure voc in 0 mic_mems
xsequencer vdd_dig 0 clk rst_n enable gain_high bias_en settle settle_n range range_n ready average wake_sequencer_cosim settle_count=100
xchannel vdd 0 in out ref bias_en settle settle_n range range_n average piewake_channel
xload out 0 cap_cmim w=81.6u l=81.6u

.control
save v(out) v(voc) v(ref) v(ready)
tran 0.5u 2.32m 0 0.5u
meas tran ready_time when v(ready)=0.6 rise=1

* Two cycles from 0.3 ms. The fit in figures.py removes the level stored on Cin at
* hand-over and the drift after wake, which decay over milliseconds.
echo "0.3e-3 2" > window.txt
wrdata function.txt v(out) v(voc) v(ref)
.endc
.end
