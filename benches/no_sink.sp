* murlo_no_sink: the regulator without its sink, for the benches that compare the two
* Its wire loads copy those of murlo_loops, with GATE and SENSE joined as in murlo.
.subckt murlo_no_sink VIN VSS VOUT VREF TRIM3 TRIM2 TRIM1 TRIM0
xcore VIN VSS VREF VOUT GATE VOUT TRIM3 TRIM2 TRIM1 TRIM0 NB FB murlo_core
xpass VIN GATE VOUT murlo_pass
cwire_gate GATE VSS 60f
cwire_gate_pass GATE VSS 40f
cwire_vout VOUT VSS 150f
cwire_cc VOUT VSS 30f
cwire_sense VOUT VSS 40f
.ends murlo_no_sink
