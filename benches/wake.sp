* Piewake wake from enable through the sequencer, silent and with a 10 kHz tone
* One sequencer wakes three channels: one silent and two with a tone applied from enable in
* opposite phases (10 mV peak, 5 mV in the 26 dB range). A fourth channel wakes silent by control
* edges at the start of the run, the same tone reaches it once it is in audio, and its last 0.5 ms
* gives the tone's steady peak-to-peak. Icarus runs once in a process, so the channels share the
* sequencer.
.include ../spice/piewake_channel.spice
.include ../spice/wake_sequencer.spice
.include mic.spice
.include clocking.spice
.include controls.spice
.param enable_time=10.3u
.param settle_count=100
.param gain_high=0

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}

* The hub stops its clock a few cycles after average falls, so the rest of the run takes long
* steps. Only the sequencer sees the clock.
xhub vdd_dig 0 clk rst_n enable gain_high hub_signals enable_time={enable_time}
+ clock_cycles={min(max(settle_count, 64), 176) + 20} high={gain_high}
xsequencer vdd_dig 0 clk rst_n enable gain_high bias_en settle settle_n range range_n ready average
+ wake_sequencer_cosim settle_count={settle_count}

* silent channel
vquiet quiet 0 0
xmic_silent quiet voc_silent in_silent 0 mic_mems
xsilent vdd 0 in_silent out_silent ref_silent bias_en settle settle_n range range_n average piewake_channel
xload_silent out_silent 0 cap_cmim w=81.6u l=81.6u

* 0.744 Pa at 10 kHz gives 10 mV peak open circuit, halved in the 26 dB range. Both tones start
* from zero at enable, one rising and one falling, so whichever is at its peak when settle falls,
* the other is at its trough.
vtone tone 0 dc 0 sin(0 {0.744/(1+gain_high)} 10k {enable_time})
vopposite opposite 0 dc 0 sin(0 {-0.744/(1+gain_high)} 10k {enable_time})
xmic_tone tone voc_tone in_tone 0 mic_mems
xtone vdd 0 in_tone out_tone ref_tone bias_en settle settle_n range range_n average piewake_channel
xload_tone out_tone 0 cap_cmim w=81.6u l=81.6u
xmic_opposite opposite voc_opposite in_opposite 0 mic_mems
xopposite vdd 0 in_opposite out_opposite ref_opposite bias_en settle settle_n range range_n average piewake_channel
xload_opposite out_opposite 0 cap_cmim w=81.6u l=81.6u

* steady channel
* It is woken from power-down, because beside three powered-down channels ngspice found its audio
* operating point at ss_1v08_m20 with the bias dead. Its tone starts from zero 20 us after its
* fast settle ends, so nothing of the tone is stored at its hand-over.
xcontrols_steady vdd_dig 0 en_steady settle_steady open_steady range_steady range_n_steady average_steady
+ timed_controls enable_time=0.5u settle_end=40.5u high={gain_high}
vsteady steady 0 dc 0 sin(0 {0.744/(1+gain_high)} 10k 60.5u)
xmic_steady steady voc_steady in_steady 0 mic_mems
xsteady vdd 0 in_steady out_steady ref_steady en_steady settle_steady open_steady range_steady range_n_steady
+ average_steady piewake_channel
xload_steady out_steady 0 cap_cmim w=81.6u l=81.6u

.control
save v(out_silent) v(ref_silent) v(out_tone) v(out_opposite) v(out_steady) v(ref_steady) v(voc_tone) v(settle)
tran 0.25u 1.02m 0 0.25u
meas tran release_time when v(settle)=0.5 fall=1
echo "10.3e-6" > enable_time.txt
echo "$&release_time" > release_time.txt
wrdata silent.txt v(out_silent) v(ref_silent)
wrdata tones.txt v(out_tone) v(out_opposite) v(out_steady) v(ref_steady) v(voc_tone)
.endc
.end
