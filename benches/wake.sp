* Piewake wake from enable through the sequencer, silent and with a 10 kHz tone
* One sequencer wakes two channels side by side: one silent, one with a tone applied from
* enable (10 mV peak, 5 mV in the 26 dB range). Icarus runs once in a process, so the two
* cases share the sequencer.
.include ../spice/piewake_channel.spice
.include ../spice/wake_sequencer.spice
.include mic.spice
.include clocking.spice
.param enable_time=10.3u
.param settle_count=100
.param gain_high=0

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}

* The hub stops its clock after 250 cycles, after ready at the longest settle count (176), so
* the rest of the run takes long steps. Only the sequencer sees the clock.
xhub vdd_dig 0 clk rst_n enable gain_high hub_signals enable_time={enable_time} clock_cycles=250 high={gain_high}
xsequencer vdd_dig 0 clk rst_n enable gain_high bias_en settle settle_n range range_n ready wake_sequencer_cosim settle_count={settle_count}

* silent channel
vquiet quiet 0 0
xmic_silent quiet voc_silent in_silent 0 mic_mems
xsilent vdd 0 in_silent out_silent ref_silent bias_en settle settle_n range range_n piewake_channel
xload_silent out_silent 0 cap_cmim w=81.6u l=81.6u

* 0.744 Pa at 10 kHz gives 10 mV peak open circuit, halved in the 26 dB range
vtone tone 0 dc 0 sin(0 {0.744/(1+gain_high)} 10k {enable_time})
xmic_tone tone voc_tone in_tone 0 mic_mems
xtone vdd 0 in_tone out_tone ref_tone bias_en settle settle_n range range_n piewake_channel
xload_tone out_tone 0 cap_cmim w=81.6u l=81.6u

.control
save v(out_silent) v(ref_silent) v(out_tone) v(voc_tone)
tran 0.25u 1.02m 0 0.25u
meas tran tone_peak max v(voc_tone) from=0.5m to=1m
echo "10.3e-6" > enable_time.txt
wrdata silent.txt v(out_silent) v(ref_silent)
wrdata tone.txt v(out_tone)
.endc
.end
