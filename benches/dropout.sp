* dropout: VIN - VOUT at the pin where VOUT is 1% below its 1.8 V value, 10 mA
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 {vdd}
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
xload vout load_set load
vload load_set 0 10m

.control
set num_threads=1
* The sweep stops at 1.2 V, under any dropout point it must find. Further down, at 1.18 V and
* slow_cold, the schematic's sweep lost its operating point while the regulator had long
* collapsed, and the run counted as failed.
dc vsupply 1.8 1.2 -2m
let reference = v(vout)[0]
let target = 0.99 * reference
let pin = -1
meas dc pin find v(vin) when v(vout)=$&target fall=1
if abs(reference - 1.2) > 0.072
  echo "dropout: VOUT at 1.8 V is $&reference V, outside the regulation window"
else
  if pin > 0
    let dropout_mv = 1000 * (pin - target)
    echo "dropout_mv = $&dropout_mv"
    echo "vin_at_dropout_v = $&pin"
  end
end
.endc
.end
