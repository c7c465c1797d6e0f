* no_load: output error at 0 mA, where the pass leakage can lift VOUT
.include $ROOT/benches/pins.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 {vdd}
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo

.control
set num_threads=1
op
let error_mv = 1000 * abs(v(vout) - 1.2)
let vout = v(vout)
echo "error_mv = $&error_mv"
echo "vout_v = $&vout"
.endc
.end
