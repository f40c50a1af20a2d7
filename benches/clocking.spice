* Hub clock, reset, wake request and range, 5 ns edges
* enable rises at {enable_time}, off the clock's edges on purpose. The clock stops after
* {clock_cycles} cycles, or runs on when it is 0. gain_high is static at {high}.
* The clock reaches the sequencer's input bridge through its 1k source and a pin's load alone,
* because a kit buffer there would cost about 50 time steps an edge, most of a wake run, and it
* drives nothing analog. The other lines go through kit buffers.
.subckt hub_signals vdd_dig vss clk rst_n enable gain_high params: enable_time=10.3u clock_cycles=0 high=0
vclock clock_level vss pulse(0 {vdd} 0.5u 5n 5n 495n 1u {clock_cycles})
vreset reset_level vss pwl(0 0 2u 0 2.005u {vdd})
vwake wake_level vss pwl(0 0 {enable_time} 0 {enable_time+5n} {vdd})
vgain gain_level vss {high*vdd}
rclock clock_level clk 1k
rreset reset_level reset_in 1k
rwake wake_level wake_in 1k
rgain gain_level gain_in 1k
cclock clk vss 20f
xreset rst_n reset_in vdd_dig vss sg13g2_buf_1
xwake enable wake_in vdd_dig vss sg13g2_buf_1
xgain gain_high gain_in vdd_dig vss sg13g2_buf_1
.ends
