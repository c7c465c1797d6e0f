* murlo_core: bias, error amplifier and trimmed divider, drawn as one cell
.subckt murlo_core VIN VSS VREF SENSE GATE CC TRIM3 TRIM2 TRIM1 TRIM0 NB FB
xbias VIN VSS NB PB murlo_bias
xamp VIN VSS VREF FB GATE CC PB murlo_amp
xdivider VIN VSS SENSE FB TRIM3 TRIM2 TRIM1 TRIM0 NB PB murlo_divider
.ends murlo_core
