* bias_startup: VIN ramped over 1 ms, settling counted from the end of the ramp
.include $ROOT/benches/pins.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 dc {vdd} pwl(0 0 1m {vdd})
rsupply supply vin 1

xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
rload vout 0 1.2k

.control
set num_threads=1
* trtol=1 shortens the steps while the blocks turn on; at the default, 5 of the 10 schematic
* runs met a NaN of the kit's PSP model on the ramp (design notes, NaN on the supply ramp).
option method=gear reltol=1e-4 trtol=1
op
let regulating = v(vout)
set regulating = $&regulating

tran 50n 1.08m 0 1u
let final = v(vout)[length(v(vout)) - 1]
let regulating = $regulating
let band = 0.01 * final
let deviation = abs(v(vout) - final)
let left_band = -1
meas tran left_band when deviation=$&band cross=last
if abs(final - 1.2) > 0.072
  echo "bias_startup: VOUT ends at $&final V, outside the regulation window"
else
  if abs(final - regulating) > 0.012
    echo "bias_startup: VOUT ends at $&final V, the operating point gives $&regulating V"
  else
    if left_band > 0
      let settle_us = (left_band - 1e-3) * 1e6
      if settle_us < 0
        let settle_us = 0
      end
      echo "settle_us = $&settle_us"
      echo "vout_final_v = $&final"
    end
  end
end
.endc
.end
