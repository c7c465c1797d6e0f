* load_step_wave: waveforms of the load_step bench, with and without the sink, for the datasheet
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.include $ROOT/benches/no_sink.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

* VIN ramps up in the run itself, as in load_step
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
cload vout 0 {cload}

* the load_step edges: 0.1 to 10 mA at 40 us, 10 to 0.1 mA at 100 us
xload vout load_set load
vload load_set 0 pwl(0 100u 40u 100u 41u 10m 60u 10m 61u 0 80u 0 81u 10m 100u 10m 101u 100u 120u 100u 121u 1m 140u 1m)

* regulator without the sink
rsupply_bare supply vin_bare 1
rreference_bare reference vref_bare 10k noisy=0
xbare vin_bare 0 vout_bare vref_bare trim3 trim2 trim1 trim0 murlo_no_sink
cload_bare vout_bare 0 {cload}
xload_bare vout_bare load_set load

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vout_bare) v(load_set)
tran 2n 140u 0 20n

* load current: 1 V on SET is 1 A
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(vout_bare) v(load_set)

* as in load_step: each edge against the 2 us before it and the end of the 20 us after it
let before = -1
let final = -1
let lowest = -1
let lowest_bare = -1
let before_bare = -1
let final_bare = -1
meas tran before avg v(vout) from=38u to=40u
meas tran final avg v(vout) from=58u to=60u
meas tran lowest min v(vout) from=40u to=60u
meas tran before_bare avg v(vout_bare) from=38u to=40u
meas tran final_bare avg v(vout_bare) from=58u to=60u
meas tran lowest_bare min v(vout_bare) from=40u to=60u
let upper = before
if final > before
  let upper = final
end
let upper_bare = before_bare
if final_bare > before_bare
  let upper_bare = final_bare
end
* no figure unless every measure gave a value and both outputs regulated before the edge
if (before > 0) & (final > 0) & (lowest > 0) & (before_bare > 0) & (final_bare > 0) & (lowest_bare > 0) & (abs(before - 1.2) < 0.072) & (abs(before_bare - 1.2) < 0.072)
  let undershoot = 1000 * (upper - lowest)
  let undershoot_bare = 1000 * (upper_bare - lowest_bare)
  echo "undershoot_mv = $&undershoot"
  echo "undershoot_no_sink_mv = $&undershoot_bare"
end

let before = -1
let final = -1
let highest = -1
let before_bare = -1
let final_bare = -1
let highest_bare = -1
meas tran before avg v(vout) from=98u to=100u
meas tran final avg v(vout) from=118u to=120u
meas tran highest max v(vout) from=100u to=120u
meas tran before_bare avg v(vout_bare) from=98u to=100u
meas tran final_bare avg v(vout_bare) from=118u to=120u
meas tran highest_bare max v(vout_bare) from=100u to=120u
let lower = before
if final < before
  let lower = final
end
let lower_bare = before_bare
if final_bare < before_bare
  let lower_bare = final_bare
end
if (before > 0) & (final > 0) & (highest > 0) & (before_bare > 0) & (final_bare > 0) & (highest_bare > 0) & (abs(before - 1.2) < 0.072) & (abs(before_bare - 1.2) < 0.072)
  let overshoot = 1000 * (highest - lower)
  let overshoot_bare = 1000 * (highest_bare - lower_bare)
  echo "overshoot_mv = $&overshoot"
  echo "overshoot_no_sink_mv = $&overshoot_bare"
end
.endc
.end
