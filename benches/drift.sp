* Piewake output drift after wake, silent, out to 0.5 s
* The channel is woken by control edges in place of the sequencer, so the run can take long
* steps once the clock would be idle. The figure is the largest distance of out from its
* level at 1 ms after enable, from 200 us after enable to the end.
.include ../spice/piewake_channel.spice
.include mic.spice
.include controls.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vdigital vdd_dig 0 {vdd}
vpressure pressure 0 0
.param gain_high=0

xcontrols vdd_dig 0 en settle settle_n range range_n average timed_controls enable_time=5u settle_end=105u high={gain_high}

xmic pressure voc in 0 mic_mems
xchannel vdd 0 in out ref en settle settle_n range range_n average piewake_channel
xload out 0 cap_cmim w=81.6u l=81.6u

.control
save v(out) v(ref) v(in)
tran 1u 0.5 0 20u
meas tran level find v(out) at=1.005m
meas tran highest max v(out) from=205u to=0.5
meas tran lowest min v(out) from=205u to=0.5
meas tran out_end find v(out) at=0.5
meas tran ref_end find v(ref) at=0.5
meas tran in_end find v(in) at=0.5
meas tran ref_level find v(ref) at=1.005m

* dead channel
let level_offset = level - ref_level
let end_offset = out_end - ref_end
print level_offset end_offset in_end
if abs(level_offset) > 0.1
  echo "void: out lies $&level_offset V from ref 1 ms after enable"
  quit 1
end
if abs(end_offset) > 0.1
  echo "void: out rests $&end_offset V from ref at the end"
  quit 1
end

let above = highest - level
let below = level - lowest
let drift_mv = 1000 * below
if above > below
  let drift_mv = 1000 * above
end
print drift_mv
.endc
.end
