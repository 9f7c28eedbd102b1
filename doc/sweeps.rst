Sweeps outside CI
=================

The trim sets f0 with 16 codes of switched integrating capacitance, and signoff measures the
filter and both op-amp loops at each corner's best code only. Two runs too long for CI cover
the rest, and their results are kept here, failures included.

* The code sweep (``sweeps/codes.py``) measures f0, Q and the phase margins of both
  differential loops at all 16 codes of fast_cold and slow_cold_lowrc.
* The crossings run (``sweeps/crossings.py``) takes each block's shortest bench to the
  crossings of the specification's ranges that no locked corner covers.

The code sweep's figures are from the schematic netlist on commit 552ab67, the first cut,
and it has not been run on the present cells. The crossings run is from the schematic netlist
on commit 0720a24.

Running the sweeps
------------------

Both scripts call the benches' own measure code outside signoff. For each corner they write
the corner's header, a netlist of the leaf cells listed in the signoff configuration and a
run folder under ``build/sweeps/``, and they set signoff's environment before the bench run
is built. Each script prints ``name = value`` lines and writes a CSV with the commit it ran
on (``build/sweeps/codes.csv``, ``build/sweeps/crossings.csv``). A script exits non-zero
when a simulation fails or a figure cannot be read. A figure outside its row's limits is
printed but does not change the exit status.

=================  ===================================================================
target             command
=================  ===================================================================
make sweep-codes   ``PYTHONPATH=. python3 sweeps/codes.py fast_cold slow_cold_lowrc``
make crossings     ``PYTHONPATH=. python3 sweeps/crossings.py``
=================  ===================================================================

Both targets ran with at most two ngspice processes at once, and both exited 0. The working
tree changed during the code sweep, so the sweep was run again on an export of commit
552ab67.

``make mismatch-100`` runs the mismatch bench with 100 samples at tt and slow_cold, with the
core extracted. At tt (commit 12c392c, the cells of the CI run on f1c0df9) the worst
output-branch deviation is 15.3 % against 20 % (22 of 100 samples over the 10 % stretch
bar), and the offset sigmas are 0.84 mV (A1) and 0.82 mV (A2) against 2 mV. At slow_cold
(same run) the worst deviation is 15.6 % (27 of 100 over 10 %), and the offset sigmas are
0.79 and 0.77 mV. ``make mismatch-100`` exited 0.

Trim codes
----------

At each code the pole comes from the biquad's AC response with its state check, and the
margins come from the stability bench's loop gains at that code. The stability bench has no
entry point that takes a code, so the script calls its loop-gain and margin functions
directly.

The loop deck of the stability bench runs at reltol 1e-4. At slow_cold_lowrc its operating
point needed ngspice's transient fallback at every code, which the bench treats as fatal, so
the script ran the same deck again at ngspice's default tolerance. The stability bench as
committed therefore gives no margin at slow_cold_lowrc. At fast_cold code 14 the deck gives
44.27 and 42.10 degrees at either tolerance (the sweep's loop wrapper run once at the default,
fast_cold, schematic, against the sweep's own run at 1e-4).

All figures in the table are from ``sweeps/codes.py`` (schematic, commit 552ab67), with the
loop deck at reltol 1e-4 for fast_cold and at the default for slow_cold_lowrc. Margins are
in degrees and f0 in MHz.

====  =====  =====  =====  =====  =====  =====  =====  =====
code  fast_cold                   slow_cold_lowrc
----  --------------------------  --------------------------
\     f0     Q      PM A1  PM A2  f0     Q      PM A1  PM A2
====  =====  =====  =====  =====  =====  =====  =====  =====
0     8.711  3.834  51.7   48.5   8.654  3.812  54.6   51.0
1     8.264  3.821  51.0   47.9   8.212  3.757  54.3   50.8
2     7.860  3.810  50.3   47.3   7.812  3.712  54.0   50.5
3     7.493  3.800  49.6   46.8   7.450  3.674  53.7   50.2
4     7.160  3.792  49.0   46.2   7.120  3.644  53.3   49.9
5     6.854  3.784  48.4   45.7   6.817  3.618  53.0   49.7
6     6.574  3.777  47.9   45.3   6.539  3.596  52.7   49.4
7     6.316  3.771  47.4   44.8   6.283  3.578  52.4   49.1
8     6.077  3.765  46.8   44.4   6.047  3.563  52.0   48.8
9     5.856  3.759  46.4   44.0   5.827  3.549  51.7   48.5
10    5.650  3.755  45.9   43.5   5.623  3.538  51.4   48.3
11    5.458  3.750  45.5   43.2   5.432  3.528  51.1   48.0
12    5.279  3.746  45.1   42.8   5.254  3.519  50.7   47.7
13    5.111  3.742  44.7   42.5   5.088  3.512  50.5   47.5
14    4.954  3.738  44.3   42.1   4.931  3.506  50.2   47.2
15    4.806  3.735  43.9   41.8   4.784  3.500  49.9   47.0
====  =====  =====  =====  =====  =====  =====  =====  =====

Every code passed its state check, and Q stays within 3.50 to 3.83 at both corners. Both
margins fall steadily as the code rises. The crossover of A1 falls from 499 to 382 MHz at
fast_cold and from 420 to 364 MHz at slow_cold_lowrc, and A2 crosses 6 to 13 MHz lower.

Failures at fast_cold:

* pm_a2 is under 45 degrees from code 7 (44.8) to code 15 (41.8).
* pm_a1 is under 45 degrees from code 13 (44.7) to code 15 (43.9).
* The code with f0 nearest 5 MHz, which the trim search selects, is 14 (4.954 MHz). There
  pm_a1 is 44.3 and pm_a2 is 42.1 degrees, so both margin rows fail at fast_cold.

At slow_cold_lowrc the lowest margins are at code 15 (49.9 and 47.0 degrees), and no code
fails.

Crossings
---------

Each crossing runs the biquad's operating point with its state check at code 8 (the code of
the function and power benches), the trim search, the gain bench, the IM3 bench and the
power bench's deck. The gain and IM3 benches reuse the code found by the trim search. The
trim search also checks the state at all 16 codes. The power deck keeps its own code 8 and
its tone amplitudes, which are set for tt, so the LP swing in that run differs from corner
to corner.

==================  =======  =====  =======  ========
crossing            process  temp   vdd (V)  passives
==================  =======  =====  =======  ========
fast_hot_low        ff       85 C   1.08     typical
fast_hot_high_bcs   ff       85 C   1.32     bcs
fast_hot_low_wcs    ff       85 C   1.08     wcs
fast_cold_high_wcs  ff       -40 C  1.32     wcs
==================  =======  =====  =======  ========

The first three are in the crossings table of ``kokab/ngspice.py``. The fourth is not, so
``sweeps/crossings.py`` defines it in its own table.

All figures in the table are from ``sweeps/crossings.py`` at the crossing named in each
column (schematic, commit 0720a24). ``make crossings`` ran beside ``make headroom`` and ``make im3-tones``
and exited 0.

==============================  ============  =================  ================  ==================
figure                          fast_hot_low  fast_hot_high_bcs  fast_hot_low_wcs  fast_cold_high_wcs
==============================  ============  =================  ================  ==================
worst state error, code 8 (mV)  3.6           6.3                3.0               2.4
best code                       7             13                 3                 3
f0 (MHz)                        4.977         4.983              4.892             5.065
Q                               4.396         4.474              4.415             4.301
A1 gain at 5 MHz (dB)           35.1          36.2               34.9              40.4
A2 gain at 5 MHz (dB)           37.2          38.5               37.4              43.3
IM3 (dBc)                       -55.3         -62.1              -55.2             -77.7
IM3, lower product (dBc)        -75.4         -84.7              -75.1             -100.1
smallest Vds - Vdsat (mV)       -43.9         -42.3              -44.3             +61.8
tones at LP (Vppd)              0.400         0.400              0.400             0.400
supply, power deck (mW)         4.72          5.88               4.72              5.79
LP swing, power deck (Vppd)     0.84          0.62               1.21              1.18
==============================  ============  =================  ================  ==================

The state check passed at every crossing against the start-up row's 10 mV. The worst error
is 6.3 mV at fast_hot_high_bcs. The worse IM3 product is the one at 5 MHz at every crossing.
The smallest Vds - Vdsat is A2's feedforward pair at the output's trough at the three hot
crossings.

Failures:

* IM3 is -55.3 dBc at fast_hot_low and -55.2 dBc at fast_hot_low_wcs, above the -60 dBc
  limit. The bcs version of the same crossing is the row im3_fast_hot_low of our own
  configuration (-55.1 dBc on the extracted cores), which is pending with its attempts in
  the failure notes, so the two are listed there rather than kept as rows of their own.
* The feedforward pair sits 42 to 44 mV into triode at the three hot crossings, 1.32 V
  included. The bcs crossing at 1.08 V is the pending row headroom_fast_hot_low.

Every other figure is within its row. The supply power at fast_hot_high_bcs is 5.88 mW and
is held by the row power_fast_hot_high of our own configuration.

On commit 10a0291, before the first-stage redesign, the same run gave IM3 of -53.8 and
-54.2 dBc at the two low-supply hot crossings and 5.76 mW at fast_hot_high_bcs. On the first
cut (commit 552ab67) it gave Q of 3.40 to 3.42 at the three hot crossings and 6.07 mW at
fast_hot_high_bcs.

IM3 against tone frequency
--------------------------

``make im3-tones`` runs the model bench's block runs and its model at tt and slow_hot, draws
the model's IM3 for tone pairs 1 MHz apart with the lower tone from 1.5 to 8 MHz, and runs the
transistor two-tone at six pairs, each tone 0.4 Vppd at LP (schematic cores, commit 0720a24,
``doc/im3_tones.png``). It exited 0.

.. list-table::
   :header-rows: 1

   * - Tones (MHz)
     - tt, transistors
     - tt, model
     - slow_hot, transistors
     - slow_hot, model
   * - 2 and 3
     - -82.8
     - -82.2
     - -72.3
     - -71.6
   * - 3 and 4
     - -71.8
     - -70.5
     - -61.9
     - -60.4
   * - 4 and 5
     - -72.2
     - -70.0
     - -63.3
     - -60.8
   * - 4.8 and 4.9
     - -67.3
     - -65.4
     - -56.8
     - -54.6
   * - 5 and 6
     - -72.7
     - -69.5
     - -61.0
     - -58.9
   * - 7 and 8
     - -60.2
     - -57.9
     - -50.3
     - -47.2

Figures in dBc, the worse of the two products. The model is pessimistic at every pair, by
0.5 to 3.1 dB at tt and 0.7 to 3.1 dB at slow_hot, the most at the 5 and 6 MHz pair (tt) and
the 7 and 8 MHz pair (slow_hot). The close tones near f0 give -56.8 dBc at slow_hot on the
transistors. From the 5 and 6 MHz pair to the 7 and 8 MHz pair IM3 rises by 10.7 to 12.5 dB.
On commit d3af2bd, before the first-stage redesign, the model stayed within 2.3 dB of the
transistors.
