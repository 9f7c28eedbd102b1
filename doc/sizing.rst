Op-amp device sizing
====================

We size the op-amp devices from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, made in
ngspice with the PDK's PSP models at the five locked corners. The sizes below are the
starting point for the ota schematic, and the built circuit overrides the hand checks
wherever the two disagree. Every number in this note is printed by
``python3 tables/figures.py``, which ``tables/generate.py`` runs after it writes the tables.

Tables
------

``tables/generate.py`` sweeps Vgs from 0 to vdd in 5 mV steps with \|Vds\| = vdd/2 and the
source and bulk at ground, for one 5 um finger at each L of 0.13, 0.2, 0.3, 0.5, 0.75, 1,
2, 4 and 10 um. The PMOS is mirrored below ground, so its rows read as magnitudes. The
figures come from the PSP operating point of the device inside the kit's subcircuit. The
two cold slow corners differ only in their passives, so slow_cold_lowrc rows are a copy of
the slow_cold run.

========  ===================================================================
column    contents
========  ===================================================================
corner    locked corner
l_um      drawn length (um)
vgs       gate-source voltage, magnitude for PMOS (V)
id_per_w  drain current per drawn width (A/um)
gm_id     gm/ID (1/V)
gm_gds    intrinsic gain gm/gds
ft_hz     gm/(2 pi Cgg), with Cgg the model's cgg plus both overlap capacitances (Hz)
vth       the model's threshold at the table's Vds, so it includes DIBL (V)
vdsat     the model's saturation voltage vdss (V)
========  ===================================================================

Notes on the columns:

* A one-off AC run of the gate current (tt, Vgs = Vds = 0.6 V, L 0.13 and 1 um) gave the
  same Cgg as the sum above.
* vdsat is the model's vdss, not 2 ID/gm. The working figure 2 ID/gm is 2/gm_id. The two
  agree within about 10 % in strong inversion (0.205 against 0.222 V for the output NMOS).
  In weak inversion vdss stays near 0.09 to 0.13 V while 2 ID/gm falls below 0.08 V.
* Rows below 0.1 nA/um are left out. Leakage sets the current there, and gm/ID of a long
  PMOS at -40 C even turns negative.
* The short NMOS depends on finger width. At L 0.13 um and the output current density,
  a diode at tt needs 0.666, 0.655, 0.641, 0.621 and 0.604 V for fingers of 0.5, 1, 2, 5
  and 10 um. The PMOS moves by 11 mV at most. We keep fingers near 5 um where the tables
  must hold, and a replica uses exactly the finger of the device that it copies.

The tables behave as expected. gm/ID peaks at 28 to 32 in weak inversion at tt and falls
steadily with Vgs. fT at L 0.13 um peaks at 69 GHz (NMOS) and 33 GHz (PMOS). The
threshold rolls off strongly with L for the NMOS and much less for the PMOS.

======  ======  ==========  ========  =======  =========  ======
device  L       gm/ID       fT peak   Vth tt   Vth        gm/gds
        (um)    peak        (GHz)     \(V)     slow_cold
======  ======  ==========  ========  =======  =========  ======
NMOS    0.13    27.9        69.1      0.434    0.503      18.5
NMOS    0.2     29.5        38.9      0.362    0.443      20.4
NMOS    0.3     30.4        22.5      0.312    0.397      22.8
NMOS    0.5     31.1        10.5      0.272    0.358      26.4
NMOS    1       31.5        3.21      0.237    0.322      32.4
NMOS    2       31.7        0.89      0.215    0.297      39.9
NMOS    4       31.8        0.24      0.198    0.276      49.1
NMOS    10      31.8        0.04      0.181    0.254      64.0
PMOS    0.13    26.8        32.6      0.410    0.517      16.6
PMOS    0.2     28.7        13.5      0.389    0.472      34.3
PMOS    0.3     30.0        6.52      0.375    0.452      54.1
PMOS    0.5     30.9        2.61      0.362    0.438      83.7
PMOS    1       31.6        0.72      0.351    0.427      138
PMOS    2       31.8        0.19      0.346    0.421      221
PMOS    4       31.9        0.05      0.343    0.419      350
PMOS    10      32.0        0.01      0.341    0.417      634
======  ======  ==========  ========  =======  =========  ======

gm/gds is taken at gm/ID = 10. Note that the NMOS intrinsic gain is low at every length
(32 at L 1 um), so the first-stage gain is set by the NMOS side.

Devices
-------

The recommended sizes are below, per op-amp device, with the Vgs that the same W and
current give at the cold corners (slow_cold_lowrc equals slow_cold). Widths are rounded to
0.05 um per finger, and ng keeps fingers near 5 um.

=================  ====  =======  ====  ===  =====  =====  ======  ======  =========  =========
device             type  W (um)   L     ng   I      gm/ID  gm      Vgs tt  Vgs        Vgs
                                  (um)       (uA)          (mS)    \(V)    slow_cold  fast_cold
=================  ====  =======  ====  ===  =====  =====  ======  ======  =========  =========
input pair         N     55.8     0.5   12   150    16.0   2.40    0.330   0.417      0.317
tail               N     137.2    1     28   300    14.0   4.20    0.329   0.404      0.313
load               P     111.1    1     22   150    10.0   1.50    0.523   0.584      0.487
feedforward pair   N     163.2    0.3   32   300    20.0   5.99    0.321   0.420      0.314
feedforward tail   N     275.4    1     54   600    14.0   8.41    0.329   0.404      0.312
output NMOS        N     7.9      0.13  2    250    9.0    2.25    0.622   0.708      0.596
output PMOS        P     19.0     0.13  4    250    9.0    2.25    0.600   0.699      0.557
output source      P     115.2    0.5   24   300    10.0   3.00    0.533   0.595      0.498
error amp N pair   N     16       2     4    2      25.6   0.051   0.196   0.288      0.208
error amp P pair   P     16       2     4    2      18.7   0.037   0.394   0.472      0.376
error amp N tail   N     16       2     4    4      22.2   0.089   0.225   0.311      0.230
error amp P tail   P     16       2     4    4      14.9   0.059   0.436   0.507      0.411
=================  ====  =======  ====  ===  =====  =====  ======  ======  =========  =========

=================  ======  =========  =========  ======  ======  ======  =========
device             Vdsat   Vdsat      Vdsat      fT      gm/gds  Cgg     sigma Vth
                   tt      slow_cold  fast_cold  (GHz)           (fF)    (mV)
=================  ======  =========  =========  ======  ======  ======  =========
input pair         0.134   0.109      0.109      1.99    26.5    192     0.74
tail               0.146   0.119      0.117      0.72    32.8    928     0.33
load               0.185   0.157      0.155      0.26    138     926     0.21
feedforward pair   0.123   0.098      0.101      2.83    23.3    337     0.56
feedforward tail   0.145   0.119      0.117      0.72    32.8    1862    0.24
output NMOS        0.205   0.189      0.193      27.7    18.8    12.9    3.85
output PMOS        0.213   0.185      0.188      13.5    16.0    26.5    1.40
output source      0.186   0.159      0.157      0.94    83.7    507     0.29
error amp N pair   0.113   0.089      0.089      0.07    45.0    110     0.69
error amp P pair   0.125   0.102      0.101      0.03    410     203     0.39
error amp N tail   0.118   0.094      0.093      0.10    43.0    138     0.69
error amp P tail   0.142   0.118      0.116      0.04    312     230     0.39
=================  ======  =========  =========  ======  ======  ======  =========

Cgg is the gate capacitance at the operating point, including overlap but without Miller
multiplication. The Vth sigma uses the per-device mismatch coefficients of the offset
budget (3.9 mV um for NMOS, 2.2 mV um for PMOS).

Where the tables move the first estimates:

* Input pair. gm/ID 16 at L 0.5 um needs 27.9 um2 per device. At 20 um2 the pair runs
  at gm/ID 14.3 (2.1 mS, still above the 1.7 mS of the noise budget). We keep gm/ID 16
  because a lower Vgs leaves more room for the tail at slow_cold.
* Tails. Both run at gm/ID 14 at L 1 um, so that their Vdsat fits under the pairs at
  slow_cold and slow_hot (see the headroom below).
* Feedforward pair. gm3 = 2.5 gm1 sets gm/ID 20 at 300 uA. At L 0.2 um (W 136.5 um) its
  Vgs at slow_cold is 0.464 V and its tail keeps only 3 mV, because the threshold of
  shorter devices is higher. L 0.3 um gives 0.420 V and 42 mV.
* Output devices. gm/ID 9 sits 0.19 V above the model's threshold, which includes DIBL at
  Vds = 0.6 V. An overdrive of 0.12 or 0.15 V above that threshold is gm/ID 11.3 or 10.2
  for the NMOS and 12.1 or 10.6 for the PMOS. We size on gm/ID 9, the figure that the
  quiescent-spread budget uses.
* Error amplifiers. The NMOS pair at 2 uA is in weak inversion (gm/ID 25.6). The PMOS
  pair at 2 uA is at gm/ID 18.7 and reaches 22.6 at 1 uA. Each sensing device puts 110 fF
  (N) or 203 fF (P) on its gate node, about eight times the output gate it watches.

Headroom at slow_cold and slow_cold_lowrc
-----------------------------------------

This table is the hand check of the device table above (a first stage with no cascodes); the
built cascoded stage's figures are in the device headroom note below. Both corners are ss, 1.08 V
and -40 C, so they share every figure here. The tail nodes
include the body effect of the pair, taken from the same model at the node's own voltage.
The error amplifier P has its n-well at vdd. The output swing is 0.2 V peak per side
about 0.6 V, the sum of the two test tones.

========================================  ============================  ===============  ======
check                                     level                         needed           margin
========================================  ============================  ===============  ======
input pair at 0.6 V, tail node            0.163 V (Vgs 0.417, +20 mV)   Vdsat 0.119 V    +44 mV
feedforward pair at 0.6 V, tail node      0.160 V (Vgs 0.420, +20 mV)   Vdsat 0.119 V    +42 mV
output NMOS gate gn                       0.708 V
output PMOS gate gp                       0.381 V
shift gn - gp                             +0.326 V
error amp N on gn, tail node              0.375 V (Vgs 0.288, +44 mV)   Vdsat 0.094 V    +282 mV
error amp P on gp, tail Vsd               0.192 V (Vsg 0.472, +35 mV)   Vdsat 0.118 V    +74 mV
output PMOS at 0.8 V peak                 Vsd 0.280 V                   Vdsat 0.185 V    +95 mV
output source at 0.8 V peak               Vsd 0.280 V                   Vdsat 0.159 V    +121 mV
output NMOS at 0.4 V                      Vds 0.400 V                   Vdsat 0.189 V    +211 mV
trim switch NMOS at 0.6 V, L 0.5          Vgs 0.480 V                   Vth 0.419 V      +61 mV
trim switch PMOS at 0.6 V, L 0.2          Vsg 0.600 V                   Vth 0.549 V      +51 mV
========================================  ============================  ===============  ======

The same checks at every corner show where each one is tightest.

================  =====  =====  =======  ==========  ===========  ===========  ===========  ===========
corner            gn     gp     gn - gp  input tail  feedforward  error amp N  error amp P  output PMOS
                  \(V)   \(V)   \(V)     (mV)        tail (mV)    tail (mV)    tail (mV)    peak (mV)
================  =====  =====  =======  ==========  ===========  ===========  ===========  ===========
tt                0.622  0.600  +0.022   +95         +103         +263         +31          +187
slow_hot          0.656  0.430  +0.226   +50         +63          +276         +39          +47
slow_cold         0.708  0.381  +0.326   +44         +42          +282         +74          +95
fast_cold         0.596  0.763  -0.167   +137        +139         +255         +37          +332
slow_cold_lowrc   0.708  0.381  +0.326   +44         +42          +282         +74          +95
================  =====  =====  =======  ==========  ===========  ===========  ===========  ===========

The two tails are tightest at slow_cold, and the output PMOS at its swing peak is
tightest at slow_hot, where it also carries more than its quiescent current. The error
amplifier P tail is tightest at tt and fast_cold, where its pair loses 28 to 33 mV to the
body effect. Tying that pair's n-well to its common source recovers it. The shift gn - gp
runs from -0.167 V at fast_cold to +0.326 V at slow_cold, so gn sits above gp at the slow
corners. gn stays high enough for an NMOS input and gp low enough for a PMOS input at
every locked corner. The crossing at ff, 85 C and 1.32 V is not in the tables.

Error amplifiers and references of the second cut
-------------------------------------------------

The error-amplifier rows of the device table above are the first cut. Both amplifiers are now
NMOS-input and have no tail, and the references are held at the output's drain level. The
sizes below are those of the cells.

==================  ====  ==========  =========================================================
device              type  W/L (um)    note
==================  ====  ==========  =========================================================
averaging pairs     N     8/4         each with 125 kOhm of rppd from source to vss, 1 to 6 uA
mirror loads        P     32/8        W/L and density of the controlled sources
controlled sources  P     50/2        one per gate node, 0 to 50 uA, about 1 uA per square
fixed sinks         N     10/1        25 uA, 6 kOhm of source degeneration
replica N           N     24/0.13     a copy of the output NMOS, drain at vcm
replica P           P     24/0.13     half the output PMOS, drain at vcm
reference diode     N     8/4         ibias, mirrored by the replica feeds and xm2 at L = 4 um
ota_refamp pair     N     2/2         1 uA, 2 pF on the output
==================  ====  ==========  =========================================================

A degenerated pair reads the mean of its gates high by v^2/(2 n Vt (1 + gm R)^2), so gm R of 4
to 10 lowers the weak-inversion error by 25 to 120 times. Its drawback is offset. The mirror's
current mismatch is referred to the input at I/Gm, about IR + n Vt or 0.33 V, which is why the
mirror is 32/8 um. The amplifier's output sits at the mirror diode's level, vdd less a PMOS
Vsg, and the reference devices' Vds is that level less vref + Vgs. At ff, 85 C, 1.08 V this
leaves 50 mV for the P amplifier, so the controlled sources cannot run at a lower gm/ID.

The headroom of every device of both op-amps at slow_hot and at ff, 85 C, 1.08 V with bcs
passives, at the operating point and over the two-tone run, is in the device headroom note,
written by ``make headroom`` from the built cells and the extracted core. The note of commit
9004d92 (the cascoded first stage) reads, in the worse of the two op-amps:

- at slow_hot, the input pair 16 to 17 mV into triode at the two-tone trough, the cascodes
  xm5a/b 22 to 32 mV and the feedforward tail 4 to 8 mV; the input tail keeps 41 to 43 mV;
- at ff, 85 C, 1.08 V, the input pair 44 mV into triode, the cascodes 62 mV and the
  feedforward pair 48 mV at the tones, and the tail reference xbias.xm5a to xm5c 126 to
  130 mV, with xrefn.xm2 66 mV into triode;
- at slow_hot, the input common-mode sensor xinputcm.xm2a/b and its tail 10 to 30 mV into
  triode and the tail reference's xbias.xm6 17 to 19 mV;
- at both, the CMFB tail xcmfb.xm5 (18 to 75 mV into triode) and the output-node sources
  xcmfb.xm6p/n (21 to 30 mV at the tones).

The im3 bench prints the smallest of these over the input pairs, cascodes, tails and
feedforward pairs as headroom_mv, and the headroom rows of our own hold it to at least 0 mV at
slow_hot and at ff, 85 C, 1.08 V. Both miss on this circuit (pending list).

xrefn.xm2 in triode lowers that loop's gain at ff, 85 C, 1.08 V. The gate-level error there
stays within 1.2 mV (state check of the same run), but the loop is not shown to hold the
replica's drain at vcm within its 5 to 7 mV of the locked corners.

Trim switches
-------------

The switches sit at 0.6 V with the NMOS gate at vdd and the PMOS gate at ground. They are
simulated at slow_cold with Vds = 0, so their threshold has no DIBL and sits above the
tables' values. The body effect is 53 to 61 mV for the NMOS (source 0.6 V above its
bulk) and 66 to 72 mV for the PMOS (0.48 V).

=====  ========  ========  ============  ========  ========  ============  =============
L      NMOS Vth  NMOS Vov  NMOS Ron W    PMOS Vth  PMOS Vov  PMOS Ron W    gate Ron W
(um)   \(V)      \(V)      (kOhm um)     \(V)      \(V)      (kOhm um)     (kOhm um)
=====  ========  ========  ============  ========  ========  ============  =============
0.13   0.557     -0.077    877           0.601     -0.001    69.5          64.4
0.2    0.503     -0.023    113           0.549     +0.051    46.2          32.8
0.3    0.458     +0.022    36.5          0.527     +0.073    47.6          20.7
0.5    0.419     +0.061    23.4          0.512     +0.088    60.0          16.8
1      0.383     +0.097    25.1          0.501     +0.099    98.4          20.0
=====  ========  ========  ============  ========  ========  ============  =============

The NMOS gate is above threshold only from L 0.3 um, and its Ron W is lowest at 0.5 um,
because the threshold falls with L faster than the channel resistance grows. The PMOS is
best at 0.2 um. An NMOS at L 0.5 um beside a PMOS at L 0.2 um gives 15.5 kOhm um, so the
MSB (3.86 pF at tt, 130 Ohm for 0.5 ns) needs 120 um of each device.

Replicas
--------

A replica tracks its output device across corners only at the same length. The table gives
the output current at each corner when a replica at Iq/10 sets the gate and was sized for
the same Vgs at tt. The rows at L 0.13 um read 250 uA by construction.

======  ====  =======  ======  ====  ========  =========  =========
device  L     W (um)   WL      tt    slow_hot  slow_cold  fast_cold
        (um)           (um2)   (uA)  (uA)      (uA)       (uA)
======  ====  =======  ======  ====  ========  =========  =========
NMOS    0.13  0.79     0.10    250   250       250        250
NMOS    0.3   0.51     0.15    250   314       196        191
NMOS    1     1.00     1.00    250   360       132        151
NMOS    2     1.77     3.54    250   367       113        144
PMOS    0.13  1.90     0.25    250   250       250        250
PMOS    0.3   3.71     1.11    250   217       165        259
PMOS    1     9.53     9.53    250   227       149        240
PMOS    2     18.17    36.35   250   230       147        237
======  ====  =======  ======  ====  ========  =========  =========

At L 0.13 um and the output density, a replica is small. At Iq/10 it is 0.10 um2 (NMOS)
and 0.25 um2 (PMOS), with Vth sigmas of 12.1 and 4.4 mV. At Iq/25 it is 0.04 and 0.10
um2, with 19.8 and 7.1 mV. A 15 um2 replica at L 0.13 um and the same density would draw
3.65 mA. The output devices themselves are 1.03 and 2.47 um2 (3.85 and 1.40 mV). Narrow
NMOS replicas also sit above the tables, by 34 to 37 mV at Iq/10 and 31 to 52 mV at Iq/25
in a direct diode run, so a replica must be made of the output device's own fingers. An
area of 15 um2 and a tracking length of 0.13 um cannot both hold at N of 10 to 25.

Figures from the built circuit
------------------------------

These figures come from the whole signoff run on commit 0727df4 (schematic), by the bench
named with each.

Shifter range
   Each gate node has a 25 uA fixed source and a controlled source of the opposite sense.
   Over the five corners and 20 mismatch samples each, the controlled sources carry 8.3 to
   48.3 uA (mismatch bench), the lowest at slow_cold_lowrc and the highest at fast_cold,
   against a range of 0 to about 50 uA. fast_cold is the corner with the least margin.

First-stage output and virtual-ground capacitance
   The shifter transfer at 5 MHz is 0.88 to 0.93 for v(gn)/v(x) and 0.83 to 0.85 for
   v(gp)/v(x) over the corners, with at most 3 degrees of phase (gain bench). The op-amp's
   own phase at 5 MHz is -32 to -34 degrees. The totals of the node capacitances were not
   extracted as numbers.

Feedforward zero against crossover
   The differential loops cross over near 330 to 380 MHz with 43 to 53 degrees of margin
   (stability bench). The margin falls at fast_cold and with higher codes (sweeps note), so
   the zero sits too close to crossover there.

Gate-level error budget
   The mismatch-free gate-level errors are 2.9 to 3.0 mV at tt, and the largest quiescent
   deviation over 100 samples is 18.0 % (iq_spread, slow_cold). The replicas are 1.0 um2
   (NMOS) and 1.6 um2 (PMOS), not the 15 um2 of the budget, which is why the 10 % stretch
   row is missed.

First stage
   The built first stage differs from the device table above. The input pair is 80/1 um at
   150 uA per device, with NMOS cascodes of 32/0.3 um and PMOS loads of 32/0.5 um, because
   the tail needs room at slow_cold and the loads a strong common-mode hold (see the failure
   notes). The cascode bias keeps the pair at about 0.15 V of Vds over its tail node, which
   sits at 0.17 V (slow_cold) to 0.29 V (ff, 85 C, 1.08 V). The gain at 5 MHz is 38.7 dB
   at slow_hot, 42.5 dB at tt, 42.9 to 43.8 dB at the cold slow corners and 45.7 dB at
   fast_cold (gain bench, commits b666b97 and ce240dc).
