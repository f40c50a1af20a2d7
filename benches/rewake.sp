* Piewake re-wake after a short and a long power-down, silent, out to 0.5 s after the second wake
.include ../spice/piewake_channel.spice
.include mic.spice

* 20 ms in audio, then power-down for 500 us, as between frames, or for 200 ms. The stack's inner
* nodes keep their charge longest (about 1 s at ss_1v08_m20), then in (30 ms at tt_1v20_27) and
* out (5 ms at ss_1v08_m20). The drift bench's cold start stands for the longest power-down.
.param first_wake=5u
.param sleep=20.005m
.param short_wake=20.505m
.param long_wake=220.005m
.csparam first_wake={first_wake}
.csparam short_wake={short_wake}
.csparam long_wake={long_wake}

* enable and settle through kit buffers
* Power-down gets 5 ns edges too, because a 5 us fall of enable stopped ss_1v08_m20 on a
* time step too small.
.subckt rewake_controls vdd_dig vss en settle settle_n range range_n average params: first_wake=5u sleep=20.005m rewake=20.505m
vrun run_level vss pwl(0 0 {first_wake} 0 {first_wake+5n} {vdd} {sleep} {vdd} {sleep+5n} 0
+ {rewake} 0 {rewake+5n} {vdd})
vsettle settle_level vss pwl(0 0 {first_wake} 0 {first_wake+5n} {vdd} {first_wake+100u} {vdd}
+ {first_wake+100.005u} 0 {rewake} 0 {rewake+5n} {vdd} {rewake+100u} {vdd} {rewake+100.005u} 0)
vopen open_level vss pwl(0 {vdd} {first_wake} {vdd} {first_wake+5n} 0 {first_wake+100u} 0
+ {first_wake+100.005u} {vdd} {rewake} {vdd} {rewake+5n} 0 {rewake+100u} 0 {rewake+100.005u} {vdd})
vrange range_level vss 0
vrange_n range_n_level vss {vdd}
vaverage average_level vss pwl(0 0 {first_wake+16u} 0 {first_wake+16.005u} {vdd} {first_wake+101u} {vdd}
+ {first_wake+101.005u} 0 {rewake+16u} 0 {rewake+16.005u} {vdd} {rewake+101u} {vdd} {rewake+101.005u} 0)
rrun run_level run_in 1k
rrange range_level range_in 1k
rrange_n range_n_level range_n_in 1k
rsettle settle_level settle_in 1k
ropen open_level open_in 1k
raverage average_level average_in 1k
xrun en run_in vdd_dig vss sg13g2_buf_1
xsettle settle settle_in vdd_dig vss sg13g2_buf_1
xopen settle_n open_in vdd_dig vss sg13g2_buf_1
xrange range range_in vdd_dig vss sg13g2_buf_1
xrange_n range_n range_n_in vdd_dig vss sg13g2_buf_1
xaverage average average_in vdd_dig vss sg13g2_buf_1
.ends

vsupply supply 0 {vdd}
vdigital vdd_dig 0 {vdd}
vpressure pressure 0 0

* short power-down
rsupply_short supply vdd_short 1
xcontrols_short vdd_dig 0 en_short settle_short settle_n_short range_short range_n_short average_short rewake_controls
+ first_wake={first_wake} sleep={sleep} rewake={short_wake}
xmic_short pressure voc_short in_short 0 mic_mems
xshort vdd_short 0 in_short out_short ref_short en_short settle_short settle_n_short range_short range_n_short average_short piewake_channel
xload_short out_short 0 cap_cmim w=81.6u l=81.6u

* long power-down
rsupply_long supply vdd_long 1
xcontrols_long vdd_dig 0 en_long settle_long settle_n_long range_long range_n_long average_long rewake_controls
+ first_wake={first_wake} sleep={sleep} rewake={long_wake}
xmic_long pressure voc_long in_long 0 mic_mems
xlong vdd_long 0 in_long out_long ref_long en_long settle_long settle_n_long range_long range_n_long average_long piewake_channel
xload_long out_long 0 cap_cmim w=81.6u l=81.6u

.control
save v(out_short) v(ref_short) v(in_short) v(xshort.xfeedback.pgate)
save v(out_long) v(ref_long) v(in_long) v(xlong.xfeedback.pgate)
let run_end = long_wake + 0.5
tran 1u $&run_end 0 20u

* first wake of the short channel, a cold start under the same controls
let at_1ms = first_wake + 1m
let start = first_wake + 200u
meas tran cold_level find v(out_short) at=$&at_1ms
meas tran cold_ref_level find v(ref_short) at=$&at_1ms
meas tran cold_settle_highest max v(out_short) from=$&start to=$&at_1ms
meas tran cold_settle_lowest min v(out_short) from=$&start to=$&at_1ms

* The offset starts at 1 V, so a failed measure voids the run.
let cold_level_offset = 1
let cold_level_offset = cold_level - cold_ref_level
print cold_level_offset
if abs(cold_level_offset) > 0.1
  echo "void: out lies $&cold_level_offset V from ref 1 ms after the first wake"
  quit 1
end

* largest distance from the 1 ms level, as max(a, b) = (a + b + |a - b|) / 2 with
* a = highest - level and b = level - lowest
let cold_settle_span = cold_settle_highest - cold_settle_lowest
let cold_settle_skew = cold_settle_highest + cold_settle_lowest - 2 * cold_level
let cold_settle_mv = 500 * (cold_settle_span + abs(cold_settle_skew))
print cold_settle_mv

* Every measure and result has a name of its own in each case, so a measure that fails can
* leave no value of the other case behind.
foreach case short long
  let wake = {$case}_wake
  let before = wake - 1u
  let at_1ms = wake + 1m
  let start = wake + 200u
  let stop = wake + 0.5

  * state at the second enable
  meas tran {$case}_pgate_before find v(x{$case}.xfeedback.pgate) at=$&before
  meas tran {$case}_ref_before find v(ref_{$case}) at=$&before
  meas tran {$case}_in_before find v(in_{$case}) at=$&before
  meas tran {$case}_out_before find v(out_{$case}) at=$&before

  * dead channel
  meas tran {$case}_level find v(out_{$case}) at=$&at_1ms
  meas tran {$case}_ref_level find v(ref_{$case}) at=$&at_1ms
  meas tran {$case}_out_end find v(out_{$case}) at=$&stop
  meas tran {$case}_ref_end find v(ref_{$case}) at=$&stop
  let {$case}_level_offset = {$case}_level - {$case}_ref_level
  let {$case}_end_offset = {$case}_out_end - {$case}_ref_end
  print {$case}_level_offset {$case}_end_offset

  * An if sees no {$case} names, so the offsets are copied, over a 1 V start as above.
  let level_offset = 1
  let level_offset = {$case}_level_offset
  if abs(level_offset) > 0.1
    echo "void: out lies $&level_offset V from ref 1 ms after the $case re-wake"
    quit 1
  end
  let end_offset = 1
  let end_offset = {$case}_end_offset
  if abs(end_offset) > 0.1
    echo "void: out rests $&end_offset V from ref at the end after the $case re-wake"
    quit 1
  end

  * settle and drift
  meas tran {$case}_settle_highest max v(out_{$case}) from=$&start to=$&at_1ms
  meas tran {$case}_settle_lowest min v(out_{$case}) from=$&start to=$&at_1ms
  meas tran {$case}_highest max v(out_{$case}) from=$&start to=$&stop
  meas tran {$case}_lowest min v(out_{$case}) from=$&start to=$&stop
  let {$case}_settle_span = {$case}_settle_highest - {$case}_settle_lowest
  let {$case}_settle_skew = {$case}_settle_highest + {$case}_settle_lowest - 2 * {$case}_level
  let {$case}_settle_mv = 500 * ({$case}_settle_span + abs({$case}_settle_skew))
  let {$case}_span = {$case}_highest - {$case}_lowest
  let {$case}_skew = {$case}_highest + {$case}_lowest - 2 * {$case}_level
  let {$case}_drift_mv = 500 * ({$case}_span + abs({$case}_skew))
  print {$case}_settle_mv {$case}_drift_mv
end
.endc
.end
