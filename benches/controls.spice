* Channel controls through kit buffers on the digital supply
* Static levels for the benches that start from an operating point. high=1 selects the
* 26 dB range, and averaging=1 puts Cin's plate on its averaging element, as in the later part
* of fast settle.
.subckt static_controls vdd_dig vss en settle settle_n range range_n average params: settling=0 high=0 averaging=0
vrun run_level vss {vdd}
vsettle settle_level vss {settling*vdd}
vopen open_level vss {(1-settling)*vdd}
vrange range_level vss {high*vdd}
vrange_n range_n_level vss {(1-high)*vdd}
vaverage average_level vss {averaging*vdd}
rrun run_level run_in 1k
rsettle settle_level settle_in 1k
ropen open_level open_in 1k
rrange range_level range_in 1k
rrange_n range_n_level range_n_in 1k
raverage average_level average_in 1k
xrun en run_in vdd_dig vss sg13g2_buf_1
xsettle settle settle_in vdd_dig vss sg13g2_buf_1
xopen settle_n open_in vdd_dig vss sg13g2_buf_1
xrange range range_in vdd_dig vss sg13g2_buf_1
xrange_n range_n range_n_in vdd_dig vss sg13g2_buf_1
xaverage average average_in vdd_dig vss sg13g2_buf_1
.ends

* Timed levels for the benches that wake the channel without the sequencer: enable at
* {enable_time}, fast settle until {settle_end}, 5 ns edges. The range is taken at enable, as the
* sequencer takes it, and idles at 20 dB in power-down. average follows the sequencer's, from
* 16 us into fast settle to 1 us after it.
.subckt timed_controls vdd_dig vss en settle settle_n range range_n average params: enable_time=5u settle_end=105u high=0
vrun run_level vss pwl(0 0 {enable_time} 0 {enable_time+5n} {vdd})
vsettle settle_level vss pwl(0 0 {enable_time} 0 {enable_time+5n} {vdd} {settle_end} {vdd} {settle_end+5n} 0)
vopen open_level vss pwl(0 {vdd} {enable_time} {vdd} {enable_time+5n} 0 {settle_end} 0 {settle_end+5n} {vdd})
vrange range_level vss pwl(0 0 {enable_time} 0 {enable_time+5n} {high*vdd})
vrange_n range_n_level vss pwl(0 {vdd} {enable_time} {vdd} {enable_time+5n} {(1-high)*vdd})
vaverage average_level vss pwl(0 0 {enable_time+16u} 0 {enable_time+16.005u} {vdd} {settle_end+1u} {vdd} {settle_end+1.005u} 0)
rrun run_level run_in 1k
rsettle settle_level settle_in 1k
ropen open_level open_in 1k
rrange range_level range_in 1k
rrange_n range_n_level range_n_in 1k
raverage average_level average_in 1k
xrun en run_in vdd_dig vss sg13g2_buf_1
xsettle settle settle_in vdd_dig vss sg13g2_buf_1
xopen settle_n open_in vdd_dig vss sg13g2_buf_1
xrange range range_in vdd_dig vss sg13g2_buf_1
xrange_n range_n range_n_in vdd_dig vss sg13g2_buf_1
xaverage average average_in vdd_dig vss sg13g2_buf_1
.ends
