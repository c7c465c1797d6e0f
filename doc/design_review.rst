Design review
=============

The plan of murlo was reviewed before any design work by reading only, and the plan was then
fixed. A second reading of the plan added cases S1 and S2, and a second round of the review
added R9 to R13. The table keeps each finding with its failing case, its severity, the fix, and
the test or run that covers it. Figures in R1 to R8, S1 and S2 come from the CI sign-off run of
2026-12-24 on the schematic unless marked otherwise. Figures in R9 to R13 come from the last CI
sign-off run of 2026-12-25 with the core extracted from its layout (pass and sink schematic),
unless marked otherwise. The runs outside CI are listed with their commands in
``doc/crossings.md``. Later rounds on the noise, the power-down mode, the drawn macro and fast
load edges added R14 to R27. R14, R19 and R20 are built with the noise work, and R12, R13 and
R23 say what it changed; R24, R25 and R27 are built with the sink for fast load edges. The
others are not built yet, so their last column names the row or run that will cover each one
once its part lands. Figures of the noise work come from the CI run of 2026-12-26 at commit
b248b79, and figures of the fast-edge work from the CI run of 2026-12-26 at commit 709c3fe, core
extracted, unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, 0.1 mA, 50 pF: with Cc of 8 pF and 5 uA in the output cascode, the Cc path stops
       being a capacitor below the inner loop's crossover, about 23 deg of margin.
     - breaks phase_margin
     - Cc 2.8 pF, 1:4 top mirror with 16 uA in the output branch (gm_c 0.42 mS at tt), a small
       240 um by 0.5 um output cascode to keep its source node light, Tian probes at GATE and
       at SENSE with the lower margin reported.
     - phase_margin at tt, slow_cold and fast_hot, 12 load cases each: 47.4 deg worst
       (slow_cold, 10 mA, 50 pF, 3.3 V); the loop bench.
   * - R2
     - slow_cold, 10 mA: the amplifier's stack needs 1.50 V while dropout is read at 1.488 V.
     - breaks dropout
     - pair in deep weak inversion (W/L 1200, VSG 0.60 V at ss, -40 C), tail of 0.1 to 0.2 V,
       VIN read at the macro pin after the bench's 1 ohm.
     - dropout at slow_cold: 123 mV; the amplifier bench at slow_cold.
   * - R3
     - slow_cold, 10 mA, VIN 1.55 to 1.49 V: the tree's switches reach megohms and the FB pole
       falls under the loop's crossover.
     - breaks function, hidden from the rows
     - C_FF of 0.77 pF from SENSE to FB, about the FB node's own capacitance, and 2 um
       switches (10.9 kohm for the whole path at tt, and 57 kohm at 1.5 V, slow_cold, in a run of
       the divider bench alone).
     - phase_margin at 1.8 V; the divider bench (ff_ratio_1meg 0.528 at 1.5 V, slow_cold, in
       the same run of the divider bench alone).
       The loop at VIN = 1.5 V and a slow ramp through dropout at slow_cold are not yet run.
   * - R4
     - fast_hot, 0 mA: the pass leaks more than the divider draws with GATE at VIN - 0.3 V,
       and VOUT climbs.
     - breaks function and the load's safety
     - 2 mm pass, GATE ceiling 0.09 to 0.12 V below VIN (1.7 uA of leakage at 0.2 V, pass
       alone at fast_hot), and a bleed in the sink (4.7 uA at tt, 0 mA, in a run of the
       no_load deck with the sink's current saved).
     - own row no_load at every corner: 16.1 mV worst (fast_hot, 3.3 V).
   * - R5
     - tt and slow_cold: a 20 uA folded cascode cannot slew the gate of a 2 to 4 mm pass at
       the planned rate.
     - margin on load steps, Iq if closed by bias alone
     - 2 mm pass (about 5 pF), 16 uA output branch for the pull-up, the Cc and cascode path
       for the pull-down, the sink for the surplus current on a release.
     - undershoot, overshoot and settling rows at 0 and 50 pF, three corners: worst 133 mV of
       overshoot and 1.25 us of settling (fast_hot and slow_cold).
   * - R6
     - tt, 10 mA: the plan took the DC loop gain as the 1 kHz rejection, while the rejection
       is set by beta gm1 R_dn.
     - margin on psrr_1k
     - a 56 dB budget on beta gm1 R_dn, and the amplifier bench prints gm1, R_dn and its gain.
     - psrr_1k at three corners: 66.4 dB worst. The budget itself is missed (44.1 to
       47.6 dB) since the tail was halved for S2, and stands in the pending list.
   * - R7
     - slow_cold: weak-inversion offset from current mismatch drifts 22% between 27 C and
       -40 C, and the trimmed error exceeds 18 mV at the budget's worst case.
     - breaks vout_trimmed at the budget's worst case
     - fold sinks and mirrors in strong inversion, the amplifier's untrimmed share capped at
       25 mV, the trim bench prints each sample's drift.
     - vout_trimmed on 30 samples at each corner: 8.8 mV worst (fast_hot). Drift is printed
       per sample; the slow_cold and fast_hot runs of the trim bench on two samples each gave
       -0.33 to 0.33 mV.
   * - R8
     - 3.3 V, a live change from 0111 to 1000 passes through 1111 while a slow buffer node
       rises.
     - margin, no row
     - 1 uA load a bit (4 uA with every bit high, counted in Iq).
     - the divider bench: trim_skew_ns 7.2 ns at tt, 8.7 ns at fast_hot. The live change at
       the top level is not yet run.
   * - S1
     - slow_cold, 1 ms ramp: a bias that never starts leaves VOUT near 0 V, which counts as
       settled against its own final value, and the quiescent transient reads almost no
       current.
     - hides a dead part from startup, bias_startup and quiescent_current
     - the three benches print no figure unless VOUT ends within 72 mV of its code's value
       and within 12 mV of the regulating operating point; start-up records run to 80 us
       and 1.08 ms.
     - a run on a copy with the bias's start-up kick removed (xsu2 and xsu4), slow_cold:
       VOUT stayed at 0 to 0.74 V and all three rows came out not measured. In CI, every
       start-up and quiescent run.
   * - S2
     - 0 mA, 50 pF: the pass carries only the divider and sink currents, its gm falls about
       20 times, and the loop is poorly damped.
     - breaks stability at no load, no locked row
     - tail halved to 2 uA (outer loop 1.4 to 1.7 MHz), Cc 2.8 pF and the sink's bleed
       doubled (4.7 uA at tt). The margin went from 24 deg to 45.7 deg at tt.
     - own rows phase_margin_no_load and the 10 to 0 mA and 0 to 10 mA steps of the load_step
       bench at every corner: 45.7 deg worst (tt, 50 pF, 1.8 V). Since R9 the circuit is
       different and the worst is 56.9 deg, extracted (CI run of 2026-12-25).
   * - R9
     - slow_cold_bcs, 0 mA, 50 pF, 1.8 V: without the sink's 4.7 uA bleed the pass carries
       only the divider's 5.5 uA and the no-load margin falls from 40.5 to 23.5 deg.
     - breaks phase_margin_no_load
     - bleed removed; an explicit minimum load in an 80 kohm divider (units 3 um wide), 13.7
       to 16.7 uA over the corners (divider bench, schematic), the tail at one 1 uA unit with the fold sinks rebalanced (5 and 18.5 uA), and
       the sink of R11 for the release that the slower loop leaves.
     - own rows phase_margin_no_load at five corners and phase_margin_fast_cold (ff, -40 C):
       56.9 deg and 57.3 deg worst, extracted. The margin on 30 mismatch samples is a run
       outside CI.
   * - R10
     - fast_hot_1v8 and slow_cold, 10 to 0 mA, 50 pF: after the peak the pass is off, and only
       the divider and the bleed pull VOUT down; settling reaches 2.9 to 3.2 us.
     - breaks settling_no_load
     - the minimum load of R9, and a sink whose trip arms a timer that keeps a hold
       current on its gate for 2 to 8 us while the amplifier shuts the pass. Since R24 there
       is no timer: the sink's gate keeps its charge after the peak and falls off at the
       transconductor's rest current.
     - own rows settling_no_load and overshoot_no_load at five corners, 0 and 50 pF: 2.15 us
       and 154 mV worst, extracted; with the sink of R24, 2.54 us and 110.2 mV.
   * - R11
     - 0 to 10 mA at fast_hot_1v8, 0 pF, and the start-up ramp: a rate detector with the gain
       to reach 1 mA also fires on the recovery after a rising step and on start-up.
     - breaks the sink budget, risks undershoot_from_no_load
     - the rate detector (2 pF into a diode against two units) qualified by a 1/2000 replica
       of the pass that steals the drive above about 1.5 mA, so it stays off on a recovery and
       on start-up, with a timed hold. Since R24 the rate only boosts the transconductor's
       tail, the level (FB 23 mV above VREF, which a recovery from below does not reach)
       turns the sink on, and the replica is gone.
     - own rows sink_rest_current (0.35 nA worst, extracted; 1.2 nA with the sink of R24) and
       sink_speedup, which is missed (1.02 to 1.43 against 1.5, extracted; 0.78 to 1.01 with the
       sink of R24) and stands in the pending list with its cause; undershoot_from_no_load:
       199.0 mV worst (fast_hot, 50 pF, 1.8 V), extracted, 173.0 mV with the sink of R24. The
       loop with the sink held at its peak is the own row phase_margin_sink_on (R25).
   * - R12
     - worst of 30 samples, 10 mA, trimmed at 1 mA: a load-tracking tail scales the fold and
       mirror offset with load, and the trimmed error exceeds 18 mV.
     - breaks vout_trimmed
     - the amplifier's bias stays fixed at every load: one PB unit of tail, three since the
       noise work (R14). With the 1:1 top mirror of R14 a change of the tail no longer moves
       the fold's balance.
     - vout_trimmed on 30 samples at tt, slow_cold and fast_hot: 7.2 mV worst, extracted
       (13.2 mV with the 1:4 mirror).
   * - R13
     - every corner, 10 mA: the own row amp_rejection computed beta gm1 R_dn, while the
       current that VIN drives into GATE is supplied through the 1:4 mirror as 2.5 gm1.
     - holds amp_rejection pending
     - the amp bench prints beta (1 + M)/2 gm1 R_dn with the mirror's measured ratio M (2.5
       gm1 with the 1:4 mirror, gm1 with the 1:1 mirror of R14), and beside it the measured
       tracking of GATE and the rejection that follows from it.
     - amp_rejection: 54.6 to 59.0 dB against 56 with the 1:1 mirror and a 3 uA tail (amp
       bench at five corners, schematic), missed at fast_hot alone and pending; it read 45.4
       to 49.7 dB with the 1:4 mirror. The rejection from the measured tracking reads 64.0 dB at tt
       (amp bench, schematic) against 67.5 dB from the psrr bench (tt, 10 mA, 0 and 50 pF,
       extracted); the budget's own equation stays under the measurement, for the reason in
       the design notes. A 2 uA tail, longer cascodes and longer fold sinks were tried on the
       schematic; none reaches 56 dB at fast_hot, and the first two cost stability margin
       (design notes, the rejection budget row). The model of the loop's PSRR, which takes
       the tracking of GATE from the regulator on the row's netlist with SENSE held, agrees
       with the transistors within 3 dB at 100 kHz and at 1 kHz at every corner
       (model_psrr_agreement, model_psrr_1k_agreement).
   * - R14
     - tt and fast_hot_1v8, 10 mA, 1.8 V: every fold and mirror device's noise reaches the
       output through the pair's Gm, which the no-load loop holds down, so area alone stops
       near 150 uVrms.
     - the stretch row is missed until the loops are rebalanced
     - a 1:1 top mirror in place of 1:4, so the mirror side's noise reaches GATE once, with 12
       uA a branch and a 3 uA tail (gm1 three times the landed, Gm at GATE 1.18 times); long
       fold sinks (54/16 um) on a reference of their own length and a W/L 8 top mirror (49/6
       um), for a low gm/I and little flicker; a 1 pF bypass on ncas; Cc split into 1.85 pF
       direct and 1.85 pF behind 15 kohm, so the outer loop and the undershoot see 3.7 pF and
       the inner loop at 10 mA 1.85 pF; C_FF 1.55 pF (design notes, Noise brought to the
       stretch row).
     - output_noise: 37.9 to 61.9 uVrms against 80, the stretch row met, and noise_fold_share
       73.1 to 78.3%; phase_margin 52.0 deg, phase_margin_no_load 54.9 deg,
       undershoot_from_no_load 172.6 mV (all extracted, five corners).
   * - R15
     - every corner, EN rising at 0.1 mA: the sink's rate detector trips on the wake-up and the
       GATE qualifier cancels little of its drive, so the sink pulls about 2.7 mA against the
       start-up.
     - risks wake_up and wake_overshoot
     - the sink blanked from OFF until the output first reaches regulation, its drive held at
       VSS and its timer held disarmed, with the sink's peak current printed.
     - not built yet: own rows wake_up and wake_overshoot.
   * - R16
     - 10 mA, the pass drawn with 50 um fingers: each 0.16 um Metal1 strip carries about 3.1
       mA/um against 1 mA/um, unseen by DRC and by a capacitance-only extraction.
     - breaks the kit's current-density rule unseen
     - the pass stays about 200 fingers of 10 um, or every strip is strapped on Metal2, and our
       own rule script measures the current density at 10 mA.
     - not built yet: the rule script's current-density row on the drawn pass and macro.
   * - R17
     - 10 mA after a 1 mA trim, on the drawn macro: a rail between the VOUT pin and the SENSE
       tap adds about 9 mV to the trimmed error.
     - breaks vout_trimmed on silicon while every row passes
     - SENSE and CC leave the VOUT pin as their own lines, the tap-to-pin resistance budgeted
       at 0.1 ohm and the VIN and VOUT rails at 2 ohm, estimated from the drawn rails.
     - not built yet: own rows on the two estimates, and the macro's row, the output change
       from 1 to 10 mA at tt.
   * - R18
     - the macro's LVS: the top level holds wire capacitors and the split GATE and SENSE nets
       of the loop bench, which the drawn macro has not.
     - the macro's LVS cannot match
     - circuits/murlo.sp becomes the plain connection of core, pass and sink, and the wire
       loads and split nets move to a top level on the bench side.
     - not built yet: the macro's LVS.
   * - R19
     - fast_hot_1v8, 10 mA: the stretch needs gm1 about 2.4 to 3.1 times the present value,
       which the plain options pay for with Iq near 70 uA or a loaded margin near 40 deg.
     - the stretch row stays missed in this compensation
     - each candidate costed on paper for Iq and both margins before it is simulated (design
       notes, The budget on paper). The 1:1 mirror keeps Gm near the landed one while the fold
       devices' noise falls five times, so gm1 rose three times at no cost in Iq, and the
       compensation was then rebalanced on the schematic.
     - quiescent_current 54.6 uA at tt alone; phase_margin 52.0 deg, phase_margin_no_load
       54.9 deg, output_noise 61.9 uVrms at worst (extracted, five corners).
   * - R20
     - 10 mA, 1.8 V, 2 uA tail: the noise trials scaled the mirror so far that its pole fell
       near 2.4 MHz against the 11.4 MHz that the rule asks.
     - margin, and the trial figures flatter the mirror
     - every noise trial holds the mirror-pole rule but the two that repeat the area step of
       the 1:4 mirror, which the design notes mark; the amplifier bench prints the mirror
       node's pole. With the 1:1 mirror the node carries two gate loads in place of five.
     - mirror_pole (stretch row, amp bench, schematic block): 5.3 to 6.9 MHz at the five
       corners, against an outer crossover (loop bench, ugf_sense_mhz) of at most 1.14 MHz on
       the schematic, 4.6 times over; the loop rows at every corner.
   * - R21
     - any corner, 10 mA after a 1 mA trim: SENSE tapped along the rail is seen by no row,
       since extraction joins VOUT, SENSE and CC into one node.
     - breaks vout_trimmed on silicon while every row passes
     - the bench-side top level holds the drawn tap-to-pin and pass-to-tap estimates as
       resistors, and our own rule script counts the via cuts on every load path.
     - not built yet: the two estimate rows, and vout_trimmed and dropout with the resistors in
       place.
   * - R22
     - every corner, 0.1 mA, 50 pF, wake-up: a ready flag at VREF releases the blank into a
       tripped detector, or on some dies never.
     - breaks overshoot on part of the silicon, risks wake_up
     - the flag set at VREF less about 20 mV, and the blank released only after the detector
       has stayed quiet for about 1 us.
     - not built yet: wake_up, wake_overshoot and release_after_wake, the last on mismatch
       samples at tt.
   * - R23
     - slow_cold, 1.8 V, wake-up: fold sinks six times larger add about 9 pC of gate charge on
       NB, which a wake-up restarts from VSS.
     - risks wake_up at slow_cold
     - the wake-up budget counts the sinks' gate charge and the start-up kick is sized for it.
       The long sinks of R14 hang on their own reference node nfold (about 5.4 pF at tt), fed by
       one PB unit, and no longer on NB, so the budget counts nfold's charge: about 4 pC, 3 to
       6 us from that unit alone over the corners.
     - not built yet: wake_up at slow_cold and the bias settling time that the wake-up bench
       prints.
   * - R24
     - tt, 1.8 V, 10 to 0.1 mA in 100 ns: the replica qualifier lets the sink start only once
       VOUT is already about 0.27 V up.
     - breaks fast_release_overshoot
     - the fast drive enabled on the output's level (FB about 25 mV above VREF), with the
       replica kept for the hold only. Built without the replica: a transconductor from FB and
       VREF, with a 2:1 pair that turns at about 23 mV, drives the sink's gate, and its tail
       grows with VOUT's rise. After the peak the gate keeps its charge and falls off at the
       rest current, which is the hold (design notes, The sink for fast load edges).
     - fast_release_overshoot at every corner, 1.8 and 3.3 V, from 10, 3 and 1 mA, 0 and
       50 pF: 154.1 mV worst against 200 (fast_hot_1v8, 10 mA, 50 pF, 1.8 V); the locked undershoot and settling rows, all met.
   * - R25
     - tt, 1.8 V, 0 pF, 1 to 0.1 mA: a sink that goes to its full current on every trip pulls
       the output into an undershoot and rings with the loop.
     - breaks function on small releases, risks settling_fall and the loop
     - the sink's current bounded by the surplus, and the steal's slope kept near 2. Built
       with the gate driven as a current whose boost dies at the peak, so the sink carries
       about the surplus there; there is no steal. A comparator that switched the gate
       chattered, and a copy of the sink's current in the tail rang at 50 pF (design notes).
     - fast_release_undershoot 0.06 mV and fast_release_settling 2.40 us worst, against 100
       and 3; phase_margin_sink_on 56.2 deg worst, against 45, with the gate held at 1.35 V,
       above its highest peak of 1.32 V in the fast_release runs.
   * - R26
     - fast_hot, 3.3 V, VIN from 0 in 1 us: once power-down blanks the sink until the ready
       flag, nothing holds the ramp's overshoot.
     - breaks fast_ramp_overshoot once power-down lands
     - a soft start that limits the pass's current until the ready flag is set.
     - not built yet: fast_ramp_overshoot at every corner, run with the blanking in place.
   * - R27
     - the fast-edge rows on the extracted core: thirty runs at a 5 ns step are about 300
       CPU-minutes, 38 minutes on 8 cores.
     - breaks the CI aim
     - records of about 20 us, a coarse maximum step checked once against a 1 ns run, and the
       new benches held to 5 minutes of CI on 8 cores.
     - the fast_release records are 22 us long with the edge at 15 us; steps of up to 10 ns
       agree with a 1 ns run within 0.4 mV and 0.002 us (design notes, Fast release bench);
       one extracted run took 33 s before the rows landed. The 60 fast_release and 20
       loop_sink_on runs take about 4.7 minutes on 8 cores. The CI run at 8685a89 took 24
       minutes and the one at 709c3fe 32 minutes, both with other simulations sharing the
       machine; the one at 47eca7f, with the same benches and nothing else running, took 25.4
       minutes.
