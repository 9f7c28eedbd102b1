Design review findings
======================

The plan was reviewed before design by reviewers who had only the requirements and the plan,
and a second reading of the plan added three cases (D1 to D3). The table keeps each finding
with its failing case, its severity, what we did and the test or run that covers it. Where no
test or run exists yet, the table says so, and the item is on the pending list.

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
     - im3 row at every corner. The model rows and the output stage's open-loop IM3 block
       run at slow_cold do not exist yet (pending).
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
     - im3 row. The IM3 run with 100 kHz tone spacing near f0 does not exist yet (pending).
   * - D3
     - No planned run covers fast and hot at low supply, nor fast transistors with wcs
       passives.
     - medium
     - Added to the crossings run outside CI: ff, 85 C, 1.08 V with typical and with wcs
       passives, ff, 85 C, 1.32 V with bcs passives, and ff, -40 C, 1.32 V with wcs passives.
     - crossings sweep (recorded in the sweeps note). It found IM3 of -53.2 dBc at ff, 85 C,
       1.08 V and -54.0 dBc with wcs passives, and 6.07 mW at ff, 85 C, 1.32 V with bcs
       passives. Both are on the pending list.
