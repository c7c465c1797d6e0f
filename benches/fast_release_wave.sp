* fast_release_wave: the fast_release edge with and without the sink, for the datasheet
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.include $ROOT/benches/no_sink.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

* VIN, step guard and load as in fast_release
vsupply supply 0 dc {vdd} pwl(0 0 5u {vdd})
rsupply supply vin 1
vstep_guard step_guard 0 pulse(0 1 0 25n 25n 25n 100n 100)
rstep_guard step_guard 0 1k
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
cload vout 0 {cload}
xload vout load_set load
vload load_set 0 pwl(0 {iload} 15u {iload} 15.1u 100u 22u 100u)

* regulator without the sink
rsupply_bare supply vin_bare 1
rreference_bare reference vref_bare 10k noisy=0
xbare vin_bare 0 vout_bare vref_bare trim3 trim2 trim1 trim0 murlo_no_sink
cload_bare vout_bare 0 {cload}
xload_bare vout_bare load_set load

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
save v(vout) v(vout_bare) v(load_set) @n.xdut.xloops.xsink.xmsink.nsg13_hv_nmos[ids]
tran 1n 22u 0 10n
let sink = abs(@n.xdut.xloops.xsink.xmsink.nsg13_hv_nmos[ids])

* load current: 1 V on SET is 1 A
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(vout_bare) v(load_set) sink

let before = -1
let final = -1
let peak = -1
let before_bare = -1
let final_bare = -1
let peak_bare = -1
meas tran before avg v(vout) from=14u to=15u
meas tran final avg v(vout) from=21u to=22u
meas tran peak max v(vout) from=15u to=22u
meas tran before_bare avg v(vout_bare) from=14u to=15u
meas tran final_bare avg v(vout_bare) from=21u to=22u
meas tran peak_bare max v(vout_bare) from=15u to=22u
* no figure unless every measure gave a value and both outputs regulated before the edge
if (before > 0) & (final > 0) & (peak > 0) & (before_bare > 0) & (final_bare > 0) & (peak_bare > 0) & (abs(before - 1.2) < 0.072) & (abs(before_bare - 1.2) < 0.072)
  let overshoot = 1000 * (peak - final)
  let overshoot_bare = 1000 * (peak_bare - final_bare)
  echo "overshoot_mv = $&overshoot"
  echo "overshoot_no_sink_mv = $&overshoot_bare"
  echo "peak_v = $&peak"
  echo "peak_no_sink_v = $&peak_bare"
end
.endc
.end
