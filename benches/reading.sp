* reading: the production trim's reading, VOUT at code 1000, 1.8 V, 1 mA and 27 C
.include $ROOT/benches/pins.sp
.include $ROOT/benches/load.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 1.8
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
xload vout load_set load
vload load_set 0 1m

.control
set num_threads=1
op
let reading = v(vout)
let untrimmed = (reading - 1.2) * 1e3
echo "reading_v = $&reading"
echo "untrimmed_mv = $&untrimmed"
.endc
.end
