# murlo

Murlo is a capacitor-less low-dropout regulator hard macro for IHP SG13G2. It gives a trimmed
1.2 V rail at 0 to 10 mA into 0 to 50 pF of on-chip load, from a 1.8 to 3.3 V input over
-40 to 85 C, and feeds the synthesizer and LNA of a 2.4 GHz radio, where supply rejection
matters most. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor.

```
 VIN ──┬──────────────┬─────────────────────────────┐
       │              │                             │
  ┌────┴────┐ NB, PB ┌┴────────────────┐  GATE  ┌───┴────┐
  │  bias   ├───────►│ error amplifier ├───────►│  pass  │  2 mm sg13_hv PMOS
  │ β-mult. │        │ PMOS-in folded  │        └───┬────┘
  │+start-up│  VREF─►│ cascode, Cc into│            ├──────────── VOUT
  └─────────┘   FB ─►│ the NMOS cascode│◄────── CC ─┤
                     └─────────────────┘       ┌────┴─────┐
 TRIM[3:0]─►┌─────────────────────────┐ VREF ─►│   sink   │  on while FB is
            │ rppd string, 16 taps,   ├─► FB ─►│          │  23 mV over VREF
            │ binary tree, C_FF       │◄─ SENSE└──────────┘
            └─────────────────────────┘
     core = bias + error amplifier + Cc + divider
```

The amplifier drives GATE from a 1:1 PMOS mirror referred to VIN, so GATE follows VIN at low
frequency and the pass device sees little supply ripple. The mirror is 1:1, and not the usual
1:4, because the mirror side's noise reaches GATE times the ratio: with 12 uA in each branch,
long fold sinks on a reference of their own length and a 3 uA tail, the output noise from 10 Hz
to 100 kHz reads 38 to 62 uVrms over the five corners on the extracted core (results below),
inside the stretch row's 80. The compensation
runs from VOUT into the source of the output-side NMOS cascode, which splits the GATE and VOUT
poles without a right-half-plane zero. It is split in two: 1.85 pF goes there directly and
another 1.85 pF through 15 kohm, so the outer loop at no load and the pull-down on a rising load
see 3.7 pF while the fast inner loop at 10 mA sees only the direct half.
The divider is a 216-unit rppd string of 80 kohm, so it is also the minimum load: the pass
carries its 13.7 to 16.7 uA at 0 mA (divider bench at the five corners, schematic, last CI run
of 2026-12-25), which holds the loop's margin at no load. It takes one of 16 taps to FB
through a tree of NMOS switches, and C_FF (1.55 pF) from SENSE to FB keeps the feedback a
capacitive divider at the loop's frequencies whatever the switches' resistance, with a little
lead at no load. The bias is a cascoded beta
multiplier whose start-up has no zero-current state at DC: a weak always-on pull-up lifts a
node that turns the start-up on until the bias runs. The sink is a transconductor from FB and
VREF straight into the gate of a 70 um NMOS on VOUT. Its input pair is 2:1, so it holds the
gate at VSS until FB is about 23 mV above VREF (VOUT about 46 mV above its value), which a
recovery from below never reaches, and pushes the gate up beyond that. It draws 1 uA at rest,
and its tail grows with VOUT's rise through a 2 pF capacitor into a diode, so on a load that falls in
100 ns the sink takes milliamperes within tens of nanoseconds; once VOUT stops rising the tail
falls back, the gate keeps its charge, and the sink carries about the surplus while the
amplifier shuts the pass. The circuit is described block by block in `circuits/`, and the design choices and the
failures met on the way are in the [design notes](doc/design_notes.md) and the
[design review](doc/design_review.rst).

## Layout of the core

![murlo_core](doc/murlo_core.png)

The core (bias, amplifier with Cc, divider with C_FF, the tree and the trim buffers) is drawn by
`layout/murlo_core.py` in KLayout from the kit's SG13_dev PCells: `make layout` writes
`build/gds/murlo_core.gds` and the PNG above. It is 359.1 by 179.8 um as the script draws it.
The capacitors stand in two columns on the left, beside a spine of vertical Metal3 trunks. C_FF
and both halves of Cc sit next to the spine with the Cc resistor, so FB and fold_o stay short,
and the decoupling capacitors stand outside them. The devices sit in rows over their VIN or VSS
rails: the divider's serpentine of nine rows with a dummy at each row end and the bias resistor
beside it, the tree switches over their taps, the fold sinks interleaved as o m o m m o m o
between dummies, the cascodes, the input pair as a common centroid in two rows (ABBA over BAAB)
with a dummy finger at each end, and the PMOS row with the top mirror interleaved as
o m m o o m m o between dummies. FB leaves the cell on a Metal2 line beside VREF for the sink's
comparator. The pass device and the sink are not drawn; they stay schematic with their wire
loads.

`signoff/murlo_core.toml` holds the core alone: the kit's DRC, LVS against the four schematic
files and extraction, with one short row (the current from VIN after a ramp, SENSE held at
1.2 V). `signoff/murlo.toml` lists the core as a drawn cell, so every bench of the regulator
simulates the extracted core inside the schematic top level.

## Noise

![Output noise density and its integral](doc/plots/noise.png)

The output noise is ngspice's .noise of the whole regulator, integrated from 10 Hz to 100 kHz by
`murlo/noise.py`, so it is an estimate: ngspice's devices are silent in a transient. The plot
is the noise bench at tt, 1.8 V and 10 mA on the extracted core (`make datasheet`, 2026-12-26):
50.5 uVrms, with flicker below about 3 kHz and a floor near 150 nV/rtHz above. Over the five
corners the stretch row reads 37.9 to 61.9 uVrms, worst at fast_hot_1v8 (table below). The noise
bench also splits the power by device from ngspice's summary and prints the share of the fold
sinks and the top mirror (noise_fold_share, 73 to 78%). At tt, 10 mA on the extracted core
(CI run of 2026-12-26 at commit b248b79, written by `doc/noise_table.py` from the run's summary):

| Devices | Output noise, uVrms | Share | Of it flicker |
|---|---|---|---|
| fold sink, mirror side (xsink_m) | 21.2 | 17.6% | 25% |
| fold sink, output side (xsink_o) | 21.2 | 17.6% | 25% |
| top mirror, diode (xtop_m) | 22.9 | 20.5% | 38% |
| top mirror, output (xtop_o) | 22.9 | 20.6% | 38% |
| input pair (xm1, xm2) | 18.1 | 12.9% | 16% |
| the rest | 16.6 | 10.8% | |
| total | 50.5 | | |

The four fold and mirror devices made 96% of 278.6 uVrms before the amplifier was resized,
mostly flicker of small devices that the 1:4 mirror weighed four times on its mirror side.
The design notes (Noise brought to the stretch row) give the budget, the trials and the table
before. The same resizing cut the untrimmed output's sigma from about 27 mV to 2.5 mV:
`make offset` reads the production trim's reading on 200 mismatch samples at tt, slow_cold and
fast_hot, seeded apart from CI, and `python3 -m murlo.offset` holds every sample inside the trim
range with at least 4.5 sigmas to spare (32 to 35 sigmas in the run of 2026-12-26).

## Model, own rule checks and planted faults

`murlo/model.py` is a Python model (numpy) of the loop's small signals, of the amplifier's
offset and of the output against trim code. The model bench (`benches/model.py`) takes its
parameters at each corner from simulations of the blocks and of the core with SENSE held, then
simulates the whole regulator on the extracted core and holds the model's PSRR at 100 kHz and
at 1 kHz within 3 dB of the transistors (model_psrr_agreement, model_psrr_1k_agreement) and its
outer loop crossover within 20% (model_crossover_agreement).
The production trim picks its code from the same tap table (`murlo/trim.py`). The datasheet
says where the model stops holding.

`layout/rules.py` is our own measurement of two of the kit's rules on the drawn core: every
part of an N+ area outside an n-well within 20 um of a substrate tie (LU.b), and the space
beside a wide line on Metal1, Metal2 to Metal5 and TopMetal2. `signoff/murlo_core.toml` runs it
as the bench rules, with the rows latchup_tie_distance, wide_metal1_space and
wide_metal2_5_space; the core holds no TopMetal2, which the script says. Its tests draw small
cells in a temporary folder (`tests/test_rules.py`). A scratch run of the kit's KLayout deck on
such a test cell (2026-12-25) flagged a wide Metal1 line against a narrow neighbour, but not two
wide lines closer than the rule, so the script measures a wide line against every neighbour,
wide or not.

Each planted fault is a patch that signoff applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/tree_msb_swapped.patch` | the last level of the trim tree on the wrong polarity of TRIM3, schematic and layout | regulation_tt |
| `tests/faults/cc_on_mirror_side.patch` | both halves of Cc into the mirror-side cascode's source, schematic and layout | model_crossover_agreement |
| `tests/faults/substrate_ties_left_out.patch` | the NMOS rows' substrate ties left out of the layout script | the kit's DRC, LU.b |

signoff builds the faults' copies side by side. The kit's PCell library preprocesses twelve of its
modules into fixed file names in the temp folder, so the layout script imports it from a temp folder of
its own; `tests/test_layout_script.py` checks that the shared one is left alone (design notes,
Two drawings of the core at once).

There is no clock and no synthesised logic: the trim decode is four transistor buffers and the
divider's tree of switches, and TRIM is static. The specification's logic checks (a reset test
in Icarus, the kit's OpenROAD flow, a logic fault) have nothing to judge, and signoff's `logic`
line prints N/A.

## Results

Both columns hold the worst figure over the five corners (tt; slow_cold, ss at -40 C; fast_hot,
ff at 85 C and 3.3 V; slow_cold_bcs; fast_hot_1v8), or over those that the Limit cell names,
and over the row's load, supply, capacitance and mismatch cases, with the corner where it falls.
The extracted column comes from the CI run of 2026-12-26 at commit 235c515 (`.ci/run` on a
clean clone with an empty HOME), which runs `signoff run signoff/murlo.toml` with the core
extracted from its layout, pass and sink schematic. The schematic column comes from `make schematic` at commit 709c3fe on
2026-12-26, the same circuit before the simulator's shunt changed from 1e10 to 1e12 ohm, which runs every cell schematic (trim on 30 samples at its three corners); every run
of it gave its figure. The block benches (amp, bias, divider) always simulate their block's
schematic. The [datasheet](doc/datasheet.md) holds the same table with the rows of the drawn
core, the curves, and what is not covered.

| Row | Limit | Schematic, worst | Extracted core, worst | Status |
|---|---|---|---|---|
| regulation_tt | at most 72 mV, tt alone | 3.077, tt | 2.264, tt | met |
| regulation | at most 72 mV | 5.135, fast_hot | 4.356, fast_hot | met |
| vout_trimmed | at most 18 mV, tt, slow_cold and fast_hot alone | 8.76, fast_hot sample 23 | 8.46, fast_hot sample 7 | met |
| vout_untrimmed | reported, tt, slow_cold and fast_hot alone | 8.83, fast_hot sample 22 | 9.82, fast_hot sample 21 | reported |
| dropout | at most 300 mV, slow_cold alone | 152.2, slow_cold | 154.5, slow_cold | met |
| quiescent_current | at most 60 uA, tt alone | 55.41, tt vdd=3.3 | 54.58, tt vdd=3.3 | met |
| phase_margin | at least 45 deg | 52.3, slow_cold cload=50p iload=10m vdd=3.3 | 52.02, slow_cold cload=50p iload=10m vdd=3.3 | met |
| psrr_1k | at least 46 dB | 72.42, fast_hot_1v8 cload=0 iload=10m vdd=1.8 | 72.02, fast_hot_1v8 cload=0 iload=10m vdd=1.8 | met |
| psrr_100k | at least 20 dB | 32.76, fast_hot_1v8 cload=50p iload=10m vdd=1.8 | 31.36, fast_hot_1v8 cload=50p iload=10m vdd=1.8 | met |
| undershoot | at most 200 mV | 100.2, fast_hot_1v8 cload=50p vdd=1.8 | 104.9, fast_hot_1v8 cload=50p vdd=1.8 | met |
| overshoot | at most 200 mV | 113.2, fast_hot cload=50p vdd=1.8 | 110.9, fast_hot cload=50p vdd=1.8 | met |
| settling_rise | at most 3 us | 1.502, fast_hot_1v8 cload=0 vdd=1.8 | 1.528, fast_hot_1v8 cload=0 vdd=1.8 | met |
| settling_fall | at most 3 us | 2.052, fast_hot_1v8 cload=50p vdd=1.8 | 2.122, fast_hot_1v8 cload=50p vdd=1.8 | met |
| startup | at most 20 us | 14.89, slow_cold cload=0 iload=10m vdd=1.8 | 15.64, slow_cold cload=0 iload=10m vdd=1.8 | met |
| bias_startup | at most 20 us | 0, tt vdd=1.8 | 0, tt vdd=1.8 | met |
| model_psrr_agreement | at most 3 dB | 0.92, slow_cold cload=0 iload=10m vdd=1.8 | 0.599, slow_cold cload=0 iload=10m vdd=1.8 | met |
| output_noise | at most 80 uVrms | 60.87, fast_hot_1v8 iload=10m vdd=1.8 | 61.2, fast_hot_1v8 iload=10m vdd=1.8 | met, stretch |
| no_load | at most 72 mV | 11.55, fast_hot vdd=3.3 | 10.46, fast_hot vdd=3.3 | met |
| phase_margin_no_load | at least 45 deg | 53.74, slow_cold_bcs cload=50p iload=0 vdd=1.8 | 54.41, slow_cold_bcs cload=50p iload=0 vdd=1.8 | met |
| phase_margin_fast_cold | at least 45 deg | 54.83, fast_hot cload=50p iload=0 temp=-40 vdd=1.8 | 55.4, fast_hot cload=50p iload=0 temp=-40 vdd=1.8 | met |
| quiescent_fast_cold | at most 60 uA | 55.64, fast_hot temp=-40 | 54.73, fast_hot temp=-40 | met |
| overshoot_no_load | at most 200 mV | 112.9, fast_hot cload=50p vdd=1.8 | 110.7, fast_hot cload=50p vdd=1.8 | met |
| overshoot_no_load_hot | at most 200 mV | 126.3, slow_cold_bcs cload=0 temp=85 vdd=1.8 | 123.2, slow_cold_bcs cload=0 temp=85 vdd=1.8 | met |
| settling_no_load | at most 3 us | 2.427, fast_hot_1v8 cload=50p vdd=1.8 | 2.515, fast_hot_1v8 cload=50p vdd=1.8 | met |
| undershoot_from_no_load | at most 200 mV | 167.4, fast_hot_1v8 cload=50p vdd=1.8 | 173.1, fast_hot_1v8 cload=50p vdd=1.8 | met |
| settling_from_no_load | at most 3 us | 1.528, fast_hot_1v8 cload=0 vdd=1.8 | 1.556, fast_hot_1v8 cload=50p vdd=1.8 | met |
| sink_rest_current | at most 0.5 uA | 0.001172, fast_hot cload=0 vdd=3.3 | 0.00116, fast_hot cload=0 vdd=3.3 | met |
| sink_speedup | at least 1.5 | 0.8008, slow_cold cload=50p vdd=1.8 | 0.7862, fast_hot_1v8 cload=50p vdd=1.8 | missed |
| fast_release_overshoot | at most 200 mV | 152.1, fast_hot_1v8 cload=50p iload=10m vdd=1.8 | 154, fast_hot_1v8 cload=50p iload=10m vdd=1.8 | met |
| fast_release_undershoot | at most 100 mV | 0.01, slow_cold_bcs cload=50p iload=10m vdd=3.3 | 0.065, slow_cold_bcs cload=50p iload=10m vdd=3.3 | met |
| fast_release_settling | at most 3 us | 2.262, slow_cold cload=50p iload=10m vdd=1.8 | 2.361, slow_cold cload=50p iload=10m vdd=1.8 | met |
| phase_margin_sink_on | at least 45 deg | 56.61, slow_cold cload=50p iload=100u | 56.13, slow_cold cload=50p iload=100u | met |
| trim_skew | at most 20 ns | 8.69, fast_hot | 8.706, fast_hot | met |
| bias_current | reported | 1.38, fast_hot | 1.378, fast_hot | reported |
| model_crossover_agreement | at most 20 % | 9.14, slow_cold_bcs cload=50p iload=10m vdd=1.8 | 6.9, slow_cold_bcs cload=50p iload=10m vdd=1.8 | met |
| model_psrr_1k_agreement | at most 3 dB | 0.92, slow_cold cload=0 iload=10m vdd=1.8 | 0.329, slow_cold_bcs cload=0 iload=10m vdd=1.8 | met |
| mirror_pole | reported | 6.907, slow_cold | 6.906, slow_cold | reported |
| noise_fold_share | reported | 77.99, fast_hot_1v8 iload=100u vdd=1.8 | 77.94, fast_hot_1v8 iload=100u vdd=1.8 | reported |
| amp_rejection | at least 56 dB | 54.57, fast_hot | 54.63, fast_hot | missed |
| core_supply_current | at least 10 uA, at most 80 uA | not run | 46.93, ff | met |
| latchup_tie_distance | at most 20 um | not run | 15.4, tt | met |
| wide_metal1_space | at least 0 um | not run | 2.48, tt | met |
| wide_metal2_5_space | at least 0 um | not run | 0.16, tt | met |

quiescent_current is held at tt alone, as the specification asks; at fast_hot the input
current at no load exceeds 60 uA.
trim_skew, bias_current, mirror_pole and amp_rejection come from the block benches, so both of
their columns are schematic; mirror_pole reads 5.3 to 6.9 MHz over the corners, against an
outer crossover of at most 1.14 MHz. In the CI run at 235c515, extracted core, the two figures
that landed with almost no margin, the undershoot from no load and the loaded phase margin, read
173.1 mV and 52.0 deg (198.0 mV and 46.7 deg before the noise work), and the no-load margin
54.4 deg (56.9 deg before). With the sink reworked for fast load edges the release to 0 mA
overshoots 110.7 mV at worst (194.9 mV before), and the same release at ss and 85 C, which the
own row overshoot_no_load_hot holds, 123.2 mV (248.1 mV before). sink_speedup reads 0.79 to 1.01
against 1.5 and stays on the pending list: the sink holds the peak near 50 mV, and after it
VOUT comes down only as fast as the amplifier shuts the pass at no load (design notes, The sink
for fast load edges). The sign-off takes 1e12 ohm for the
simulator's `rshunt` on every node; at 1e10 it drew a few nA from FB through the extracted
pair's fingers, which lowered psrr_1k at tt by 1.9 dB and raised the regulation error by about
0.9 mV (design notes, The shunt on the psrr and model benches). Ramped runs could stop on a NaN of the kit's MOS model; the
benches hold their time step short through the ramp, and the fault stands in the pending list as
a tool row (design notes, NaN on the supply ramp).

`make results` runs the benches at tt alone and prints the table of that run. Open items, and
the rows missed at any corner, are listed in `signoff/pending`, which CI prints.

## Getting started

On a fresh machine with the tools below, one command makes the Python environment, draws the
core's layout, runs every bench at tt with the core extracted from it and prints the results
table:

```
make results
```

It took 4 minutes on 8 cores in a fresh clone, the Python environment and the layout included
(run of 2026-12-25 at commit a1c856f). Rows that are missed at tt show in the table, and the
command fails only where a row has no figure. Every target that simulates the regulator draws the layout first when
`build/gds/murlo_core.gds` is missing or older than `layout/murlo_core.py`; `make schematic`
needs none.

One command runs the tests, and it is what `.ci/run` calls: pytest, then `make layout`, then
the sign-off of the drawn core (`signoff/murlo_core.toml`) and of the regulator
(`signoff/murlo.toml`):

```
make test
```

`.ci/run` installs what it needs and then runs `make test`. At commit 235c515 on 2026-12-26 it
took 25.9 minutes on a clean clone with an empty HOME, on this project's 8-core machine with
nothing else running (the regulator's sign-off spec 23.1 minutes of it, its planted faults 2.0
minutes), against 25.4 minutes at commit 47eca7f and 21.0 minutes at commit b248b79 before the
fast-edge benches. The CI runs of
this machine have varied by about a third in time from run to run with the same figures
(design notes, Bench times).

A single bench at one corner runs with `make loop CORNER=slow_cold` (any bench name of
`signoff/murlo.toml`). `make schematic` runs every bench at every corner on the schematic,
`make crossings` the [runs outside CI](doc/crossings.md), `make datasheet` the
runs behind the datasheet's curves and then their plots in `doc/plots/`, and `make offset` the
untrimmed output on 200 mismatch samples a corner against the trim range.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | also the source of the pass device |
| VSS | ground | 0 V | the one substrate ground |
| VOUT | output | 1.2 V, 0 to 10 mA, 0 to 50 pF | SENSE and CC join it inside the macro |
| VREF | input | 0.6 V | a MOS gate, no DC current |
| TRIM3 to TRIM0 | input | high 1.08 V to VIN, low below 0.3 V | static, TRIM3 is the MSB, 1000 is nominal |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| Python 3 with numpy, scipy, matplotlib, pytest, klayout and psutil (installed into `.venv` by make) | the model, trim selection, noise integration, command benches, tests, the core's layout script and rule script (psutil for the kit's PCell library), the datasheet's plots |
| `signoff`, with Magic, netgen and KLayout's DRC deck behind it | the project's sign-off: DRC, LVS and extraction of the core, then every bench at the corners with each figure held to its limit |

The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.
