* startup_wave: VIN and VOUT of the startup bench, for the datasheet
.include $ROOT/benches/pins.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 1

* the step guard and trtol of startup
vstep_guard step_guard 0 pulse(0 1 0 25n 25n 25n 100n 200)
rstep_guard step_guard 0 1k
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
rload vout 0 {1.2/iload}
cload vout 0 {cload}

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
op
let regulating = v(vout)
set regulating = $&regulating
save v(vin) v(vout)
tran 2n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vin) v(vout)

* settling as in startup: the last time VOUT leaves 1% of its final value
let final = v(vout)[length(v(vout)) - 1]
let band = 0.01 * final
let deviation = abs(v(vout) - final)
let left_band = -1
meas tran left_band when deviation=$&band cross=last
let regulating = $regulating
if abs(final - 1.2) > 0.072
  echo "startup_wave: VOUT ends at $&final V, outside the regulation window"
else
  if abs(final - regulating) > 0.012
    echo "startup_wave: VOUT ends at $&final V, the operating point gives $&regulating V"
  else
    if left_band > 0
      let settle_us = left_band * 1e6
      echo "settle_us = $&settle_us"
      echo "vout_final_v = $&final"
    end
  end
end
.endc
.end
