* Piewake supply current, powered down and then enabled with no signal
* The channel starts powered down, is enabled at 50 us, leaves fast settle at 150 us,
* and is read idle from 300 us to 400 us.
.include ../spice/piewake_channel.spice
.include mic.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
vpressure pressure 0 0

* control edges of 5 ns through kit buffers
vrun run_level 0 pwl(0 0 50u 0 50.005u {vdd})
vsettle settle_level 0 pwl(0 0 50u 0 50.005u {vdd} 150u {vdd} 150.005u 0)
vopen open_level 0 pwl(0 {vdd} 50u {vdd} 50.005u 0 150u 0 150.005u {vdd})
rrun run_level run_in 1k
rsettle settle_level settle_in 1k
ropen open_level open_in 1k
xrun en run_in vdd_dig 0 sg13g2_buf_1
xsettle settle settle_in vdd_dig 0 sg13g2_buf_1
xopen settle_n open_in vdd_dig 0 sg13g2_buf_1

xmic pressure voc in 0 mic_mems
xchannel vdd 0 in out ref en settle settle_n piewake_channel
xload out 0 cap_cmim w=81.6u l=81.6u

.control
save i(vsupply) v(out) v(ref)
tran 0.2u 400u 0 1u
meas tran ipd_avg avg i(vsupply) from=10u to=45u
meas tran iq_avg avg i(vsupply) from=300u to=400u
meas tran out_idle avg v(out) from=300u to=400u
meas tran ref_idle avg v(ref) from=300u to=400u
let ipd_ua = -ipd_avg * 1e6
let iq_ua = -iq_avg * 1e6
print ipd_ua iq_ua
.endc
.end
