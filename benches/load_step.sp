* load_step: 0.1 to 10 mA and back with 1 us edges, and the same steps to and from 0 mA
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.include $ROOT/benches/no_sink.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

* VIN ramps up in the run itself, so the transient starts from the trivial state at 0 V. An
* operating point at full VIN, with the sink and the copy without it, failed now and then on the
* extracted core at the run's tighter reltol. The first edge comes 30 us after the ramp's start.
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 1

* Step guard for the VIN ramp. The kit's PSP model has no Newton limiting, and on a long step
* while the blocks turn on an iterate can run off to kilovolts, where the model returns NaN and
* the run stops (design notes, NaN on the supply ramp). The guard's edges every 25 ns hold the
* step near 5 ns for 20 us, through the ramp and the start-up after it, and trtol=1 keeps it
* short wherever a node still moves, so the rest of the record takes steps of up to 100 ns.
* The guard drives only its own resistor.
vstep_guard step_guard 0 pulse(0 1 0 25n 25n 25n 100n 200)
rstep_guard step_guard 0 1k
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
cload vout 0 {cload}

* edges at 40 (0.1 to 10 mA), 60 (10 to 0), 80 (0 to 10), 100 (10 to 0.1) and 120 us (0.1 to 1 mA)
xload vout load_set load
vload load_set 0 pwl(0 100u 40u 100u 41u 10m 60u 10m 61u 0 80u 0 81u 10m 100u 10m 101u 100u 120u 100u 121u 1m 140u 1m)

* The same regulator without the sink, on the same load, for sink_speedup. Only the 50 pF
* case counts there, so the copy is left out at 0 pF, where it would double the run's time.
.if (cload > 10e-12)
rsupply_bare supply vin_bare 1
rreference_bare reference vref_bare 10k noisy=0
xbare vin_bare 0 vout_bare vref_bare trim3 trim2 trim1 trim0 murlo_no_sink
cload_bare vout_bare 0 {cload}
xload_bare vout_bare load_set load
.endif

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
let with_copy = @cload[capacitance] > 10e-12
if with_copy
  save v(vout) v(vout_bare) @n.xdut.xloops.xsink.xmsink.nsg13_hv_nmos[ids]
else
  save v(vout) @n.xdut.xloops.xsink.xmsink.nsg13_hv_nmos[ids]
end
tran 2n 140u 0 100n
let settled_ok = 1

* each edge is judged in the 20 us after it, against the 2 us before it and the last 2 us
* Edges are named by their time less the 30 us of power-up.
foreach edge 10 30 50 70
  let t_edge = ($edge + 30) * 1e-6
  let t_before = t_edge - 2e-6
  let t_end = t_edge + 20e-6
  let t_final = t_end - 2e-6
  let before = -1
  let final = -1
  let lowest = -1
  let highest = -1
  meas tran before avg v(vout) from=$&t_before to=$&t_edge
  meas tran final avg v(vout) from=$&t_final to=$&t_end
  meas tran lowest min v(vout) from=$&t_edge to=$&t_end
  meas tran highest max v(vout) from=$&t_edge to=$&t_end
  if lowest < 0 | highest < 0 | before < 0
    echo "load_step: a measure failed at the edge at $edge us"
    let settled_ok = 0
  end
  if abs(final - 1.2) > 0.072
    echo "load_step: VOUT settles at $&final V after the edge at $edge us, outside the regulation window"
    let settled_ok = 0
  end
  let band = 0.01 * final
  let deviation = abs(v(vout) - final)
  let left_band = -1
  meas tran left_band when deviation=$&band cross=last from=$&t_edge to=$&t_end
  if left_band < 0
    let settle = 0
  else
    let settle = (left_band - t_edge) * 1e6
  end
  if before > final
    let upper = before
    let lower = final
  else
    let upper = final
    let lower = before
  end
  let drop = 1000 * (upper - lowest)
  let rise = 1000 * (highest - lower)
  set drop_$edge = $&drop
  set rise_$edge = $&rise
  set settle_$edge = $&settle
end

* the regulator without the sink, on the 10 to 0 mA edge
if with_copy
  let before = -1
  let final = -1
  let highest = -1
  meas tran before avg v(vout_bare) from=58u to=60u
  meas tran final avg v(vout_bare) from=78u to=80u
  meas tran highest max v(vout_bare) from=60u to=80u
  if before < 0 | final < 0 | highest < 0
    echo "load_step: a measure of the regulator without the sink failed"
    let settled_ok = 0
  end
  let band = 0.01 * final
  let deviation = abs(v(vout_bare) - final)
  let left_band = -1
  meas tran left_band when deviation=$&band cross=last from=60u to=80u
  if left_band < 0
    echo "load_step: the settling of the regulator without the sink was not found"
    let settled_ok = 0
  end
  let settle_bare = (left_band - 60e-6) * 1e6
  let rise_bare = 1000 * (highest - before)
  if final < before
    let rise_bare = 1000 * (highest - final)
  end
end

* sink current at the settled end of each level, 0.1, 10, 0 and 1 mA, and its peak
let sink = abs(@n.xdut.xloops.xsink.xmsink.nsg13_hv_nmos[ids])
let sink_rest = 0
foreach level_end 40 60 80 120 140
  let t_end = $level_end * 1e-6
  let t_start = t_end - 2e-6
  let rest = -1
  meas tran rest max sink from=$&t_start to=$&t_end
  if rest < 0
    echo "load_step: no sink current before $level_end us"
    let settled_ok = 0
  end
  if rest > sink_rest
    let sink_rest = rest
  end
end
let sink_peak = -1
meas tran sink_peak max sink from=40u to=140u
if sink_peak < 0
  let settled_ok = 0
end

if settled_ok > 0
  echo "undershoot_mv = $drop_10"
  echo "settle_rise_us = $settle_10"
  echo "overshoot_mv = $rise_70"
  echo "settle_fall_us = $settle_70"
  echo "overshoot_zero_mv = $rise_30"
  echo "settle_fall_zero_us = $settle_30"
  echo "undershoot_zero_mv = $drop_50"
  echo "settle_rise_zero_us = $settle_50"
  let sink_rest_ua = sink_rest * 1e6
  let sink_peak_ma = sink_peak * 1e3
  echo "sink_rest_ua = $&sink_rest_ua"
  echo "sink_peak_ma = $&sink_peak_ma"
  if with_copy & $settle_30 > 0
    echo "overshoot_no_sink_mv = $&rise_bare"
    echo "settle_fall_zero_no_sink_us = $&settle_bare"
    let sink_speedup = settle_bare / $settle_30
    echo "sink_speedup = $&sink_speedup"
  end
end
.endc
.end
