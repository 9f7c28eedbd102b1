Op-amp core layout
==================

Each op-amp has its own core (the transistors of the signal path: input pair with its
start-up pair, cascodes, loads and tail, the feedforward pair and its tail, and the class-AB
output pair). ``ota_core`` is A1's, with the low-noise first stage, and ``ota_core_a2`` is
A2's. One gdstk script, ``layout/ota_core.py``, draws both from two size tables with the same
rows and matching. ``make layout`` writes ``build/gds/ota_core.gds``,
``build/gds/ota_core_a2.gds`` and the pictures below. Every kokab bench simulates both
extracted netlists (capacitance only) in place of the schematics, and each core has its own
configuration in ``signoff/``.

.. image:: ota_core_layout.png

.. image:: ota_core_a2_layout.png

Devices
-------

Every transistor row is a kit PCell (``nmos``, ``pmos``), made by KLayout's Python module
one PCell at a time into ``build/pcells`` and placed by gdstk. The substrate and well ties are drawn directly. The sizes are one table per core at
the top of the script, with W, L and fingers per device as in the schematic, so a resize
changes that table and the matching schematic line and nothing else. The core's resistors and
capacitors (the first stage's common-mode sense and hold) now sit in leaves outside it, so the
core holds transistors only.

Each finger is a device of its own in the extracted netlist, so the pairs, cascodes and loads
have wide fingers (8 to 10 um), which keeps the extractions at 292 (A1) and 248 (A2) devices with the dummies.
With 2 um fingers throughout it held 366, and the biquad's benches ran two to three times
longer. A mirror's fingers must be as wide as its reference's, because at one gate voltage a
wide finger carries more per micrometre than a narrow one. The tails have 4 um fingers, two
of which form their diode in the bias tree, and the output devices keep the 2 and 3 um
fingers of their replicas. Tails in 10 um fingers against a 2 um diode ran 50 % over their
current (failure notes, "Tail fingers wider than their diode's").

The kit's MOS PCell draws a row of fingers with no wiring, so the script wires each finger.
The first gate net of a row is joined by a poly bar above the row, the second by one below.
Each source and drain stripe reaches a Metal2 strap across the row, one strap per net, and
the straps run out to Metal3 trunks on either side of the rows.

====================  ==========================================================
rows, bottom to top   arrangement
====================  ==========================================================
feedforward tail      rows of at most 30 fingers, a dummy at each end
feedforward pair      two rows, units of two fingers around a drain, ABBA in the
                      first row and BAAB in the second (common centroid)
input tail            rows of at most 30 fingers, a dummy at each end
input pair            two rows, ABBA over BAAB, dummies at both ends
start-up pair         one row, the drains alternating between the two
                      sides around shared tail sources
cascodes              one row for each side, dummies at both ends
output NMOS pair      one row, ABBA interdigitated, dummies at both ends
output PMOS pair      one row, ABBA interdigitated, dummies at both ends (n-well)
load pair             two rows, AB over BA (n-well)
====================  ==========================================================

Every row has its own tap strip below it, p+ to vss under NMOS rows and n+ to vdd under
PMOS rows, so every N+ area is within a few micrometres of a substrate tie. A dummy's gate
is tied to the source stripe beside it, so LVS drops it as a shorted device. The extracted
netlist keeps the dummies, which are off.

Checks
------

``signoff run signoff/ota_core.toml`` and ``signoff run signoff/ota_core_a2.toml`` each run
the kit's KLayout DRC deck (main and maximal rule sets, one thread), LVS (Magic and netgen)
and the capacitance-only extraction on their core. Each also simulates its gain row
(``gain_core`` for A1, ``gain_core_a2`` for A2) at every corner with its core extracted and
the other blocks of the biquad, the other core included, from their schematics. ``make
rules`` runs our own measurement of two of the kit's rules on both GDS files,
``layout/rules.py``:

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

From ``signoff run signoff/ota_core.toml`` and ``signoff run signoff/ota_core_a2.toml`` in
the CI run on commit 521c099, with the other blocks of the biquad from their schematics. The
device and capacitor counts are read from the extracted netlists of the same cells
(``signoff extract``).

======================  ===================  ===================
figure                  ota_core (A1)        ota_core_a2 (A2)
======================  ===================  ===================
DRC errors              0                    0
LVS                     match                match
area (from LVS)         11,254 um2           10,725 um2
extracted devices       292                  248
wiring capacitors       97, 575 fF in all    97, 486 fF in all
own rule checks         0 violations         0 violations
======================  ===================  ===================

The largest wiring load in both is the tail reference vtail to vss (108 and 90 fF), which runs
to both tails. Next come A1's load gates (36 fF) and the input-pair tail node (27 and 22 fF).

The rows ``gain_core`` and ``gain_core_a2`` (gain at 5 MHz of each op-amp with its biquad
load, at the corner's best code, its core extracted):

=================  =========  ============
corner             A1 (dB)    A2 (dB)
=================  =========  ============
tt                 37.81      40.46
slow_hot           35.12      38.16
slow_cold          39.78      42.61
fast_cold          40.95      43.00
slow_cold_lowrc    40.37      42.38
=================  =========  ============

A1's gain at 5 MHz is 2.6 to 3.9 dB below A2's, because its 4.2 pF hold capacitors load the
first stage's outputs.

The biquad's rows with both cores extracted are in the README's results table.

Not done
--------

- There is no guard ring around the pairs and no shield between the input and output nets.
- No check sees the matching itself. A slip that keeps the wiring but breaks a centroid, such
  as a second row that repeats the first instead of swapping it, passes DRC and LVS.
- Antenna, density, electromigration and resistance extraction are not checked.
- The trunks at the sides of the rows make the output and tail wires the longest. A tighter
  floorplan with the output devices next to the feedforward pair would shorten them.
