* murlo: capacitor-less 1.2 V regulator, top level
.subckt murlo VIN VSS VOUT VREF TRIM3 TRIM2 TRIM1 TRIM0
xloops VIN VSS VOUT VREF TRIM3 TRIM2 TRIM1 TRIM0 GATE GATE VOUT murlo_loops
.ends murlo

* The loop bench opens GATE and SENSE here with its Tian probes, so the
* top is written once with both nets split into a driving and a driven side.
.subckt murlo_loops VIN VSS VOUT VREF TRIM3 TRIM2 TRIM1 TRIM0 GATE GATE_PASS SENSE
xcore VIN VSS VREF SENSE GATE VOUT TRIM3 TRIM2 TRIM1 TRIM0 NB FB murlo_core
xpass VIN GATE_PASS VOUT murlo_pass
xsink VIN VSS VOUT FB VREF NB murlo_sink

* wire loads, estimated
cwire_gate GATE VSS 60f
cwire_gate_pass GATE_PASS VSS 40f
cwire_vout VOUT VSS 150f
cwire_cc VOUT VSS 30f
cwire_sense SENSE VSS 40f
.ends murlo_loops
