* slew: OTA in the inverting capacitive amplifier, large input steps, 10 pF load

* bias replica: one nbias unit fed from the supply through rppd (about 1 uA at tt)
XRB vdd nbias vss rppd w=0.5u l=1700u b=0
XMB nbias nbias vss vss sg13_lv_nmos w=10u l=1u

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* ref at 0.6 of the supply, with its bypass
XRT vdd ref vss rppd w=0.5u l=46u b=0
XRL ref vss vss rppd w=0.5u l=69u b=0
XCR1 ref vss cap_cmim w=60u l=60u
XCR2 ref vss cap_cmim w=60u l=60u

* input: steps of 0.12 V away from rest and back, 10 ns edges, through 1 kohm
Vin src 0 PWL(0 {0.5*vdd} 2u {0.5*vdd} 2.01u {0.5*vdd-0.12} 7u {0.5*vdd-0.12} 7.01u {0.5*vdd} 12u {0.5*vdd} 12.01u {0.5*vdd+0.12} 17u {0.5*vdd+0.12})
XRS src bufout vss rppd w=2u l=7.7u b=0

* Cin (11 pF) and Cf (1 pF)
XCI1 bufout sum cap_cmim w=60u l=61u
XCI2 bufout sum cap_cmim w=60u l=61u
XCF out sum cap_cmim w=25.8u l=25.8u
* DC path across Cf, about 10 Mohm (tau 10 us against edges under 1 us)
XRF out sum vss rppd w=0.5u l=19200u b=0

* load, 10 pF
XCL1 out vss cap_cmim w=57.7u l=57.7u
XCL2 out vss cap_cmim w=57.7u l=57.7u

xota vdd vss ref sum out nbias piewake_ota

.save v(out) v(ref) v(xota.tail)
.tran 5n 17u

.control
run

* rest before each step, and the far end of each step
meas tran v_rest1 avg v(out) from=1.5u to=2u
meas tran v_high max v(out) from=2u to=7u
meas tran v_rest2 avg v(out) from=11.5u to=12u
meas tran v_low min v(out) from=12u to=17u
let span_rise = v_high - v_rest1
let span_fall = v_rest2 - v_low
let r30 = v_rest1 + 0.3*span_rise
let r70 = v_rest1 + 0.7*span_rise
let f70 = v_low + 0.7*span_fall
let f30 = v_low + 0.3*span_fall

* a run whose output never left its rest level is void
if (span_rise < 0.15) | (span_fall < 0.15)
  echo "slew: output step too small, run void"
  quit 1
end

meas tran t_r30 when v(out)=$&r30 rise=1 from=2u to=7u
meas tran t_r70 when v(out)=$&r70 rise=1 from=2u to=7u
meas tran t_f70 when v(out)=$&f70 fall=1 from=12u to=17u
meas tran t_f30 when v(out)=$&f30 fall=1 from=12u to=17u
let sr_rise = 0.4*span_rise/(t_r70 - t_r30)/1e6
let sr_fall = 0.4*span_fall/(t_f30 - t_f70)/1e6
let t_mid_rise = (t_r30 + t_r70)/2
let t_mid_fall = (t_f30 + t_f70)/2
meas tran tail_rise find v(xota.tail) at=$&t_mid_rise
meas tran tail_fall find v(xota.tail) at=$&t_mid_fall

let slew_v_per_us = min(sr_rise, sr_fall)
let tail_v = min(tail_rise, tail_fall)
echo "slew_rise_v_per_us = $&sr_rise"
echo "slew_fall_v_per_us = $&sr_fall"
echo "slew_v_per_us = $&slew_v_per_us"
echo "tail_v = $&tail_v"
echo "out_rest_v = $&v_rest1"
.endc
.end
