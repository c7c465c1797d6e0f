murlo_amp bench: error amplifier at its regulating point, loaded by the pass device

* a block of the drawn core, simulated here as its schematic
.include $ROOT/circuits/murlo_amp.sp

.param load=10m

* supply, reference and amplifier current meter
vin vin 0 dc {vdd} ac 0
vsupply vin vin_amp 0
vref vref 0 0.6

* PB unit diode
ipb pb 0 1u
xpb pb pb vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u

* amplifier, pass, divider and load
xamp vin_amp 0 vref fb gate vout pb murlo_amp
xpass vin gate vout murlo_pass
iload vout 0 {load}
rtop vout mid 200k
rbottom mid 0 200k

* FB source: the divider (select 1) or a forced level (select 0)
vselect select 0 1
vforce force 0 0.9
bfeedback fbset 0 v = v(select)*v(mid) + (1 - v(select))*v(force)

* DC servo closes the loop at DC and opens it for AC
lservo fbset fb 1e12
cservo fb fbac 1
vfbac fbac 0 dc 0 ac 1
iprobe 0 gate dc 0 ac 0

.control
set num_threads=1
option reltol=1e-4
save v(vin) v(gate) v(fb) v(xamp.tail) i(vsupply)
+ @n.xamp.xm1.nsg13_hv_pmos[gm] @n.xamp.xcas_o.nsg13_hv_nmos[gm] @n.xamp.xtop_o.nsg13_hv_pmos[gds]
+ @n.xpass.xm1.nsg13_hv_pmos[gm] @n.xpass.xm1.nsg13_hv_pmos[gds]
+ @n.xamp.xtop_m.nsg13_hv_pmos[gm] @n.xamp.xtop_m.nsg13_hv_pmos[ids] @n.xamp.xtop_o.nsg13_hv_pmos[ids]
+ @n.xamp.xtop_m.nsg13_hv_pmos[cgg] @n.xamp.xtop_o.nsg13_hv_pmos[cgg] @n.xamp.xcas_m.nsg13_hv_nmos[cdd]

* regulating point (vforce is not selected here)
dc vforce 0 0.1 0.1
let gm1 = @n.xamp.xm1.nsg13_hv_pmos[gm]
let gmc = @n.xamp.xcas_o.nsg13_hv_nmos[gm]
let gup = @n.xamp.xtop_o.nsg13_hv_pmos[gds]
let vsg = v(xamp.tail) - v(fb)
let pass_ratio = @n.xpass.xm1.nsg13_hv_pmos[gds]/@n.xpass.xm1.nsg13_hv_pmos[gm]
let isupply = i(vsupply)
let ratio = @n.xamp.xtop_o.nsg13_hv_pmos[ids]/@n.xamp.xtop_m.nsg13_hv_pmos[ids]
let pole = @n.xamp.xtop_m.nsg13_hv_pmos[gm]/(2*pi*(@n.xamp.xtop_m.nsg13_hv_pmos[cgg]
+ + @n.xamp.xtop_o.nsg13_hv_pmos[cgg] + @n.xamp.xcas_m.nsg13_hv_nmos[cdd]))
let m_gm1 = -1
let m_gmc = -1
let m_gup = -1
let m_vsg = -1
let m_iq = -1
let m_pass = -1
let m_ratio = -1
let m_pole = -1
meas dc m_pass find pass_ratio at=0
meas dc m_ratio find ratio at=0
meas dc m_pole find pole at=0
meas dc m_gm1 find gm1 at=0
meas dc m_gmc find gmc at=0
meas dc m_gup find gup at=0
meas dc m_vsg find vsg at=0
meas dc m_iq find isupply at=0
set gm1_ok = $&m_gm1
set gup_ok = $&m_gup
set pass_ok = $&m_pass
set ratio_ok = $&m_ratio
if m_ratio > 0
  echo "mirror_ratio = $&m_ratio"
end
* the mirror node's pole must sit three times above the outer crossover
if m_pole > 0
  let out = m_pole/1e6
  echo "mirror_pole_mhz = $&out"
end
if m_gm1 > 0
  let out = m_gm1*1e6
  echo "gm1_us = $&out"
end
if m_gmc > 0
  let out = m_gmc*1e6
  echo "gm_c_us = $&out"
end
if m_vsg > 0
  echo "vsg_pair_v = $&m_vsg"
end
if m_iq > 0
  let out = m_iq*1e6
  echo "iq_ua = $&out"
end

* DC gain from FB to GATE
ac dec 5 0.5m 10
let gain = db(v(gate)/v(fb))
let m_gain = -1e3
meas ac m_gain find gain at=1m
set gain_ok = $&m_gain
if m_gain > -1e3
  echo "gain_db = $&m_gain"
end

* output resistance: GATE driven by a 1 A probe, R_up from the mirror's gds
alter vfbac acmag=0
alter iprobe acmag=1
ac dec 5 0.5m 10
let rout = mag(v(gate))
let m_rout = -1
meas ac m_rout find rout at=1m
let gm1 = $gm1_ok
let gup = $gup_ok
if (m_rout > 0) & (gup > 0) & (gm1 > 0) & ($ratio_ok > 0)
  let rup = 1/gup
  let rdn = 1/(1/m_rout - gup)
  if rdn > 0
    let out = rdn/1e6
    echo "r_dn_mohm = $&out"
    let out = rup/1e6
    echo "r_up_mohm = $&out"
    let out = db(0.5*gm1*rdn)
    echo "beta_gm1_rdn_db = $&out"
    * VIN drives v/R_dn into GATE's NMOS side, and the pair answers through the 1:M mirror
    * with (1 + M)/2 gm1, so the low-frequency rejection is beta (1 + M)/2 gm1 R_dn.
    let ratio = $ratio_ok
    let out = db(0.5*(1 + ratio)/2*gm1*rdn)
    echo "rejection_db = $&out"
  end
end

* GATE tracking of VIN with FB held: the loop must make up 1 - tracking
alter iprobe acmag=0
alter vin acmag=1
ac dec 5 0.5m 10
let tracking = mag(v(gate)/v(vin))
let m_tracking = -1
meas ac m_tracking find tracking at=1m
* GATE must move 1 + gds/gm of the pass for each volt of VIN to hold the pass current.
let gain = $gain_ok
let pass_ratio = $pass_ok
if (m_tracking > 0) & (gain > -1e3) & (pass_ratio > 0)
  echo "gate_tracking = $&m_tracking"
  let out = gain + db(0.5/abs(1 + pass_ratio - m_tracking))
  echo "rejection_tracking_db = $&out"
end
alter vin acmag=0

* GATE swing: FB forced well above and well below VREF, no load
alter vselect dc=0
alter iload dc=0
dc vforce 0.3 0.9 0.6
let m_ceiling = -1
let m_floor = -1
let m_vin = -1
meas dc m_ceiling find v(gate) at=0.9
meas dc m_floor find v(gate) at=0.3
meas dc m_vin find v(vin) at=0.9
if (m_ceiling > 0) & (m_vin > 0)
  let out = m_vin - m_ceiling
  echo "gate_max_v_below_vin = $&out"
end
if m_floor > 0
  echo "gate_min_v = $&m_floor"
end
.endc
.end
