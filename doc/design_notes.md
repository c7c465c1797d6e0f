# Design notes

Each entry is a failure met while building murlo: what failed, the cause and the fix. Figures
are from schematic runs of 2026-12-24.

## Junction areas given in square millimetres

The first loop run gave a unity-gain frequency of 0.1 MHz and 17 deg of margin, and Cc made no
difference to it. The pass device alone had a pole near 20 Hz. Its `as=200u` was meant as
200 um2 but ngspice reads 200e-6 m2, which put about 200 nF of junction on VOUT. The sink had
the same slip. Areas are now written with `p` (1e-12 m2 is 1 um2), and the pass carries the
kit's own formula for 200 fingers (380 um2 a side).

## Operating point with an ideal current load

psrr and dropout stopped with "Transient op failed" at 10 mA. An ideal 10 mA sink pulls VOUT
below ground while the regulator is still off in the solver's first iterations. The benches'
load is now `benches/load.sp`, a current set by a voltage with a tanh factor that keeps it an
exact sink above about 0.1 V and lets it fade at 0 V.

## Phase margin at no load and on the inner loop

With the first-cut amplifier (4 uA tail, 3 pF Cc, 720 um by 1.5 um output cascode) the loop
had 24 deg at 0 mA and 50 pF, and 37 to 43 deg with 50 pF at 0.1 to 10 mA on the GATE probe at
slow_cold. At no load the pass carries only the divider and sink currents, so the output pole
falls below the outer loop's crossover. With 50 pF at high load the inner loop crosses over
near the pole of the output cascode's source node.

The fix was found on five load cases at slow_cold, varying one thing at a time:

| Change | 10 mA, 50 pF, 3.3 V | 0 mA, 50 pF |
|---|---|---|
| first cut | 37.5 deg | 26.5 deg |
| output cascode 240 um by 0.5 um | 44.4 deg | 25.9 deg |
| and the tail halved to 2 uA | 45.1 deg | 42.9 deg |
| and the sink's bleed doubled | 45.3 deg | 49.6 deg |
| and Cc 2.8 pF (kept) | 47.4 deg | 47.6 deg |

The sink was sized for 3 uA at rest, 12 times its diode (0.28 uA at tt). It rests at 4.7 uA
(0 mA, a run of the no_load deck with the sink's current saved), because its drain sits at
VOUT and the diode's at 0.5 V, and a 0.5 um device feels the difference.

Cc moves the two ends in opposite directions (2 pF gave 56 and 34 deg, 3.5 pF gave 42 and 46).
The price is the amplifier's low-frequency budget beta gm1 R_dn, which fell from 65.8 to 47.0 dB
at tt, because gm1 halved and the shorter cascode lowers R_dn. The psrr_1k row still measures
65.9 dB or more, because the 1:4 mirror gives 2.5 times gm1 of transconductance and GATE follows
VIN through the mirror. The budget row stays open in the pending list.

## Trim picks at the middle of the range

The first trim run on mismatch samples stopped with "beyond the trim range" for a reading of
1.2056 V. The range check compared the error at the best code with half the step to its lower
neighbour, which is wrong anywhere but at the ends. The check now looks only past codes 0000
and 1111, and a test reads a value 60% of the way between two codes.

## Operating points of mismatch samples

A trim check at slow_cold stopped with "Transient op failed", and the amplifier's mirror node
went to NaN. The kit's OSDI devices carry no voltage limiting, so Newton steps can run away on
a node held only by gates and drains. `rshunt=1e10` in the sign-off configuration puts 100 pS on
every node, 0.2% of R_dn, and the same samples then converge.

## Transient step at slow_cold

The quiescent transient at slow_cold stopped with "timestep too small" at node VREF during the
VIN ramp with a 50 ns step limit. A 20 ns limit, as in the start-up bench, runs.

## Blocks

- Bias: the first start-up branch kicked only NB, which left NB high, PB at VIN and the NMOS
  cascode off, so the reference never ran. The kick now also lifts the cascode bias. Without
  the leakage device on the start-up node, the operating point at slow_cold and 1.4 V solved
  to zero current.
- Amplifier: 25 um fingers are past the model's 10 um limit, so the pair uses 60 fingers.
  With the cascode gate one triode unit above ground, the sinks sat at 0.12 V and R_dn fell to
  7 Mohm, so the cascode bias stack now puts about 0.25 V on them. At 3.3 V and 85 C impact
  ionisation in the output cascode sets a floor on R_dn that cascode gain does not lift.
- Divider: C_FF sized for 0.6 pF of amplifier input gave a ratio of 0.489 at 1 MHz. The tree and
  the string add about 0.17 pF at FB, and C_FF is now 0.77 pF.

## The sink does little on a load release

On the 10 to 0.1 mA step at tt with no load capacitor, the sink's drain current peaks at 44 uA
and on the 10 to 0 mA step at 69 uA, against 4.7 uA at rest (a run of the load_step deck with
the sink's current saved). The surplus of up to 10 mA is taken by the loop through the Cc path,
and the overshoot rows pass on that alone (133 mV worst). The detector rests in deep weak
inversion, so a 100 mV kick raises its current only about tenfold. A sink that takes
milliamperes needs a gain stage in the detector; it is not built yet.

## The sink's qualifier

The first rate-detected sink put a 1/2000 replica of the pass in parallel with the comparator's
load, so that a pass carrying milliamperes held the trip node up. That block is linear in the
pass current, and it held the trip off until the pass was below about 0.4 mA, 40 ns before the
peak of the 10 to 0 mA release. The 2.5 uA drive then lifted the sink gate to 0.5 V, and the sink
took 24 uA; overshoot_zero_mv stayed at 328 mV (fast_hot_1v8, 1.8 V, 0 pF, a scratch run of the
load_step deck, schematic). The replica now runs only while the comparator trips, and its current
mirrored 20 times steals the 15 uA drive, so the sink is cut off above about 1.5 mA in the pass
and fully on below 0.5 mA.

## The sink chattered

With only the sink's own gate on the drive node, the drive fell within nanoseconds of the end of
a trip. The pass still carried surplus, VOUT rose again and the comparator tripped again, and at
50 pF VOUT bounced between 1.27 and 1.33 V for 0.3 us (same scratch runs). A 0.9 pF capacitor on
the sink gate now spreads the release over about a microsecond, long enough for the loop to shut
the pass.

## The sink's hold

The release at 50 pF needs the sink after the peak, while the amplifier shuts the pass. A level
detector on the pass replica cannot tell that phase from rest at no load: in the descent the pass
carries 5 to 20 uA, and at rest it carries the divider's 15 uA. We tried three holds on a replica
of the pass, with these results (fast_hot_1v8, 1.8 V, scratch runs of the load_step deck,
schematic):

| Hold | What happened | settle_fall_zero_us |
|---|---|---|
| replica with its source on the latch node | the source sagged, so the latch reset only near 1 mA, and it held 85 uA for good | no end |
| latch set by a trip, reset when the pass passes 50 uA | the latch and the loop ran a relaxation cycle, VOUT rippled by 30 mV | 4.6 (50 pF) |
| timer, hold current stolen by the replica | 23 uA left at balance; its end in 0.5 us lifted VOUT by 16 mV | 4.5 (0 pF) |

The hold is now a timer armed by every trip, which feeds 0.4 uA into the sink gate and is not
stolen, and the gate capacitor spreads its end. A trip on the recovery after a rising load arms
the timer too, but the hold is then a 60 uA load beside 10 mA.

The first timer used half a bias unit. At slow_cold and 3.3 V the timer and the gate's release
took more than 18 us, and the sink still carried 10 uA at the settled end of the 0 and 0.1 mA
levels (load_step at all five corners, schematic). The timer now charges from a whole unit and
the gate empties through 0.1 uA, and the same case reads under 1 nA.

## The sink does not speed up the release enough

The sink_speedup row asks the 10 to 0 mA release at 50 pF to settle 1.5 times faster with the
sink than without it. It reads 0.98 to 1.47 (load_step at all five corners, schematic):

| Corner | 1.8 V, with / without the sink | 3.3 V, with / without the sink |
|---|---|---|
| tt | 1.62 / 2.39 us, 1.47 | 1.80 / 2.33 us, 1.29 |
| slow_cold | 1.83 / 2.31 us, 1.26 | 2.06 / 2.26 us, 1.10 |
| fast_hot | 1.47 / 2.14 us, 1.46 | 1.85 / 1.81 us, 0.98 |
| slow_cold_bcs | 1.43 / 2.05 us, 1.44 | 1.73 / 2.02 us, 1.17 |
| fast_hot_1v8 | 1.88 / 2.08 us, 1.11 | 2.05 / 2.07 us, 1.01 |

The sink holds VOUT near the level where it tripped, about 100 mV up, while the amplifier slews
GATE to shut the pass. After that VOUT can fall only as fast as the amplifier lets it: a falling
VOUT pulls the output cascode's source down through Cc, and GATE follows and opens the pass, so
the pass supplies most of what the sink takes. A sink that tripped earlier (a quarter of the
detector current, which held VOUT 50 mV up) left the amplifier a smaller error, it shut the pass
more slowly, and the release settled in 2.4 us at fast_hot_1v8 (scratch run, schematic). The row
stays open in the pending list.

## Noise

The stretch row read 140 uVrms at tt, against 80, and 85 uVrms before the tail was halved.
The entry below (Noise brought to the stretch row) breaks it down and mends it.

## Fold sinks of two finger widths

With the tail halved to 1 uA for the no-load margin, the output fold sink needs 18.5 units of
the 2 um by 2 um NB unit. We first drew it as 37 fingers of 1 um beside the 5 fingers of 2 um of
the mirror side. VOUT then sat at 1.385 V at no load (slow_cold_bcs, a run of the loop deck)
with FB 92 mV above VREF. The 1 um fingers carry about 10% more current per micrometre than the
2 um ones, so the output side sank 19.0 uA where the mirror returned 18.0, and the pair had to
switch fully to make up the difference. Both fold sinks now use the same 1 um finger (10 and 37).

## Reference node stalls the ramped benches

On the five corners, bias_startup stopped with "timestep too small ... trouble with node vref"
at slow_cold_bcs and 3.3 V, and the quiescent transient did the same at ff, -40 C and 3.3 V.
Both stopped where VIN passed about 0.72 V, and VREF was jittering by a few tenths of a
millivolt on 10 ns steps. The bench feeds VREF through 10 kohm, so the node is held by nothing
but the gate charge of the 300 um2 input device, whose channel forms at that supply. Looser
tolerances (trtol, chgtol, vntol) cured one case and not the other. The ramped benches
(startup, bias_startup, quiescent) now give the reference 1 pF of decoupling at the pin, as a
reference output has; 0.3 pF was not enough in the bias_startup case. Both cases then run.

This diagnosis was wrong. The node named by ngspice is only the first of its list, and the cause
was a NaN from the kit's MOS model (NaN on the supply ramp, below). The 1 pF capacitors are
gone again.

## Rejection budget against the measured rejection

The plan's budget for the rejection at 1 kHz, beta 2.5 gm1 R_dn, reads 46.7 dB at tt while the
psrr bench measures 65.6 dB (runs of the amp and psrr benches at tt, schematic). The budget
assumes that GATE follows VIN only by R_dn/(R_up + R_dn), about 0.59. The amp bench measures
0.97. The diode side of the top mirror sits on a scaled copy of the same NMOS cascode at a
quarter of the current, so its output resistance is about 4 R_dn. When VIN lifts both drains,
its current grows by about v/(4 R_dn), and the 1:4 mirror returns four times that to GATE,
which is the v/R_dn that the output side draws. With an ideal 1 uA source in place of the tail
device (a scratch copy of the amp deck at tt) the tracking is 1.03, so the tail's own output
conductance pulls slightly the other way. The bench now prints the measured tracking and the rejection that follows from it,
beta gain/(1 + gds/gm of the pass - tracking), which is 65.0 dB at tt against 65.6 dB from the
psrr bench. The budget row itself stays on the plan's equation and stays open.

## Operating point of the extracted core

With the core extracted, ngspice's operating point failed Newton, gmin stepping and source
stepping at most corners, tt included, and fell back to a transient from power-up (optran):
about 5,000 iterations and 25 s for each operating point. A run of the trim bench took 2 to 14
minutes and a loop run 2 to 4. The fallback's node voltages agreed with a converged operating
point within 40 uV, but its branch currents did not: 154 against 144 uA from VIN at tt and
0.1 mA (scratch decks copied from a regulation run on the extracted core).

Magic extracts every finger as its own device, and the fold sinks were 47 fingers of 1 um in
parallel on fold_m and fold_o. With those merged into groups of ten in a copy of the extracted
netlist, dynamic gmin stepping converged at all five corners in 2 to 4 s; groups of two still
failed at slow_cold and slow_cold_bcs. Tighter and looser tolerances, pivoting options, KLU,
nodesets on the top-level nets and a ten times stronger start-up pull-up did not cure it. The
fold sinks are now single wide fingers, one of 10.8 um and four of 10 um drawn o o m o o.
Fingers this wide carry about 7% less current per micrometre than the 1 um ones, so the widths
keep the ratio 3.7 and the currents: the amp bench reads 24.96 uA and a gm_c of 496 uS at tt
against 24.95 uA and 496 uS before (schematic); at slow_cold gm_c is 589 against 622 uS. On the
newly extracted core the regulation bench converged 14 of its 15 operating points by gmin
stepping, and the one left at slow_cold_bcs fell back to optran.

The no_load bench no longer prints the input current of its operating point, since a
fallback's currents are not to be trusted; the quiescent bench reads the current from a
transient. A global reltol of 1e-4, added for a current that turned out to be such a fallback's,
was taken out again.

## Maximum time steps of the long transients

On the extracted core a load_step run took about 10 minutes with a 5 ns maximum step. With
20 ns every figure of a fast_hot_1v8, 50 pF, 1.8 V run moved by less than 1 mV and 0.01 us,
except the settling of the copy without the sink, which grazes its 1% band and read 2.38 us
against 2.08 us (schematic runs of both steps). sink_speedup there is 1.27 against 1.11, missed
either way. The start-up record (50 ns in place of 10 ns) and the quiescent transient (100 ns
in place of 20 ns) gave the same figures to the last printed digit in the same comparison
(slow_cold, 10 mA, 50 pF, and tt). On the extracted core, though, both stopped with "timestep
too small" at vref during the VIN ramp: the quiescent transient at tt, 1.8 V and fast_hot,
3.3 V, and the start-up record at slow_cold, 10 mA, 50 pF, 1.8 V, which ran at 20 ns. The
quiescent bench keeps 20 ns and the start-up record takes 20 ns. bias_startup steps at most
1 us over its 1.08 ms, and all ten of its runs passed on the extracted core.
Those stops were the NaN of the entry NaN on the supply ramp, and the ramped benches now take
steps of up to 100 ns behind a step guard (same entry and Bench times).

The load_step bench now ramps VIN over 10 us in the run itself and puts its first edge at
40 us. Its operating point at full VIN, with the sink and the copy without it, failed outright
at fast_hot, 0 pF, 3.3 V on the extracted core (gmin and source stepping, then the transient
fallback, at the run's reltol of 1e-4), and the same deck at the default reltol needed the
fallback for 64 s. On the schematic the ramped bench reads within 1 mV and 0.01 us of the old
one (fast_hot_1v8, 50 pF, 1.8 V), and the sink's rest current at the end of the first level
is under 1 nA at slow_cold, 3.3 V.

The trim bench took the trimmed output at the corner temperature from an operating point of
its own, which failed outright once (slow_cold, sample 7, extracted). It now takes it from the
1.8 V point of the 1 mA sweep at that temperature, which solves the same circuit.

## The end of the sink's hold

The CI run on the extracted core missed settling_no_load at fast_hot, 50 pF, 1.8 V: 3.16 us
against 3 us, where the copy without the sink settled in 2.13 us. The waveform (the same run's
deck with its nodes written out) showed VOUT inside its band at 1.203 V while the hold drew
60 uA; when the timer ended, the sink's current fell within about 0.8 us, the pass still
supplied those 60 uA, and VOUT rose 12.4 mV above its final value against a band of 12.1 mV.
We tried three changes on that case, extracted:

| Change | settle_fall_zero_us | overshoot_zero_mv | sink_speedup |
|---|---|---|---|
| none | 3.16 | 166.1 | 0.67 |
| hold from two units in place of three | 1.55 | 165.1 | 1.37 |
| hold from one unit | 1.65 | 163.5 | 1.29 |
| 1.8 pF on the sink gate in place of 0.9 pF | 1.49 | 153.8 | 1.43 |

The larger gate capacitor slows the hold's end so that the loop follows it, and it also damps
the chatter after the trip. It is now 1.8 pF. On the schematic the two-unit hold gave 2.14 us
worst over the five corners.

## Operating points that still fail

Wide fold sinks made most operating points converge, not all. In the CI run of 2026-12-25 two
of the 90 trim samples (slow_cold, samples 12 and 22) stopped in the check deck, where the first
point of a supply sweep at -40 C found no operating point: gmin and source stepping failed,
and so did the transient fallback. The trim bench now runs such a check again with its sweeps
from 3.3 V down to 1.8 V, the same points from the other end, and says so on its error output.
The loop at VIN = 1.5 V, slow_cold, 10 mA also found no operating point at 0 pF (a run outside
CI), while the same case at 50 pF did, though the capacitor plays no part at DC.

On the schematic, `make schematic` of 2026-12-25 lost 5 of the 10 bias_startup runs and 1 of
the 40 start-up runs to "timestep too small" at vref during the VIN ramp, at steps of 1 us and
20 ns; on the extracted core the CI run gave all of them. The cause and the mend are in NaN on
the supply ramp, below.

## The model's PSRR at 100 kHz

The model (`murlo/model.py`) solves the loop's small-signal equations on four nodes (VOUT,
GATE, the output cascode's source X, and FB) from parameters that `benches/model.py` takes from
the block schematics at each corner. The first cut, with FB as beta(s) VOUT and the amplifier's
supply path as R_up, R_dn and the measured tracking, read 31.5 dB at 100 kHz at tt against
33.6 dB on the transistors, and 0.2 to 4.1 dB off over the five corners (schematic, 10 mA,
0 pF, scratch runs of the bench's earlier versions on 2026-12-25, as are the figures in the
table). Three causes were found, one at a time, by comparing the model's node voltages with the
transistors' at 100 kHz:

| Cause | Seen as | Fix |
|---|---|---|
| VIN reaches FB through the gates of the tree's switches, which sit at VIN | FB over VOUT read 0.545 at 100 kHz, not 0.5 | FB is a node, with a capacitance to VIN (71 fF at tt) from the divider driven at SENSE and at VIN |
| the amplifier block ran on ideal 1 uA units, while the bias gives 0.72 to 1.38 uA a branch | transistors 36.4 dB, model 32.3 dB at slow_cold_bcs | the block decks use the bias block |
| the cascode gate (ncas) follows VIN through its PMOS source above about 0.7 MHz, so X moves with VIN; the mirror-side cascode follows too, and the two sides cancel at GATE | a model with the output side alone read 3.5 dB high | VIN's injection into GATE is taken from the block with GATE and VIN driven together and VOUT held, beside GATE's own admittance |

With the three fixes the model is within 0.26 to 0.74 dB of the schematic and 0.90 to 1.64 dB of
the extracted core at 100 kHz (model bench at the five corners, 10 mA, 0 and 50 pF: a schematic
run of 2026-12-25 and the CI run of that day at commit 48f7960). Above the loop's crossover the model holds less well: at 1 MHz it reads 1.4 to
2.2 dB higher than the schematic and 2.5 to 3.4 dB higher than the extracted core. The block
schematics do not have the core's wiring, which accounts for some of the second difference; we
have not separated it further.

## The rejection budget row

The amp_rejection row holds beta 2.5 gm1 R_dn of the amplifier to 56 dB at every corner. It
reads 45.4 to 49.7 dB (amp bench, schematic block, CI run of 2026-12-25), lowest at fast_hot,
where VIN is 3.3 V and the output cascode stands about 2.2 V across it. We tried three changes
in scratch copies of the amplifier, each on its own, with the amp bench at the five corners
and the loop bench at the two cases where the margin is least (schematic, runs of 2026-12-25):

| Change | amp_rejection, tt / slow_cold / fast_hot / slow_cold_bcs / fast_hot_1v8 | margin, slow_cold, 10 mA, 50 pF, 3.3 V | margin, slow_cold_bcs, 0 mA, 50 pF, 1.8 V |
|---|---|---|---|
| none | 48.9 / 49.7 / 45.4 / 49.7 / 48.5 dB | 47.1 deg | 53.8 deg |
| tail of two units, 2 uA | 51.7 / 52.5 / 48.4 / 52.5 / 51.3 dB | 46.7 deg | 39.0 deg |
| both cascodes twice as long at the same W/L | 57.6 / 58.3 / 49.2 / 58.3 / 57.0 dB | 44.0 deg | 52.5 deg |
| both fold sinks twice as long, same current | 51.8 / 52.9 / 46.8 / 52.9 / 51.2 dB | 47.5 deg | 54.2 deg |

A larger tail raises gm1 and costs the no-load margin that R9 and S2 bought with the 1 uA
tail. Longer cascodes raise R_dn at 1.8 V but load the cascode's source node, and the margin at
10 mA and 50 pF falls under 45 deg. Longer sinks cost nothing in these two cases and gain 1.4 to
3.2 dB. None of the three reaches 56 dB at fast_hot: at 3.3 V the output cascode's drain
conductance, not the sink's, sets R_dn, and a cascode long enough to lift it weighs on the
inner loop. The row stays open with its best figure, and psrr_1k, which the budget is meant to
secure, reads 65.8 dB or more on the extracted core.

## Two drawings of the core at once

The project's CI at d8f947b (a 2-core machine) failed in the faults check: the build of
cc_on_mirror_side (make layout in its copy) exited with 1, while tree_msb_swapped, built at the
same moment in another copy, passed. The kit's PCell library writes each preprocessed PCell
module to one fixed name in the temp folder (ptap1_code_pre.py, via_stack_code_pre.py and ten
more) and deletes it after
import, so two drawings that start together remove each other's files. Two drawings side by
side, 12 times over, failed once with FileNotFoundError on /tmp/via_stack_code_pre.py (run of
2026-12-25). The layout script now imports the library with a temp folder of its own and
removes it afterwards; 30 pairs side by side then all passed, and the core's GDS is the same as
before (KLayout's layout compare). The fault patches' line numbers in the layout script moved by 9.
`.ci/run` on a clean clone at 6e29b2f, held to two cores, then caught all three faults, the two
of the regulator built side by side, and gave the same values.csv as the earlier CI runs.

## NaN on the supply ramp

`make schematic` left 5 of the 10 bias_startup runs and 1 of the 40 start-up runs without a
figure. ngspice stopped with "Timestep too small ... trouble with node vref" while VIN was still
ramping, 0.27 to 0.40 ms into the 1 ms ramp and 6.1 us into the 10 us one. We took the
bias_startup run at tt, 1.8 V apart by hand (scratch copies of its deck, 2026-12-25):

- With `set ngdebug` ngspice reports "non-convergence, node vref is nan", so the solution holds
  a NaN. vref is only the first node of the circuit's list. With VREF fed through 1 ohm in
  place of 10 kohm the run still stopped and still named vref.
- With floating-point traps armed from the transient onward (ngspice under a debugger), the
  first invalid operation is the logarithm of a negative number inside the kit's PSP model
  (psp103.osdi), while it evaluates xm7 of the bias.
- The node voltages handed to that evaluation are far from any real state: 3.2 kV on a trim
  buffer node and hundreds of volts on PB, ncas and the sink's drive. A Newton iteration on a
  1 us step had wandered for 100 iterations while the bias was turning on (VIN near 0.72 V).
  When the step was cut, the next attempt started from that last iterate, not from the last
  accepted point. The compiled PSP model has no limiting of its terminal voltages to pull such
  an iterate back, and once a NaN is in, every smaller step starts from it.

So the failure hangs on the step sequence, not on the circuit. Changing the load resistor by
0.1% or adding 1 fF on VOUT made the same run pass, and the 1 pF at VREF of the entry above had
only moved the failure about. Tighter pivoting (pivrel 0.1), KLU, 40 Newton iterations and
1 fF on every node (cshunt) left 5 or 6 of the 10 runs stopped. Shorter steps while the blocks
turn on helped (schematic, every run of the bench at the five corners, scratch runs of
2026-12-25 with eight runs at once; the last row of each bench and the two guard rows are
without the 1 pF at VREF):

| Bench | Time steps | Runs stopped | Sum of run times |
|---|---|---|---|
| bias_startup | at most 1 us (as landed) | 5 of 10 | 27 s |
| bias_startup | at most 0.5 us | 1 of 10 | |
| bias_startup | at most 0.25 us | 0 of 10 | |
| bias_startup | at most 1 us, trtol=1 | 0 of 10 | 41 s |
| startup | at most 20 ns (as landed) | 1 of 40 | 306 s |
| startup | at most 50 ns | 6 of 40 | 151 s |
| startup | at most 100 ns | 6 of 40 | 135 s |
| startup | at most 10 ns | 0 of 40 | 563 s |
| startup | at most 100 ns, trtol=1 | 3 of 40 | 168 s |
| startup | guard for 10 us, then at most 100 ns, trtol=1 | 0 of 40 | 222 s |
| startup | guard for 20 us, then at most 100 ns, trtol=1 | 0 of 40 | 245 s |

The guard is a pulse source with edges every 50 ns that drives only its own resistor. ngspice
cuts its step at each edge, which holds the step near 10 ns while the guard runs. With the guard
stopping at the end of the 10 us ramp, the quiescent bench at tt, -40 C, 3.3 V stopped at
10.26 us on the extracted core, while the regulator was still starting, so the guard now runs
for 20 us. The ramped benches (startup, quiescent, load_step, and startup_wave of the
datasheet) carry it, with trtol=1 and steps of at most 100 ns after it, where 20 ns were used
before. bias_startup, whose ramp lasts 1 ms, takes trtol=1 alone. The 1 pF at VREF is gone
from every bench. Over the 40 start-up runs the settling time moved by 5 ns at most (9.347
against 9.352 us, fast_hot_1v8, 0 pF, 0.1 mA, 3.3 V).

This lowers the odds; it does not remove the fault, which lies in the model's missing limiting
and in ngspice restarting from a failed iterate. The smallest deck we found that shows it is
the bias and the divider alone on the 1 ms ramp with steps of up to 2 us (the bench nan_ramp of
`runs/crossings.toml`), which stops at 0.27 ms at tt, while 1.5 and 3 us steps pass. Once C_FF
grew to 1.55 pF that deck ran through at 2 us and stopped at 0.40 ms with 1 us steps, so it now
takes steps of up to 1 us (run of 2026-12-26). It stands in
the pending list as a tool row.

## The model's PSRR below a few kHz

Below a few kHz the model read 2.2 to 3.4 dB under the extracted core, flat from 10 Hz to
1 kHz, while on the schematic it was within 0.3 dB (64.67 against 64.52 dB at 1 kHz, tt). The
model took the tracking of GATE from the amplifier block with FB held, and that reading was
right: the regulator on the extracted core with SENSE held by a DC servo gives 0.968 at tt with
FB's share taken out, against 0.966 from the block. What the block misses is that the closed
loop does not hold FB. On the extracted core FB follows VIN at DC by 8.7e-5 with SENSE held, on
the schematic by 6.3e-6 (scratch runs of the bench's core deck, tt). The amplifier's DC gain of
182 from FB to GATE turns this into 0.016 more tracking, and the rejection, which goes with
1 + gds/gm of the pass less the tracking, gains about 3 dB.

FB follows VIN because of the simulator's shunt. `rshunt=1e10` puts a conductance on every node,
the internal gate node of each device included, and the extracted core has each of the pair's
60 fingers as a device of its own. So FB feeds 61 shunts, 3.6 nA at tt, through the tree, whose
switches conduct better as VIN rises. The schematic's pair is one device and feeds one. In
scratch copies with `rshunt=1e14` the extracted core and the schematic both track by 0.961 and
give 64.2 dB at 10 Hz, and the psrr figure at 1 kHz on the extracted core falls from 67.5 to
64.0 dB (tt, 10 mA). The psrr_1k row therefore reads about 3.5 dB high on the extracted core,
and the shunt is not as neutral for this figure as Runs outside CI (The shunt conductance)
found for the figures it reached.

The model now follows the transistors as they are simulated. The bench runs the regulator on
the row's netlist with SENSE held and takes from it what the core's netlist bears on: how FB
follows VIN at DC (a new parameter, a current into FB), the tracking with FB held, GATE's output
resistance, and GATE's and FB's capacitances. The core's wiring adds about 0.1 pF to GATE and
0.18 pF from VIN to GATE at 100 kHz, and FB's coupling to VIN grows from 71 to 116 fF (tt).
With these alone the model was within 1.25 dB up to 100 kHz, but it read 3.1 to 5.0 dB high
at the crossover (the model bench at the five corners, extracted core, run of 2026-12-25 at
commit 47da67c).
VIN's current into GATE besides the pass does not grow with frequency as a capacitor does: about
0.23 pF of it falls away above 0.18 to 0.24 MHz at every corner. The model takes this part as a
capacitance behind a pole, fitted from GATE's admittance at 100 kHz and 1 MHz. With the
injection read from the transistors at every frequency, the model agrees within 1 dB from
10 kHz to 0.6 MHz (tt, a scratch run of the core deck over frequency), so the model's other
parts hold there. We have not traced the node that
this part passes through. The amplifier block still gives the devices' parameters (gm1, gm_c,
R_up, the mirror, Cc, X's capacitance and how X follows GATE).

The table gives the model bench at the five corners, 10 mA, 1.8 V and 0 pF, on the extracted
core: before, the run of 2026-12-25 at commit 50c42b2, and after, the run of the same day at
commit c0c4615. At 50 pF the PSRR figures are the same to 0.01 dB and the crossover errors
within 0.05%.

| Corner | 1 kHz, transistors | 1 kHz, model before / after | 100 kHz error before / after | crossover error before / after |
|---|---|---|---|---|
| tt | 67.48 dB | 64.67 / 68.39 dB | 1.35 / 0.16 dB | 2.9 / 2.6% |
| slow_cold | 68.23 dB | 65.42 / 69.16 dB | 0.90 / 0.20 dB | 0.3 / 0.1% |
| fast_hot | 65.98 dB | 63.79 / 66.91 dB | 1.58 / 0.21 dB | 6.7 / 6.3% |
| slow_cold_bcs | 68.93 dB | 65.60 / 69.78 dB | 1.64 / 0.10 dB | 3.0 / 3.3% |
| fast_hot_1v8 | 65.79 dB | 63.52 / 66.68 dB | 1.12 / 0.18 dB | 7.6 / 7.3% |

From 1 kHz to the crossover the model's error now lies between -0.05 and +1.84 dB, where it
lay between -3.33 and +3.31 dB, and at 1 MHz it reads 1.2 to 2.0 dB high, where it read 2.5 to
3.4 dB high (same runs). Below 1 kHz the model reads about 1 to 1.25 dB high. The extracted core's
DC gain from FB to GATE is 7% under the model's (182 against 197 at tt), because the pair's
current reaches GATE as 2.31 times the block's gm1 rather than 2.49. A gm1 scaled to that gain
brings the model within 0.1 dB at 10 Hz, but lowers its crossover by 7% and its mid-band by
0.7 dB (the tt and slow_cold_bcs runs above, recomputed), so the model keeps the device's gm1.

At the lighter loads of the datasheet's PSRR plot (tt, 50 pF, 1.8 V) the model read 6.1 dB
under the extracted core at 1 kHz with 0.1 mA and 6.9 dB with 1 mA (the psrr run of `make
datasheet` of 2026-12-25). It now reads 0.67 dB under and 0.16 dB under, and within 0.9 dB from
1 kHz to the crossover, while at 10 Hz it is 2.8 dB under and 2.2 dB over (model bench at tt,
extracted core, run of 2026-12-25 at commit c0c4615).

## The README's first command on a fresh clone

`make results`, the README's first command, stopped on a fresh clone with "layout of
murlo_core: there is no file build/gds/murlo_core.gds" on every row that simulates the core,
because only `make test` drew the layout before its benches. The GDS is now a target of its own,
drawn when it is missing or older than `layout/murlo_core.py`, and every target that simulates
the regulator (each bench, `results`, `datasheet` and `crossings`) depends on it.
`make results` then ran through on a fresh clone, but still ended with an error: signoff sim
exits non-zero while any row is missed, and a missed row stopped make before it printed the
table. `make results` and `make schematic` now print their tables whatever, and fail only where
a row has no figure. On a fresh clone at commit a1c856f, `make results` took 4 minutes on 8 cores
and exited with 0.

## Bench times

The CI run at commit 50c42b2 took 28.9 minutes on 8 cores, and the work that comes next (new
amplifier, fast-edge and power-down benches, two more drawn cells) needs room. To see where the
time goes we ran `signoff run signoff/murlo.toml` again at 50c42b2 in a clone of our own and read
each run's time from the times of the files in its folder. Other simulations shared the machine
for part of that run, so its times read somewhat high; its spec check took 1478 s. The run after
is the CI run of commit 61ebbbb (`.ci/run` on a clean clone with an empty HOME, 8 cores, nothing
else running), whose spec check took 788 s.

| Bench | Runs | CPU seconds before | After | Change |
|---|---|---|---|---|
| load_step | 20 | 4633 | 1933 | step guard for the first 20 us and trtol=1, then steps of up to 100 ns in place of 20 ns; the copy without the sink only at 50 pF |
| trim | 90 | 2684 | 914 | one sweep of the load inside the supply for each trim state, so four operating points from scratch in place of eight |
| startup | 40 | 1893 | 1501 | step guard and trtol=1, then steps of up to 100 ns |
| loop | 82 | 1075 | 701 | none; the difference is the load on the machine during the run before |
| quiescent | 3 | 318 | 122 | step guard and trtol=1, then steps of up to 100 ns |
| model | 10 | 186 | 420 | the regulator on the row's netlist with SENSE held, for the model at 1 kHz |
| bias_startup | 10 | 173 | 241 | trtol=1 |
| the other eight | 51 | 312 | 244 | none |
| all | 306 | 11273 | 6076 | |

The faults check took 109 s in place of 56 s, since the fault with Cc on the mirror side reruns
the model bench at the five corners. The whole CI run took 937 s (15.6 minutes).
A second CI run, at commit e746b1e after changes to the documents, the Makefile's results
target and the text of the model bench's decks, took 1215 s (20.3 minutes) and gave the same
`values.csv` to the last digit. The loop bench, unchanged, took 1140 CPU seconds in it against
701, so the time of a CI run on this machine varies by about a third from run to run, and the
margin under 22 minutes is thinner than the first run suggests.

The figures stayed the same. We compared the two runs' `values.csv` row by row: of the 587
figures they share, 275 are equal, 283 moved by less than 1%, and 29 by more. The run after
also holds the 10 figures of the new row model_psrr_1k_agreement. The 29 are:

| Figures | Before | After | Why they moved |
|---|---|---|---|
| model_psrr_agreement, all 10 | 0.90 to 1.64 dB | 0.10 to 0.21 dB | the model now takes GATE's and FB's parameters from the core on the row's netlist (The model's PSRR below a few kHz) |
| model_crossover_agreement, 10 of 10 | 0.29 to 7.61% | 0.06 to 7.34% | the same |
| sink_rest_current at slow_cold (4) and tt, 0 pF, 3.3 V | 6.94e-8 to 7.04e-5 uA | 6.50e-8 to 7.05e-5 uA | leakage of the sink device at the end of a level, at least 7,000 times under the limit of 0.5 uA, read at instants that the new time steps moved; it moved by 1 to 12% |
| vout_trimmed and vout_untrimmed, slow_cold sample 7 | 5.16 mV | 5.22 mV | the solver's tolerance: each sweep of the old check solved its first point from scratch to within about 1 mV |
| vout_trimmed, slow_cold sample 9 | 8.45 mV | 8.18 mV | the same: this sample keeps code 1000, and the old check solved that one circuit at 10 mA to 1.19155 V as the trimmed and to 1.19183 V as the untrimmed state; the new sweep gives 1.19182 V for both |
| overshoot_no_load, fast_hot, 50 pF, 3.3 V | 93.5 mV | 94.9 mV | the peak taken with the new time steps, 1.4% higher |

No row changed its verdict: every row met before is met after, and sink_speedup and
amp_rejection stay missed as before (1.02 and 45.4 dB worst).

## Noise brought to the stretch row

The landed amplifier gave 278.6 uVrms at tt and 339.8 uVrms at fast_hot_1v8 on the schematic
(355 uVrms on the extracted core), so the stretch row of 80 uVrms was missed 3.5 to 4.4 times.
One noise run with a summary at tt (schematic, 10 mA, 1.8 V, 10 Hz to 100 kHz, at commit
c2037bb) splits it as follows; each share is of the square of the total.

| Device | Size, current | Output noise, uVrms | Share | Of it flicker |
|---|---|---|---|---|
| xsink_m, mirror-side fold sink | 10.8/2 um, 5 uA | 209.4 | 56.6% | 89% |
| xtop_m, mirror diode | 8/2 um, 4.5 uA | 128.1 | 21.2% | 82% |
| xsink_o, output fold sink | 40/2 um, 18.5 uA | 100.9 | 13.1% | 89% |
| xtop_o, output mirror | 32/2 um, 18 uA | 64.2 | 5.3% | 81% |
| xm1 of the bias | 2/2 um, 1 uA | 35.5 | 1.6% | 90% |
| input pair, each | 600/0.5 um, 0.5 uA | 20.7 | 0.6% | 6% |
| total | | 278.6 | | |

### The budget on paper

Take M for the top mirror's ratio, I_o for the output branch's current, I_t for the tail and
gm1 = I_t/(2 n U_T) for each pair device in weak inversion. Then:

- GATE sees the pair through Gm = (1 + M) gm1/2, 2.5 gm1 with the landed 1:4 mirror.
- A fold or mirror device's noise current reaches GATE once on the output side and M times on
  the mirror side, and refers to the input divided by Gm. At a fixed gm/I a device's current
  noise power goes as its current, and the mirror side carries I_o/M, so these four devices
  give an input noise power in proportion to I_o (M + 1)/Gm^2.
- The outer loop crosses over near beta Gm/(2 pi Cc), which must stay under the output pole
  at no load, where the pass carries only the divider's 15 uA. This is the no-load margin.
- The inner loop at 10 mA and 50 pF crosses over higher as Cc grows, and must stay under the
  Cc path's pole gm_c/(2 pi (Cc + C_X)), with gm_c in proportion to I_o. This is the loaded
  margin.
- On a large error the static current into GATE is (1 + M) I_t/2 = 2 n U_T Gm either way,
  with Cc's displacement current on top of the pull-down. This sets the undershoot from no
  load.
- The amplifier draws I_t + I_o (1 + 1/M) and 1 uA of cascode bias from VIN.

Against the landed values (M = 4, I_o = 18 uA, I_t = 1 uA, Cc = 2.8 pF), each candidate costs
as follows. Fold noise is the power of the four devices at the same gm/I and area.

| Candidate | Gm | Fold noise power | Iq | No-load margin | Loaded margin |
|---|---|---|---|---|---|
| tail 2.4 times | 2.4 times | 1/5.8 | +1.4 uA | lost: the crossover moves 2.4 times up | unchanged |
| tail and Cc 2.4 times | 2.4 times | 1/5.8 | +1.4 uA | held | lost: the inner crossover moves up 2.4 times and the Cc pole down 2.4 times |
| minimum load 2.4 times, with the larger tail | 2.4 times | 1/5.8 | +21 uA, about 70 uA in all | held | unchanged |
| mirror 1:2, I_o 18 uA, tail 1.67 uA | unchanged | 0.6 | +5.2 uA | unchanged | unchanged |
| mirror 1:1, I_o 9 uA, tail 2.5 uA | unchanged | 0.2 | -3.5 uA | unchanged | lower, gm_c halved |
| mirror 1:1, tail 2.5 uA at 0 mA rising to 6 uA above 0.1 mA | 2.4 times above 0.1 mA | 0.2/2.4^2 there | +0.5 uA | unchanged | unchanged |

Only the 1:1 mirror reaches the row on paper without Iq or a margin. At the same Gm the four
devices' noise power falls five times, and their flicker can be cut by area, because the
mirror node then carries two gate loads in place of five, so its pole stays high (R20). Its
price is gm_c at half the current, which the compensation had to make up. With the 1:1 mirror
a change of the tail no longer moves the fold's balance, so the tail that follows the load
(the last row) would not shift the offset with the load (R12). It was kept in reserve and not
simulated.

### Trials on the schematic

Scratch copies of the amplifier, schematic, runs of 2026-12-25. The noise is at 10 mA and
1.8 V. The loaded margin is at slow_cold, 10 mA, 50 pF and 3.3 V, the no-load margins at
slow_cold_bcs and at ff, -40 C, 0 mA, 50 pF and 1.8 V, and the undershoot from no load is the
worse of fast_hot and fast_hot_1v8 at 50 pF and 1.8 V. A dash is a case not run.

| Trial | Noise tt / fast_hot_1v8, uVrms | Loaded, deg | No-load, deg | ff -40 C, deg | Undershoot from no load, mV |
|---|---|---|---|---|---|
| landed | 278.6 / 339.8 | 47.1 | 53.8 | 54.3 | 186 |
| fold sinks 6 times in W and L, mirror 3 times, the sinks on a reference of their own length | 128.0 / 160.0 | 45.6 | 43.1 | 42.8 | - |
| the same, tail 2 uA | 71.0 / 88.2 | 45.3 | 23.0 | 22.7 | - |
| the same, tail 2 uA and Cc doubled | 71.4 / 88.7 | 34.0 | 53.4 | 52.9 | - |
| mirror 1:1, 9 uA a branch, tail 2.5 uA, landed areas | 126.4 / 153.5 | 37.3 | 57.7 | 58.2 | - |
| the same, 12 uA a branch | 143.3 / 174.0 | 39.2 | 58.1 | 58.6 | - |
| mirror 1:2, 12 uA in the output branch, tail 1.67 uA | 176.9 / 215.0 | 41.4 | 56.7 | 57.2 | - |
| mirror 1:1, 9 uA, ncas bypassed by 2 pF | 126.4 / 153.5 | 40.1 | 59.8 | 60.1 | - |
| the same, sinks 44/12 um and mirror 16/6 um, Cc 2.0 pF | 55.1 / 68.0 | 52.0 | 47.1 | 47.3 | - |
| the same, mirror 40/6 um, Cc 2.2 pF, C_FF 1.55 pF | 54.9 / 67.7 | 49.4 | 50.7 | 51.4 | - |
| the same, sinks 44/24 um, tail 2.25 uA, Cc 2.1 pF | 55.1 / 68.1 | 50.7 | 51.8 | 52.4 | 222 |
| the same, tail 3 uA, Cc 2.8 pF | 43.5 / 53.4 | 43.9 | 53.1 | 54.0 | 170 |
| the same, Cc split into 1.85 pF direct and 1.85 pF behind 15 kohm | 43.7 / 53.6 | 51.6 | 51.7 | 52.9 | 169 |
| the same, 12 uA a branch | 47.3 / 58.2 | 52.3 | 53.1 | 54.3 | 167 |
| kept: sinks 54/16 um, ncas bypass 1 pF | 49.5 / 60.9 | 52.4 | 53.8 | 54.9 | 167 |

The three trials of the area step with the 1:4 mirror (its mirror scaled three times) break
the mirror-pole rule of R20, as the trials before the review did. Every trial with the 1:1
mirror holds it.

The area step alone removed most of the flicker and stopped near 130 to 160 uVrms, where the
channel noise of the fold and mirror devices was left. The 1:1 mirror halved that at the
same Gm, and long devices at a high overdrive (a low gm/I) halved it again. Three things went
wrong on the way, each in an entry below: the 1:1 mirror cost the loaded margin, the high
overdrive of the top mirror lowered GATE's ceiling, and the smaller Cc lost the undershoot
from no load.

### The amplifier kept

| Device | Landed | Kept | Why |
|---|---|---|---|
| top mirror | 1:4, 8/2 and 32/2 um, 4.5 and 18 uA | 1:1, 49/6 um each, 12 uA | the mirror side's noise reaches GATE once, W/L 8 for the ceiling, 6 um for flicker |
| tail | 1 uA | 3 uA | Gm at GATE 1.18 times the landed, for the noise and the pull-down |
| fold sinks | 10.8/2 and 40/2 um on NB | 54/16 um each on nfold, 13.5 uA | a low gm/I and 860 um2 each |
| sink reference | none | one PB unit into a 4/16 um diode (nfold) | a 16 um sink does not copy NB's 2 um unit |
| cascodes | 60 and 240/0.5 um | 150/0.5 um each | equal density at equal current |
| cascode bias | 2/8 um triode device | 2/12 um | about 0.3 V on nstack for the long sinks |
| ncas bypass | none | 1 pF | see the loaded margin below |
| Cc | 2.8 pF | 1.85 pF direct and 1.85 pF behind 15 kohm | see the undershoot below |
| C_FF | 0.77 pF | 1.55 pF | a lead in the no-load loop, worth about 1 deg there |

gm1 is 38.3 uS at tt (amp bench, schematic), 2.96 times the landed 12.97 uS, and Gm at GATE
1.18 times the landed. The mirror node's pole reads 5.3 to 6.9 MHz at the five corners against
an outer crossover of at most 1.14 MHz (amp and loop benches, `make schematic` at commit
b248b79, 2026-12-26), 4.6 times over, where R20 asks three. The quiescent current reads 54.9
uA at tt and 3.3 V on the schematic (54.6 uA extracted) against 49.5 uA landed, 5.1 uA under
the limit for the blocks still to come. At fast_hot and 3.3 V it reads 70.2 uA on the
schematic, where the specification holds it at typical alone; the bias runs 1.38 times its
typical current there.
The rejection budget's own row, beta (1 + M)/2 gm1 R_dn, reads 54.6 to 59.0 dB against 45.4 to
49.7 dB, and still misses 56 dB at fast_hot.

The same noise run at tt after the change (schematic, 10 mA, 1.8 V, the noise bench's summary,
run of 2026-12-25 on the circuits of commit 0d23c24):

| Device | Output noise, uVrms | Share | Of it flicker |
|---|---|---|---|
| xtop_o | 22.4 | 20.5% | 38% |
| xtop_m | 22.4 | 20.4% | 38% |
| xsink_o | 20.7 | 17.6% | 25% |
| xsink_m | 20.7 | 17.5% | 25% |
| input pair, each | 12.7 | 6.6% | 16% |
| rppd resistors, thermal | 11.9 | 5.8% | 0% |
| total | 49.5 | | |

The four fold and mirror devices make 76.0% of the power (fold_share_pct), against 96.2%
before. The noise is now mostly channel noise, and the next step down would be the tail
that follows the load, above.

The fold sinks now hang on nfold, about 5.4 pF of gate (tt, at the operating point), charged by
one PB unit of 0.72 to 1.38 uA over the corners, and NB carries only the bias's own devices
and the sink's small ones. A wake-up from VSS (R23) must lift nfold by about 0.75 V, which
takes about 3 to 6 us from that unit alone, so the power-down work counts nfold's charge in
its wake-up budget, as it was to count NB's.

## The 1:1 mirror cost the loaded margin

With the 1:1 mirror at 9 uA a branch and the landed Cc, the loaded margin (slow_cold, 10 mA,
50 pF, 3.3 V) fell from 47.1 to 37.3 deg, and to 42.2 deg at 18 uA a branch, where gm_c was the
landed one. So half of the loss was gm_c and half the mirror itself. Cc's current moves X,
the output cascode's source, and the cascode's gate capacitance carries that onto ncas, which
drives the mirror-side cascode. The 1:4 mirror's pole, near 22 MHz, filtered this path; the
1:1 mirror passes it at full gain near the inner crossover. A capacitor on the mirror node
made it worse (43.9 deg fell to 43.2 and 42.4 deg with 0.5 and 2 pF), a bypass of ncas to VSS
helped: 2 pF gave 2.8 deg at 9 uA a branch, and 1 pF gave 1.2 deg loaded and 3.0 deg at no
load in the kept amplifier. That has 1 pF, 12 uA a branch, and a direct Cc of 1.85 pF.

## GATE's ceiling with a slow top mirror

With the top mirror at 16/6 um (W/L 2.7, about 0.35 V of overdrive at 9.75 uA), GATE reached
only 0.229 V under VIN at fast_hot (amp bench, schematic), against 0.170 V landed, and the
no_load row read 100.0 mV at fast_hot and 3.3 V: at 0 mA the pass leaked more than the
divider draws and VOUT climbed. The top mirror is now W/L 8 (49/6 um), so GATE reaches 0.154
V under VIN at fast_hot and no_load reads 11.6 mV (schematic). The longer, wider devices keep
the flicker where it was (gm^2 over area is the same) and add channel noise (54.9 against 55.1
uVrms at tt with 40/6 um).

## The undershoot from no load with a smaller Cc

To hold the loaded margin Cc fell to 2.1 pF with a 2.25 uA tail, and the undershoot on a 0 to
10 mA step grew to 222 mV at fast_hot, 50 pF, 1.8 V, over its limit of 200. GATE must fall
about 0.45 V on that step, and the amplifier pulls it down with the static (1 + M) I_t/2,
2.25 uA here, and with Cc's displacement current. A 3 uA tail with a 2.8 pF Cc held 170 mV but
left 43.9 deg of loaded margin. The fix splits Cc: 1.85 pF goes to X directly, and another
1.85 pF goes through 15 kohm of rppd. Below about 6 MHz the two act as one, for the outer loop
at no load and for the step, while near the inner crossover at 10 mA (about 40 MHz) the second
half is a resistor of 15 kohm beside the direct one's 2 kohm and drops out of the inner loop.
With the split, the 3 uA tail gives 169 mV and 51.6 deg. The series resistor's noise reaches X
through 1.85 pF, about 20 fA/rtHz at 100 kHz, far under the fold's.

## The release to no load at slow_cold_bcs

After the change, the 10 to 0 mA release at slow_cold_bcs, 0 pF and 1.8 V overshoots 186 mV on
the schematic against 139 mV landed, under its limit of 200. The loop now follows the first
part of the 1 us edge, so VOUT rises slower there and the sink's rate detector trips only
near the end of the edge, where the pass's current falls fastest: the sink peaks at 0.90 mA
against 1.18 mA landed (scratch runs of load_step, schematic). Neither the split of Cc nor a
larger branch current moved it (183 to 190 mV). The crossing runs found the same release at
ss, 85 C, with fast passives and 0 pF over its limit: 248.1 mV on the extracted core (186.2 mV
landed) and 241.3 mV on the schematic, where a 13 uA branch gave 238.1 mV and a 2.5 uA tail
234.1 mV (scratch runs of 2026-12-26). That case is now the own row overshoot_no_load_hot,
listed in the pending list. Both are left for the sink's rework for fast edges, which is the
next step and enables the sink on the output's level rather than on its rate. sink_speedup reads 0.95 to 1.22 on the schematic, against 1.03
at worst landed, and stays pending.

## NaN on the supply ramp, again

The new netlist moved the ramped benches' failures about, as the entry NaN on the supply ramp
expects. On the extracted core the quiescent run at tt and 3.3 V stopped at 7.6 us, inside the
ramp, with "trouble with node vref". The step guard's edges now come every 25 ns in place of
50, which holds the step near 5 ns through the first 20 us; that run then passed. On the
schematic the dropout sweep at slow_cold lost its operating point at VIN = 1.184 V, long after
the regulator had dropped out at 1.34 V, and the run counted as failed. The sweep now stops at
1.2 V, under every dropout point that the row can judge.

## NaN on the supply ramp, a third time

The CI run at 8685a89 (clean clone, 2026-12-26) lost the figure of quiescent_fast_cold: the
quiescent run at fast_hot, -40 C and 3.3 V stopped at 2.44 us, inside the ramp, at code 1111,
with "Timestep too small ... trouble with node vref"; code 0000 had passed. The same deck with
the step guard's edges every 10 ns (step near 2 ns), every 20 ns, or with a 20 us ramp, gave
55.2 uA at that corner, and the 10 ns guard gave its figure at all five corners (scratch runs of
the quiescent deck on the extracted core, 2026-12-26). itl4=50 still stopped at 2.44 us. The
quiescent deck's guard now has 10 ns edges. The other ramped decks keep 25 ns; none of them
has stopped since the entry NaN on the supply ramp, again.

## Untrimmed spread and the trim range

Before the noise work, 30 mismatch samples at tt put about 27 mV of sigma on the untrimmed
output, almost all of it from current mismatch of the small fold sinks and the top mirror
(referred through 2.5 gm1 and, on the mirror side, four times over), against about 0.6 mV from
the pair. The trim corrects readings from 1.1167 to 1.2945 V at code 1000 (murlo.trim's
reading_window), so a part whose reading lies past either end cannot be trimmed. `make offset`
reads the production trim's reading (code 1000, 1.8 V, 1 mA, 27 C, with each corner's process
and mismatch) on 200 samples at tt, slow_cold and fast_hot, seeded apart from CI (seed 7), on
the extracted core, and `python3 -m murlo.offset` gives each corner's spread against that
range. We ran it on the landed design (commit c2037bb with the new bench added) and on the
resized amplifier (commit 0d23c24), both on 2026-12-26:

| Corner | Sigma before, mV | Worst before, mV | Margin before, sigmas | Sigma after, mV | Worst after, mV | Margin after, sigmas |
|---|---|---|---|---|---|---|
| tt | 27.23 | -61.0, +79.6 | 3.1 | 2.56 | -4.1, +7.7 | 33.3 |
| slow_cold | 28.27 | -64.1, +82.1 | 3.0 | 2.65 | -4.4, +8.0 | 32.3 |
| fast_hot | 26.12 | -57.8, +76.9 | 3.3 | 2.47 | -3.8, +7.4 | 34.6 |

The margin is the distance from the mean to the nearer end of the range over sigma. Before,
this draw of 600 samples happened to hold none past the range, but at 3.0 to 3.3 sigmas about
one part in 800 lies past it on one side (an earlier draw of 200 samples a corner found two).
After, every sample lies inside with 32 sigmas or more to spare: the sinks (860 um2 each)
and the top mirror (294 um2 each) have 11 to 18 times the landed area, and the 1:1 mirror no
longer weighs the mirror side four times. The model's offset part reads 1.91 to 2.39 mV of
sigma at VOUT (model bench, schematic), against 2.47 to 2.65 mV from the samples.

## The sink for fast load edges

A load that falls from 10 to 0.1 mA in 100 ns drove VOUT to 1.78 V with the landed sink (tt,
1.8 V, 0 pF, a scratch run of the fast_release deck on the schematic, 2026-12-26). The
replica qualifier held the sink off until the pass was under 1.5 mA, and the sink's 1.8 pF gate
at 15 uA of drive then needed about 100 ns more (R24). This entry is the rework: the budget on
paper, the trials, and the sink kept.

### The budget on paper

The release at tt, 1.8 V and 0 pF, with the landed pass, amplifier and sink:

- Output node. With no load capacitor VOUT carries Cc (3.7 pF into the cascode's source, which
  follows VOUT once the cascode cuts off), the rate capacitor (2 pF into a diode that conducts
  on a rise), C_FF (1.55 pF to FB, which follows at about 0.6), about 0.2 pF of wires and the
  drains of pass and sink: 3 to 7 pF. A surplus of a few mA lifts it by 0.5 to 1 V/us.
- GATE. 4.5 pF pulled up by at most the top mirror's 12.5 uA, 2.8 V/us. At 10 mA the pass's
  gm of about 67 mS turns that into 0.19 mA/ns, twice the edge's 0.1 mA/ns, but at 1 mA its
  20 mS give 0.06 mA/ns, so the surplus builds at the end of the edge, where the pass's current
  is small and the load's still falling.
- A level clamp. With VOUT held 50 mV up, FB is 25 mV above VREF and the 3 uA tail steers
  about 1 uA into GATE: 0.2 V/us, so the pass shuts in 1 to 2 us while the sink carries the
  surplus, up to about 6 mA at the end of the edge.
- Sink gate charge. At the gate drive a transconductor in the VREF-FB region can give (its
  tail node sits near VREF + VSG, about 1.4 V, so the gate reaches about 1.3 V), 70 um of
  0.45 um HV NMOS carry 4 to 6 mA, on about 0.2 pF of gate. Reaching that in 30 ns takes
  about 9 uA of drive.
- Detector current. The budget gives the detector 1 uA at rest. 0.5 uA moves 0.2 pF by 1.3 V in
  0.5 us, 15 times too slow, so the drive has to come from the event itself: a rate capacitor
  into a diode at rest current I_0 is a voltage follower, whose current grows as
  I_0 exp(dV/n U_T) up to Cd dV/dt. With I_0 = 0.14 uA and three times gain, 10 uA comes
  about 110 mV into the rise, so we expected the sink on by 110 to 150 mV.
- Loop with the sink on. A sink whose gate is held is a DC load on VOUT beside the pass, which
  the loop margins already cover. The clamp's own loop (VOUT, FB, the transconductor's
  integrator on the gate, the sink, VOUT's capacitance) has two integrators; it stays quiet
  only while the transconductor's current is small, which holds once the rate current dies
  at the peak.

| Candidate | Sink on after | Current bounded by | Rest current | Risk |
|---|---|---|---|---|
| landed sink, replica replaced by the level | 1.8 pF x 0.9 V / 15 uA, about 110 ns | the replica's steal, gone | 0.56 uA | too slow on paper |
| comparator and inverters, the sink's gate at VOUT or VSS | the comparator's delay, 10 to 30 ns | the average over a chatter | 0.7 uA | ripple of surplus x delay / C at 3 to 7 pF |
| transconductor into the gate, its tail made by the rate | 30 to 60 ns, from the exp law | the rate current, gone at the peak | 1 uA | an integrator on the gate |
| ideal clamp at 1.25 V (behavioural) | at once | the clamp | none | the best any clamp at 50 mV can do |

### Trials on the schematic

Scratch copies of the sink, fast_release deck (the 10 mA release at 0 pF and 1.8 V unless
noted), schematic, runs of 2026-12-26. The overshoot is above the final value.

| Trial | Overshoot, mV | Undershoot, mV | Settling, us | What we saw |
|---|---|---|---|---|
| landed sink | 579 | 0 | 1.58 | VOUT up to 1.78 V, where the pass runs out of drain voltage |
| ideal clamp at 1.25 V, 1 S, five corners, 10 and 1 mA, 0 and 50 pF | 45 to 54 | up to 38 | up to 2.10 | the clamp takes up to 6.4 mA; the pass shuts as the amplifier slews with 25 mV at FB |
| comparator, three inverters on VOUT, sink 250 um | 593 | 424 | 1.58 | chatter at about 50 MHz, VOUT between 1.05 and 1.79 V (The sink as a relay) |
| transconductor, tail of rest, rate x2 and a 1/2000 copy of the sink, sink 250 um | 358 | 0 | 1.37 | the sink on 70 ns after the edge; VOUT held 100 mV up after it (The threshold in moderate inversion) |
| Cd 2 pF, tail x4, sink 150 um, 0.2 pF from VOUT to the gate | 292 | 0 | 1.19 | |
| copy 1/300 | 291 | 0 | 1.03 | |
| rate diode and copy 16/0.5 um, pair 40 and 20 um at 0.5 um | 171 | 0 | 1.18 | 190 mV worst at five corners, 0 pF |
| without the 0.2 pF capacitor | 133 | 0 | 1.16 | 138 mV worst at three corners |
| sink 100 um | 128 | 0 | 1.12 | |
| detector rest current brought to 1 uA (The rate copy's drain) | 156 worst | 0 | 1.43 worst | five corners, 0 pF |
| the same at 50 pF | 557 | 300 | | oscillation at about 40 MHz (The clamp rang at 50 pF) |
| without the sink copy, 50 pF | 164 worst | 0 | 2.42 worst | three corners, 10 and 1 mA |
| a 1/1000 copy of the sink into GATE | 165 worst | 35 | 1.27 worst | the held-gate loop bench found no regulating state (The hand-over to GATE) |
| the same at 1/2000 | 166 worst | 4 | 1.65 worst | held gate: VOUT 1.02 to 1.13 V |
| half an NB unit to empty the gate, no copy | 186 worst | 0 | 1.27 worst | the 1 us release at 85 C overshot 199.9 mV (The leak on the sink's gate) |
| kept: no copy, no leak, sink 70 um | 152 worst | 0 | 2.26 worst | four corners, 1.8 and 3.3 V, 10 and 3 mA, 0 and 50 pF |

### The sink kept

The sink is a transconductor from FB and VREF straight into the gate of a 70 um sink. Its PMOS
pair (40 um on FB, 20 um on VREF, both 0.5 um long) turns from pulling the gate down to pushing
it up where FB is n U_T ln 2 above VREF, about 23 mV at 27 C, 46 mV on VOUT. At rest the FB
side's larger current holds the gate at VSS through the NMOS mirror, and the sink draws 2 nA or
less at fast_hot, 3.3 V on 30 mismatch samples (an op deck of the regulator, schematic). The
tail is one bias unit plus three times a reference fed by the rate diode, which rests at one
unit and follows VOUT through 2 pF: on a rise its current grows exponentially and the
transconductor slews the gate at up to tens of V/us; at the peak the rate current dies, and the
gate keeps its charge, so the sink carries about the surplus there and falls off at the rest
current as VOUT comes down. There is no replica, no timer and no gate capacitor: the level
decides, so a recovery from below, which never takes FB 23 mV up, leaves the sink off. The
detector draws 1.00 uA at tt and 3.3 V (0.71 at slow_cold, 1.37 at fast_hot, schematic op).

FB leaves the core on a Metal2 line beside VREF to the core's right edge, and the model takes
the comparator's gate on FB with the rest of FB's capacitance, since it measures FB on the
whole regulator.

On the extracted core the fast_release runs give 81.9 to 154.1 mV of overshoot, at most 0.06 mV
of undershoot and 0.37 to 2.40 us of settling (60 cases, scratch runs of 2026-12-26), and the
gate peaks at 1.32 V. The loop with the gate held at 1.35 V keeps 56.2 deg or more (loop_sink_on,
20 cases). The release at 1 us edges to 0 mA at ss, 85 C, fast passives and 0 pF (the own row
overshoot_no_load_hot) falls from 248.1 to about 146 mV. sink_speedup reads lower than before
(0.77 at worst on the extracted core, against 0.95): the clamp holds VOUT about 50 mV up and
then, after the peak, VOUT sits about 30 mV up while the amplifier finishes shutting the pass at
no load, where the copy without the sink, 200 mV up, drives the amplifier harder. Both settle in
2 to 2.6 us. The row stays open.

### The sink as a relay

A comparator that switched the sink's gate between VSS and VOUT through three inverters
chattered at about 50 MHz, with VOUT between 1.05 and 1.79 V. The sink at its full 9 mA pulled
VOUT down faster than the comparator could turn, and the comparator's tail, fed through the
rate diode, was cut whenever VOUT fell, so it turned back late. A relay holds the surplus only
on average, and with 3 to 7 pF on VOUT each late turn is hundreds of mV. The gate is now driven
by a current, which bounds how fast the sink can change.

### The threshold in moderate inversion

With the tail boosted to 10 uA and more, the first pair (16 and 8 um at 1 um) left weak
inversion, and a W ratio of 2 then sets a threshold of about 0.3 times the overdrive in place of
n U_T ln 2. The clamp held FB 60 to 85 mV above VREF, VOUT 120 to 170 mV up. With the pair at
40 and 20 um and 0.5 um it still held FB 55 to 60 mV up while the sink's copy kept the tail
large. The pair is now that wider one and the copy is gone (The clamp rang at 50 pF), so the
tail falls back after the peak: FB stands 35 mV above VREF just after it and 17 mV up as the
sink decays (tt, 10 mA, 0 and 50 pF, schematic).

### The rate copy's drain

With the rate diode and its copy at 0.5 um, the copy drew 2.8 times the diode's rest current,
because its drain sits at about 1.2 V and the diode's at 0.5 V; the detector drew 2.47 uA at tt.
Both are now 1 um long and the copy two thirds as wide, and the tail three times its reference,
which brings the detector to 1.00 uA.

### The clamp rang at 50 pF

A copy of the sink's current added to the tail sped the sink up once it conducted, but at
50 pF the clamp then rang at about 40 MHz, with VOUT from 0.90 to 1.76 V at tt. The copy kept
the transconductor fast whatever VOUT did, so the gate's integrator and VOUT's capacitance made
a loop with two integrators and no damping. Without the copy the tail falls to its rest current
once VOUT stops rising, and the ringing is gone at every corner.

### The hand-over to GATE

A copy of the sink's current mirrored into GATE shut the pass faster after the peak (settling
1.27 us worst in place of 2.42 us). But with the sink's gate held for the loop row, the copy
drove 3.9 uA into GATE, more than the amplifier's net pull-down of about one tail (3 uA), and
the operating point had the pass off and VOUT at 0. At 1/2000 the amplifier held GATE, but with
FB 55 mV low, and VOUT sat 70 to 180 mV under its value. The hand-over acts with the amplifier
on a release and against it whenever the sink is on at rest, and it speeds the release by
0.7 us that the settling rows do not need, so it was left out.

### The leak on the sink's gate

Half an NB unit on the gate (no current at rest, since the gate sits at VSS) emptied the gate
after the peak and cut the settling to 1.27 us, but it also took from the first microamperes
that charge the gate: the 100 ns release overshot 186 mV, and at 1 us edges, where the rate
current is small, the release to no load at ss and 85 C overshot 199.9 mV. Left out.

### Fast release bench

The fast_release deck ramps VIN over 5 us, holds the load at its first level until 15 us, and
reads the 7 us after the edge; the matching rise back to the first level at 22 us, printed and
not held, adds 3 us. A run on the extracted core takes about 34 s (the 12 runs at tt, 6 at a
time, 73 s on 8 cores, 2026-12-26), about 4.3 minutes for the 60 runs on 8 cores. Its steps of up to 10 ns, with the step guard through the ramp, were checked
against a run at 1 ns steps at tt, slow_cold and fast_hot_1v8, 1.8 V, 10 and 1 mA, 0 and 50 pF,
on the extracted core: the overshoot moved by 0.4 mV at most, the settling by 0.002 us and the
undershoot not at all. A run at 1 ns steps takes about 2.8 minutes.

## The shunt on the psrr and model benches

The sign-off puts 1e10 ohm from every node to ground (`rshunt`), which the operating points of
some mismatch samples need. On the extracted core each finger of the input pair is a device of
its own with an internal gate node, so the shunt draws a few nA from FB through the tree and
moves psrr_1k. On the psrr deck at tt, 1.8 V, 10 mA, 0 pF, extracted core (scratch copies of
the deck that set `.options rshunt` after the sign-off's line, 2026-12-26, at commit 709c3fe):

| rshunt, ohm | psrr_1k, dB | psrr_100k, dB |
|---|---|---|
| 1e10, the sign-off's | 72.48 | 33.48 |
| 1e12 | 74.39 | 33.69 |
| 1e14 | 74.36 | 33.69 |
| 1e16 | 74.36 | 33.69 |

`.options rshunt=0` left the sign-off's value in place. At this amplifier the shunt lowers
psrr_1k by 1.9 dB, where with the landed amplifier it raised it by 3.5 dB (Runs outside CI, The
shunt conductance). From 1e12 up the figure moves by 0.03 dB. With 1e14 the model bench's
regulator deck spent more than 15 minutes on its operating point at slow_cold and
slow_cold_bcs (a sign-off run of the power-down work in progress, 2026-12-26, stopped by hand),
and with 1e12 the same four runs took under a minute, so the psrr deck and the model bench's
decks take 1e12 ohm. The other benches keep the sign-off's 1e10.

It does move some of their figures. Every bench but trim, psrr and model at tt on the extracted
core with the sign-off's shunt raised to 1e12 (a copy of the project at commit 9fafd0f,
`signoff sim` at tt, 2026-12-26, 5.1 minutes on 8 cores, every run gave its figure), against
the CI run at 47eca7f:

| Figure at tt | Largest move | Of the figure |
|---|---|---|
| regulation, regulation_tt, no_load | 0.88 to 0.99 mV, lower with 1e12 | 28 to 31% |
| output_noise | 0.72 uVrms | 1.4% |
| fast_release_settling, settling_fall, settling_no_load | 0.01 to 0.02 us | 1.2 to 1.5% |
| sink_speedup | 0.011 | 1.1% |
| quiescent_current | 0.47 uA, lower with 1e12 | 0.85% |
| overshoot, undershoot and the other transient rows | 0.3 to 0.8 mV | under 0.9% |
| phase margins | 0.07 to 0.35 deg | under 0.7% |

So 1e10 moves more than 1% on the regulation error, the noise and some settling times; the
regulation error comes from the few nA that the shunt draws from FB through the extracted
pair's fingers, and the quiescent current includes the shunt's own current from VIN. The
sign-off now takes 1e12 on every bench, and the psrr and model decks no longer set their own.
The CI run at commit 235c515 ran every bench, corner and mismatch sample at it, and every run
gave its figure. We did not try a higher value over the whole of CI: 1e14 on the model bench's
regulator deck already cost more than 15 minutes an operating point at two corners.
