* startup: VIN ramped over 10 us into a resistive load
.include $ROOT/benches/pins.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 1

* Step guard for the VIN ramp. The kit's PSP model has no Newton limiting, and on a long step
* while the blocks turn on an iterate can run off to kilovolts, where the model returns NaN and
* the run stops (design notes, NaN on the supply ramp). The guard's edges every 25 ns hold the
* step near 5 ns for 20 us, through the ramp and the start-up after it, and trtol=1 keeps it
* short wherever a node still moves, so the rest of the record takes steps of up to 100 ns.
* The guard drives only its own resistor.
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

* The record runs to 80 us so that a part that never starts cannot pass.
tran 2n 80u 0 100n
let final = v(vout)[length(v(vout)) - 1]
let regulating = $regulating
let band = 0.01 * final
let deviation = abs(v(vout) - final)
let left_band = -1
meas tran left_band when deviation=$&band cross=last
if abs(final - 1.2) > 0.072
  echo "startup: VOUT ends at $&final V, outside the regulation window"
else
  if abs(final - regulating) > 0.012
    echo "startup: VOUT ends at $&final V, the operating point gives $&regulating V"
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
