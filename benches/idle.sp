* Piewake supply current, powered down and then enabled with no signal
* The channel starts powered down, is enabled at 50 us, leaves fast settle at 150 us,
* and is read idle from 300 us to 400 us.
.include ../spice/piewake_channel.spice
.include mic.spice
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
vpressure pressure 0 0

xcontrols vdd_dig 0 en settle settle_n range range_n average timed_controls enable_time=50u settle_end=150u

xmic pressure voc in 0 mic_mems
xchannel vdd 0 in out ref en settle settle_n range range_n average piewake_channel
xload out 0 cap_cmim w=81.6u l=81.6u

.control
save i(vsupply) v(out) v(ref) @n.xchannel.xbias.xm1.nsg13_lv_nmos[ids]
tran 0.2u 400u 0 1u
meas tran ipd_avg avg i(vsupply) from=10u to=45u
meas tran iq_avg avg i(vsupply) from=300u to=400u
meas tran out_idle avg v(out) from=300u to=400u
meas tran ref_idle avg v(ref) from=300u to=400u
meas tran core_avg avg @n.xchannel.xbias.xm1.nsg13_lv_nmos[ids] from=300u to=400u

* dead channel
* The core diode XM1 carries 0.70 uA at tt_1v20_27 and 0.50 uA at ss_1v08_m20 (signoff sim idle), so
* 0.2 uA leaves room for the slow corner and still catches a core stuck in its zero state.
let core_ua = core_avg * 1e6
let rest_offset = out_idle - ref_idle
print core_ua rest_offset
if core_ua < 0.2
  echo "void: the bias core carries $&core_ua uA, below the 0.2 uA floor"
  quit 1
end
if abs(rest_offset) > 0.1
  echo "void: out rests $&rest_offset V from ref"
  quit 1
end

let ipd_ua = -ipd_avg * 1e6
let iq_ua = -iq_avg * 1e6
print ipd_ua iq_ua
.endc
.end
