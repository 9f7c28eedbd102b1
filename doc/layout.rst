Op-amp core layout
==================

The op-amp core ``ota_core`` (input stage, feedforward transconductor and class-AB output
pair, with the input stage's sense resistors and hold capacitors) is drawn by one gdstk
script, ``layout/ota_core.py``. ``make layout`` writes ``build/gds/ota_core.gds`` and the
picture below. Both op-amps of the biquad use this one cell, and both configurations in
``signoff/`` simulate its extracted netlist (capacitance only) in place of the schematic.

.. image:: ota_core_layout.png

Devices
-------

Every transistor row, resistor and capacitor is a kit PCell (``nmos``, ``pmos``, ``rppd``,
``cmim``), made by KLayout's Python module one PCell at a time into ``build/pcells`` and
placed by gdstk. The substrate and well ties are drawn directly. The sizes are one table at
the top of the script, with W, L and fingers per device as in the schematic, so a resize
changes that table and the matching schematic line and nothing else. We checked this once by
taking the input pair to L = 1 um with twice the width and fingers, the input tail to twice
its width and fingers, and the sense resistors out: the script placed the new rows, and
DRC, LVS and our own checks were clean.

The kit's MOS PCell draws a row of fingers with no wiring, so the script wires each finger.
The first gate net of a row is joined by a poly bar above the row, the second by one below.
Each source and drain stripe reaches a Metal2 strap across the row, one strap per net, and
the straps run out to Metal3 trunks on either side of the rows. The passives reach the same
trunks on Metal4.

====================  ==========================================================
rows, bottom to top   arrangement
====================  ==========================================================
feedforward tail      four rows of 30 fingers, a dummy at each end
feedforward pair      two rows, units of two fingers around a drain, ABBA in the
                      first row and BAAB in the second (common centroid)
input tail            two rows of 30 fingers
input pair            two rows, ABBA over BAAB, dummies at both ends
start-up pair         one row of two fingers around a shared tail source
output NMOS pair      one row, ABBA interdigitated, dummies at both ends
output PMOS pair      one row, ABBA interdigitated, dummies at both ends (n-well)
load pair             two rows, ABBA over BAAB (n-well)
====================  ==========================================================

Every row has its own tap strip below it, p+ to vss under NMOS rows and n+ to vdd under
PMOS rows, so every N+ area is within a few micrometres of a substrate tie. A dummy's gate
is tied to the source stripe beside it, so LVS drops it as a shorted device. The extracted
netlist keeps the dummies, which are off.

The sense resistors are rppd PCells with seven bends (``b=7``, ``l=23.115u`` per stripe,
``ps=0.18u``). The schematic carries the same l, b and ps, so LVS compares the drawn length,
and the model's effective length is 190.01 um against the 190 um of the straight resistor
it replaced. The hold capacitors are 18 um by 18 um cmim PCells. The top plate leaves on
TopMetal1 and reaches Metal4 through TopVia1 and a Metal5 island beside the bottom plate.

Checks
------

``signoff run signoff/ota_core.toml`` runs the kit's KLayout DRC deck (main and maximal rule
sets, one thread), LVS (Magic and netgen) and the capacitance-only extraction. It also
simulates the row ``gain_core`` at every corner with the extracted core and the other blocks
of the biquad from their schematics. ``make rules`` runs our own measurement of two of the
kit's rules on the built GDS, ``layout/rules.py``:

- LU.b: every part of N+Activ inside PWell lies within 20 um of a substrate tie (pSD Activ in
  PWell), measured as a true distance. The kit's deck flags only an N+ area that no tie
  reaches at all (its latch-up table sizes the ties and keeps the N+ areas that do not
  touch them), so an area that is partly out of reach passes there and fails here.
- M1.e and M1.f, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR: the space beside a line wider
  than the rule's width, over a parallel run longer than the rule's run.

The derived layers (PWell, nSD, N+Activ, substrate tie) follow section 4.2 of the SG13G2
Layout Rules, and the layer numbers its layer table. ``tests/test_rules.py`` builds small
GDS cases in a temporary folder for each rule: one at the rule that passes, one 10 nm under
it that fails, and cases at the width and run limits, which pass. The planted layout fault
``tests/faults/pair_rows_unswapped.patch`` swaps the gates but not the drains of the second
row of each common-centroid pair, and LVS catches it.

Figures
-------

======================  ===================================================
figure                  value
======================  ===================================================
DRC errors              0
LVS                     match, 18 devices (parallel fingers merged), 14 ports
area (from LVS)         10,634 um2 (111.6 um by 95.3 um)
wiring capacitance      677 fF in all, from the extraction
own rule checks         0 violations (TopMetal2 is not drawn)
======================  ===================================================

The extracted wiring on the first-stage outputs is larger than the schematic's estimate,
because every net runs to a trunk at the side of the rows:

==========  ==============  =================
net         extracted (fF)  estimated (fF)
==========  ==============  =================
xp, xn      67, 73          20
outp, outn  66, 60          40
inp, inn    48, 44          20
==========  ==============  =================

The gain at 5 MHz of the first op-amp (``gain.a1_db``, row ``gain_core``), with the core
extracted and on the schematic with its estimated wire loads (the sign-off run recorded in
the README before the core was drawn):

=================  ==============  ==============
corner             extracted (dB)  schematic (dB)
=================  ==============  ==============
tt                 36.66           36.70
slow_hot           34.46           34.51
slow_cold          37.58           37.62
fast_cold          38.96           38.99
slow_cold_lowrc    36.70           36.73
=================  ==============  ==============

At tt the phase at 5 MHz moves from -32.4 to -33.4 degrees.

Effect on the biquad
--------------------

A whole ``signoff run signoff/kokab.toml`` with the core extracted moved these rows against
the schematic run:

- pm_a1 at fast_cold rises from 45.2 to 46.5 degrees, and pm_a2 from 43.0 to 44.2 degrees,
  which is still under 45 and stays pending.
- im3 at slow_hot is -58.3 dBc against -58.4 dBc.
- iq_spread reaches 24.2 % at slow_cold (10 of 100 samples over 20 %) against 18.0 % at most
  on the schematic. The extracted netlist draws mismatch for each finger, so the same seeds
  give other samples, and 20 samples at a corner do not show whether the spread itself grew.
  The row stands in ``signoff/pending``.
- The start-up run at slow_cold_lowrc with the 100 ns ramp did not finish within its 30
  minute limit, so the start-up rows were not measured in that run.

Each op-amp core now holds 366 transistor fingers (28 of them dummies), its four passives and
93 wiring capacitors instead of 18 devices, so simulations take longer. The gain bench at tt
took 95 s against 37 s on the schematic, and the whole run took 57 minutes while other
simulations shared the machine.

Not done
--------

- There is no guard ring around the pairs and no shield between the input and output nets.
- No check sees the matching itself. A slip that keeps the wiring but breaks a centroid, such
  as a second row that repeats the first instead of swapping it, passes DRC and LVS.
- Antenna, density, electromigration and resistance extraction are not checked.
- The trunks make the long wires above. A tighter floorplan with the output devices next to
  the first stage would cut the first-stage output capacitance.
