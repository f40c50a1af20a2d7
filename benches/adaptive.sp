* adaptive: OTA tail current with the inputs equal and fully switched, 10 pF load

* bias replica: one nbias unit fed from the supply through rppd (about 1 uA at tt)
XRB vdd nbias vss rppd w=0.5u l=1700u b=0
XMB nbias nbias vss vss sg13_lv_nmos w=10u l=1u

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* inp at 0.6 of the supply from an rppd divider
XRT vdd ref vss rppd w=0.5u l=46u b=0
XRL ref vss vss rppd w=0.5u l=69u b=0
XCR1 ref vss cap_cmim w=60u l=60u

* inn: equal, then 0.3 V below, then 0.3 V above, 100 ns edges through 10 kohm
Vin src 0 PWL(0 {0.6*vdd} 20u {0.6*vdd} 20.1u {0.6*vdd-0.3} 40u {0.6*vdd-0.3} 40.1u {0.6*vdd+0.3} 60u {0.6*vdd+0.3})
XRS src inn vss rppd w=0.5u l=19.2u b=0

* load, 10 pF
XCL1 out vss cap_cmim w=57.7u l=57.7u
XCL2 out vss cap_cmim w=57.7u l=57.7u

xota vdd vss ref inn out nbias piewake_ota

* the tail node takes the tail device and both injectors
.save v(xota.tail) v(ref) v(inn) @n.xota.xm5.nsg13_lv_nmos[ids] @n.xota.xn1i.nsg13_lv_nmos[ids] @n.xota.xn2i.nsg13_lv_nmos[ids]
.tran 20n 60u

.control
run
let itail = @n.xota.xm5.nsg13_lv_nmos[ids] + @n.xota.xn1i.nsg13_lv_nmos[ids] + @n.xota.xn2i.nsg13_lv_nmos[ids]

meas tran i_idle avg itail from=15u to=20u
meas tran i_full_1 avg itail from=35u to=40u
meas tran i_full_2 avg itail from=55u to=60u
meas tran tail_1 avg v(xota.tail) from=35u to=40u
meas tran tail_2 avg v(xota.tail) from=55u to=60u

* the worse polarity is the one with the larger full current
let i_full = max(i_full_1, i_full_2)
let a_gain = 1 - i_idle/i_full
let i_idle_ua = i_idle*1e6
let i_full_ua = i_full*1e6
let tail_v = min(tail_1, tail_2)

* a tail that carries nothing, or that does not grow, makes A meaningless
if (i_idle < 1e-7) | (min(i_full_1, i_full_2) < i_idle)
  echo "adaptive: tail current missing or not growing, run void"
  quit 1
end

echo "a_gain = $&a_gain"
echo "i_idle_ua = $&i_idle_ua"
echo "i_full_ua = $&i_full_ua"
echo "tail_v = $&tail_v"
.endc
.end
