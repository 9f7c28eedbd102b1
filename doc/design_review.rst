Design review findings
======================

R1 to R10 come from a reading of the requirements and the plan alone, before any circuit was
designed, and a second reading of the plan added three cases (D1 to D3). The first transistor
cut showed further cases (F1 to F7). The changes proposed after it, a cascoded first stage
that holds its own common mode, linear averaging in the error amplifiers, replicas held at
vcm and an NMOS-input PMOS-gate amplifier, were read before they were built, again with only
the requirements and the changed plan (F8 to F16). G1 to G9 come from a review of main at
commit 2fe5443 that read the benches, the model, its tests and the documents, and ran the
whole CI on a clean clone, a start-up from a 10 us ramp at a fine step at three corners, IM3
at tt, 85 C and 1.08 V, and the smallest Vds - Vdsat over the two-tone run at slow_hot. The
table keeps each finding with its failing case, its severity, what we did and the test or
run that covers it. Where no test or run exists yet, the table says so, and the item is on
the pending list.

P1 to P5 come from a reading of the first-stage redesign's plan, with only the requirements
and that plan, before it was built. No further reading of the changed plan was made.

The signal-path changes and the gate-loop changes were designed side by side and combined
afterwards. Figures in the table come from the runs named in the failure notes, on the
commits named there, so some were taken before the two were combined. The README's results
table gives the combined design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The IM3 product at 5 MHz falls on f0, where the resonator enhances an op-amp's output
       error by about Q, so dividing by 1 + T overstates the suppression.
     - high
     - Gain target of 45 dB at 5 MHz, output overdrive kept near 130 mV, gate loops kept
       well below the tone spacing (see D2).
     - im3 row at every corner; the output_im3 bench (output stage open loop, with its gate
       loops and CMFB closed, run with ``signoff sim`` outside CI since no row uses it):
       -47.6 dBc at slow_cold on commit f1c0df9, core extracted, against -42.3 dBc before
       the two branches were combined. The model bench closes the biquad's loop with
       each op-amp's measured A(f) and output nonlinearity, and model_agreement compares it
       with the transistors at every corner (0.4 to 1.6 dB on the schematic).
   * - R2
     - One-way gate-node sources cannot carry the first stage's imbalance, so a gate loop
       rails at slow_cold.
     - high
     - Every gate node is class A (fixed source and controlled source of the opposite
       sense). The first stage also holds its own common mode, so the shifter legs carry
       only the shift current.
     - startup_gate at every corner with both ramps, iq_spread, the gate-loop source
       currents printed by the mismatch bench, and the crossing at ff, 85 C, 1.32 V with bcs
       passives (crossings sweep).
   * - R3
     - Output-gate and sensing-pair capacitance missing from the gain budget.
     - high
     - Short-L output devices near 130 mV of overdrive, shifter capacitors of 1 and 2 pF,
       low-current error amplifiers.
     - gain_a1 and gain_a2 at every corner; the gain bench prints the shifter transfer
       v(gn)/v(x) and v(gp)/v(x) at 5 MHz.
   * - R4
     - Q moves with op-amp gain and phase and the trim does not correct it.
     - high
     - Gain target as R1, the phase at 5 MHz printed, Ron x Cbit at most 0.5 ns at
       slow_cold_lowrc. RQ was not pre-distorted because Q came out near 4 at tt.
     - q row at every corner; the gain bench prints the phase at 5 MHz.
   * - R5
     - A 300 uA feedforward tail puts the feedforward zero above crossover.
     - medium
     - 600 uA feedforward tail, Gm about 2.5 gm1.
     - pm_a1 and pm_a2 at every corner; all 16 codes at fast_cold and slow_cold_lowrc
       (codes sweep).
   * - R6
     - Virtual-ground capacitance (2 to 6 pF) moves the output pole with the code.
     - high
     - Trim banks simulated as transistors in every loop measurement.
     - pm_a1 and pm_a2 at every corner, the codes sweep.
   * - R7
     - The trim switches' worst case (ss, -40 C, 1.08 V, bcs passives) was not a corner.
     - medium
     - Corner slow_cold_lowrc; switch lengths from a sweep at that corner (0.3 um NMOS,
       0.15 um PMOS), each bit scaled so Ron x Cbit is 0.47 ns.
     - every row at slow_cold_lowrc; the trim bank block check (not in CI). The same
       switches give 0.56 ns per bit at slow_cold, where the capacitors are larger.
   * - R8
     - Quiescent spread budget used the wrong gm/ID and the wrong count.
     - high
     - Replicas built from the output fingers at a quarter to a third of the output current
       (1.0 and 1.6 um2). The asked 15 um2 is out of reach at L = 0.13 um without several mA
       of replica current.
     - iq_spread and iq_spread_stretch at all five corners with 20 samples.
   * - R9
     - Two gate loops on one node, measured one at a time, overstate the margin.
     - medium
     - Gate-loop crossovers about ten times apart.
     - The stability bench breaks both gate loops together, in phase and in antiphase, and
       reports the lowest margin; a loop with no crossover prints no margin and its row
       fails. The start-up bench prints the gate-level overshoot.
   * - R10
     - A mismatch bench that measures before the slow loops settle, or on a failed operating
       point.
     - medium
     - The mismatch bench starts from a converged op, runs 40 us of transient and fails on a
       drift over the last 10 us or on ngspice's transient fallback.
     - offset and iq_spread rows; the bench prints the drift.
   * - D1
     - With vcm and the inputs rising after vdd, all outputs start near 0 V with the input
       pairs off, which may be a second stable state.
     - high
     - The start-up bench runs this order (supply first, then vcm and the inputs). The tail
       reference has a small device on vcm that bounds it while the inputs are low. No extra
       devices beside the input pair were added, since the bench settles at every corner run
       so far without them.
     - startup_cm and startup_gate at every corner with both ramps.
   * - D2
     - Gate loops faster than the tone spacing follow the envelope and add IM3 in band.
     - high
     - Both loops slowed (crossovers of 0.26 to 0.91 MHz, stability bench); IM3 at tt went from -58.3 to
       -62.7 dBc (im3 bench).
     - im3 row, and im3_close_tones (tones at 4.8 and 4.9 MHz, a row of our own at tt and
       slow_hot) with the error amplifiers' ripple at the beat printed.
   * - D3
     - No planned run covers fast and hot at low supply, nor fast transistors with wcs
       passives.
     - medium
     - Added to the crossings run outside CI: ff, 85 C, 1.08 V with typical and with wcs
       passives, ff, 85 C, 1.32 V with bcs passives, and ff, -40 C, 1.32 V with wcs passives.
     - crossings sweep (recorded in the sweeps note). On the first cut it found IM3 of
       -53.2 dBc at ff, 85 C, 1.08 V and -54.0 dBc with wcs passives, and 6.07 mW at ff,
       85 C, 1.32 V with bcs passives. On the present cells IM3 there is -53.8 and
       -54.2 dBc and the power 5.76 mW. Both are rows of our own, im3_fast_hot_low
       (pending) and power_fast_hot_high.
   * - F1
     - The output CMFB's fast path (1 pF from each output to the source gates) held \|T\| near
       1 from a few MHz to tens of MHz. At slow_cold_lowrc the loop crossed three times, had
       +16 dB at -180 degrees near 34 MHz, and a supply ramp or a vcm dip ended in a 6.2 MHz
       rail-to-rail limit cycle.
     - high
     - The first stage holds its own common mode (loads on a resistive mean of xp and xn with
       1.2 pF per side, 32/0.5 um loads), which keeps the input-pair tail path below unity,
       and the fast path was removed. Three causes of a large-signal relaxation after a vcm
       dip were removed as well (see the failure notes).
     - pm_cmfb rows and the gain margin printed at every -180 degree crossing (stability
       bench); cm_step_error and cm_step_ripple (common-mode step bench); startup rows at
       slow_cold_lowrc.
   * - F2
     - The first stage's output common mode followed vdd - Vsg of its loads, so the NMOS gate
       node's controlled sink carried 8.8 uA at slow_cold_lowrc and 46.7 uA at fast_cold of
       its 0 to 50 uA range.
     - high
     - A first-stage common-mode amplifier moves the loads' resistive mean so that xp and xn
       sit near the mean of vrefn and vrefp. A deliberate offset (sensing side a quarter of
       the reference side) puts them 10 to 50 mV above it, for the input pair's and
       cascodes' room at the hot, low-supply corners (failure notes, IM3 attempt 7). Both
       controlled sources then carry about 25 uA plus (vrefp - vrefn)/(2 x 14 kOhm), less
       up to about 4 uA for the offset, and the gn source keeps 9 uA at fast_cold.
     - Scratch operating points at every corner and at ff, 85 C, 1.08 V; the gate-loop
       source currents printed by the mismatch bench. The mismatch bench was not rerun on
       the new first stage.
   * - F3
     - At ff, 85 C, 1.08 V the output-node sources keep 6 mV of room at the two-tone peaks
       and the feedforward pair is near triode at the 0.4 V trough; IM3 is -52.8 dBc there.
     - medium-high
     - Not fixed. With the cascoded first stage the figure is -44.9 dBc, since the first
       stage has only 0.25 V from its tail to its outputs there. Widening the output-node
       sources or restoring the CMFB fast path did not move it (failure notes).
     - im3_fast_hot_low (pending).
   * - F4
     - Diode-connected replicas sit at their own Vgs while the output devices sit at vcm, so
       the mismatch-free output currents ran from 236 to 305 uA (NMOS) and 220 to 324 uA
       (PMOS) over the corners against 240 uA.
     - high
     - Each replica's drain is held at vcm by an NMOS-input amplifier (ota_refamp, 2 pF on its
       output) that sets the replica's gate. The PMOS reference's drain is held at vcm the
       same way, and the replica feeds and that reference mirror an L = 4 um diode. The NMOS
       replica is a copy of the output device, the PMOS replica half of it. The first
       stage's reference divider between vrefn and vrefp is 2 x 1.9 MOhm, because at
       200 kOhm it took the reference amplifiers' whole output current at ff, 85 C, 1.32 V.
     - Mismatch bench at the five corners (mismatch-free currents in the README), power row
       power_fast_hot_high of our own at ff, 85 C, 1.32 V. Stability bench (pm_refn, pm_refp and pm_refb, printed), start-up bench
       (replica_error_mv, printed).
   * - F5, F15
     - The PMOS error amplifier's tail Vsd is the replica's Vsg less the pair's, 0.11 to
       0.13 V against 0.19 to 0.23 V of Vdsat at every corner, whatever its bias.
     - high
     - ota_erramp_p is NMOS-input, like ota_erramp_n, and neither has a tail. The source
       resistors set the current.
     - ``doc/headroom.py`` (every device of A1 at slow_hot and ff, 85 C, 1.08 V, including the
       two-tone peak and trough), the mismatch bench's controlled-source currents and
       Vds - Vdsat (printed) at the five corners.
   * - F6
     - Bench gaps: the start-up bench read only common modes and stepped up to 100 ns, which
       aliased a 6.2 MHz oscillation; the function bench started from the operating point;
       the noise bench had no state check; the crossings sweep allowed 30 mV of state error;
       the mismatch bench did not read the CMFB output-node sources and stopped ngspice
       after 60 s; the planted Rf fault's comment still said crossed.
     - medium
     - The start-up bench reads the differential output too (row startup_differential of our
       own) and forces steps of 2 ns or less over its final window. A common-mode step
       bench (cmstep) disturbs every loop. The noise bench checks the regulated state. Every
       state check takes its limits from the start-up rows (10 mV). The mismatch bench reads
       the CMFB sources into iq_spread, no project code counts seconds, and the fault's
       comment is corrected. A 100-sample mismatch run at tt and slow_cold is the make target
       mismatch-100, outside CI.
     - startup_differential, cm_step_error and cm_step_ripple (rows of our own), the noise
       and mismatch benches, the planted fault rf_uncrossed; the README names the benches
       that show each corner free of oscillation. The 100-sample run has not been run on
       the final cells.
   * - F7
     - Weak-inversion averaging pairs read the gate mean high by v^2/(2 n Vt), which moves the
       gate levels at the beat of two close tones: -52.2 dBc at tt with 5.8 mV of ripple.
     - high
     - Every averaging and reference device has its own 125 kOhm source resistor to vss
       (gm R of 4 to 10). The pairs keep their drains coupled.
     - im3_close_tones at tt and slow_hot with the ripple printed.
   * - F8
     - Longer and wider input devices cannot give the 40 kOhm of first-stage output
       resistance that 42 dB at 5 MHz needs.
     - high
     - NMOS cascodes on the input pair. Their gate comes from a chain that ends on the pair's
       own tail, so the pair keeps about 0.15 V of Vds at every corner and input common mode.
       The first stage's common mode stays at the mean of vrefn and vrefp (F2), not at the
       0.75 V the review proposed, because the shifter legs would otherwise carry an extra
       7 uA each and push the NMOS controlled sink to 42 uA at fast_cold. The cascodes still
       keep 0.13 V or more of Vds at every corner and at ff, 85 C, 1.08 V.
     - gain_a1 and gain_a2 (gain bench): 42.5 dB at tt, 38.7 dB at slow_hot, 43.8 dB at
       slow_cold.
   * - F9
     - A drain-coupled reference pair on vrefn and vrefp reads the higher of the two, which
       would put the NMOS controlled sink at 55 to 59 uA at ff, 85 C, 1.32 V.
     - high
     - The reference is a linear mean (2 x 200 kOhm rppd from vrefn to vrefp). The amplifier
       also reads xp and xn through a resistive and capacitive mean, because a drain-coupled
       pair on them let the 1 MHz beat of the two tones reach the load gates (IM3 at slow_hot
       -50.8 dBc, against -57.2 dBc with the linear mean, scratch two-tone runs).
     - Scratch operating points at every corner; im3 row.
   * - F10
     - Doubling the first-stage current at L = 1 um raises gm1 by only 18 %, so noise falls
       from 72.5 to about 64.6 uV at best.
     - medium
     - The first stage keeps 2 x 150 uA with an 80/1 um pair. The fixed gate-node sources are
       degenerated sinks, which drop out of the noise breakdown, but the first stage's loads
       and the PMOS controlled sources now lead it.
     - noise row at slow_hot (pending).
   * - F11
     - A doubled first stage and a feedforward tail scaled with it would take about 6.2 mW.
     - medium
     - Neither was doubled; the first stage and the feedforward tail keep their currents.
     - power row at tt.
   * - F12
     - An RC low-pass ahead of the averaging gates would add 42 to 48 degrees of lag inside
       gate loops that cross near 1 MHz. The two gate loops are not ten times apart.
     - high
     - No filter: degenerated pairs instead (F7). The loops cross at 0.51 to 1.17 MHz at tt,
       slow_hot and slow_cold. The ten-times spacing is not kept, and both loops are broken
       together in phase and in antiphase instead.
     - pm_errn and pm_errp at every corner (the lowest of each loop alone and both together).
   * - F13
     - The feedforward pair's room at the 0.4 V output trough cannot be won by sizing.
     - medium-high
     - AC-coupled feedforward gates (2.4 pF and 200 kOhm, gates at one Vgs plus 0.2 V) were
       built and run but not kept. They cost 3.4 degrees of pm_a2 at fast_cold (38.8 against
       42.2 degrees, scratch loop gains with the 120/1 um input pair), and at ff, 85 C,
       1.08 V the first stage, not the feedforward pair, now sets IM3 (F3). The feedforward gates are
       ports of ota_core, so the coupling can be added in ota without touching the layout.
     - pm_a2 (stability bench); im3_fast_hot_low (pending).
   * - F14
     - A cascode at the replica drain does not fit under vrefn, and an amplifier that sets the
       replica gate has a second pole at the replica drain.
     - medium
     - NMOS-input amplifiers with 2 pF on vrefn and vrefp (4 pF more on vbp, whose drain node
       is slower).
     - Stability bench: 75 to 81 degrees at 4 to 11 MHz at tt (printed as pm_refn, pm_refp and
       pm_refb, no row).
   * - F16
     - The first-stage common-mode loop shares xp and xn with both gate loops and needs its
       own stability and start-up coverage.
     - low
     - The stability bench breaks the first stage's common-mode loop with an in-phase probe
       at xp and xn, between the core and the cells that read them (G4), so that the
       hold network and the input-pair tail path are inside the loop. It crosses at 146 MHz
       in A1 and 165 MHz in A2 with 118 degrees at tt. An earlier entry here said that the
       fast hold is not a loop: it is one, and it was left closed by every bench until G4.
       The input common-mode sensor's loop, which only trims the DC level and is kept weak
       so that it cannot rail the loads in a large step, is broken at its output vload and
       crosses at 1.3 MHz with 98 degrees at tt. The three reference loops of each op-amp
       (ota_refamp) are break points too, and their drains are checked against vcm over
       the last 1 us of the start-up run.
     - The rows pm_stage1_cm, pm_inputcm and pm_ref of each op-amp at every corner and at
       ff, 85 C, 1.08 V (G4); startup rows at every corner, and the start-up bench's
       replica_error_mv (printed).
   * - G1
     - cm_step_error read the output common mode over the last 1 us of the step run, long
       after the dip, so it repeated startup_cm at every corner and printed 128/1 um loads
       that swung 0.86 V as met.
     - high
     - The row cm_step_recovery reads the time from the return of vcm until the output
       common mode of both op-amps stays within 10 mV (at most 2000 ns, ten periods of
       f0). The settled error is still printed.
     - cm_step_recovery at every corner; a scratch copy with 128/1 um loads never settles
       at slow_cold_lowrc (9998 ns) and takes 1070 ns against 790 ns at tt (failure notes).
   * - G2
     - The start-up deck's fine-step pulse had zero width, so ngspice kept 100 ns steps over
       the window that its rows read.
     - high
     - The pulse has a width (0.5 ns every 4 ns). The start-up and step decks print their
       largest step over the windows they read and print no figure above 2 ns. The
       two-tone transient checks its 1 ns step.
     - max_step_ns printed by both decks at every corner (0.54 ns in the start-up window);
       the zero-width pulse in a scratch copy printed 100 ns and left every start-up row
       without a value; tests of the step check on a coarse and a fine time axis.
   * - G3
     - The headroom note was written from the cells of 2357c32 (a 40/0.5 um pair with no
       cascodes), and the sizing note quoted it; the cascodes, which the failure notes put
       56 to 92 mV short at slow_hot, were not in it.
     - high
     - ``make headroom`` writes the note from the built cells and the extracted core: the
       operating point and the smallest Vds - Vdsat over the im3 bench's two-tone run of
       every MOS device of both op-amps, at slow_hot and at ff, 85 C, 1.08 V with bcs
       passives, each at its best trim code, with the command and commit in its first
       lines. The im3 bench prints headroom_mv, the smallest figure of the input pairs,
       their cascodes, the input and feedforward tails and the feedforward pairs of both
       op-amps, and one figure a group. The sizing note quotes the new note.
     - The rows headroom_slow_hot and headroom_fast_hot_low (at least 0 mV), both missing on
       this circuit and pending; tests of the im3 bench's headroom reading (each core read
       by its own fingers, a missing value fails, a step longer than 1 ns fails).
   * - G4
     - The first stage's common-mode loop (the hold network with the input-pair tail path),
       which oscillated near 50 MHz in an earlier cut, was left closed by the stability
       bench, and the three reference loops printed margins with no row.
     - high
     - A common-mode probe in series at xp and xn, between the core and every cell that
       reads them (hold, input common-mode sensor, level shifters), drives both sides in
       phase and cuts no DC path. The input common-mode sensor's loop is broken at vload,
       and pm_ref of each op-amp is the lowest of its three reference loops. Every margin
       is the lowest over all crossings of \|T\| = 1.
     - Rows of our own at least 45 degrees at every corner and at ff, 85 C, 1.08 V:
       pm_stage1_cm, pm_inputcm and pm_ref of each op-amp. At tt on commit 9844a6c
       (extracted core) they read 117.7 and 118.1, 98.6 and 98.1, 71.2 and 71.2 degrees.
       At slow_cold the first-stage loop's gain dips below 1 at 37 to 38 MHz and rises
       again: 57.0 degrees in A1 and 42.2 in A2, so pm_stage1_cm_a2 misses (pending), and
       the first stage's hold is still needed near 40 MHz. A scratch step run at slow_cold
       that reads xp and xn shows a 1 us relaxation burst after the 200 mV step of vcm,
       ending in a 38 MHz ring that decays (failure notes).
       Tests: every reader of xp and xn leaves the core, the probe drives both sides in
       phase, a made-up circuit's common-mode probe sees its common-mode loop alone, the
       reference figure is the lowest of three.
   * - G5
     - The datasheet printed unmet figures with no limit or status, left out the rows of our
       own, and named its source by fixed text. The README plots dated from 02bba82.
     - high
     - The datasheet takes every row of the run with its limit and status, names the
       blocks each row's runs took as extracted from the cells that signoff gave them, and
       lists the misses under the table. The README shows the datasheet's plots, which name
       the run's commit and the extracted core, and the two old plots are gone. Every
       pending row gives its present figure, the best attempt with its commit, and the
       count of attempts.
     - tests of the datasheet table on a made-up run (every row, a miss listed, a run with
       no miss, a run folder without its cells); the datasheet made from the final CI run.
   * - G6
     - The notes said the model cannot see a CMFB that senses part of the differential
       output, while its IM3 moved from -73.3 to -62.9 dBc at tt with that slip.
     - medium
     - The fault's comment and the failure note say that the model's DC sweep reads the
       common-mode shift as a large odd-order term that the transistors' CMFB, with little
       gain at 3 to 4 MHz, does not make, so the model overstates IM3.
     - The planted fault cmfb_sense_short, caught by model_agreement in every CI run.
   * - G7
     - A2's noise term at the wrong node and doubled, R2's at A1's node at half power, r_c1's
       doubled, and IM3 without the fifth-order tone compression, each passed every model
       test.
     - medium
     - Every noise term is injected into the node equations of both sides with non-zero
       r_c1 and r_c2, the Volterra IM3 is checked against a harmonic-balance solve of the
       biquad with scipy.optimize, and the log-frequency interpolation uses scipy. The f0
       and Q fit stays a linear least-squares solve by numpy, which is already a library
       routine.
     - The four slips are kept as deliberate test-bug patches, and a test applies each to a
       copy and checks that its own test fails.
   * - G8
     - Leftovers: an old copy of the layout script, a test that asserted nothing, a note
       that said the DC sweep runs with the biquad load, next-stage loads saved but never
       used by the model, a failure-note opening that said every figure is from the
       schematic, and a review note that named no reading or run.
     - low
     - The copy is deleted, the test asserts the state it reads, the model note says what
       the op-amp stage holds, the unused loads left the model's parameters, and both
       openings say what was read and run.
     - make test; the model bench at tt gives the same 35 figures before and after
       (model_agreement 0.769 dB).
   * - G9
     - The benches assumed one core for both op-amps: a drawn core left off a bench's cell
       list ran as schematic with no word, the mismatch bench took output fingers from
       ``ota_core`` alone for both op-amps, the stability bench broke both with one copy of
       A1's wrapper, and the model's block runs used one ``ota`` for both.
     - high
     - One map gives each op-amp its instance, wrapper, core, inputs and outputs. Devices
       are found per core, from the extracted fingers grouped by their nets. A kokab bench
       fails when a cell with a layout key in the project's configuration is missing from
       its netlist. The stability bench breaks each wrapper in its own copy, and the model's
       block runs use each op-amp's wrapper.
     - Tests: drawn cells come from the layout keys, a netlist without a drawn cell fails
       the run, each op-amp probes and breaks its own core and wrapper in a made-up netlist
       of two cores, a wrapper that holds another core is refused, and each op-amp's model
       run uses its wrapper. With one core for both, the stability, mismatch and im3 benches
       at tt on commit 9844a6c gave the figures of before (pm_a1 61.75, pm_a2 57.59,
       pm_cmfb_a1 72.82, pm_errn_a1 66.71 degrees, offsets 0.736 and 0.707 mV, quiescent
       spread 3.45 to 15.27 %, IM3 -73.13 dBc).
   * - P1
     - A doubled A1 first stage breaks power_fast_hot_high (5.757 mW against 6 at ff, 85 C,
       1.32 V; 300 uA more tail adds about 0.40 mW).
     - high
     - A current budget at that crossing before sizing. A2 could not pay: at 0.7 to 0.9 of
       its first-stage current its first-stage common-mode loop failed at fast_cold. A1
       runs at 440 uA (+140 uA), and the tail replicas, which ran the tails 7 to 10 % high,
       now hold them within 0.2 to 4.5 % of design and pay part of it.
     - power_fast_hot_high 5.875 mW; gain_a2 38.2 to 43.0 dB and pm_a2 58.8 to 73.2 degrees
       (full run on 0720a24, both cores extracted).
   * - P2
     - More gm1 with less capacitance at xp raises the feedforward zero and cuts pm_a1 at
       fast_cold.
     - high
     - A1's hold capacitors grew to 4.2 pF, which keeps the capacitance at xp, and the
       feedforward pair went to 80/0.3 um. pm_a1 at fast_cold was checked at codes 14 and
       15 on scratch loop gains before drawing (70.4 and 69.7 degrees, schematic).
     - pm_a1 77.0 degrees at fast_cold (full run on 0720a24, both cores extracted).
   * - P3
     - Long loads relax after a common-mode step although every small-signal margin is met.
     - high
     - The loads and hold were chosen on the common-mode step and start-up benches in
       scratch copies (noise attempts 9 to 12 in the failure notes). A1's 1 um loads need
       their 4.2 pF hold, since 1.2 and 2.4 pF let the step relax at slow_cold. A2 keeps
       short loads.
     - cm_step_recovery 330 to 836 ns and every start-up row met (full run on 0720a24).
   * - P4
     - A new locked file turns CI red until it is copied.
     - high
     - ``ota_core_a2.limits.toml`` was copied unchanged before any circuit changed, and
       ``signoff/ota_core_a2.toml`` includes it.
     - The lock check of every configuration in CI.
   * - P5
     - The benches assumed one core for both op-amps.
     - medium-high
     - Done under G9 before this redesign. A2 now takes its own wrapper ``ota_a2`` and core
       ``ota_core_a2``, and every command bench lists both cores.
     - The tests of G9, and the tests that a netlist without either drawn core fails a
       kokab bench and that two wrappers give two broken copies.
