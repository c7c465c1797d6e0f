* trim_step: live trim change from 0111 to 1000 at the top level, 1 mA, 50 pF
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp

vreference reference 0 0.6
rreference reference vref 10k noisy=0

* TRIM3 rises while TRIM2 to TRIM0 fall, 10 ns edges through 1 kohm
vtrim3 trim3_drive 0 pwl(0 0 20u 0 20.01u {vlogic})
vtrim2 trim2_drive 0 pwl(0 {vlogic} 20u {vlogic} 20.01u 0)
vtrim1 trim1_drive 0 pwl(0 {vlogic} 20u {vlogic} 20.01u 0)
vtrim0 trim0_drive 0 pwl(0 {vlogic} 20u {vlogic} 20.01u 0)
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

vsupply supply 0 {vdd}
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
xload vout load_set load
vload load_set 0 1m
cdecouple vout 0 50p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout)
tran 2n 40u 0 5n
let before = -1
let after = -1
let highest = -1
let lowest = -1
let settled = -1
meas tran before avg v(vout) from=15u to=20u
meas tran after avg v(vout) from=35u to=40u
meas tran highest max v(vout) from=20u to=40u
meas tran lowest min v(vout) from=20u to=40u
let band = 1e-3
let deviation = abs(v(vout) - after)
meas tran settled when deviation=$&band cross=last from=20u to=40u
if before > 0 & after > 0 & highest > 0 & lowest > 0 & settled > 0
  let step_mv = 1000 * (after - before)
  let above_mv = 1000 * (highest - after)
  let below_mv = 1000 * (before - lowest)
  let settle_1mv_us = (settled - 20u) * 1e6
  echo "trim_step_mv = $&step_mv"
  echo "trim_above_mv = $&above_mv"
  echo "trim_below_mv = $&below_mv"
  echo "trim_settle_1mv_us = $&settle_1mv_us"
end
.endc
.end
