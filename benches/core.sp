* core: current drawn from VIN after power-up, SENSE held at 1.2 V, VREF at 0.6 V, code 1000
vsupply vin 0 pwl(0 0 10u {vdd})
vsense sense 0 1.2
vref vref 0 0.6
vtrim trim_high 0 1.2
rtrim trim_high trim3 1k
cgate gate 0 5p
xcore vin 0 vref sense gate sense trim3 0 0 0 nb fb murlo_core

.control
set num_threads=1
* The bias also rests at a near-zero current at ss, -40 C, where .op on the extracted core lands,
* so the core is ramped up as in use and read at the end.
option method=gear reltol=1e-4
tran 0.1u 40u
let ivin_ua = -i(vsupply)[length(time) - 1] * 1e6
echo "ivin_ua = $&ivin_ua"
.endc
.end
