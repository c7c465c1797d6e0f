* psrr: rejection from the VIN pin to VOUT
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
xload vout load_set load
vload load_set 0 {iload}
cload vout 0 {cload}

.control
set num_threads=1
op
let vout_op = v(vout)
set vout_op = $&vout_op
ac dec 20 10 100meg
let rejection = -db(v(vout) / v(vin))
let at_1k = -1
let at_100k = -1
meas ac at_1k find rejection at=1e3
meas ac at_100k find rejection at=1e5
let worst = vecmin(rejection)
* A regulator stuck off rejects everything, so nothing is printed unless it regulates.
let vout_op = $vout_op
if abs(vout_op - 1.2) > 0.072
  echo "psrr: VOUT is $&vout_op V at the operating point, outside the regulation window"
else
  if at_1k > 0
    echo "psrr_1k_db = $&at_1k"
  end
  if at_100k > 0
    echo "psrr_100k_db = $&at_100k"
  end
  echo "psrr_min_db = $&worst"
  echo "vout_op_v = $&vout_op"
end
.endc
.end
