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

The stretch row reads 140 uVrms at tt, against 80. It was 85 uVrms before the tail was halved.
The fold sinks and mirror devices are small strong-inversion units, so their flicker noise
is likely the larger part; this has not been broken down yet.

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
`runs/crossings.toml`), which stops at 0.27 ms at tt, while 1.5 and 3 us steps pass. It stands in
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
