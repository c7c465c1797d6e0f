* dropout_ramp: VIN ramped slowly down through dropout and back up, 10 mA, 50 pF
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

* down to 1.2 V over 600 us, held, and back up over 600 us
vsupply supply 0 pwl(0 {vdd} 50u {vdd} 650u 1.2 700u 1.2 1300u {vdd} 1500u {vdd})
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
xload vout load_set load
vload load_set 0 10m
cdecouple vout 0 50p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(vout)
tran 100n 1500u 0 50n
let start = -1
let final = -1
let target = -1
let pin_down = -1
let pin_up = -1
let highest = -1
let lowest = -1
let lowest_end = -1
meas tran start avg v(vout) from=30u to=50u
meas tran final avg v(vout) from=1450u to=1500u
let target = 0.99 * start
meas tran pin_down find v(vin) when v(vout)=$&target fall=1
meas tran pin_up find v(vin) when v(vout)=$&target rise=last
meas tran highest max v(vout) from=700u to=1500u
meas tran lowest_end min v(vout) from=1350u to=1500u
if abs(start - 1.2) > 0.072 | abs(final - start) > 0.005
  echo "dropout_ramp: VOUT starts at $&start V and ends at $&final V"
else
  if pin_down > 0 & pin_up > 0 & highest > 0 & lowest_end > 0
    let dropout_down_mv = 1000 * (pin_down - target)
    let dropout_up_mv = 1000 * (pin_up - target)
    let recovery_overshoot_mv = 1000 * (highest - final)
    echo "dropout_down_mv = $&dropout_down_mv"
    echo "dropout_up_mv = $&dropout_up_mv"
    echo "recovery_overshoot_mv = $&recovery_overshoot_mv"
    echo "vin_at_1pct_v = $&pin_down"
  end
end
.endc
.end
