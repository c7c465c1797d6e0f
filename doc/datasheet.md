# murlo datasheet

Murlo is a capacitor-less low-dropout regulator hard macro for IHP SG13G2. It takes 1.8 to
3.3 V and a 0.6 V reference, and gives a trimmed 1.2 V at 0 to 10 mA into 0 to 50 pF of on-chip
load from -40 to 85 C. It is meant for the synthesizer and the LNA of a 2.4 GHz radio, so its
rejection of supply ripple and its output noise are the figures that matter most. A
PMOS-input folded-cascode amplifier with a 1:1 top mirror drives a 2 mm PMOS pass device. Its
compensation runs from VOUT into the output cascode's source, 1.85 pF directly and 1.85 pF
through 15 kohm; a trimmed rppd divider closes the loop, and a sink takes the surplus current
when the load falls. The circuit and its choices are described in the README.

Every figure below says where it comes from. "Extracted" means the core (bias, amplifier, Cc,
divider with its tree and trim buffers) simulated as extracted from its drawn layout, with the
pass device and the sink still schematic. "Schematic" means every cell simulated from its
schematic. "Model" means the Python model of `murlo/model.py`.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | also the source of the pass device |
| VSS | ground | 0 V | the one substrate ground |
| VOUT | output | 1.2 V, 0 to 10 mA, 0 to 50 pF | SENSE and CC join it inside the macro |
| VREF | input | 0.6 V | a MOS gate, no DC current |
| TRIM3 to TRIM0 | input | high 1.08 V to VIN, low below 0.3 V | static, TRIM3 is the MSB, 1000 is nominal |

## Operating conditions

| Quantity | Range |
|---|---|
| Input VIN | 1.8 to 3.3 V |
| Temperature | -40 to 85 C |
| Load current | 0 to 10 mA |
| Load capacitance | 0 to 50 pF, on chip |
| Reference | 0.6 V, driven through up to 10 kohm |
| Trim code | 0000 to 1111, static; set once from one reading at 1.8 V, 1 mA, 27 C with code 1000 |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.8 V, -40 C, passives wcs), fast_hot (ff,
3.3 V, 85 C, passives bcs), slow_cold_bcs (ss, 1.8 V, -40 C, passives bcs) and fast_hot_1v8
(ff, 1.8 V, 85 C, passives wcs). Each row holds at every corner, and over every case of load,
supply and capacitance that the row names, unless it names fewer corners.

## Electrical characteristics

Each row of the specification, and each of our own rows, with its worst figure over the five
corners, or over those that its Limit cell names, and over the row's cases of load, supply,
capacitance and mismatch, and where it falls.
The extracted column comes from the CI run of 2026-12-26 at commit 235c515 (`.ci/run` on a
clean clone with an empty HOME), and for the last four rows from its run of
`signoff/murlo_core.toml` on the core alone. The schematic column comes from `make schematic` at
commit 709c3fe on 2026-12-26, whose model bench also ran on the schematic; the circuit is the
same, and only the simulator's shunt changed since (below). The table is written
by `doc/results_table.py` from those runs' `values.csv` files.

| Row | Limit | Extracted core, worst | Schematic, worst | Status |
|---|---|---|---|---|
| regulation_tt | at most 72 mV, tt alone | 2.264, tt | 3.077, tt | met |
| regulation | at most 72 mV | 4.356, fast_hot | 5.135, fast_hot | met |
| vout_trimmed | at most 18 mV, tt, slow_cold and fast_hot alone | 8.46, fast_hot sample 7 | 8.76, fast_hot sample 23 | met |
| vout_untrimmed | reported, tt, slow_cold and fast_hot alone | 9.82, fast_hot sample 21 | 8.83, fast_hot sample 22 | reported |
| dropout | at most 300 mV, slow_cold alone | 154.5, slow_cold | 152.2, slow_cold | met |
| quiescent_current | at most 60 uA, tt alone | 54.58, tt vdd=3.3 | 55.41, tt vdd=3.3 | met |
| phase_margin | at least 45 deg | 52.02, slow_cold cload=50p iload=10m vdd=3.3 | 52.3, slow_cold cload=50p iload=10m vdd=3.3 | met |
| psrr_1k | at least 46 dB | 72.02, fast_hot_1v8 cload=0 iload=10m vdd=1.8 | 72.42, fast_hot_1v8 cload=0 iload=10m vdd=1.8 | met |
| psrr_100k | at least 20 dB | 31.36, fast_hot_1v8 cload=50p iload=10m vdd=1.8 | 32.76, fast_hot_1v8 cload=50p iload=10m vdd=1.8 | met |
| undershoot | at most 200 mV | 104.9, fast_hot_1v8 cload=50p vdd=1.8 | 100.2, fast_hot_1v8 cload=50p vdd=1.8 | met |
| overshoot | at most 200 mV | 110.9, fast_hot cload=50p vdd=1.8 | 113.2, fast_hot cload=50p vdd=1.8 | met |
| settling_rise | at most 3 us | 1.528, fast_hot_1v8 cload=0 vdd=1.8 | 1.502, fast_hot_1v8 cload=0 vdd=1.8 | met |
| settling_fall | at most 3 us | 2.122, fast_hot_1v8 cload=50p vdd=1.8 | 2.052, fast_hot_1v8 cload=50p vdd=1.8 | met |
| startup | at most 20 us | 15.64, slow_cold cload=0 iload=10m vdd=1.8 | 14.89, slow_cold cload=0 iload=10m vdd=1.8 | met |
| bias_startup | at most 20 us | 0, tt vdd=1.8 | 0, tt vdd=1.8 | met |
| model_psrr_agreement | at most 3 dB | 0.599, slow_cold cload=0 iload=10m vdd=1.8 | 0.92, slow_cold cload=0 iload=10m vdd=1.8 | met |
| output_noise | at most 80 uVrms | 61.2, fast_hot_1v8 iload=10m vdd=1.8 | 60.87, fast_hot_1v8 iload=10m vdd=1.8 | met, stretch |
| no_load | at most 72 mV | 10.46, fast_hot vdd=3.3 | 11.55, fast_hot vdd=3.3 | met |
| phase_margin_no_load | at least 45 deg | 54.41, slow_cold_bcs cload=50p iload=0 vdd=1.8 | 53.74, slow_cold_bcs cload=50p iload=0 vdd=1.8 | met |
| phase_margin_fast_cold | at least 45 deg | 55.4, fast_hot cload=50p iload=0 temp=-40 vdd=1.8 | 54.83, fast_hot cload=50p iload=0 temp=-40 vdd=1.8 | met |
| quiescent_fast_cold | at most 60 uA | 54.73, fast_hot temp=-40 | 55.64, fast_hot temp=-40 | met |
| overshoot_no_load | at most 200 mV | 110.7, fast_hot cload=50p vdd=1.8 | 112.9, fast_hot cload=50p vdd=1.8 | met |
| overshoot_no_load_hot | at most 200 mV | 123.2, slow_cold_bcs cload=0 temp=85 vdd=1.8 | 126.3, slow_cold_bcs cload=0 temp=85 vdd=1.8 | met |
| settling_no_load | at most 3 us | 2.515, fast_hot_1v8 cload=50p vdd=1.8 | 2.427, fast_hot_1v8 cload=50p vdd=1.8 | met |
| undershoot_from_no_load | at most 200 mV | 173.1, fast_hot_1v8 cload=50p vdd=1.8 | 167.4, fast_hot_1v8 cload=50p vdd=1.8 | met |
| settling_from_no_load | at most 3 us | 1.556, fast_hot_1v8 cload=50p vdd=1.8 | 1.528, fast_hot_1v8 cload=0 vdd=1.8 | met |
| sink_rest_current | at most 0.5 uA | 0.00116, fast_hot cload=0 vdd=3.3 | 0.001172, fast_hot cload=0 vdd=3.3 | met |
| sink_speedup | at least 1.5 | 0.7862, fast_hot_1v8 cload=50p vdd=1.8 | 0.8008, slow_cold cload=50p vdd=1.8 | missed |
| fast_release_overshoot | at most 200 mV | 154, fast_hot_1v8 cload=50p iload=10m vdd=1.8 | 152.1, fast_hot_1v8 cload=50p iload=10m vdd=1.8 | met |
| fast_release_undershoot | at most 100 mV | 0.065, slow_cold_bcs cload=50p iload=10m vdd=3.3 | 0.01, slow_cold_bcs cload=50p iload=10m vdd=3.3 | met |
| fast_release_settling | at most 3 us | 2.361, slow_cold cload=50p iload=10m vdd=1.8 | 2.262, slow_cold cload=50p iload=10m vdd=1.8 | met |
| phase_margin_sink_on | at least 45 deg | 56.13, slow_cold cload=50p iload=100u | 56.61, slow_cold cload=50p iload=100u | met |
| trim_skew | at most 20 ns | 8.706, fast_hot | 8.69, fast_hot | met |
| bias_current | reported | 1.378, fast_hot | 1.38, fast_hot | reported |
| model_crossover_agreement | at most 20 % | 6.9, slow_cold_bcs cload=50p iload=10m vdd=1.8 | 9.14, slow_cold_bcs cload=50p iload=10m vdd=1.8 | met |
| model_psrr_1k_agreement | at most 3 dB | 0.329, slow_cold_bcs cload=0 iload=10m vdd=1.8 | 0.92, slow_cold cload=0 iload=10m vdd=1.8 | met |
| mirror_pole | reported | 6.906, slow_cold | 6.907, slow_cold | reported |
| noise_fold_share | reported | 77.94, fast_hot_1v8 iload=100u vdd=1.8 | 77.99, fast_hot_1v8 iload=100u vdd=1.8 | reported |
| amp_rejection | at least 56 dB | 54.63, fast_hot | 54.57, fast_hot | missed |
| core_supply_current | at least 10 uA, at most 80 uA | 46.93, ff | not run | met |
| latchup_tie_distance | at most 20 um | 15.4, tt | not run | met |
| wide_metal1_space | at least 0 um | 2.48, tt | not run | met |
| wide_metal2_5_space | at least 0 um | 0.16, tt | not run | met |

quiescent_current is held at tt alone, as the specification asks; at fast_hot the input
current at no load exceeds 60 uA.
"not run" means that the row has no schematic run: the last four rows judge the drawn core
only. Every schematic and extracted run gave its figure. trim_skew, bias_current, mirror_pole and
amp_rejection come from block benches, which simulate their block's schematic in both runs.
The sign-off takes 1e12 ohm for the simulator's shunt on every node; at 1e10 it drew a few nA
from FB through the extracted pair's 60 fingers, which lowered psrr_1k at tt by 1.9 dB and
raised the regulation error by about 0.9 mV (design notes, The shunt on the psrr and model
benches). The planted faults were all caught in the same CI run: the swapped tree
by regulation_tt, both halves of Cc on the mirror side by model_crossover_agreement, and the
missing substrate ties by the kit's DRC (LU.b).

## Curves

The curves come from `make datasheet`, which runs the benches named under each plot through
`runs/datasheet.toml` on the extracted core, and then draws the plots with `doc/plots.py`. The
plots in `doc/plots/` and the list of the runs and figures behind them (`doc/plots/runs.txt`)
are generated files; the runs were made again on 2026-12-26 at commit 709c3fe, with the sink
reworked for fast load edges, which added the fast release plot and changed the load transient.

### Supply rejection

![PSRR against frequency](plots/psrr.png)

The model bench at tt, 1.8 V, 50 pF and 0.1, 1 and 10 mA. At 1 kHz the transistors give 67.7,
68.8 and 72.4 dB and the model 67.7, 68.8 and 72.4 dB. At 100 kHz the transistors give 34.7,
34.5 and 33.2 dB and the model 34.1, 34.0 and 32.8 dB. From 10 Hz to 10 MHz the model lies
within 0.7 dB of the transistors at all three loads, and the loop crosses over near 0.75 MHz.
These curves were run at commit 709c3fe with the simulator's 1e10 ohm shunt, before the model
bench took 1e12; at tt, 10 mA the psrr deck reads 1.9 dB more at 1 kHz with 1e12 (design notes,
The shunt on the psrr and model benches).

### Load transient

![Load steps with and without the sink](plots/load_step.png)

The load_step_wave deck at tt, 1.8 V, 50 pF: the 0.1 to 10 mA step drops VOUT by 91 mV with
and without the sink, since the sink acts only while FB is above VREF. On the 10 to 0.1 mA
release VOUT rises by 96 mV with the sink and by 154 mV without it. The sink turns on about
50 mV up and stops the rise; VOUT then comes down as the amplifier shuts the pass, with no dip
under its final value, since the sink's gate is driven as a current and falls off as VOUT does.

### Fast load release

![A 100 ns release with and without the sink](plots/fast_release.png)

The fast_release_wave deck at fast_hot_1v8, 1.8 V, 50 pF, the corner where the fast_release
rows read their highest overshoot: the load falls from 10 to 0.1 mA in 100 ns. Without the sink
VOUT rises 560 mV, to 1.76 V, where the pass runs out of drain voltage; the loads are thin-oxide
1.2 V circuits. With it VOUT rises 154 mV. VOUT passes 50 mV above its final value 12 ns after
the edge starts; the sink passes 1 mA at 63 ns and 3 mA at 94 ns, peaks at 3.8 mA at 115 ns,
carries the surplus while the amplifier shuts the pass, and is under 0.1 mA 1.6 us after the
edge. VOUT stays within 1% of its final value from 2.1 us on. The fast_release rows hold the same release from 10, 3 and 1 mA at every corner, 1.8 and 3.3 V,
0 and 50 pF. Their worst figures at each corner, and the loop's margin with the sink's gate
held at 1.35 V (above its highest peak of 1.32 V), from the CI run of 2026-12-26 at commit
709c3fe on the extracted core:

| Corner | Overshoot, mV | Undershoot, mV | Settling, us | Margin with the sink on, deg |
|---|---|---|---|---|
| tt | 144.5 | 0.04 | 1.91 | 60.9 |
| slow_cold | 130.0 | 0.03 | 2.40 | 56.2 |
| fast_hot | 153.2 | 0.06 | 1.58 | 62.1 |
| slow_cold_bcs | 132.0 | 0.06 | 1.77 | 62.2 |
| fast_hot_1v8 | 154.1 | 0.03 | 2.13 | 60.5 |

The limits are 200 mV, 100 mV, 3 us and 45 deg. The sink peaks at 4.2 mA at most (slow_cold,
10 mA, 50 pF). The matching rise from 0.1 mA back to the first level in 100 ns is printed by the
same runs and not held: it drops VOUT by 67 to 356 mV, the most at fast_hot, 10 mA, 50 pF and
1.8 V, where VOUT dips to about 0.85 V, since the loop is about ten times slower than the edge.

### Trim

![Output error against trim code](plots/trim.png)

The trim bench at tt on 30 mismatch samples. The nominal line is the tap table with FB at VREF.
Before trim the reading at 1.8 V, 1 mA and 27 C lies 3.3 mV below to 7.7 mV above 1.2 V (sigma
2.5 mV), and the worst error over 0.1 to 10 mA and 1.8 to 3.3 V is 1.2 to 8.7 mV. After the
production trim it is 1.2 to 5.7 mV, with codes 0111 and 1000. On 200 samples at each of tt,
slow_cold and fast_hot (`make offset`, extracted core, seed 7) the reading's sigma is 2.47 to
2.65 mV, and every sample lies inside the trim range with at least 32 sigmas to spare (design
notes, Untrimmed spread and the trim range).

### Dropout

![Dropout against load](plots/dropout.png)

The dropout_load deck at slow_cold: VIN minus VOUT where VOUT has fallen 1% below its 1.8 V
value is 1.4, 12.6, 37.4 and 136.3 mV at 0.1, 1, 3 and 10 mA.

### Start-up

![Start-up on the 10 us ramp](plots/startup.png)

The startup_wave deck at tt, 1.8 V, 10 mA (a resistive load of 120 ohm) and 50 pF: VOUT stays
within 1% of its final 1.201 V from 12.95 us after the start of the 10 us VIN ramp.

### Output noise

![Output noise density and its integral](plots/noise.png)

The noise bench at tt, 1.8 V, 10 mA: 50.5 uVrms from 10 Hz to 100 kHz, and 155 nV/rtHz at 10 kHz.
The spectrum is ngspice's .noise of the regulator, so it is an estimate: .noise is a
small-signal analysis at the operating point, and ngspice's devices are silent in a transient.
Flicker noise dominates below about 3 kHz and channel noise above. The stretch row asks for
80 uVrms, which is met at every corner (61.9 uVrms at worst, fast_hot_1v8). The same run's
summary splits the power by device group (`doc/noise_table.py`, extracted core):

| Devices | Output noise, uVrms | Share | Of it flicker |
|---|---|---|---|
| fold sink, mirror side (xsink_m) | 21.2 | 17.6% | 25% |
| fold sink, output side (xsink_o) | 21.2 | 17.6% | 25% |
| top mirror, diode (xtop_m) | 22.9 | 20.5% | 38% |
| top mirror, output (xtop_o) | 22.9 | 20.6% | 38% |
| input pair (xm1, xm2) | 18.1 | 12.9% | 16% |
| the rest | 16.6 | 10.8% | |
| total | 50.5 | | |

### Layout of the core

![murlo_core](murlo_core.png)

`make layout` draws the core (359.1 by 179.8 um) with `layout/murlo_core.py` from the kit's
PCells. It passes the kit's DRC, LVS against its schematic files, and our own script
`layout/rules.py`, which measures LU.b and the wide-metal spacing rules (results above).

## The model

`murlo/model.py` is a small-signal model of the loop on four nodes (VOUT, GATE, the output
cascode's source and FB) whose parameters `benches/model.py` takes at each corner from
simulations: the amplifier with the bias (gm1, R_up, gm_c, the mirror and its ratio, both
halves of Cc and the cascode's source node), the series resistor of the slow half of Cc, the pass device's admittances at the load current, the sink's rate detector, the
divider with C_FF, and the regulator on the row's own netlist with SENSE held by a DC servo
(the tracking of GATE with FB held, how far FB follows VIN, GATE's output resistance, and
GATE's and FB's capacitances with the core's wiring). The bench then simulates the whole
regulator on the extracted core and prints the model's error at 1 kHz and 100 kHz, the PSRR of
both at 1 kHz, 100 kHz and 1 MHz, and the outer loop's crossover from the model and from Tian's
probe at SENSE. The same parameters give the amplifier's input offset from the kit's threshold
mismatch (2.18 mV sigma at VOUT at tt, 10 mA, from the psrr run of `make datasheet`, against
2.5 mV from the 30 samples of its trim run) and its drift to -40 C. The model also gives the
output against trim code from the tap table, which the production trim uses to pick the code.

At 10 mA the model lies within 0.04 to 0.20 dB of the extracted core at 1 kHz and 0.24 to 0.42 dB
at 100 kHz, and its outer crossover within 0.3 to 5.5% of Tian's (model bench of the CI run
named above, five corners, 0 and 50 pF), and within 0.66 to 0.85 dB and 2.1 to 9.6% on the
schematic (the model bench's schematic run named above). At the light loads of the PSRR plot it
reads within 0.7 dB of the transistors from 10 Hz to 10 MHz. The worse agreement of the landed
amplifier below a few kHz (design notes, The model's PSRR below a few kHz) does not show with
the 1:1 mirror, whose two sides carry equal currents.

## Logic

There is no clock and no synthesised logic. The trim decode is the four input buffers and the
binary tree of switches in the divider, all transistors, and TRIM is static. So the
specification's logic checks (a reset test in Icarus, the kit's OpenROAD flow, a planted logic
fault) have nothing to judge, and the project has no RTL. The configurations of signoff used
here are of kinds models and analog, which run no RTL checks; their `logic` line, which
compares cells with a Verilog model, prints N/A.

## Not covered

- The pass device and the sink are not drawn. They are simulated from their schematics, with
  estimated wire loads, in every run.
- The output noise is an estimate from .noise, not a measured or transient figure.
- The block benches (amp, bias, divider) simulate their block's schematic, so the rows trim_skew,
  bias_current, mirror_pole and amp_rejection have schematic figures only.
- Rows in `signoff/pending`, which CI prints (figures of the CI run at 235c515): amp_rejection
  (54.6 dB at fast_hot against 56, met at the other four corners), whose equation does not
  describe how GATE follows VIN, while psrr_1k reads 72.0 dB or more on the extracted core; and
  sink_speedup (0.79 worst against 1.5): the sink holds the release's peak near 50 mV over its final value, and VOUT then comes down only as fast as the
  amplifier shuts the pass at no load, where the regulator without the sink, 150 to 200 mV up,
  drives the amplifier harder (design notes, The sink for fast load edges).
- A ramped run can still stop on a NaN of the kit's MOS model, which has no limiting of its
  terminal voltages, since ngspice then retries from the failed iterate. The benches hold their
  time step short through the ramp, and every run of the CI and schematic runs named above gave
  its figure, but the fault stands in the pending list as a tool row (design notes, NaN on the
  supply ramp).
- Runs outside CI (the crossings of the corners, a slow ramp through dropout, a live trim
  change, the loop on mismatch samples, and the untrimmed output on 200 samples a corner) are
  recorded in Runs outside CI and in the design notes.
- The power-down mode, a current limit and the drawn pass, sink and macro are not built.
