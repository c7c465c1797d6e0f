# Runs outside CI

The specification's corners hold slow transistors with cold and fast with hot. These runs take
the crossings between them, and a few cases at the top level that the CI rows do not reach.
`make crossings` runs them all through `runs/crossings.toml`, which includes the sign-off
configuration and adds the decks `dropout_ramp` and `trim_step` and the row
`phase_margin_mismatch`. Every regulator run simulates the core extracted from its layout with
the pass and the sink schematic; the block benches (bias, amp, divider) simulate their block's
schematic. The runs below were made again on 2026-12-26 with `make -i crossings` at commit
bfdd3ef, the sink reworked for fast load edges (design notes, The sink for fast load edges),
and their folders are under `build/crossings/`, which is not committed. `make crossings`
stops at its first line that misses a row, and amp_rejection and sink_speedup, which are
pending, miss at ss and 85 C and at ff and -40 C, so the target ran with make's -i to reach
every line. The block benches gave the same figures as in the run before at commit 0d23c24,
since no block of theirs changed. The loop with the sink held on, which was a run here, is now
the row phase_margin_sink_on of CI. The shunt conductance's table and the ramp fault's deck
below were not run again; the shunt conductance on the new benches has its own table.

## Blocks at the crossings

Each block's shortest bench, once at ff and -40 C (1.8 and 3.3 V), once at ss and 85 C (with
the passives of slow_cold and of slow_cold_bcs), and once with the passives at the opposite
corner to the transistors (slow_cold_bcs, fast_hot_1v8).

| Case | Command | Figures (schematic blocks) | Mended |
|---|---|---|---|
| ff, -40 C, 1.8 and 3.3 V | `signoff sim runs/crossings.toml bias amp divider --corner fast_hot --at temp=-40 --at vdd=1.8,3.3 --samples 0` | bias: 0.962 and 0.968 uA a branch, start-up 13.0 and 11.0 us, start-up pull-up 66 and 306 nA; amp: gm1 50.7 and 51.1 uS, amp_rejection 63.5 and 59.4 dB, mirror pole 6.8 MHz; divider: trim_skew 8.1 ns, tree 6.5 and 2.4 kohm, C_FF ratio 0.513 and 0.509 at 1 MHz | nothing |
| ss, 85 C, passives wcs and bcs | `... bias amp divider --corner slow_cold,slow_cold_bcs --at temp=85 --samples 0` | bias: 1.04 and 1.42 uA a branch, start-up 11.6 and 14.2 us; amp: gm1 31.2 uS, amp_rejection 52.8 dB, mirror pole 5.4 MHz; divider: trim_skew 5.9 ns, tree 16.8 kohm, C_FF ratio 0.554 and 0.528 | nothing; amp_rejection missed (pending) |
| passives opposite: slow_cold_bcs, fast_hot_1v8 | `... bias amp divider --corner slow_cold_bcs,fast_hot_1v8 --samples 0` | bias: 0.989 and 1.018 uA a branch, start-up 14.2 and 11.1 us; amp: amp_rejection 59.0 and 56.9 dB, mirror pole 6.9 and 5.3 MHz; divider: trim_skew 5.3 and 8.7 ns, tree 9.5 and 11.5 kohm | nothing |

## The regulator at the crossings and outside the rows

| Case | Command | Figures (extracted core) | Mended |
|---|---|---|---|
| Loop at VIN = 1.5 V, slow_cold, 10 mA, 0 and 50 pF | `signoff sim runs/crossings.toml loop --corner slow_cold --at vdd=1.5 --at iload=10m --at cload=0,50p --samples 0` | 0 pF: 102.3 deg (SENSE probe, 119.8 deg at GATE); 50 pF: 96.8 deg (GATE probe), 102.1 deg at SENSE | nothing |
| Slow VIN ramp down through dropout and back, slow_cold, 10 mA | `... dropout_ramp --corner slow_cold --samples 0` | dropout 135.6 mV going down and 137.8 mV coming back, VOUT 12.3 mV above its final value on the recovery | nothing |
| Live TRIM change 0111 to 1000 at 3.3 V | `... trim_step --corner tt,slow_cold,fast_hot --at vdd=3.3 --samples 0` | the 11.0 mV step overshoots its new value by 15.4, 19.2 and 12.6 mV, dips 1.1 to 1.2 mV under the old value, and settles within 1 mV in 1.21, 1.50 and 0.96 us | nothing; no row holds this case (R8) |
| Load steps at ff, -40 C, 1.8 and 3.3 V | `... load_step --corner fast_hot --at temp=-40 --at vdd=1.8,3.3 --samples 0` | every load_step row met: undershoot 78.7 mV, overshoot 76.6 mV, settling 1.68 us, undershoot from 0 mA 121.2 mV, overshoot to 0 mA 76.4 mV, settling to 0 mA 1.96 us, sink at rest 0.11 pA; sink_speedup 0.96 and 0.97 | nothing; sink_speedup missed as at every corner (pending) |
| Load steps at ss, 85 C | `... load_step --corner slow_cold,slow_cold_bcs --at temp=85 --samples 0` | undershoot 102.6 mV, overshoot 127.6 mV (slow_cold_bcs, 50 pF, 1.8 V), settling 2.05 us, undershoot from 0 mA 170.3 mV, overshoot to 0 mA 127.1 mV (122.4 mV at 0 pF, the case of overshoot_no_load_hot, 248.1 mV with the sink before), settling to 0 mA 2.41 us, sink at rest 48 pA; sink_speedup 0.97 to 1.11 | nothing; sink_speedup missed (pending) |
| Phase margin on 30 mismatch samples, 0 and 0.1 mA, 50 pF, 1.8 V, tt and slow_cold_bcs | `... loop --samples 30 --corner tt,slow_cold_bcs --at vdd=1.8 --at iload=0,100u --at cload=50p` | 30 samples at each of the four cases: 0 mA 55.5 to 59.0 deg (tt) and 52.8 to 57.2 deg (slow_cold_bcs); 0.1 mA 55.4 to 56.4 deg (tt) and 55.4 to 56.7 deg (slow_cold_bcs) | nothing; the worst sample, 52.8 deg, is 2.1 deg under the nominal 54.9 deg |

## The shunt conductance

`signoff/murlo.toml` puts `rshunt=1e10` on every node. To show that it carries no result, the
benches were started once at tt without it, from a copy of the project with that option
removed: `signoff sim signoff/murlo.toml regulation no_load dropout quiescent loop psrr startup
bias_startup noise trim --corner tt --samples 0`, and compared with the tt figures of the CI
run. The run was stopped before its end to leave the machine to CI, so only the regulation
bench and 8 of the loop's 12 load cases at tt have figures; the quiescent, psrr, no_load,
startup, bias_startup, noise and trim benches were not reached or not finished without rshunt.

| Figure at tt (extracted core) | With rshunt | Without |
|---|---|---|
| regulation_tt | 5.22 mV | 5.61 mV |
| phase margin, 0 pF, 0.1 mA, 1.8 and 3.3 V | 74.8, 73.5 deg | 74.8, 73.5 deg |
| phase margin, 0 pF, 1 mA, 3.3 V | 77.8 deg | 77.8 deg |
| phase margin, 0 pF, 10 mA, 1.8 and 3.3 V | 87.7, 86.7 deg | 87.3, 86.3 deg |
| phase margin, 50 pF, 0.1 mA, 1.8 and 3.3 V | 75.6, 76.2 deg | 75.2, 75.9 deg |
| phase margin, 50 pF, 1 mA, 3.3 V | 62.0 deg | 61.9 deg |

The option moves the untrimmed error by 0.4 mV and the margins by 0.4 deg at most, in the cases
that ran.

The figures that this run did not reach are not all as neutral. On the extracted core each of
the input pair's 60 fingers is a device of its own, and the option puts a shunt on each one's
internal gate node, so FB feeds 61 of them, about 3.6 nA at tt, through the tree. FB then follows
VIN at DC, and psrr_1k reads about 3.5 dB high: 67.5 dB with the option and 64.0 dB with
`rshunt=1e14` (tt, 10 mA, scratch copies of the model bench's decks, 2026-12-25; design notes,
The model's PSRR below a few kHz). The row's limit is 46 dB.

## The smallest deck of the ramp fault

`runs/crossings.toml` also holds the bench `nan_ramp`: the bias and the divider alone on the
1 ms VIN ramp with steps of up to 1 us and the default trtol (design notes, NaN on the supply
ramp). `make crossings` does not run it, since it is kept because it fails.

| Case | Command | Result (schematic blocks) |
|---|---|---|
| tt, 1.8 V | `signoff sim runs/crossings.toml nan_ramp --schematic --corner tt` | stops with "Timestep too small" at 0.396 ms, naming nb (runs of 2026-12-26 at 1 us steps; the deck sets the shunt of 1e10 ohm that the sign-off took until then, since at the present 1e12 it runs through; with 2 us steps, as first kept, it stopped at 0.271 ms until C_FF grew to 1.55 pF, and then ran through) |

### On the fast-edge benches

The same comparison was made on 2026-12-26 for the two benches of the fast-edge work at tt on
the extracted core, from a copy of the project at commit bfdd3ef with the option removed:
`signoff sim signoff/murlo.toml fast_release loop_sink_on --corner tt`, against scratch runs
with the option of the same circuit, made just before that commit. Every case ran without it,
though each operating point of loop_sink_on went through gmin stepping, and the 10 mA cases
took several times as long.

| Figure at tt (extracted core) | With rshunt | Without |
|---|---|---|
| fast_release_overshoot, 12 cases | 93.2 to 144.5 mV | 93.1 to 144.5 mV, each within 0.3 mV |
| fast_release_undershoot, 12 cases | 0.015 to 0.044 mV | 0.017 to 0.046 mV |
| fast_release_settling, 12 cases | 0.509 to 1.914 us | 0.504 to 1.895 us, each within 0.02 us |
| phase_margin_sink_on, 0.1 mA, 0 and 50 pF | 92.35, 60.95 deg | 92.37, 60.89 deg |
| phase_margin_sink_on, 10 mA, 0 and 50 pF | 95.25, 69.06 deg | 95.30, 68.99 deg |
