* nan_ramp: the bias and the divider alone on a 1 ms VIN ramp, at the default trtol
* Kept as the smallest deck we found that shows the kit's PSP model returning NaN on a far
* Newton iterate during a supply ramp, and ngspice then stopping with "Timestep too small" at
* an unrelated node: at tt and 1.8 V it stops near 0.40 ms. Steps of 1.5, 2.5, 3 and 5 us
* pass, so the failure hangs on the step sequence, not on the circuit (design notes, NaN on the
* supply ramp). The step was 2 us until C_FF grew to 1.55 pF, which let that run through.
* Run it with: signoff sim runs/crossings.toml nan_ramp --schematic --corner tt
.include $ROOT/circuits/murlo_bias.sp
.include $ROOT/circuits/murlo_divider.sp
* the shunt that the sign-off took until 2026-12-26; at its 1e12 the deck runs through
.options rshunt=1e10

vsupply vin 0 dc {vdd} pwl(0 0 1m {vdd})
xbias vin 0 nb pb murlo_bias
xdivider vin 0 sense fb trim3 0 0 0 nb pb murlo_divider
vtrim3 trim3 0 {vlogic}
rsense sense 0 1meg

.control
set num_threads=1
option method=gear reltol=1e-4
tran 50n 1.08m 0 1u
let nb_final = v(nb)[length(v(nb)) - 1]
echo "nb_final_v = $&nb_final"
.endc
.end
