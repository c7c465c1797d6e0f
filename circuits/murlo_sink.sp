* murlo_sink: output sink that turns on while VOUT is kicked high
.subckt murlo_sink VIN VSS VOUT GATE NB
* GATE is not used yet: the static bleed below covers the pass leakage at no load.

* detector bias, 0.25 uA a branch
xmref pbias NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpdiode pbias pbias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpmirror rest pbias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdiode rest rest VSS VSS sg13_hv_nmos w=22u l=0.5u ng=2 as=6.6p ad=6.6p ps=26u pd=26u

* detector: Cd lifts the sink gate, R restores it in about 0.6 us
xrdetect rest detect VSS rppd w=0.5u l=38.5u b=9
xcdetect VOUT detect cap_cmim w=36.5u l=36.5u

* sink, 12 x the diode, which also raises the pass current at no load
* It rests at 4.7 uA at tt, not 3.3: its drain sits at VOUT while the diode's is at 0.5 V,
* and the 0.5 um length lets drain voltage lift the current.
*xmsink VOUT detect VSS VSS sg13_hv_nmos w=264u l=0.5u ng=24 as=80p ad=80p ps=580u pd=580u
.ends murlo_sink
