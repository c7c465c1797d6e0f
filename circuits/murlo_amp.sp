* murlo_amp: PMOS-input folded cascode error amplifier with cascode compensation
.subckt murlo_amp VIN VSS VREF FB GATE CC PB

* input pair, own n-well on the common source
* W/L 1200 for deep weak inversion, 300 um2 each for 1/f noise and offset
xm1 fold_m FB tail tail sg13_hv_pmos w=600u l=0.5u ng=60 as=180p ad=180p ps=1272u pd=1272u
xm2 fold_o VREF tail tail sg13_hv_pmos w=600u l=0.5u ng=60 as=180p ad=180p ps=1272u pd=1272u

* tail, three PB units
* GATE sees gm1 through the 1:1 mirror where the 1:4 mirror gave 2.5 gm1, so 3 uA keeps the
* outer crossover near 1.1 MHz and buys the noise and the pull-down on a rising load.
xtail tail PB VIN VIN sg13_hv_pmos w=24u l=2u ng=3 as=7.2p ad=7.2p ps=51.6u pd=51.6u

* fold sink reference, one PB unit into a diode of the sinks' length
* A 16 um sink does not copy NB's 2 um unit, so the sinks take their gate from here. Its
* noise moves both sinks alike, which the 1:1 mirror cancels at GATE.
xref_source nfold PB VIN VIN sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xref_diode nfold nfold VSS VSS sg13_hv_nmos w=4u l=16u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* fold sinks, about 14 uA each at tt: 1.5 uA of the pair and 12.5 of the branch
* Their current noise reaches GATE one to one, so they run long at a low gm/I (W/L 3.4, about
* 0.3 V of VDS) with 860 um2 each against flicker.
xsink_m fold_m nfold VSS VSS sg13_hv_nmos w=54u l=16u ng=4 as=16.2p ad=16.2p ps=112.8u pd=112.8u
xsink_o fold_o nfold VSS VSS sg13_hv_nmos w=54u l=16u ng=4 as=16.2p ad=16.2p ps=112.8u pd=112.8u

* cascodes, weak inversion at equal density
* gm_c of about 0.35 mS at 12 uA keeps the Cc path a capacitor through the inner crossover.
xcas_m mirror ncas fold_m VSS sg13_hv_nmos w=150u l=0.5u ng=15 as=45p ad=45p ps=318u pd=318u
xcas_o GATE ncas fold_o VSS sg13_hv_nmos w=150u l=0.5u ng=15 as=45p ad=45p ps=318u pd=318u

* top mirror 1:1, 12 uA each
* The mirror side's noise reaches GATE times the ratio, so 1:1 and not 1:4. W/L 8 keeps the
* output device's saturation above GATE's ceiling of VIN - 0.2 V, and 6 um of length cuts
* its flicker while the mirror pole stays above 5 MHz.
xtop_m mirror mirror VIN VIN sg13_hv_pmos w=49u l=6u ng=4 as=14.7p ad=14.7p ps=102.8u pd=102.8u
xtop_o GATE mirror VIN VIN sg13_hv_pmos w=49u l=6u ng=4 as=14.7p ad=14.7p ps=102.8u pd=102.8u

* cascode gate bias, 1 uA from PB
* The lower device has its gate on ncas and runs in triode. Its 12 um length puts about 0.3 V on
* nstack, which the long sinks need. More costs GATE headroom near dropout.
xbias_p ncas PB VIN VIN sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xbias_c ncas ncas nstack VSS sg13_hv_nmos w=15u l=0.5u ng=2 as=4.5p ad=4.5p ps=32u pd=32u
xbias_s nstack ncas VSS VSS sg13_hv_nmos w=2u l=12u ng=1 as=0.6p ad=0.6p ps=5.2u pd=5.2u

* cascode gate bypass, 1 pF
* Cc's current moves X, which the output cascode's gate capacitance carries onto ncas and the
* mirror side. Without it both margins lose 1 to 3 deg.
xcncas ncas VSS cap_cmim w=26u l=26u

* compensation into the output cascode's source, bottom plates on CC
* Cc splits in two. 1.85 pF acts directly, as the inner loop at 10 mA and 50 pF allows. The
* second 1.85 pF sits behind 15 kohm, so it adds to Cc below about 6 MHz, for the outer loop
* at no load and the pull-down on a rising load, and falls out of the inner loop above.
xcc fold_o CC cap_cmim w=35u l=35u
xcc_slow cc_slow CC cap_cmim w=35u l=35u
xrz fold_o cc_slow VSS rppd w=0.5u l=29u
.ends murlo_amp
