murlo_bias testbench

* a block of the drawn core, simulated here as its schematic
.include $ROOT/circuits/murlo_bias.sp

.options method=gear reltol=1e-4

* 10 us ramp
vfast supf 0 dc {vdd} pwl(0 0 10u {vdd})
rfast supf vinf 1
xfast vinf 0 nbf pbf murlo_bias
cnbf nbf 0 2p
cpbf pbf vinf 2p
xnf dnf nbf 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=5.2u pd=5.2u
vnf dnf 0 0.9
xpf dpf pbf vinf vinf sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=17.2u pd=17.2u
vpf dpf 0 0.9

* 1 ms ramp
vslow sups 0 dc {vdd} pwl(0 0 1m {vdd})
rslow sups vins 1
xslow vins 0 nbs pbs murlo_bias
cnbs nbs 0 2p
cpbs pbs vins 2p
xns dns nbs 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=5.2u pd=5.2u
vns dns 0 0.9
xps dps pbs vins vins sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=17.2u pd=17.2u
vps dps 0 0.9

.control
set num_threads=1

* operating point
op
let iop = -i(vnf)
let iref_ua = iop*1e6
let iref_pb_ua = i(vpf)*1e6
echo "iref_ua = $&iref_ua"
echo "iref_pb_ua = $&iref_pb_ua"
set iop = $&iop

* line
dc vfast 1.4 3.3 0.1
let iline = -i(vnf)
let iref_line_pct = 100*abs(iline[length(iline)-1]/iline[0] - 1)
echo "iref_line_pct = $&iref_line_pct"

* start-up
save all @n.xfast.xsu1.nsg13_hv_pmos[ids] @n.xfast.xweak4.nsg13_hv_pmos[ids] @n.xfast.xsu2.nsg13_hv_pmos[ids] @n.xfast.xsu4.nsg13_hv_pmos[ids]
tran 20n 1.1m 0 100n
let last = length(time) - 1
let ifast = -i(vnf)
let islow = -i(vns)
let ifast_end = ifast[last]
let islow_end = islow[last]
let iop = $iop

* block current without the bench's PMOS consumer
let iq_ua = (-i(vfast)[last] - i(vpf)[last])*1e6
let istart_na = (abs(@n.xfast.xsu1.nsg13_hv_pmos[ids][last]) + abs(@n.xfast.xweak4.nsg13_hv_pmos[ids][last]) + abs(@n.xfast.xsu2.nsg13_hv_pmos[ids][last]) + abs(@n.xfast.xsu4.nsg13_hv_pmos[ids][last]))*1e9
echo "iq_ua = $&iq_ua"
echo "istart_na = $&istart_na"

* last sample outside 1% of the final current
let settle_fast_us = vecmax(time*(abs(ifast/ifast_end - 1) gt 0.01))*1e6
let settle_slow_us = vecmax(time*(abs(islow/islow_end - 1) gt 0.01))*1e6 - 1000
if settle_slow_us lt 0
  let settle_slow_us = 0
end

* a reference stuck near zero current must not pass
if abs(ifast_end/iop - 1) lt 0.1
  echo "settle_fast_us = $&settle_fast_us"
else
  echo "fast ramp: final current off the operating point"
end
if abs(islow_end/iop - 1) lt 0.1
  echo "settle_slow_us = $&settle_slow_us"
else
  echo "slow ramp: final current off the operating point"
end
.endc

.end
