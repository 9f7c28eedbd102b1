Design failures
===============

Each note gives what failed, the cause we found and the fix. Figures from runs before commit
774eadc, which made the drawn core an extracted leaf of the benches, are from the schematic.
From then on a ``signoff sim`` run takes the extracted core unless the note says schematic,
and a scratch copy of changed cells runs as schematic. Runs named ``signoff sim`` are single
benches at one corner, and scratch runs were decks built from copies of the same cells
outside signoff and are not kept.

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

With the first stage's common mode at the mean of vrefn and vrefp, each controlled sink
carries 19 to 35 uA instead of 9 to 47 uA, and at the hot corners vctln rises to 0.83 to
0.93 V of a 1.08 V supply. The error grows to 10.3 mV at slow_hot and 10.7 to 10.8 mV at
ff, 85 C, 1.08 V with xp and xn exactly at the mean (scratch operating points). The first
stage's amplifier left them 12 to 26 mV below the mean at those corners, which brought
slow_hot back to 9.5 mV, but ff, 85 C, 1.08 V still failed the benches' state check
(startup_gate_fast_hot_low 10.8 mV, start-up bench, commit ce240dc). The amplifier's
sensing side now has three fingers against two, which lowers xp and xn by another 10 to
17 mV. The errors are then 9.5 mV at ff, 85 C, 1.08 V and 9.1 mV at slow_hot (scratch
operating points), within the row but with little margin. A wider output range of the
NMOS error amplifier is the proper fix.

The degenerated NMOS-input error amplifiers with PMOS controlled sources that followed have
that range, so the offset was turned round for IM3 (IM3 attempt 7): the first stage now sits
10 to 50 mV above the mean, and startup_gate_fast_hot_low is 2.23 mV (start-up bench,
schematic, commit 2eb5d4f).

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

Conditionally stable output CMFB
--------------------------------

The output common-mode loop of the first cut crossed \|T\| = 1 three times at slow_cold_lowrc,
with \|T\| of +16 dB at -180 degrees near 34 MHz (stability bench, commit cdebbc5), and the
common-mode step bench showed a sustained 6.2 MHz rail-to-rail limit cycle there (964 mV peak
to peak). The 1 pF capacitors from each output to the source gates held \|T\| near 1 from a
few MHz to tens of MHz. They were needed only because the first stage let the input-pair tail
path through: the input common mode moves the tail current, the first-stage outputs follow,
and the class-AB pair turns that into a large output common mode.

With the first stage holding its own common mode (below), the fast path was removed. The
CMFB now crosses once at 3.6 to 4.8 MHz with 65 to 83 degrees and a gain margin of 23 dB or
more at all five corners (stability bench, commits ce240dc and fa4bafc).

Common-mode oscillation near 50 MHz
-----------------------------------

A first-stage common-mode amplifier on the load gates with 0.3 to 0.6 pF from each output to
those gates, and loads of 64/1 um, oscillated from its operating point at about 50 MHz,
growing about five times a cycle (scratch transient of the biquad, slow_cold_lowrc, code 8).
The loads' common-mode hold ran out near 50 MHz, where the tail path still had a loop gain of
about one. Loads of 32/0.5 um and 1.2 pF per side raise the hold's transconductance about
2.4 times, and a 20 mV dip of vcm then decays within 1 us at slow_cold_lowrc and fast_cold
(scratch transients).

The stability bench breaks the first-stage loop at the amplifier's output, not at the load
gates. A break at the load gates also cuts the hold capacitors, and the circuit left behind
then has the tail path as an unstable loop of its own, so that margin says nothing (it read
-25 degrees on a circuit whose transient was stable).

Common-mode relaxation after a step of vcm
------------------------------------------

With the circuit above stable in small signal, the 200 mV dip of vcm still started a 5 MHz
rail-to-rail relaxation at tt and slow_cold_lowrc that outlived the dip (common-mode step
bench, 1.02 V and 0.97 V peak to peak). Three causes were found in scratch transients:

- The cascode gate was taken from a follower of vcm, so the dip pinched the cascodes and the
  first-stage outputs rose. The cascode bias chain now ends on the pair's own tail.
- The 12 uA common-mode amplifier slewed the load gates at about 4 V/us, so for about 100 ns
  of each swing the loads could not follow the pair's current. The load gates now sit on a
  resistive mean of xp and xn (2 x 400 kOhm), and the amplifier (2 uA) moves that mean by
  0.4 V at most.
- With the 40/0.5 um input pair the tail kept 13 mV above Vdsat at slow_cold_lowrc, and a
  65 mV fall of the input common mode starved it. An 80/1 um pair lifts the tail node from
  0.132 V to 0.168 V there.

With all three the step settles at tt, fast_cold and slow_cold_lowrc (cm_step_error 1.6 to
2.2 mV, cm_step_ripple below 1 uV, common-mode step bench, commit b666b97). After the return
of vcm the outputs still swing to the rails for about 2 us at slow_cold_lowrc before they
settle. The 120/1 um pair settles too, but costs 7 degrees of pm_a2 at fast_cold against the
80/1 um pair (scratch loop gains, code 14: 42.2 against 48.8 degrees).

First-stage output resistance
-----------------------------

The first cut's first stage had 7 to 10 kOhm of output resistance, set by the input pair's
ro, and 32 to 37 dB of gain at 5 MHz. Longer and wider input devices alone cannot give the
40 kOhm that 42 dB needs. NMOS cascodes (32/0.3 um) now sit on the input pair, with a gate
bias that holds the pair at 0.15 V of Vds above its own tail node at every corner. The
gain at 5 MHz at tt went from 36.7 to 43.4 dB (gain bench, tt).

Error amplifiers read the gate mean high
----------------------------------------

Two tones 100 kHz apart near f0 (im3_close bench, 4.8 and 4.9 MHz, 0.4 Vppd each at LP) gave
-52.2 dBc at tt on commit cdebbc5, with 5.8 mV (N) and 2.3 mV (P) of ripple on the error
amplifiers' outputs. Each gate swings about 25 mV per tone (scratch AC run, tt), and the
drain-coupled averaging pairs ran in weak inversion, where a common source reads the mean of
its gates high by about v^2/(2 n Vt). The error therefore moved at the beat, inside the gate
loops' bandwidth. Holding both amplifier outputs with 10 nF in a scratch copy gave -65.3 dBc.

Each averaging and reference device now has its own 125 kOhm rppd from its source to vss,
with gm R of 4 to 10, so the averaging side reads the true mean. The devices keep their
drains coupled. The review's other route, an RC low-pass ahead of the pair, would sit inside
gate loops that cross near 1 MHz (F12). The figure at slow_hot is -55.6 dBc with 0.03 to
0.04 mV of ripple (im3_close bench, commit 14f4103), against -48.9 dBc before. At tt the first
version of the change gave -66.7 dBc with 0.03 mV. slow_hot is still missed and is listed
below.

PMOS error amplifier tail in triode
-----------------------------------

The PMOS-input error amplifier's tail had 0.107 to 0.128 V of Vsd against 0.19 to 0.23 V of
Vdsat at every corner (mismatch bench and scratch operating points). Its Vsd is the replica's
Vsg less the pair's, whatever the tail's bias. ota_erramp_p is now NMOS-input, like
ota_erramp_n, and neither amplifier has a tail: the source resistors set the current. gp sits
at 0.46 V or more at every corner.

Error amplifier pairs in triode at ff, 85 C, 1.08 V
---------------------------------------------------

With NMOS inputs the reference devices' drain is the amplifier output, which sits at vdd less
the Vsg of the PMOS that it drives. The first version drove the PMOS controlled sources
(50/4 um at 0.5 uA/um) directly and left the P amplifier's reference devices 56 mV below
Vdsat at ff, 85 C, 1.08 V with bcs passives, with 8.6 mV of gate-level error (scratch
operating point with ``doc/headroom.py --op``). The controlled sources now run at about
1 uA per square (50/2 um), which lifts vctlp by about 70 mV, and the pairs keep 85 mV or more
there and at slow_hot.

Gate-level error of the NMOS controlled sink
--------------------------------------------

An NMOS-input amplifier with a PMOS mirror puts its output at the mirror diode's level, vdd
less a PMOS Vsg, while the NMOS controlled sink on gn needed its own Vgs. The two sides of
the amplifier sat 0.16 V apart at tt and the gate-level error was 6.3 mV (scratch operating
point). Both gate nodes now take a PMOS controlled source from vdd and an NMOS fixed sink, and
each amplifier's mirror diode has the W/L and current density of the sources it drives. The
error is within 2.8 mV at the five locked corners and ff, 85 C, 1.08 V (scratch operating
points).

Main-loop margin with the lighter gate nodes
--------------------------------------------

The degenerated pairs load the gate nodes less than the old common-source pairs, because
their sources follow the gates. The shifter transfer at 5 MHz rose from 0.84 to 0.90 on gp
(gain bench, tt), and pm_a2 at tt fell from 46.5 to 44.0 and 44.4 degrees (stability bench,
two versions of the gate-loop compensation). Lowering the shifter capacitors to 0.83 pF (gn)
and 1.13 pF (gp) gave 45.0 to 45.5 degrees at tt, but at fast_cold pm_a1 was 44.1 and pm_a2
41.9 degrees against 45.2 and 43.0 on commit cdebbc5 (stability bench, commit 14f4103). The
shifter capacitors are back at 1 and 2 pF, and each PMOS gate node has 0.15 pF of cmim to vdd
in place of the old pair's gate: 46.2 and 43.8 degrees at fast_cold (stability bench, scratch
copy of commit 14f4103 with that change, the same cells as commit b87fe2b).

Gate-level offset of the degenerated amplifiers
-----------------------------------------------

iq_spread rose to 28.4 % at tt (mismatch bench, commit b1cc05b), with a gate-level error sigma
of 3 to 4 mV against 0.5 to 2 mV before. Degeneration refers the mirror's current mismatch to
the input at I/Gm, about IR + n Vt or 0.33 V, instead of about 2 n Vt. The steps were:

- mirror 8/2 um to 16/4 um: 23.7 %, gate-level sigma 1.6 to 2.3 mV;
- mirror 32/8 um: 21.4 %, sigma 1.1 to 1.5 mV;
- replicas at Iq/2 (NMOS 12/0.13 um, PMOS 24/0.13 um): 21.1 % and 20.5 %;
- PMOS reference branch (xm2, xm3) at 80 uA in 32/1 um: 19.5 %.

- NMOS replica at Iq (a copy of the output device): 17.2 % at tt, but 21.3 % at slow_cold
  and 21.0 % at slow_cold_lowrc;
- replica feeds and the PMOS reference mirrored from an L = 4 um reference diode instead of
  the L = 1 um one: 10.7 % (slow_hot) to 15.0 % (fast_cold) at the five corners;
- on commit b87fe2b, whose two added capacitors reorder the mismatch draws: 13.4 % (tt),
  11.8 % (slow_hot), 14.4 % (slow_cold), 18.6 % (fast_cold) and 14.3 % (slow_cold_lowrc).

The worst sample at slow_cold was a draw of the reference diode against xm2, 7 % in the PMOS
reference (scratch operating point of that sample). That error reaches the NMOS replica's
feed and, through vbp and the tail reference, the feedforward tail, and both add in the CMFB
output-node sources. An L = 4 um diode has four times the area at the same current and a
lower gm/ID. The CMFB amplifier's tail keeps an L = 1 um mirror, so it now takes a small
diode of its own (vbn).

The 32/8 mirror put its pole near 3 MHz, inside the gate loops (margin 48 degrees at tt), so
the compensation capacitors grew to 6 pF (N) and 10 pF (P), which gives 61 and 63 degrees.
A 24/6 mirror with the smaller capacitors gave 20.0 % at tt, and 16/4 gave 21.1 %, both
before the last two steps.

Quiescent current follows the corner
------------------------------------

The mismatch-free output currents on commit cdebbc5 ran from 236 to 305 uA (NMOS) and 220 to
324 uA (PMOS) over the corners, against 240 uA designed. The diode-connected replicas sat at
their own Vgs while the outputs sit at vcm. Each replica's gate is now set by an NMOS-input
amplifier (ota_refamp, 1 uA, 2 pF on its output) that holds the replica's drain at vcm. That
alone left the NMOS side at 231 to 304 uA (scratch operating points), because the PMOS
reference diode put xm2, an L = 1 um NMOS, at vdd - Vsg, 10 % of current apart from 1.08 V
to 1.32 V. The PMOS reference's drain is now held at vcm by a third ota_refamp, so xm2 and
both replica feeds work at 0.6 V, and the feeds mirror an L = 4 um diode (above).

The mismatch-free output currents are now as below (mismatch bench, commit 14f4103).

===============  ============  ============  =============
corner           NMOS (uA)     PMOS (uA)     CMFB source
                                             (uA)
===============  ============  ============  =============
tt               248.8         244.7         315.2
slow_hot         239.6         247.0         299.9
slow_cold        239.4         249.1         299.7
fast_cold        258.9         242.6         332.0
slow_cold_lowrc  240.3         248.1         301.4
===============  ============  ============  =============

Both op-amps agree within 0.5 uA. The NMOS figure at fast_cold is 8 % high, about half of it
the gate-level error of 2.3 mV there and half the feed, 4 % high.

Tail fingers wider than their diode's
-------------------------------------

The drawn core widened the tails' fingers to 10 um to keep its extraction small, while their
reference diode in the bias tree kept 2 um fingers. At the same gate voltage the wide fingers
carry more per micrometre, so on the merged cells the input tail ran at 463 uA (tt) and 523 uA
(slow_cold) instead of 300 uA, and the feedforward tail at 900 and 977 uA instead of 600 uA.
The output-node sources carried the difference, 452 to 484 uA instead of 300 uA (scratch
operating points, cells of commit f86656a). The gain bench of ``signoff/ota_core.toml`` had
also stopped, because its list of leaves missed the three cells that the merge added.

The tails now have 4 um fingers (30 and 60 of them) and the diode two 4 um fingers, which
gives 323 and 629 uA at tt and 327 and 630 uA at slow_cold, with 308 to 327 uA in the
output-node sources at the four corners run (scratch operating points, commit ebcb2ce). The
other mirrors (output replicas, fixed sinks, PMOS references) have their references' finger
width.

Reference amplifiers loaded by the first stage's divider
--------------------------------------------------------

The first stage's common-mode reference was a 2 x 200 kOhm rppd divider from vrefn to vrefp.
Its current leaves through the reference amplifiers' outputs, whose tails carry 1 uA, and an
amplifier in weak inversion needs about 50 mV of input error per 0.8 uA of output current. The
replica drains therefore sat 36 to 98 mV off vcm at the locked corners (scratch operating
points, commit ebcb2ce), and the start-up bench printed 50 mV of replica error at slow_cold.
At ff, 85 C, 1.32 V with bcs passives the divider took 0.96 uA, the NMOS reference amplifier
ran out of range, its replica fell into triode (drain at 67 mV), and the output NMOS carried
590 uA and the output-node sources 631 uA. The biquad drew 7.41 mW there (power bench at that
point, row power_fast_hot_high of our own).

The divider is now 2 x 1.9 MOhm of rhigh. The output devices carry 240 to 266 uA (NMOS) and
243 to 247 uA (PMOS) at tt, slow_hot, slow_cold, fast_cold and ff, 85 C at 1.08 and 1.32 V
(scratch operating points), the replica error in the start-up bench is 6.1 mV at slow_cold,
and the power at ff, 85 C, 1.32 V is 5.68 mW (power bench, commit 61a51a1).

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

3. Cascoded first stage with 80/1 um input devices and 32/0.5 um loads (commit b666b97):
   75.4 uV at slow_hot (noise bench), 75.7 uV on commit fa4bafc. A scratch .noise run with per-device summaries
   (slow_hot, code 3) puts A1's loads first, at about 40 % of the output noise power and
   most of it flicker, then A1's input pair at about 17 %. The shifter sources fell below
   20 % together, because the cascodes raise the first-stage output resistance that their
   noise current sees. The loads are short for the common-mode hold near 50 MHz (see
   above), so a lower noise needs a load with little gm at low frequency and full gm near
   50 MHz, such as a degenerated load with a bypassed source resistor. That was not tried.

4. Fixed sources at the gate nodes turned into NMOS sinks degenerated by 0.15 V (6 kOhm) with a
   reference of the same density and degeneration. They drop out of the breakdown, but the
   PMOS controlled sources that the new error amplifiers need (50/2 um at 0.5 uA/um, gm/ID
   near 9, for headroom) now give 27.8 and 26.5 uV each at the output (scratch .noise run,
   slow_hot), and the figure is 72.8 uV (noise bench, slow_hot, commit 14f4103) and 72.2 uV
   on commit b87fe2b.

5. Scratch copy, not kept: the error amplifiers drove an NMOS converter into a PMOS diode that
   the controlled sources mirror at 2.5 uA/um, so the sources could run at gm/ID near 5.5. At
   1.08 V the converter was left in triode under the diode's 0.75 V of Vsg (slow_hot and
   ff, 85 C), and the gn level was 26.6 mV off at slow_hot (scratch operating points).

6. Breakdown on the merged design (scratch .noise run with per-device summaries, slow_hot,
   code 3, schematic, cells of commit 98a9473, where the noise bench gives 74.1 uV on the
   extracted core): A1's loads 38.6 % of the input-referred power (73 % of it flicker), the
   biquad's resistors 27 %, A1's input pair 13 %, A1's PMOS controlled sources 12 % and A2
   5 %. With no flicker in the loads at all the figure would be near 61 uV. Degenerated
   loads (64/0.5 um, about 1.2 kOhm of rppd to vdd bypassed by 7.9 pF, with a 1.5 uA sink on
   vload to keep the common-mode amplifier in range) gave 60.6 uV (noise bench, slow_hot,
   schematic), but the 200 mV dip of vcm at slow_cold_lowrc then ended in the rail-to-rail
   relaxation (582 mV of error, common-mode step bench). A 14 pF bypass gave 581 mV and
   0.54 kOhm on 128/1 um loads 567 mV (scratch runs), so every degeneration tried brought the
   relaxation back. Not kept.
7. Loads 64/1 um, the same W/L on four times the area: 65.4 uV (noise bench, slow_hot,
   schematic), and the common-mode step at slow_cold_lowrc failed with 516 mV. Not kept.
8. Loads 128/1 um, about 0.1 V less Vsg: 65.6 uV (noise bench, slow_hot, schematic). The
   common-mode step met its row (1.93 mV), but A1's output common mode swung 0.86 V
   peak-to-peak from 3 to 4 us before it settled, against 4.5 mV with the 32/0.5 um loads.
   Not kept, since the row is still missed and the margin against the relaxation shrinks.
   In attempts 6 to 8 the stability bench at fast_cold met every margin (pm_a2 51.1 to
   51.7 degrees), and start-up, gain and IM3 were not run.

The attempts below give A1 its own first stage (scratch copies, schematic, on the cells of
0caaf8e, where A1 and A2 first had their own cores). A2 keeps 300 uA.

9. A1 at 1.8 times its current (pair 144/1 um, 540 uA tail, loads 112/1 um, the shared
   1.2 pF hold) and A2 at 0.7 times to pay for it: 56.45 uV and 5.975 mW at ff, 85 C,
   1.32 V, but the common-mode step relaxed at slow_cold and slow_cold_lowrc (914 and
   923 mV), and pm_a1 read 36.8 degrees at fast_cold. A2 alone at 0.7 to 0.9 of its current
   turned pm_stage1_cm_a2 at fast_cold to -107 to -111 degrees (|T| peaks at 41 to 53 dB
   near 3 MHz and its phase swings through 180 degrees), although the step settled in
   397 ns. A2 was left at its current. Not kept.
10. A1 at 1.5 times (pair 120/1 um, 450 uA, loads 96/1 um) with its own hold of 3.6 pF per
    side: 57.89 uV. The start-up at slow_cold_lowrc with the 10 us ramp stopped with
    'timestep too small' at 14.5 us. With 3.0 and 4.2 pF it passed. At 1.2 pF the step
    relaxed (870 and 913 mV), and at 2.4 pF slow_cold recovered in 1488 ns. The long loads'
    gates take about 1.4 pF, and the hold capacitors must pass most of xp and xn to them.
11. Loads of half the W/L on the same area (68/1.4 um): 56.76 uV, but the step relaxed at
    slow_cold (916 mV). Loads 48/1 um: 58.46 uV. Neither kept.
12. Attempt 10 with 4.2 pF, a tail of 440 uA and the level of the first stage set from its
    tail (below): 58.14 uV at slow_hot (full run on commit 0720a24, both cores extracted),
    with A1's loads at 20 % of the input-referred power (41 % of it flicker), its pair at
    14 %, the biquad's resistors at about 45 %. The row is met. The aim of 55 uV is not,
    and A1's gain at 5 MHz fell from 39.0 to 35.1 dB at slow_hot, because the 4.2 pF hold
    capacitors load xp and xn.

The first stage's hold is still needed at its full size. With the shared hold cut to 0.6 pF
per side, pm_stage1_cm_a1 and pm_stage1_cm_a2 read 45.1 and 33.8 degrees at slow_cold, and
at 0.3 pF both are negative (scratch loop gains on the cells of 0caaf8e, schematic, code 3).

Close-tone IM3 (im3_close_tones, -60 dBc at tt and slow_hot):

1. Degenerated averaging pairs (above): tt from -52.2 to -66.7 dBc (im3_close bench, before
   commit b1cc05b), slow_hot from -48.9 to -56.0 dBc (commit b1cc05b) and -55.6 dBc (commit
   14f4103). The error amplifiers' ripple at the beat is 0.03 to 0.04 mV at slow_hot, and
   with both amplifier outputs held by 10 nF in a scratch copy the figure is -55.6 dBc too,
   so the gate loops no longer set it there. slow_hot has the lowest op-amp gain at 5 MHz.
   Commit b87fe2b gives -66.8 dBc (tt) and -55.5 dBc (slow_hot).
2. Merged design, with the tails at their current: -50.6 dBc at slow_hot (im3_close bench,
   extracted core, commit 98a9473). The first stage set above the gate mean (IM3 attempt 7)
   gives -57.4 dBc there, with 0.04 to 0.05 mV of ripple at the beat on the error
   amplifiers' outputs (im3_close bench, extracted core, commit 4ace6a0). Both products
   (-58.3 and -57.4 dBc) fall on the resonance, so they see the lowest op-amp gain of the
   band at the corner with the lowest gain.
3. A larger offset of the first stage above the gate mean, by a narrower sensing pair in the
   first stage's common-mode amplifier: -57.6 dBc at slow_hot with the pair at a quarter of
   the reference side (im3_close bench, schematic, commit 4cab5bb), -58.7 dBc at an eighth
   (1/2 um) and -58.9 dBc at a sixteenth (1/4 um). The figure saturates 1 to 1.1 dB short of
   the row, and the gate-level and start-up rows were not rerun with the larger offset, so
   neither was kept.
4. The first stage set at 0.59 of the room above its tail, with the merged first-stage
   redesign: -55.54 dBc at slow_hot (im3_close bench, both cores extracted, working tree of
   0720a24 before A2's wider loads).
5. The same at 0.51 of the room, with A1's old first stage: -58.21 dBc (scratch, schematic).
   Its cascodes sat 20 mV into triode at the tone peaks at slow_hot. Not kept.
6. 0.55 of the room and A2's loads 64/0.5 um: -56.67 dBc (full run on 0720a24, both cores
   extracted). At 0.51 the same cells give -56.92 dBc (scratch, schematic). A1's gain at
   5 MHz at slow_hot is 35.1 dB on these cells against 39.0 dB before, and both products
   fall on f0.

IM3 (-60 dBc, every corner):

1. Gate loops slowed (see above): tt from -58.3 to -62.7 dBc. The full run on commit 665d69e
   gives -62.6 (tt), -58.4 (slow_hot), -61.6 (slow_cold), -61.0 (fast_cold) and -59.9 dBc
   (slow_cold_lowrc). slow_hot has the lowest op-amp gain at 5 MHz (34.5 dB).
2. Cascoded first stage (commit b666b97): -50.8 dBc at slow_hot (im3 bench) against -58.4
   before, although the gain at 5 MHz rose to 38.7 dB there. A scratch two-tone run with
   probes showed the 1 MHz beat on the first stage's common mode at 1.66 mV, against
   0.024 mV in the first cut. The common-mode amplifier's drain-coupled pair on xp and xn
   rectified their 26 to 36 mV of tone swing. With the amplifier reading a resistive and
   capacitive mean instead, the beat fell to 0.009 mV and IM3 to -57.2 dBc at slow_hot
   (scratch two-tone run, commit ce240dc). The remaining product comes with a larger output
   common mode at 6 to 8 MHz (0.5 to 1.0 mV against 0.2 to 0.4 mV), since the CMFB lost its
   fast path, and with the gate levels' 1 MHz ripple of the first cut (0.41 mV on gn,
   0.18 mV on gp). The full set of corners (im3 bench, commit ce240dc): -65.5 dBc at tt,
   -57.2 dBc at slow_hot.
3. Output-node sources four times wider (240/0.5 um), for room at the tone peaks: -57.4 dBc
   at slow_hot (scratch two-tone run). Not kept, since it moves the figure by 0.2 dB.
4. The CMFB's 0.3 pF fast path put back: -57.2 dBc at slow_hot (scratch two-tone run), no
   change. Not kept.
5. First-stage common mode 10 to 17 mV lower for the NMOS gate loop (commit fa4bafc):
   -55.9 dBc at slow_hot (im3 bench), 1.3 dB worse, kept because it holds
   startup_gate_fast_hot_low at 9.5 mV. The other corners on commit ce240dc: -65.5 (tt),
   -66.0 (slow_cold), -66.4 (fast_cold) and -63.7 dBc (slow_cold_lowrc), all met.
6. On the merged design the first stage lacks room at slow_hot: the tail node sits at 0.23 V
   and xp and xn at 0.50 V, which leaves 0.27 V for the input pair and its cascodes against
   the 0.35 V that they need. The cascodes were 56 mV short of Vdsat at the operating point
   and 92 mV at the two-tone peaks (``doc/headroom.py`` in a scratch copy, A2, code 3,
   cells of commit 98a9473), while the output-node sources and the feedforward pair kept
   22 mV or more. With the 3:2 offset of attempt 5 removed the figure went from -55.2 to
   -56.8 dBc (scratch two-tone run, slow_hot, schematic), and an ideal offset that raised the
   first stage by 20 to 100 mV gave -58.6 to -62.8 dBc. Holding the output, first-stage or
   gate common modes ideally moved the figure by less than 1 dB, so what remains is
   differential.
7. The amplifier's sensing side made a quarter of its reference side (2/2 um against two
   8/2 um), so that in weak inversion it sets xp and xn 10 to 50 mV above the mean, the
   most at the hot corners: -62.2 dBc at slow_hot (im3 bench, schematic, commit 2eb5d4f),
   -73.2 at tt and -79.4 at fast_cold. Start-up at slow_cold, slow_cold_lowrc and fast_cold,
   stability at fast_cold (pm_a2 50.9 degrees) and gain at slow_hot (39.1 dB) stay met on
   the schematic. The extracted figures are in the README.

IM3 at ff, 85 C, 1.08 V (im3_fast_hot_low, -60 dBc):

1. Cascoded first stage: -44.9 dBc (im3 bench, commit fa4bafc) and -46.4 dBc without the
   offset of attempt 5 above (scratch two-tone run), against -53.2 dBc for the first cut on
   the same deck. There the first stage has only 0.25 V from its tail (0.285 V) to its
   outputs (0.53 V) for the input pair and the cascodes. Moving 20 mV from the input pair
   to the cascodes (9 kOhm to 6 kOhm in the bias chain) gave -45.1 dBc, and the first
   cut's CMFB with its fast path gave -44.8 dBc (scratch two-tone runs), so neither device
   alone limits it. A higher first-stage common mode there needs the NMOS error amplifier's
   wider output range first.

2. Degenerated error amplifiers and references held at vcm (commit b87fe2b): -70.7 (tt),
   -60.3 (slow_hot), -67.8 (slow_cold), -75.2 (fast_cold) and -67.6 dBc (slow_cold_lowrc),
   im3 bench, single corners. The row is met at every locked corner. At ff, 85 C, 1.08 V with
   bcs passives (im3_fast_hot_low) the figure is -55.9 dBc against -53.2 on the crossings
   run, still missed.

3. Merged design: -45.7 dBc (im3 bench, schematic, commit 98a9473). With the first stage set
   above the gate mean (IM3 attempt 7) the figure is -53.3 dBc (im3 bench, schematic, commit
   2eb5d4f) and -52.9 dBc on the extracted core (commit 4ace6a0). The crossings run gives
   -53.8 and -54.2 dBc with typical and wcs passives (sweeps note). The input-pair tail sits
   at 0.31 V there, so the first stage is still short of
   room, and the feedforward pair runs 48 mV into triode at the two-tone peaks (scratch
   headroom run, A2).
4. Tail replicas at the input pair's length with their drains held above tref, and the
   feedforward pair at 80/0.3 um: -52.85 dBc (im3 bench, schematic, scratch on the cells of
   327be7d). The tails came back to within 0.2 to 4.5 % of their design values. In this kit
   the threshold falls as the channel grows (0.261 V at 0.2 um to 0.138 V at 1 um, at ff,
   85 C), so a longer feedforward channel gives its tail room and takes it from the pair.
   With the gates at vcm the pair and its tail share about 55 mV of room at the output's
   trough at every corner, and sizing alone moves room between them.
5. The first stage set at a share of the room between its tail and vdd, without the
   amplifier's sink: -55.74, -55.64, -54.73 and -53.20 dBc at 0.50, 0.55, 0.59 and 0.63
   (scratch, schematic). IM3 follows the PMOS loads' room more than the cascodes'.
6. An ideal 80 mV shift on the feedforward gates, so that every first-stage and feedforward
   device keeps 8 mV or more over the two-tone run: -55.48 dBc. With the error amplifiers'
   outputs also held by 10 nF: -55.56 dBc (scratch, schematic, merged cells at 0.59). The
   lowest devices were then A2's loads (+11 mV) and cascodes (+8 mV). Neither the
   feedforward pair nor the gate loops set the figure.
7. Feedforward tail at 400 uA: -53.95 dBc, and the pair 57 mV into triode, because its
   lower Vgs lifts the tail node (scratch, schematic).
8. 0.55 of the room and A2's loads 64/0.5 um: -55.18 dBc (scratch, schematic) and -55.13 dBc
   on both extracted cores (full run on 0720a24). At 0.51 the same cells give -56.22 dBc
   with the cascodes 11 mV into triode (scratch, schematic). Not kept.

IM3 at tt, 85 C, 1.08 V (im3_tt_hot_low, -60 dBc):

1. The first stage at 0.59 of the room above its tail with the amplifier's sink: -57.76 dBc
   with A1's old stage (scratch, schematic) and -56.95 dBc with the merged redesign (both
   cores extracted, working tree of 0720a24 before A2's wider loads).
2. 0.51 of the room with A1's old stage: -60.06 dBc (scratch, schematic), with the cascodes
   25 mV into triode at the tone peaks. Not kept.
3. 0.55 of the room and A2's loads 64/0.5 um: -59.64 dBc (scratch, schematic) and -59.55 dBc
   on both extracted cores (full run on 0720a24).
4. The same cells at 0.51: -60.16 dBc (scratch, schematic), but the cascodes are 7 mV into
   triode at slow_hot and headroom_slow_hot fails. Not kept, since the margin would be
   0.16 dB on the schematic and one row would be traded for another.

Feedforward pair's room at ff, 85 C, 1.08 V (headroom_fast_hot_low, 0 mV):

1. Tail replicas fixed, feedforward pair unchanged (64/0.5 um): -50 mV (doc/headroom.py in a
   scratch copy, schematic). The first stage's cascode set the row at -62.2 mV before.
2. A scan of about 30 widths, lengths and tail currents on operating-point margins: the pair
   at ff, 85 C, 1.08 V and the tail at slow_hot trade about mV for mV.
3. 112/0.2 um: -32 mV, with the tail +3 mV at slow_hot, but 1.1 dB of gain lost at slow_hot.
   Not kept.
4. 80/0.25 um: -35 mV, but the tail fell to -1 mV at slow_cold at its operating point. Not
   kept.
5. 96/0.25 um at 600 uA: about -42 mV (estimated from margins), 1.3 dB of gain lost. Not kept.
6. 80/0.25 um at 540 uA: about -39 mV (estimated). Not kept.
7. 80/0.3 um at 600 uA: -44.3 mV (scratch, schematic). Kept, because every tail keeps 7 mV
   or more at the slow corners and pm_a1 and pm_a2 gain 7 degrees at fast_cold.
8. Feedforward tail at 400 uA: -57 mV (scratch, schematic). Not kept.
9. An ideal 80 mV shift on the feedforward gates: +23.6 mV at ff, 85 C, 1.08 V, but the same
   fixed shift puts the tail at -51 mV at slow_hot (scratch, schematic). The pair needs
   AC-coupled gates with a bias that tracks the process, which is not built.

The full run on 0720a24 gives -43.8 mV, at A2's xff.xm4a.

Start-up at slow_cold_lowrc and slow_cold (startup_cm and startup_gate, 10 mV):

1. PMOS error amplifier at 0.5 uA with 20 pF: slow_cold and slow_hot stuck for 20 us with
   the outputs high, then oscillating (full run, commit 552ab67); slow_cold_lowrc met.
2. The same amplifier at 2 uA and a start-up pair beside the input pair: slow_cold and
   slow_hot met, slow_cold_lowrc at 552 mV with both ramps (full run, commit 665d69e).
3. The same amplifier at 1 uA: slow_cold and slow_hot met, slow_cold_lowrc at 550 mV with the
   100 ns ramp and a 'timestep too small' stop with the 10 us ramp (scratch start-up runs).
   Reverted to 2 uA.
4. Cascoded first stage holding its own common mode, CMFB without its fast path (commit
   b666b97): startup_cm 2.19 mV, startup_gate 3.32 mV and startup_differential below 1 uV
   at slow_cold_lowrc with both ramps (start-up bench). The other corners were not rerun.

The first three attempts aimed at the PMOS gate loop, which was the wrong cause. An earlier note
here read the slow_cold_lowrc waveform as a common-mode relaxation with a period near 20 us.
That was aliasing: the start-up deck let the step grow to 100 ns, and a scratch run of
100 us at a fine step showed a sustained 6.2 MHz rail-to-rail oscillation of the output
common mode that starts at 12.5 us and never decays. The input-pair tail collapses to 3 mV
for 60 ns of each cycle, both pairs are off, and the error amplifiers' outputs move by 10 mV
or less. The start-up deck now forces steps of 2 ns or less over its final window.

5. The second cut's gate loops and references (commit b1cc05b onwards) put slow_cold into the
   same relaxation: 580 mV (startup_cm) and 393 mV (startup_gate) at slow_cold with both ramps
   (start-up bench, commit 14f4103), where commit cdebbc5 gives 2.1 and 2.0 mV on the same
   bench. slow_cold_lowrc gives 581 and 381 mV, slow_hot, tt and fast_cold are met. Scratch
   start-up runs at slow_cold with the 100 ns ramp put A1's output common mode between 0.02
   and 1.0 V over the last 10 us on commits b1cc05b, 84aad46 and b87fe2b alike. Over one
   cycle (about 15 us) the error amplifiers' outputs move by less than 25 mV while the
   first-stage outputs, the gates and vtail swing by 0.3 to 0.5 V, so the gate loops follow
   rather than drive it.
6. N amplifier's compensation capacitor to vss, so that the NMOS gates start high as on the
   first cut: 0.02 to 1.01 V (scratch start-up run, slow_cold).
7. Both gate loops three times slower (18 and 30 pF): 0.02 to 1.01 V (scratch start-up run,
   slow_cold). Not kept.
8. vcm rising with the supply instead of 1 us after it, to take the reference amplifiers'
   start from vcm = 0 out of the sequence: 0.02 to 1.01 V (scratch start-up run, slow_cold).
   The cycle does not depend on the start-up order.
9. Tails in fingers as wide as their diode's (above) alone: the output common mode still
   swings from 0.01 to 0.98 V at 2.9 MHz to the end of a 60 us run at a 10 ns step (scratch
   start-up run, slow_cold, 10 us ramp, commit ebcb2ce's cells with the old start-up pair).
   In each cycle the CMFB output slews through its range while the input common mode falls
   below the point where the input pair's tail leaves saturation; the pair turns off, the
   first stage's outputs rise, the output NMOS pulls harder, and the positive loop through
   the tail throws the outputs to the other rail. The start-up pair (2/0.13 um) that should
   carry the tail current then carried 0.05 uA at balance at slow_cold, 0.02 % of the tail,
   and too little with the inputs low. At 4, 8 and 16 um (same runs) the common mode settles
   after two or three cycles, by 17 us. 16/0.13 um in eight fingers is kept: at balance each
   device carries 0.08 % of the tail at slow_cold and 1.8 % at ff, 85 C (scratch operating
   points). On the extracted core, startup_cm is 1.88 mV and startup_gate 0.86 mV at
   slow_cold, 1.92 and 0.55 mV at slow_cold_lowrc, with both ramps (start-up bench, commit
   ebcb2ce), and cm_step_error is 1.88 mV at slow_cold (common-mode step bench).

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
At tt the same dip settles to 2.2 mV of error with 0.08 uV of ripple. The function row
passed at this corner only because its 6 us transient starts from the operating point.
Attempt 4 removes the limit cycle (see the notes on the CMFB above).

Phase margin of A2 at fast_cold (45 degrees):

1. No change tried yet. The full run on commit 665d69e gives 43.0 degrees; the code sweep
   (sweeps note) shows the margin falling with the code at fast_cold.
2. The first stage's common-mode hold capacitors (1.2 pF from each of xp and xn to the load
   gates) load xp and xn differentially as well, which pulls the main path down and the
   feedforward zero with it. With the 80/1 um input pair, pm_a2 is 48.8 degrees at
   fast_cold (stability bench, commit b666b97). The margin falls with the input pair's size
   (scratch loop gains at fast_cold, code 14): 57.2 degrees at 40/0.5 um, 48.8 at 80/1 um,
   44.2 at 120/0.5 um and 42.2 at 120/1 um.

A circuit fault that moves the model
------------------------------------

The planted circuit fault must make model_agreement fail, so it has to change the
transistors' IM3 in a way that the model's block runs do not see. Each slip below was
patched into a scratch copy and run with ``signoff sim signoff/kokab.toml model --corner tt
--schematic`` (cells of commit 8a66205, the same as those of commit fa1e584, where the bench
gave the first row). None moved the error past 1 dB. The model takes every parameter from
the faulted cells themselves, so a slip that changes the op-amp's gain or its static
nonlinearity changes the model with it:

.. list-table::
   :header-rows: 1

   * - Slip
     - IM3, transistors (dBc)
     - IM3, model (dBc)
     - Error (dB)
   * - None
     - -73.2
     - -73.3
     - 0.72
   * - NMOS gate loop's compensation capacitor a tenth (0.6 pF)
     - -73.0
     - -73.3
     - 0.98
   * - PMOS gate loop's compensation capacitor a tenth (1 pF)
     - -73.3
     - -73.3
     - 0.60
   * - CMFB's compensation capacitor a tenth (0.1 pF)
     - -73.1
     - -73.3
     - 0.74
   * - NMOS level-shift capacitors a tenth (0.1 pF)
     - -73.3
     - -73.3
     - 0.69
   * - PMOS level-shift capacitors a tenth (0.2 pF)
     - -73.1
     - -73.3
     - 0.73
   * - NMOS error amplifier's source resistors a tenth (12.5 kOhm)
     - -72.4
     - -72.4
     - 0.60
   * - NMOS replica four times wide (output NMOS near a quarter of its current)
     - -69.7
     - -68.7
     - 0.96
   * - PMOS replica four times wide
     - -73.1
     - -73.9
     - 0.80
   * - Trim bit 3 with its switch on the output plate
     - -73.4
     - -73.2
     - 0.51

Two more slips, the averaging side's source resistors alone a tenth (l = 24 um and 4 um),
and the PMOS error amplifier's four source resistors a tenth, took the gate levels out of
regulation (-215 mV on gn, +41 mV on gp), and the bench stopped at its state check, which a
fault may not count as a catch.

The thirteenth slip puts one of A1's and A2's CMFB sense resistors at a tenth of its length
(4 kOhm against 40 kOhm), so the output common-mode loop senses part of the differential
output. The model does see it, and overstates it. Its IM3 moves from -73.3 to -62.9 dBc at
tt and from -60.6 to -40.4 dBc at slow_hot, against -61.6 and -56.5 dBc on the transistors,
an error of 7.6 and 16.0 dB. The model's op-amp comes from a DC sweep, where the CMFB has its
full gain and turns the differential output into a common-mode shift, which the sweep reads
as a large odd-order term. At 3 to 4 MHz the transistors' CMFB has little gain left, so the
shift and its distortion are much smaller there, and the model is pessimistic. This is the planted fault ``cmfb_sense_short``.

Slow DC sweeps in the model bench
---------------------------------

The whole CI run on commit ed6f32c took 40 minutes, and the model bench at slow_hot took 20 of
them alone. Its two DC sweeps of the op-amp (209 points each, reltol 1e-7, vntol 1e-12,
abstol 1e-15) took 6.5 and 6.9 minutes, and their logs show gmin and source stepping failing
and ngspice's transient fallback at many points. With 105 points at reltol 1e-6, vntol 1e-9
and abstol 1e-14 each sweep takes 4 s, and the bench at slow_hot takes 5.7 minutes on the
extracted core (``signoff sim signoff/kokab.toml model --corner slow_hot``). The fit moves
a1_k3 from 0.1543 to 0.1520 1/V^2 and im3_error_db from 1.58 to 1.55 dB there, and at tt
im3_error_db from 0.72 to 0.77 dB (same bench, extracted core).

CI over 30 minutes
------------------

The landing CI run of commit 8c03d1a passed in 40 minutes (2425 s), still over the 30 that
CI aims at, although the model bench no longer fell back to transients. The planted fault
cmfb_sense_short had added a stage that runs the model bench at every corner after the rows.
Two parts repeated in every code-dependent bench took most of the time.

* The trim search swept all 16 codes, about a minute a run on the extracted core, in 34 runs
  of the trim, gain, stability, IM3, close-tone, noise and model benches and the fault.
* The two-tone transient ran 10 us (16 us for the close tones) at a 0.5 ns step, which
  ngspice held for every point. The deck at tt took 279 s, against 161 s at a 1 ns step.

The search now measures code 8, predicts the code from the bank's capacitance (f0 inversely
proportional to 0.696 + 0.038 x code) and measures around it until two adjacent codes
straddle 5 MHz. While f0 falls at every code step, the nearer of those two is the code that
the full sweep picks. It takes three or four codes in two ngspice sessions, and the gain bench
at tt takes 23 s in all. The trim bench still sweeps all 16 codes, and now fails if f0 does
not fall at every step.

The two-tone deck of the CI run on ed6f32c was run again in ngspice with only its step
changed (extracted core, settle 6 us, record 4 us):

.. list-table::
   :header-rows: 1

   * - Step
     - tt (dBc)
     - slow_hot (dBc)
     - ff, 85 C, 1.08 V (dBc)
   * - 0.5 ns
     - -73.139
     - -62.07
     - -52.89
   * - 1 ns
     - -73.134
     - -62.062
     - -52.876
   * - 2 ns
     - -73.104
     - -62.033
     - -52.841
   * - 4 ns
     - -73.006
     -
     -

At 1 ns, reading the record after 4 us instead of 6 us moved IM3 by 0.001 dB or less at all three, and
by 0.0001 dB on the close tones at slow_hot (-57.441 dBc against -57.442 at 0.5 ns). The
benches now run 1 ns after a 4 us settle, and the IM3 bench at tt takes about a minute. The
whole CI run on a clean clone of commit e6aac6c took 22 minutes (1305 s), with the same trim
code at every corner and bench and every IM3 figure within 0.01 dB of the run on ed6f32c.

Model tests that let slips through
----------------------------------

Each of four slips was applied to a copy of commit efdebc0 (A2's noise term at A1's output
row and doubled, R2's at A1's virtual ground at half power, the r_c1 term doubled, and the
fifth-order IM3 without the compression of the tones). The model, noise and IM3 tests passed
all 50 cases with every one of them. On c35f95d each slip fails exactly its own new test,
the noise term's injection test or both tone orders of the harmonic-balance test.

The first harmonic-balance setup (A0 of 100 and 150, k3 of 2 and 1.4 1/V^2, 0.2 Vppd) moved
the tones by only 0.05 %, so leaving out their compression shifted IM3 by 0.004 dB, too
close to the series' own error of 0.0008 dB for a test. With A0 of 1000 and 1500, k3 of 20
and 14 1/V^2 and 0.1 Vppd the tones move by 0.2 to 0.35 % and the fifth-order IM3 stays within 0.0013 dB of the full solve,
while the third-order IM3 is 0.06 to 0.07 dB off.

The first run of the model bench at tt on efdebc0 failed at once, because
``build/gds/ota_core.gds`` had not been made in a new worktree. ``make layout`` made it, and
the run after it gave model_agreement 0.769 dB.

Common-mode step row that read the start-up figure
--------------------------------------------------

The row cm_step_error read the largest output common-mode error over the last 1 us of the
12 us step run, long after the dip of vcm had passed, so it printed the start-up bench's
settled error at every corner (1.71 mV at tt on both). It judged the CMFB's static offset,
not the recovery. The row cm_step_recovery now reads the time from the return of vcm at
2.002 us until the output common mode of both op-amps stays within 10 mV of vcm, and a loop
that never settles reads the whole 10 us. The settled error is still printed.

On commit 29b3799 (cmstep bench, extracted core) it reads 804 ns at tt, 1652 ns at
slow_hot, 1121 ns at slow_cold, 379 ns at fast_cold and 1111 ns at slow_cold_lowrc, against a
limit of 2000 ns, ten periods of f0. A scratch copy with the first-stage loads at 128/1 um
(cmstep bench, schematic) gave the following.

.. list-table::
   :header-rows: 1

   * - Loads
     - Corner
     - cm_settle_ns
     - cm_error_mv
   * - 32/0.5 um
     - tt
     - 790
     - 1.71
   * - 128/1 um
     - tt
     - 1070
     - 1.71
   * - 32/0.5 um
     - slow_cold_lowrc
     - 1060
     - 1.91
   * - 128/1 um
     - slow_cold_lowrc
     - 9998 (never within 10 mV)
     - 530

At slow_cold_lowrc the long loads no longer settle at all on today's cells, so the old
figure fails there too, while the failure note of attempt 8 recorded it as met on earlier
cells. At tt they settle 35 % slower, and the old figure cannot tell the two apart.

During the dip itself the output common mode of both op-amps swings by up to 650 mV at tt
(schematic), since vcm at 0.4 V leaves the input common mode of 0.6 V far from the outputs'.
The dip is a disturbance outside the operating range, so no row reads it.

Start-up window read at 100 ns steps
------------------------------------

The start-up bench claimed a step of 2 ns or less over its last 1 us through a pulse on a
spare node, but the pulse had zero width, and ngspice sets no breakpoints from such a pulse.
The deck kept its 100 ns steps over the window. With a 0.5 ns width and a 4 ns period the
largest step over the window is 0.54 ns (startup bench, tt, extracted core). Both the
start-up and step decks now print max_step_ns and print no other figure when it is above
2 ns, so every row of the bench then fails. The same deck with the zero-width pulse (scratch
copy, tt) printed max_step_ns = 100 and left every start-up row without a value. The step
deck's 2 ns limit on the time step holds (2 ns from the return to the end). The two-tone
transient of the IM3, close-tone and model benches checks its 1 ns step after the settle in
Python and stops the bench when a larger step is found.

First-stage common-mode loop near 40 MHz at slow_cold
-----------------------------------------------------

The common-mode probe at xp and xn (design review G4) breaks the first stage's common-mode
loop with the hold network and the input-pair tail path inside it. At slow_cold (code 3) its
gain falls through 1 at 38 MHz in A1 and 36.9 MHz in A2, rises again at 47 and 57 MHz and
falls for good at 99 and 126 MHz. The lowest margin is at the first fall: 57.0 degrees in
A1 and 42.2 in A2, so pm_stage1_cm_a2 misses its 45 degrees (stability bench, all corners,
extracted core, working tree of 9844a6c with the new rows). At slow_cold_lowrc (code 14)
A2 crosses the same way at 40 MHz with 93.1 degrees; at tt, slow_hot, fast_cold and ff,
85 C, 1.08 V the loop crosses once, at 106 to 216 MHz with 111 to 126 degrees. The two slow
cold corners share their transistors and differ in passives and trim code, so the biquad's
capacitors take part in this loop; which part of it sets the dip is not yet found.

A scratch copy of the step bench that also saves the mean of xp and xn of both op-amps,
at a 0.5 ns step, shows what the margin means at slow_cold. During the 200 mV dip of vcm
and for about 1 us after its return, the first stage's common mode swings in a relaxation
burst of 300 to 380 mV peak to peak, with periods of about 350 ns during the dip and 100
falling to 50 ns after the return, which ends in a ring at about 38 MHz (zero crossings
every 13 ns) that decays. At code 3 it is within 10 mV of its final level from 3.12 us, and
over 11 to 12 us it moves by 0.2 nV peak to peak; at code 8 it moves by 0.06 mV over 3.5 to
3.6 us. The loop is not in a sustained oscillation, and the output common mode recovers in
1188 ns (code 3) against the row's 2000, but most of that time is the burst. The same run at
tt (code 8) shows the burst during the dip alone (480 mV peak to peak in A2); after the
return A2's xp and xn are within 10 mV of their final level at 2.51 us.

Fix: none in this issue, which changes no circuit. The row is pending, and the first-stage
redesign of the next issue starts from it: the hold at xp and xn is still needed near 40 MHz
at slow_cold.

With the first stage's level set from its tail by a folded amplifier, the tail replicas
fixed and A1's own 4.2 pF hold, pm_stage1_cm_a2 is 114.3 degrees at slow_cold and 103 to
114 degrees at every corner and at ff, 85 C, 1.08 V (full run on 0720a24, both cores
extracted). The schematic gave 87.9 degrees at slow_cold before the change, so the margin
of 42.2 degrees came with the extracted core.

First-stage level from its tail
-------------------------------

The first stage's level was first to be a fixed drop above its tail. Each way of making it
failed at 1.08 V before the share of the room was kept (scratch copies, schematic):

- 5 uA into 92 kOhm above the tail, with the old five-transistor amplifier: the amplifier
  settled 0.05 to 0.19 V below its target, because with its inputs near 0.8 V and its output
  at 0.42 V the reference-side device was in triode. An 8 uA tail and a 1 uA sink left it
  0.1 V short at slow_hot.
- The sense divided toward the tail and compared with the cascode chain: the amplifier's
  tail went 26 to 72 mV into triode at slow_cold, and xp landed 70 to 80 mV low.
- A resistor level with a folded amplifier: the level moves 22 % between bcs and wcs
  passives, and at ff, 85 C, 1.08 V with wcs passives the loads sat 28 mV into triode.
- An NMOS diode level: unfiltered, the input common mode reached the amplifier through the
  tail, and at ff, 85 C, 1.08 V the input common-mode loop read -229 degrees, the CMFB 7 to
  10 and the gate loops below zero. Filtered by 1 MOhm and 2.4 pF it was stable, but a Vgs
  above the tail came out 0.08 to 0.11 V higher at slow_hot than at ff, 85 C, 1.08 V, and
  took the loads' room (-59.6 dBc at slow_hot).

The level is now 0.55 of the room between the tail and vdd, from a divider of rhigh
filtered by 2.4 pF. Without the 0.6 uA sink on vload the folded amplifier ran out of gain at
1.08 V and pm_inputcm at slow_cold_lowrc had no crossover (|T| peaked at 0.82).
