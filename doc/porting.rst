Porting from the 1.8 V design
=============================

The op-amp keeps the regulated class-AB output stage of "High Performance Class-AB Output
Stage Operational Amplifiers for Continuous-time Sigma-delta ADC" (Texas A&M University, 2011),
Section 4.4.2: level shifters made of a resistor in parallel with a capacitor, gate levels
held by two error amplifiers against replicas of the output devices, and drain-coupled pairs
that average the two gate levels of each kind. The published design ran from 1.8 V with the
common mode at 0.9 V. kokab runs from 1.08 to 1.32 V with the common mode at 0.6 V. The
changes below follow from that, and each is given with its reason. Operating points are from
the schematic (scratch operating points of one op-amp and of the biquad at each corner).

References
----------

- The published design made each reference by passing the wanted quiescent current through a
  diode-connected copy of the output device. We keep the copy, built from the output device's
  own fingers (2 um NMOS, 3 um PMOS, L = 0.13 um), at the full output current (NMOS) and half
  of it (PMOS). At L = 0.13 um the threshold depends on finger width, so a narrow replica
  reads 30 to 50 mV off, and a small replica cannot meet the quiescent spread.
- The replicas are not diodes. At L = 0.13 um the current depends strongly on Vds, so each
  replica's drain is held at vcm, where the output drains sit, by a small amplifier that sets
  the replica's gate.
- The gate loops cross over below 1 MHz (stability bench). The published loops only had to be
  slow enough to stay out of the signal path. Here an error that moves with the 1 MHz beat of
  the two-tone test adds IM3 at f0, where the resonator enhances it, which is why the
  averaging pairs are degenerated. The plan's ten-times spacing of the two loops is not
  reached, and both loops are broken together in the stability bench.

Output overdrive
----------------

- The published output devices ran at 200 mV of saturation voltage. We run them at about
  130 mV (gm/ID near 12 at tt). At 1.08 V a 200 mV overdrive on both devices leaves too
  little room for the PMOS at the swing peak.
- The gate shift gn - gp now changes sign across corners (-0.29 V at fast_cold, +0.16 V at
  slow_cold), so both gate nodes are biased class A: a fixed source and an error-amplifier
  controlled source of the opposite sense, which work in both directions.

Stacking
--------

- The input pair is cascoded (1 um pair, 0.3 um cascodes), because the first stage's output
  resistance without cascodes was only 7 to 10 kOhm and held the op-amp's DC gain near 40 dB.
  At 1.08 V this leaves little room. The cascode bias chain ends on the pair's own tail, so
  the pair keeps about 0.2 V of Vds whatever the input common mode does.
- The published design set the first stage's output level through the resistive averaging
  of the gate levels. At 1.08 V the gate references leave the pair and its cascodes too
  little room at the hot corners (0.27 V of the 0.35 V they need at ss, 85 C), so the level
  is now a share (0.55) of the room between the pair's tail and vdd. A resistor drop or a
  Vgs above the tail moved 0.08 to 0.11 V between ss, 85 C with wcs passives and ff, 85 C
  with bcs passives, and the share moves about 0.05 V. At 1.08 V and 85 C the two-tone IM3
  follows the PMOS loads' room more than the pair's and cascodes', which is why the share is
  not larger and A2's loads are wide (64/0.5 um).
- The level shifters then carry the difference between the first stage and the gate
  references, up to 0.47 V on the NMOS gate nodes at ff, 85 C, 1.32 V, so the NMOS gate
  sinks carry 40 uA instead of 25 uA.
- The two op-amps no longer share a first stage. A1's noise counts about nine times A2's at
  the biquad input, so A1 runs its pair at 440 uA with 1 um loads of four times the area per
  unit of current, and A2 keeps 300 uA with short loads. A1's loads carry about 1.4 pF of
  gate capacitance, and its hold capacitors are 4.2 pF per side so that the load gates follow
  the first stage's common mode.
- The tail current is referenced to a diode held at the tail's own drain voltage by a
  replica pair on the op-amp's inputs, at the pair's length and current per um, with its
  drain held 0.25 to 0.3 V above the diode's gate. This also removes most of the input
  common mode from the first-stage outputs, which the class-AB pair would otherwise amplify
  into the output common mode.
- The first-stage loads take their gates from the resistive mean of the two first-stage
  outputs, and a small folded amplifier moves that mean to the level above.
- Both error amplifiers are NMOS-input, because a PMOS pair on gp leaves its tail in triode
  at every corner. Neither has a tail: each device of the drain-coupled pairs has its own
  source resistor, so the averaging side reads the true mean of the two gates at full swing.
- Both gate nodes take a PMOS controlled source from vdd and an NMOS fixed sink, so each
  error amplifier's mirror diode can share the density of the sources it drives.

Swing
-----

- Each tone is 0.4 Vppd at the LP output, 0.8 Vppd at the two-tone peak, around a 0.6 V
  common mode. The output-node CMFB sources also carry the feedforward current, as in the
  published design. The CMFB senses the outputs through resistors bypassed by capacitors and
  has a single dominant pole (1 pF on its output), with its crossover near 4 MHz. An earlier
  capacitive fast path to the sources' gates left the loop gain near 1 over a decade, with
  several crossings and an oscillation at slow_cold_lowrc, so it was removed.
