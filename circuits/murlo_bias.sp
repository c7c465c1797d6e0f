* murlo_bias: cascoded beta multiplier current reference
.subckt murlo_bias VIN VSS NB PB

* nmos pair
* unit diode, sets NB at IREF
xm1 NB NB VSS VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=5.2u pd=5.2u
* 4 units, IREF*R = dVGS of 4:1 at equal current
xm2 n2 NB nr VSS sg13_hv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=20.8u pd=20.8u
* 74 kohm for 1 uA at tt
xr1 nr VSS VSS rppd w=0.5u l=142u

* pmos mirror
* unit diode, sets PB at IREF
xm4 PB PB VIN VIN sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=17.2u pd=17.2u
xm3 n3 PB VIN VIN sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=17.2u pd=17.2u

* cascodes
* wide so VGS stays low at 1.4 V
xm5 PB ncas n2 VSS sg13_hv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=20.8u pd=20.8u
xm6 NB pcas n3 VIN sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=34.4u pd=34.4u

* cascode gate bias, half IREF each
xm7 ncas PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=9.2u pd=9.2u
* 1/8 of the unit density, about 0.3 V above the cascode VGS
xm8 ncas ncas VSS VSS sg13_hv_nmos w=1u l=16u as=0.3p ad=0.3p ps=3.2u pd=3.2u
xm9 pcas NB VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=3.2u pd=3.2u
* 1/8 of the unit density, about 0.3 V above the cascode VSG
xm10 pcas pcas VIN VIN sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=3.2u pd=3.2u

* start-up
* xsu2 and xsu4 push current into NB and into the cascode bias while su is low. The
* cascode bias hangs on PB, so it needs its own kick or the loop stays stuck with NB
* high and PB at VIN. On a supply ramp the capacitor holds su low until the loop runs
* and xsu1 charges it to VIN. At DC that capacitor does nothing, and a zero-current
* state was left that the extracted core's operating point found, so a weak always-on
* pull-up lifts dead while NB carries less than about 20 to 300 nA, and xsu3 then holds
* su low. Once NB runs, xdetect pulls dead to VSS and xsu3 is off.
* unit size, ends the kick quickly once PB moves
xsu1 su PB VIN VIN sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=17.2u pd=17.2u
* about 2 uA of kick at 1.4 V, ss -40 C
xsu2 NB su VIN VIN sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=2.2u pd=2.2u
xsu4 ncas su VIN VIN sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=2.2u pd=2.2u
* 150 fF, holds the gates low through a 10 us ramp
xcsu su VSS cap_cmim w=10u l=10u
* tens of uA with dead high, far above xsu1
xsu3 su dead VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=3.2u pd=3.2u
* four 0.5 by 50 um in series: 19 nA at ss, -40 C, 1.4 V, 0.3 uA at ff, -40 C, 3.3 V
xweak1 weak1 VSS VIN VIN sg13_hv_pmos w=0.5u l=50u as=0.15p ad=0.15p ps=2.2u pd=2.2u
xweak2 weak2 VSS weak1 VIN sg13_hv_pmos w=0.5u l=50u as=0.15p ad=0.15p ps=2.2u pd=2.2u
xweak3 weak3 VSS weak2 VIN sg13_hv_pmos w=0.5u l=50u as=0.15p ad=0.15p ps=2.2u pd=2.2u
xweak4 dead VSS weak3 VIN sg13_hv_pmos w=0.5u l=50u as=0.15p ad=0.15p ps=2.2u pd=2.2u
* one NB unit, 1 uA once running
xdetect dead NB VSS VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=5.2u pd=5.2u

* decoupling, 1.5 pF each
xcpb PB VIN cap_cmim w=32u l=32u
xcnb NB VSS cap_cmim w=32u l=32u
.ends murlo_bias
