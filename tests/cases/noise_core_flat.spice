* murlo_core, flat as extracted, with the four roles split and swapped
.subckt murlo_core VIN VSS VREF SENSE GATE CC TRIM3 TRIM2 TRIM1 TRIM0 NB
* fold sink, mirror side, two fingers, the second one turned round
X1 xamp_fold_m xamp_nfold VSS VSS sg13_hv_nmos ad=8.1p pd=56.4u as=8.1p ps=56.4u w=27u l=16u pre_layout=0
X2 VSS xamp_nfold xamp_fold_m VSS sg13_hv_nmos ad=8.1p pd=56.4u as=8.1p ps=56.4u w=27u l=16u pre_layout=0
* fold sink, output side
X3 xamp_fold_o xamp_nfold VSS VSS sg13_hv_nmos ad=16.2p pd=112.8u as=16.2p ps=112.8u w=54u l=16u pre_layout=0
* top mirror, diode side turned round, output side on a continuation line
X4 VIN xamp_mirror xamp_mirror VIN sg13_hv_pmos ad=14.7p pd=102.8u as=14.7p ps=102.8u w=49u l=6u pre_layout=0
X5 GATE xamp_mirror VIN VIN sg13_hv_pmos
+ ad=14.7p pd=102.8u as=14.7p ps=102.8u w=49u l=6u pre_layout=0
* near misses
X6 xamp_nfold xamp_nfold VSS VSS sg13_hv_nmos ad=1.2p pd=8.6u as=1.2p ps=8.6u w=4u l=16u pre_layout=0
X7 xamp_mirror xamp_ncas xamp_fold_m VSS sg13_hv_nmos ad=45p pd=318u as=45p ps=318u w=150u l=0.5u pre_layout=0
X8 xamp_fold_m fb xamp_tail xamp_tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X9 xamp_fold_m xamp_nfold xamp_fold_m VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X10 xamp_fold_o VREF xamp_tail xamp_tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X11 xamp_fold_o xamp_cc_slow VSS rppd l=29u w=0.5u b=0
X12 GATE xamp_mirror VSS VIN sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
R1 xamp_fold_m xamp_fold_m_1 0.5
C1 xamp_nfold VSS 1.2f
C2 GATE VSS 3.4f
.ends murlo_core
