* Piewake OTA tail current with the inputs equal and fully switched, in the channel's feedback network
* benches/adaptive.py runs this deck after the run's header and netlist, with TAIL_SINKS replaced by
* the currents of the OTA's devices between tail and foot, because the extracted OTA renumbers them.
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}

* real bias and feedback network, audio configuration
xcontrols vdd_dig 0 en settle settle_n range range_n average static_controls settling=0
xbias vdd 0 en settle pbias nbias rbias piewake_bias
xfeedback vdd 0 bufout sum out ref settle settle_n en rbias nbias range range_n average piewake_feedback
* inp from the divider level through the divider's 29 kohm
* The pair switches fully only in fast settle, where the bypass holds ref on the divider. Left on
* the ref filter alone, the fully switched pair drew nA from ref and pulled it 0.15 V down within
* 5 us at ss_1v08_m20.
xota vdd 0 inp sum out nbias piewake_ota
xinp_source level inp 0 rppd w=1u l=115u b=0
xload out 0 cap_cmim w=81.6u l=81.6u

* bufout held at its rest level through about the buffer's output resistance
vbuffer buffer_level 0 {0.5*vdd}
xbuffer buffer_level bufout 0 rppd w=2u l=7.7u b=0

* sum from the same level: equal, then 0.3 V below, then 0.3 V above, 100 ns edges, through 10 kohm
vlevel level 0 {0.6*vdd}
vin src level pwl(0 0 20u 0 20.1u -0.3 40u -0.3 40.1u 0.3 60u 0.3)
xsource src sum 0 rppd w=0.5u l=19.2u b=0

.control
save v(out) v(inp) v(sum) v(nbias) v(xota.tail) v(xota.foot) TAIL_PROBES
op
print v(nbias) v(sum) v(out) v(inp)
if v(nbias) < 0.05
  echo "void: nbias below 50 mV, bias dead"
  quit 1
end

tran 20n 60u

* the tail node takes the tail device and both injectors
let itail = TAIL_SINKS
meas tran i_idle avg itail from=15u to=20u
meas tran i_full_1 avg itail from=35u to=40u
meas tran i_full_2 avg itail from=55u to=60u
meas tran tail_1 avg v(xota.tail) from=35u to=40u
meas tran tail_2 avg v(xota.tail) from=55u to=60u
let tail_above_foot = v(xota.tail) - v(xota.foot)
meas tran tail_margin min tail_above_foot from=15u to=60u

* a tail that carries nothing, or that does not grow, makes A meaningless
if (i_idle < 1e-7) | (min(i_full_1, i_full_2) < i_idle) | (tail_margin <= 0)
  echo "void: tail current missing or not growing, or tail not above foot"
  quit 1
end

* the worse polarity is the one with the larger full current
let i_full = max(i_full_1, i_full_2)
let a_gain = 1 - i_idle/i_full
let i_idle_ua = i_idle*1e6
let i_full_ua = i_full*1e6
let a_sum_low = 1 - i_idle/i_full_1
let a_sum_high = 1 - i_idle/i_full_2
let tail_v = min(tail_1, tail_2)
echo "a_gain = $&a_gain"
echo "a_sum_low = $&a_sum_low"
echo "a_sum_high = $&a_sum_high"
echo "i_idle_ua = $&i_idle_ua"
echo "i_full_ua = $&i_full_ua"
echo "tail_v = $&tail_v"
.endc
.end
