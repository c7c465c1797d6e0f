# murlo

Murlo is a capacitor-less low-dropout regulator hard macro for IHP SG13G2. It gives a trimmed
1.2 V rail at 0 to 10 mA into 0 to 50 pF of on-chip load, from a 1.8 to 3.3 V input over
-40 to 85 C, and feeds the synthesizer and LNA of a 2.4 GHz radio, where supply rejection
matters most. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor.

```
 VIN ──┬──────────────┬─────────────────────────────┐
       │              │                             │
  ┌────┴────┐ NB, PB ┌┴────────────────┐  GATE  ┌───┴────┐
  │  bias   ├───────►│ error amplifier ├───┬───►│  pass  │  2 mm sg13_hv PMOS
  │ β-mult. │        │ PMOS-in folded  │   │    └───┬────┘
  │+start-up│  VREF─►│ cascode, Cc into│   │        ├──────────── VOUT
  └─────────┘   FB ─►│ the NMOS cascode│◄──┼── CC ──┤
                     └─────────────────┘   │   ┌────┴─────┐
 TRIM[3:0]─►┌─────────────────────────┐    └──►│   sink   │  on while the pass
            │ rppd string, 16 taps,   ├─► FB   │          │  has surplus current
            │ binary tree, C_FF       │◄─ SENSE└──────────┘
            └─────────────────────────┘
     core = bias + error amplifier + Cc + divider
```

The amplifier drives GATE from a 1:4 PMOS mirror referred to VIN, so GATE follows VIN at low
frequency and the pass device sees little supply ripple. Its single compensation capacitor Cc
runs from VOUT into the source of the output-side NMOS cascode (cascode compensation), which
splits the GATE and VOUT poles without a right-half-plane zero. The divider takes one of 16 taps
of a 216-unit rppd string to FB through a tree of NMOS switches, and C_FF from SENSE to FB keeps
the feedback a 0.5 divider at the loop's frequencies whatever the switches' resistance. The sink
turns on when VOUT rises faster than about 0.07 V/us, through a 2 pF capacitor into a current
comparator, but only while a 1/2000 replica of the pass says the pass carries less than about
1.5 mA; a trip also arms a timer that keeps a small hold current on for a few microseconds while
the amplifier shuts the pass. At rest its output device carries at most 0.4 nA at any corner
(the load_step bench at all five corners), and its detector draws 0.46 uA (tt, an operating
point at 0 and 10 mA), both on the schematic. The circuit is described block by block in
`circuits/`, and the design choices and the failures met on the way are in `doc/design_notes.md`
and `doc/design_review.rst`.

## Results

Schematic figures from the CI sign-off run of 2026-12-24 (`.ci/run`, which runs `signoff run
signoff/murlo.toml`). The tt column is the typical corner (27 C, VIN 1.8 V unless the row sets
it); the next column is the worst over tt, slow_cold (ss, -40 C) and fast_hot (ff, 85 C,
3.3 V), with the corner where it falls. Each figure is the worst over the row's load, supply,
capacitance and mismatch cases. Nothing here is from an extracted layout yet.

| Row | Limit | tt, schematic | Worst corner, schematic | Status |
|---|---|---|---|---|
| regulation_tt: untrimmed error at code 1000 | at most 72 mV | 10.3 mV | (tt only) | met |
| regulation | at most 72 mV | 10.3 mV | 11.5 mV, fast_hot | met |
| vout_trimmed: error after trim, 30 samples a corner | at most 18 mV | 7.0 mV | 8.8 mV, fast_hot | met |
| vout_untrimmed: before trim, same samples | reported | 38.3 mV | 39.4 mV, fast_hot | reported |
| dropout at 10 mA | at most 300 mV | (slow_cold only) | 123 mV, slow_cold | met |
| quiescent_current, codes 0000 and 1111 | at most 60 uA | 40.5 uA | (tt only) | met |
| phase_margin, 0.1 to 10 mA, 0 and 50 pF | at least 45 deg | 50.8 deg | 47.4 deg, slow_cold | met |
| psrr_1k at 10 mA | at least 46 dB | 67.6 dB | 66.4 dB, fast_hot | met |
| psrr_100k at 10 mA | at least 20 dB | 44.3 dB | 44.2 dB, slow_cold | met |
| undershoot, 0.1 to 10 mA in 1 us | at most 200 mV | 88.9 mV | 105 mV, fast_hot | met |
| overshoot, 10 to 0.1 mA in 1 us | at most 200 mV | 125 mV | 133 mV, fast_hot | met |
| settling_rise | at most 3 us | 1.06 us | 1.06 us, slow_cold | met |
| settling_fall | at most 3 us | 1.21 us | 1.25 us, slow_cold | met |
| startup, 10 us VIN ramp | at most 20 us | 10.2 us | 11.6 us, slow_cold | met |
| bias_startup, from the end of a 1 ms ramp | at most 20 us | 0 us | 0 us | met |
| output_noise, 10 Hz to 100 kHz (stretch) | at most 80 uVrms | 140 uVrms | 151 uVrms, fast_hot | missed, gates nothing |
| model_psrr_agreement | at most 3 dB | no model yet | no model yet | pending |
| no_load (own): error at 0 mA | at most 72 mV | 11.4 mV | 16.1 mV, fast_hot | met |
| phase_margin_no_load (own), 0 and 50 pF | at least 45 deg | 45.7 deg | 45.7 deg, tt | met |
| overshoot_no_load (own), 10 to 0 mA | at most 200 mV | 148 mV | 160 mV, fast_hot | met |
| settling_no_load (own) | at most 3 us | 2.21 us | 2.21 us, slow_cold | met |
| undershoot_from_no_load (own), 0 to 10 mA | at most 200 mV | 161 mV | 189 mV, fast_hot | met |
| settling_from_no_load (own) | at most 3 us | 1.06 us | 1.07 us, slow_cold | met |
| trim_skew (own), live 0111 to 1000 at 3.3 V | at most 20 ns | 7.2 ns | 8.7 ns, fast_hot | met |
| bias_current (own), a branch | reported | 1.01 uA | 0.72 to 1.38 uA | reported |
| amp_rejection (own): beta gm1 R_dn | at least 56 dB | 47.0 dB | 44.1 dB, fast_hot | missed, pending |

`make results` runs the same benches at tt alone and prints this table's tt figures.

Open items, and the rows missed at any corner, are listed in `signoff/pending`, which CI prints.

## Getting started

On a fresh machine with the tools below, one command makes the Python environment, runs every
bench at tt and prints the results table:

```
make results
```

and one command runs the tests, pytest and then the whole sign-off run (this is what `.ci/run`
calls):

```
make test
```

A single bench at one corner runs with `make loop CORNER=slow_cold` (any bench name of
`signoff/murlo.toml`).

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
| Python 3 with numpy, scipy, matplotlib and pytest (installed into `.venv` by make) | trim selection, noise integration, command benches, tests |
| `signoff` | the project's sign-off: it runs the benches at the corners and holds each figure to its limit |

The last line of `signoff run signoff/murlo.toml` is the verdict. Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.
