* Piewake channel
.subckt piewake_channel vdd vss in out ref en settle settle_n range range_n average

xbias vdd vss en settle pbias nbias rbias piewake_bias
xbuffer vdd vss in bufout pbias rbias piewake_buffer
xfeedback vdd vss bufout sum out ref settle settle_n en rbias nbias range range_n average piewake_feedback
xota vdd vss ref sum out nbias piewake_ota

* wire loads between blocks
cwire_in in vss 3f
cwire_bufout bufout vss 8f
cwire_sum sum vss 5f
cwire_out out vss 8f
cwire_ref ref vss 5f
cwire_pbias pbias vss 5f
cwire_nbias nbias vss 10f
cwire_rbias rbias vss 10f
cwire_range range vss 3f
cwire_range_n range_n vss 3f
cwire_average average vss 3f
.ends
