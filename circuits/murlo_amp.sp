* murlo_amp: PMOS-input folded cascode error amplifier with cascode compensation
.subckt murlo_amp VIN VSS VREF FB GATE CC NB PB

* input pair, own n-well on the common source
* W/L 1200 for deep weak inversion at 1 uA, 300 um2 each for 1/f noise and offset
xm1 fold_m FB tail tail sg13_hv_pmos w=600u l=0.5u ng=60 as=180p ad=180p ps=1272u pd=1272u
xm2 fold_o VREF tail tail sg13_hv_pmos w=600u l=0.5u ng=60 as=180p ad=180p ps=1272u pd=1272u

* tail, one PB unit
* 1 uA halves gm1, so the outer loop crosses near 1.2 to 1.9 MHz, under the output pole at no load
xtail tail PB VIN VIN sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u

* fold sinks, 5 uA and 18.5 uA at tt: each side 0.5 uA of the pair plus 4.5 or 18
* The ratio 40/10.8 = 3.7 sets the pair's balance, so both sinks use fingers of about 10 um:
* 1 and 2 um fingers differ by about 10% in current, which once left the pair fully switched.
* Fingers this wide keep the extracted core to five devices here. With 47 fingers of 1 um in
* parallel, ngspice's operating point failed gmin stepping at every corner.
xsink_m fold_m NB VSS VSS sg13_hv_nmos w=10.8u l=2u ng=1 as=3.24p ad=3.24p ps=22.2u pd=22.2u
xsink_o fold_o NB VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=88.4u pd=88.4u

* cascodes, weak inversion at equal density
* 240 um by 0.5 um gives gm of 0.4 mS at 18 uA with a small source node, so the Cc path
* stays a capacitor past the inner loop's crossover at 10 mA and 50 pF.
xcas_m mirror ncas fold_m VSS sg13_hv_nmos w=60u l=0.5u ng=6 as=18p ad=18p ps=127u pd=127u
xcas_o GATE ncas fold_o VSS sg13_hv_nmos w=240u l=0.5u ng=24 as=72p ad=72p ps=508u pd=508u

* top mirror 1:4, 4.5 uA and 18 uA
xtop_m mirror mirror VIN VIN sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xtop_o GATE mirror VIN VIN sg13_hv_pmos w=32u l=2u ng=4 as=9.6p ad=9.6p ps=68.8u pd=68.8u

* cascode gate bias, 1 uA from PB
* The lower device has its gate on ncas and runs in triode. Its 8 um length puts about 0.25 V on
* nstack, which the sinks copy. Less costs R_dn, more costs GATE headroom near dropout.
xbias_p ncas PB VIN VIN sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xbias_c ncas ncas nstack VSS sg13_hv_nmos w=15u l=0.5u ng=2 as=4.5p ad=4.5p ps=32u pd=32u
xbias_s nstack ncas VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=5.2u pd=5.2u

* compensation into the output cascode's source, bottom plate on CC
* 2.8 pF balances the inner loop at 10 mA against the outer loop at no load
xcc fold_o CC cap_cmim w=43u l=43u
.ends murlo_amp
