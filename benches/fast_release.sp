* fast_release: iload to 0.1 mA in 100 ns at 15 us, judged in the 7 us after the edge;
* the matching rise back to iload at 22 us, printed and not held
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

* VIN ramps up in the run itself, as in load_step, but over 5 us, so that a start-up into 10 mA
* has settled by the edge. The record is short, so that the rows fit in CI.
vsupply supply 0 dc {vdd} pwl(0 0 5u {vdd})
rsupply supply vin 1

* step guard for the VIN ramp, as in load_step, for the first 10 us
vstep_guard step_guard 0 pulse(0 1 0 25n 25n 25n 100n 100)
rstep_guard step_guard 0 1k
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
cload vout 0 {cload}

xload vout load_set load
vload load_set 0 pwl(0 {iload} 15u {iload} 15.1u 100u 22u 100u 22.1u {iload} 25u {iload})

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
save v(vout) v(xdut.xloops.xsink.drive) @n.xdut.xloops.xsink.xmsink.nsg13_hv_nmos[ids]
* 10 ns steps at most, checked against a 1 ns run (design notes, Fast release bench)
tran 1n 25u 0 10n
let settled_ok = 1

* before the edge: regulating and still
let before = -1
let early = -1
let final = -1
let peak = -1
let lowest = -1
meas tran early avg v(vout) from=13u to=14u
meas tran before avg v(vout) from=14u to=15u
meas tran final avg v(vout) from=21u to=22u
meas tran peak max v(vout) from=15u to=22u
meas tran lowest min v(vout) from=15.1u to=22u
let rise_lowest = -1
meas tran rise_lowest min v(vout) from=22u to=25u
if before < 0 | early < 0 | final < 0 | peak < 0 | lowest < 0 | rise_lowest < 0
  echo "fast_release: a measure failed"
  let settled_ok = 0
end
if abs(before - 1.2) > 0.072 | abs(before - early) > 0.001
  echo "fast_release: VOUT is $&before V before the edge and moved $&early to $&before V in the us before it"
  let settled_ok = 0
end
if abs(final - 1.2) > 0.072
  echo "fast_release: VOUT settles at $&final V, outside the regulation window"
  let settled_ok = 0
end

* the last time VOUT leaves the 1% band, from the start of the edge
let band = 0.01 * final
let deviation = abs(v(vout) - final)
let left_band = -1
meas tran left_band when deviation=$&band cross=last from=15u to=22u
if left_band < 0
  let settle = 0
else
  let settle = (left_band - 15e-6) * 1e6
end

let sink = abs(@n.xdut.xloops.xsink.xmsink.nsg13_hv_nmos[ids])
let sink_peak = -1
let drive_peak = -1
meas tran sink_peak max sink from=15u to=22u
meas tran drive_peak max v(xdut.xloops.xsink.drive) from=15u to=22u

if settled_ok > 0
  let overshoot_mv = 1000 * (peak - final)
  let undershoot_mv = 1000 * (final - lowest)
  let sink_peak_ma = 1000 * sink_peak
  let rise_undershoot_mv = 1000 * (final - rise_lowest)
  echo "peak_v = $&peak"
  echo "overshoot_mv = $&overshoot_mv"
  echo "undershoot_mv = $&undershoot_mv"
  echo "settle_us = $&settle"
  echo "sink_peak_ma = $&sink_peak_ma"
  echo "drive_peak_v = $&drive_peak"
  echo "rise_undershoot_mv = $&rise_undershoot_mv"
end
.endc
.end
