* quiescent: input current at no load after start-up, codes 0000 and 1111
.include $ROOT/benches/pins.sp
.include $ROOT/circuits/murlo_core.sp
.include $ROOT/circuits/murlo.sp
.param bit3=0 bit2=0 bit1=0 bit0=0

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 1

* Step guard for the VIN ramp. The kit's PSP model has no Newton limiting, and on a long step
* while the blocks turn on an iterate can run off to kilovolts, where the model returns NaN and
* the run stops (design notes, NaN on the supply ramp). The guard's edges every 10 ns hold the
* step near 2 ns for 20 us, through the ramp and the start-up after it, and trtol=1 keeps it
* short wherever a node still moves, so the rest of the record takes steps of up to 100 ns.
* At 25 ns the run at ff, -40 C, code 1111 stopped at 2.4 us (design notes, NaN on the supply
* ramp, a third time). The guard drives only its own resistor.
vstep_guard step_guard 0 pulse(0 1 0 10n 10n 10n 40n 500)
rstep_guard step_guard 0 1k
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
set all_ok = 1

foreach code 0 1
  destroy all
  alterparam bit3=$code
  alterparam bit2=$code
  alterparam bit1=$code
  alterparam bit0=$code
  reset
  op
  let regulating = v(vout)
  set regulating = $&regulating
  tran 5n 120u 0 100n
  let final = v(vout)[length(v(vout)) - 1]
  let regulating = $regulating
  let expected = 1.2 * 108 / (116 - 15 * $code)
  let current = 1
  meas tran current avg i(vsupply) from=100u to=120u
  if current >= 0
    echo "quiescent: no input current measured at code $code"
    set all_ok = 0
  end
  let iq = -current * 1e6
  set iq_$code = $&iq
  if abs(final - regulating) > 0.012
    echo "quiescent: VOUT ends at $&final V, the operating point gives $&regulating V"
    set all_ok = 0
  end
  if abs(final - expected) > 0.072
    echo "quiescent: VOUT ends at $&final V, code $code should give $&expected V"
    set all_ok = 0
  end
end

if $all_ok eq 1
  let iq_0000 = $iq_0
  let iq_1111 = $iq_1
  let iq_ua = iq_0000
  if iq_1111 > iq_0000
    let iq_ua = iq_1111
  end
  echo "iq_ua = $&iq_ua"
  echo "iq_0000_ua = $&iq_0000"
  echo "iq_1111_ua = $&iq_1111"
end
.endc
.end
