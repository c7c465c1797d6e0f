* loop_sink_on: the loop deck with the sink's gate held at its peak drive, a run outside CI
* 0.92 V on the gate draws about 1.1 mA at tt, the peak of a release (load_step, schematic).
.include $ROOT/benches/loop.sp
vhold xdut.xsink.drive 0 0.92

.control
op
let sink_ma = abs(@n.xdut.xsink.xmsink.nsg13_hv_nmos[ids]) * 1000
echo "sink_ma = $&sink_ma"
.endc
