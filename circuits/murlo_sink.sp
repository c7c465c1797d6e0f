* murlo_sink: output clamp, on while FB is more than about 23 mV above VREF
* A transconductor from FB and VREF drives the sink's gate as a current, so the level decides
* and the sink changes no faster than its gate charges. It draws 1 uA at rest, and its tail
* grows with VOUT's rise; once VOUT stops rising the gate keeps its charge, the sink carries
* about the surplus, and it falls off at the rest current while the amplifier shuts the pass.
.subckt murlo_sink VIN VSS VOUT FB VREF NB

* bias, 0.14 uA a unit at tt
xbias_reference bias NB VSS VSS sg13_hv_nmos w=2u l=16u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ NB unit at 8 times the length
xbias_diode bias bias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ PMOS unit for the branches below

* rate boost: the diode follows VOUT through Cd, so its current grows as exp(dV/n UT) up to Cd dV/dt
xrate_bias rate bias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ one unit of rest current
xrate_diode rate rate VSS VSS sg13_hv_nmos w=24u l=1u ng=3 as=7.2p ad=7.2p ps=30.9u pd=30.9u  $ wide: exp law into the uA
xrate_capacitor VOUT rate cap_cmim w=37u l=37u  $ 2 pF, 7 uA at 3.5 V/us
xrate_copy tref rate VSS VSS sg13_hv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=20.8u pd=20.8u  $ 2/3 of the diode: its drain at 1.2 V draws about 1.45 times as much
xtref tref tref VIN VIN sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xtail tail tref VIN VIN sg13_hv_pmos w=12u l=1u ng=3 as=3.6p ad=3.6p ps=15.6u pd=15.6u  $ three times the reference
xtail_rest tail bias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ one unit, for when a fall of VOUT cuts the rate diode

* transconductor into the sink's gate: the FB side is twice as wide, so the output turns from
* pulling the gate down to pushing it up where FB is n UT ln 2 above VREF
xin_fb dfb FB tail VIN sg13_hv_pmos w=40u l=0.5u ng=4 as=12p ad=12p ps=52u pd=52u  $ wide: weak inversion up to tens of uA
xin_ref drive VREF tail VIN sg13_hv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=26u pd=26u  $ half of xin_fb
xload_diode dfb dfb VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 8 um2 for its mismatch
xload_out drive dfb VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ holds the gate at VSS at rest

* sink: 4 to 6 mA at the gate's ceiling near 1.3 V, on about 0.2 pF of gate
xmsink VOUT drive VSS VSS sg13_hv_nmos w=70u l=0.45u ng=7 as=21p ad=21p ps=146u pd=146u
.ends murlo_sink
