* dropout_load: dropout as in the dropout bench, at the load {iload}
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 {vdd}
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
xload vout load_set load
vload load_set 0 {iload}

.control
set num_threads=1
dc vsupply 1.8 1.1 -2m
let reference = v(vout)[0]
let target = 0.99 * reference
let pin = -1
meas dc pin find v(vin) when v(vout)=$&target fall=1
if abs(reference - 1.2) > 0.072
  echo "dropout_load: VOUT at 1.8 V is $&reference V, outside the regulation window"
else
  if pin > 0
    let dropout_mv = 1000 * (pin - target)
    echo "dropout_mv = $&dropout_mv"
    echo "vin_at_dropout_v = $&pin"
  end
end
.endc
.end
