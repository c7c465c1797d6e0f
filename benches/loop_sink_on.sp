* loop_sink_on: the loop deck with the sink's gate held above its highest peak drive
* The fast_release runs on the extracted core peak at 1.32 V on the gate (slow_cold, 3.3 V,
* 50 pF, from 10 mA), so 1.35 V holds the sink at least as far on as any release does.
.include $ROOT/benches/loop.sp
vhold xdut.xsink.drive 0 1.35

.control
op
let sink_ma = abs(@n.xdut.xsink.xmsink.nsg13_hv_nmos[ids]) * 1000
echo "sink_ma = $&sink_ma"
.endc
