Design failures
===============

Each note gives what failed, the cause we found and the fix. Figures are from the schematic.
Runs named ``signoff sim`` are single benches at one corner; scratch runs were decks built
from the same cells outside signoff and are not kept.

Common-mode oscillation of the op-amp
-------------------------------------

The first transient of the biquad (function bench, tt, commit a16f321) swung both outputs
together from rail to rail at about 5 MHz while the differential output stayed small. The
first function figure was -5.1 dB.

We broke the output common-mode loop of one op-amp (scratch AC run, tt) and found a second,
positive common-mode loop: the input pair's tail sits near triode (0.21 V at tt, 0.13 V at
slow_cold), so the input common mode leaks to the first-stage outputs, and the class-AB pair
turns any common mode on xp and xn into a large output common mode. The biquad's capacitors
close that loop from the outputs back to the inputs. Three changes were needed:

- The first-stage loads take their gates from the resistive mean of xp and xn, so the first
  stage has a low common-mode impedance of its own.
- The output CMFB got a fast path (1 pF from each output to the source gates) and a lower
  amplifier gm, so it no longer peaks above its own output pole.
- The tail current is referenced to a diode whose drain follows the real tail node, through a
  replica pair on the op-amp's own inputs. The input-to-xp common-mode gain fell from 0.1 to
  0.006 (scratch AC run, tt) and the 5 us relaxation seen in the start-up bench went away
  (commit cb24698).

Input pair in triode at slow_hot
--------------------------------

Smaller first-stage loads (20 um) put xp at 0.30 V at slow_hot and the input pair at 0.13 V
of Vds against 0.18 V of Vdsat (scratch operating point). The loads went back to 52 um, which
puts their Vsg near vdd/2 and xp midway between the two gate levels (commit 6ec3ceb).

Second operating point at slow_cold
-----------------------------------

With the tail reference shared by every NMOS mirror, the biquad's operating point at slow_cold
settled with the outputs at 0.40 V and 0.48 V, the CMFB gate near 0 V and gn 0.2 V above
vrefn (found by the stability bench, confirmed by a scratch operating point). The shared
reference diode sat at 40 mV of Vds, so every NMOS mirror ran at about twice its current.
The tail reference is now a branch of its own, the other mirrors take a saturated diode, and
a small device on vcm carries the tail reference when the inputs are low (commit 3c34db7).

IM3 at f0 from the gate loops
-----------------------------

IM3 at tt was -58.3 dBc (im3 bench, tt, commit ecbd7a8), the product at 5 MHz being the worse.
The NMOS gate loop crossed over at 6.8 MHz and the PMOS loop at 0.93 MHz (stability bench,
tt), so both followed the 1 MHz envelope of the two tones. With both compensation capacitors
ten times larger in a scratch copy the figure was -62.1 dBc. The error amplifiers now run at
2.5 uA (N) and 0.5 uA (P) with 12 pF and 20 pF, which gives -62.7 dBc at tt (commit 858e9c2).
The PMOS amplifier was later raised to 2 uA for start-up (below), and IM3 at tt is -62.6 dBc.

Gate-level error
----------------

The NMOS error amplifier's two sides sat at different drain voltages, which left 6.7 mV (tt)
and 8.3 mV (fast_cold) of gate-level error against the start-up row's 10 mV (scratch
operating points). A weaker controlled sink (2/4 um) lifts vctln near the mirror's diode
voltage, and the largest error over the four corners run is now 7.0 mV (slow_hot).

Operating point at slow_cold_lowrc
----------------------------------

ngspice found no DC point for the whole biquad at slow_cold_lowrc with reltol 1e-4 and fell
back to a transient operating point, which settled with the outputs 0.42 V high. A supply
ramp reaches the regulated state at the same corner (start-up bench, both ramps). The
small-signal decks now solve at the default tolerance and check the state they reached
(output common mode and gate levels within 30 mV); the mismatch bench refines that point at
reltol 1e-4 from a nodeset (commit 552ab67).

Quiescent spread
----------------

iq_spread was 31 % at tt over 20 samples (mismatch bench), against 20 %. The output NMOS
replica was 0.26 um2. Both replicas now carry a quarter to a third of the output current with
the output's own finger width (1.04 and 1.56 um2), and the figure is 14.5 % at tt. The design
review asked for 15 um2, which at L = 0.13 um would draw several mA. The stretch row (10 %) is
still missed.

Noise
-----

The input-referred noise at slow_hot was 101 uV against 60 uV (noise bench, commit ecbd7a8).
A breakdown of the output noise (scratch .noise run, slow_hot) put A1's shifter current
sources first, then A1's input pair and loads, then the biquad's resistors.

Open attempts
-------------

Rows still missed are listed in ``signoff/pending``. Each attempt at such a row is recorded
here with its change, its figure and its run. Runs named "full run" are ``signoff run`` on
the commit given.

Noise (60 uV at slow_hot):

1. Error-amplifier controlled sinks made weaker (2/4 um) and the gate loops slowed, for other
   reasons: 101 uV to 72.5 uV (full run, commit 665d69e).

2. Study in a scratch copy, not applied (noise, gain, IM3, power and function benches, single
   corners, schematic, on the cells of commit 665d69e). A noise current at a gate node reaches
   the input about twice as strongly as the input pair's own, because it flows through the
   shifter resistor (about 15 kOhm) into a first-stage output of only about 7 kOhm. A1 gives
   58 uV of the 72 uV, half of it flicker; the resistors alone give 39 uV. Trading shifter
   current against resistance changed nothing (72.4 and 73.3 uV). The best set found doubles
   the input stage (pair 160/1 um at 300 uA, tail 600 uA, loads 104/1 um), lengthens and
   lowers the shifter sources and raises the first-stage common-mode capacitors to 3.9 pF:
   52.2 uV at slow_hot, 35.6 dB of gain at slow_hot, -64.0 dBc IM3 at tt, 5.34 mW at tt, and
   phase margins of 52/50 degrees at fast_cold. It has not been run at the other corners,
   through start-up or through mismatch, so it is not in the cells yet.

IM3 (-60 dBc, every corner):

1. Gate loops slowed (see above): tt from -58.3 to -62.7 dBc. The full run on commit 665d69e
   gives -62.6 (tt), -58.4 (slow_hot), -61.6 (slow_cold), -61.0 (fast_cold) and -59.9 dBc
   (slow_cold_lowrc). slow_hot has the lowest op-amp gain at 5 MHz (34.5 dB).

Start-up at slow_cold_lowrc (startup_cm and startup_gate, 10 mV):

1. PMOS error amplifier at 0.5 uA with 20 pF: slow_cold and slow_hot stuck for 20 us with
   the outputs high, then oscillating (full run, commit 552ab67); slow_cold_lowrc met.
2. The same amplifier at 2 uA and a start-up pair beside the input pair: slow_cold and
   slow_hot met, slow_cold_lowrc at 552 mV with both ramps (full run, commit 665d69e).
3. The same amplifier at 1 uA: slow_cold and slow_hot met, slow_cold_lowrc at 550 mV with the
   100 ns ramp and a 'timestep too small' stop with the 10 us ramp (scratch start-up runs).
   Reverted to 2 uA.

All three attempts aimed at the PMOS gate loop, which was the wrong cause. An earlier note
here read the slow_cold_lowrc waveform as a common-mode relaxation with a period near 20 us.
That was aliasing: the start-up deck let the step grow to 100 ns, and a scratch run of
100 us at a fine step showed a sustained 6.2 MHz rail-to-rail oscillation of the output
common mode that starts at 12.5 us and never decays. The input-pair tail collapses to 3 mV
for 60 ns of each cycle, both pairs are off, and the error amplifiers' outputs move by 10 mV
or less. The start-up deck now forces steps of 2 ns or less over its final window.

The output common-mode loop broken at the CMFB source gates (stability bench,
slow_cold_lowrc) crosses |T| = 1 three times, and its phase passes -180 degrees near 34 MHz
with |T| about +16 dB. The stability bench took the first crossing only, so it printed
161 degrees. It now takes the lowest margin over every crossing and gives -80.9 and
-68.4 degrees for the two op-amps there (``signoff sim ... stability --corner
slow_cold_lowrc``, cells of commit cd1df3f), with the gain margin at each -180 degree crossing
printed (-16.3 dB at 33.9 MHz for A1). A 20 mV step of vcm settles at that corner, so the
closed loop is stable for small signals and the broken loop has right-half-plane poles. The
loop is only conditionally stable, and a large disturbance that lowers its gain puts it
into the limit cycle. The new cmstep bench dips vcm by 200 mV for 1 us and reproduces it:
965 mV peak-to-peak of output common mode over the last 1 us of 11 us, with a growth ratio
of 0.98 from 3 us to 11 us (cmstep, slow_cold_lowrc, schematic, cells of commit cd1df3f).
At tt the same dip settles to 2.2 mV of error with 0.08 uV of ripple. The function row passed at this corner only because
its 6 us transient starts from the operating point.

Phase margin of A2 at fast_cold (45 degrees):

1. No change tried yet. The full run on commit 665d69e gives 43.0 degrees; the code sweep
   (sweeps note) shows the margin falling with the code at fast_cold.
