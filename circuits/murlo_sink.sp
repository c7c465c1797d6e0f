* murlo_sink: output sink, on while a falling load leaves the pass with surplus current
.subckt murlo_sink VIN VSS VOUT GATE NB

* bias, 0.14 uA a unit at tt
xbias_reference bias NB VSS VSS sg13_hv_nmos w=2u l=16u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ NB unit at 8 times the length
xbias_diode bias bias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ PMOS unit for the branches below

* rate detector: Cd current against one unit, tripped above about 0.07 V/us
xrate_bias rate bias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ one unit
xrate_diode rate rate VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same device as the input
xrate_capacitor VOUT rate cap_cmim w=37u l=37u  $ 2 pF, sets the trip rate with the unit
xrate_input trip rate VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ copies the diode current
xtrip_load_a trip bias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ two units: trips at twice the rest current
xtrip_load_b trip bias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* drive, 15 uA while tripped
xdrive_source drive_source bias VIN VIN sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=206u pd=206u  $ about 100 units, charges the sink gate in 50 ns
xdrive_switch drive trip drive_source VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ small, on while tripped

* qualifier: a replica of the pass, powered only while tripped, steals the drive
* The steal is 20 times 1/2000 of the pass current, so it cancels the 15 uA drive above
* about 1.5 mA in the pass. This keeps the sink off on the recovery after a rising load,
* where the pass carries 10 mA, and on start-up, where GATE is low.
xqualify_switch qualify_source trip VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ powers the replica while tripped
xqualify_replica qualify GATE qualify_source VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ 1/2000 of the pass, same length
xqualify_diode qualify qualify VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xqualify_steal drive qualify VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  $ 20 times the diode

* hold: a trip arms a timer that feeds 0.4 uA into the sink gate for 2 to 8 us
* The hold pulls VOUT down after the peak, while the amplifier slowly shuts the pass.
* It is not stolen by the replica: a steal large enough to end it at no load regulated
* the pass near its threshold and rang.
xtripped_p tripped trip VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ inverter, no current at rest
xtripped_n tripped trip VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xarm_set arm tripped VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ empties the timer at once
xarm_release arm bias VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ one unit, 0.4 V/us into the timer at tt
xarm_capacitor arm VSS cap_cmim w=14u l=14u  $ 0.3 pF
xhold_source hold_source bias VIN VIN sg13_hv_pmos w=12u l=4u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  $ three units
xhold_switch drive arm hold_source VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* sink gate
* The capacitor slows the release, so the sink's current falls over about a microsecond
* once the trip ends, and the loop shuts the pass meanwhile. Without it the trip chattered.
* With 0.9 pF the hold's end lifted VOUT out of its 1% band again at fast_hot, 50 pF.
xclamp drive drive VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ about 1/200 of the sink, sets its current
xrelease drive NB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ 0.1 uA, empties the gate after the hold
xdrive_capacitor drive VSS cap_cmim w=36u l=36u  $ 1.8 pF

* sink, 3 mA at 15 uA of drive
xmsink VOUT drive VSS VSS sg13_hv_nmos w=100u l=0.5u ng=10 as=30p ad=30p ps=206u pd=206u
.ends murlo_sink
