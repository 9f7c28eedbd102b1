kokab datasheet
===============

Description
-----------

kokab is a fully differential active-RC biquad (Tow-Thomas) with a pole at 5 MHz, a Q of 4
and unity DC gain. It is the first resonator of the continuous-time delta-sigma loop filter of
an ultrasound receive channel, on IHP SG13G2 sg13_lv MOS. Both op-amps have a regulated
class-AB output stage, in which two error amplifiers hold the output gate levels at references
taken from replicas of the output devices, so the quiescent current follows the reference
rather than the matching of the output devices. Each integrating capacitor has a 4-bit trim
bank set by static pins. kokab has no clocked logic.

::

                     RQ, C1 (trim)                  C2 (trim)
                    +---||---+                     +---||---+
   inp/inn --Rin--+-|   A1   |-+-- bpp/bpn --R2--+-|   A2   |-+-- lpp/lpn
                  | +--------+                      +--------+ |
                  +------------- Rf, crossed ------------------+

Nominal values: Rin = Rf = R2 = 2.5 kOhm, RQ = 10 kOhm, C1 = C2 = 12.7 pF at the middle of
the trim range.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - in
     - differential input, common mode 0.6 V
   * - lpp, lpn
     - out
     - low-pass output, loaded by the next stage (5 kOhm and 0.5 pF a side)
   * - bpp, bpn
     - out
     - band-pass output (10 kOhm and 0.3 pF a side)
   * - vcm
     - in
     - 0.6 V common-mode reference
   * - ibias1, ibias2
     - in
     - 20 uA into each op-amp's bias tree
   * - trim3 .. trim0
     - in
     - static trim code, 0 or vdd, shared by the four banks

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Output swing, two tones at LP
     -
     -
     - 0.4 each
     - Vppd
   * - Source impedance, each side
     -
     - 100
     -
     - Ohm

The five corners are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, high passives),
slow_cold (ss, 1.08 V, -40 C, high passives), fast_cold (ff, 1.32 V, -40 C, low passives)
and slow_cold_lowrc (ss, 1.08 V, -40 C, low passives). High passives are the kit's wcs
resistor and capacitor models (rppd 286 ohm/sq, cmim 1.65 fF/um2), low ones its bcs models.

Electrical characteristics
--------------------------

The table is written by ``doc/datasheet.py`` from the values of a whole sign-off run. Rows
that the run left unmet are listed in ``signoff/pending`` with their best figure, and the
README's results table gives their status at every corner.

.. electrical start

Figures from ``signoff run signoff/kokab.toml`` on commit 21e19d8 (CI run on a clean clone). Min and max are over the corners named in the source column, and over ramps, crossings and mismatch samples where the row has them. The source column names the blocks that each row's runs took as extracted from their layout, read from the cells that signoff gave those runs, and signoff calls a row schematic while any of its blocks is. Rows marked own are the project's own, outside the specification's.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Status
     - Source
   * - LP gain at 1 MHz
     - 0.4 Vppd, default code, tt
     - 0.346
     - 0.346
     - 0.346
     - dB
     - min -1, max 1.5
     - met on the schematic
     - ota_core extracted, other blocks schematic, tt
   * - LP gain at 1 MHz
     - 0.4 Vppd, default code
     - 0.22
     - 0.346
     - 0.524
     - dB
     - min -1, max 1.5
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Pole frequency f0
     - best trim code
     - 4.92
     - 4.92
     - 5.09
     - MHz
     - min 4.75, max 5.25
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Quality factor Q
     - best trim code
     - 3.88
     - 4.17
     - 4.22
     - 
     - min 3.2, max 4.8
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Op-amp gain at 5 MHz, A1
     - in the biquad
     - 39
     - 42
     - 44.8
     - dB
     - min 30
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Op-amp gain at 5 MHz, A2
     - in the biquad
     - 39
     - 41.9
     - 44.8
     - dB
     - min 30
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Phase margin, A1
     - loop broken at its output
     - 54.2
     - 61.8
     - 69
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Phase margin, A2
     - loop broken at its output
     - 50.9
     - 57.6
     - 63.9
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Output common-mode loop margin, A1
     -
     - 66.3
     - 72.8
     - 75.3
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Output common-mode loop margin, A2
     -
     - 70.3
     - 81
     - 85.8
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - NMOS gate loop margin, A1
     -
     - 56.9
     - 66.7
     - 69.8
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - PMOS gate loop margin, A1
     -
     - 65.1
     - 66.9
     - 70.8
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - NMOS gate loop margin, A2
     -
     - 56.9
     - 66.7
     - 69.8
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - PMOS gate loop margin, A2
     -
     - 65.1
     - 66.9
     - 70.8
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Start-up common-mode error
     - supply ramp 100 ns and 10 us
     - 1.38
     - 1.71 to 1.71
     - 2.67
     - mV
     - max 10
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Start-up gate-level error
     - supply ramp 100 ns and 10 us
     - 0.12
     - 1.2 to 1.2
     - 2.08
     - mV
     - max 10
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - IM3, tones at 3 and 4 MHz
     - 0.4 Vppd each at LP
     - -79.4
     - -73.1
     - -62.1
     - dBc
     - max -60
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Lower tone level at LP
     - IM3 bench
     - 0.4
     - 0.4
     - 0.4
     - Vppd
     - min 0.38
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Upper tone level at LP
     - IM3 bench
     - 0.4
     - 0.4
     - 0.4
     - Vppd
     - max 0.42
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Input noise, 10 kHz to 5 MHz
     - referred to the input
     - 73.2
     - -
     - 73.2
     - uV rms
     - max 60
     - missed on the schematic, pending
     - ota_core extracted, other blocks schematic, slow_hot
   * - Input offset sigma, A1
     - 20 mismatch samples
     - 0.672
     - 0.736
     - 0.817
     - mV
     - max 2
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Input offset sigma, A2
     - 20 mismatch samples
     - 0.695
     - 0.707
     - 0.723
     - mV
     - max 2
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Quiescent current spread
     - worst branch, 20 samples
     - 2.46
     - 3.45 to 15.3
     - 18.7
     - %
     - max 20
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Quiescent current spread, stretch
     - worst branch, 20 samples
     - 2.46
     - 3.45 to 15.3
     - 18.7
     - %
     - max 10
     - missed on the schematic (stretch)
     - ota_core extracted, other blocks schematic, every corner
   * - Supply power
     - 1.2 V, 27 C
     - 5.03
     - 5.03
     - 5.03
     - mW
     - max 6
     - met on the schematic
     - ota_core extracted, other blocks schematic, tt
   * - Model against transistors, IM3
     - tones at 3 and 4 MHz
     - 0.508
     - 0.769
     - 1.55
     - dB
     - max 3
     - met on the schematic
     - model against ota_core extracted, other blocks schematic, every corner
   * - IM3 across the band, stretch
     - model, tones 1.5 to 9 MHz, 1 MHz apart
     - -68.1
     - -61.5
     - -48.8
     - dBc
     - max -70
     - missed on the schematic (stretch)
     - model against ota_core extracted, other blocks schematic, every corner
   * - Start-up differential output (own row)
     - supply ramp 100 ns and 10 us, no input
     - 2.1e-08
     - 2.1e-08 to 2.15e-08
     - 9.05e-08
     - mV
     - max 20
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Common-mode recovery to 10 mV (own row)
     - after a 200 mV, 1 us dip of vcm
     - 378.9
     - 804.4
     - 1652
     - ns
     - max 2000
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - Common-mode ripple, settled (own row)
     - after a 200 mV, 1 us dip of vcm
     - 6.2e-06
     - 7.99e-06
     - 1.07e-05
     - mV
     - max 1
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - pm stage1 cm a1 (own row)
     -
     - 57
     - 117.7
     - 122.2
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - pm stage1 cm a2 (own row)
     -
     - 42.2
     - 118.1
     - 125.7
     - deg
     - min 45
     - missed on the schematic, pending
     - ota_core extracted, other blocks schematic, every corner
   * - pm inputcm a1 (own row)
     -
     - 91.4
     - 98.6
     - 107.5
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - pm inputcm a2 (own row)
     -
     - 90.9
     - 98.1
     - 107.6
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - pm ref a1 (own row)
     -
     - 66.6
     - 71.2
     - 75.6
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - pm ref a2 (own row)
     -
     - 66.6
     - 71.2
     - 75.6
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, every corner
   * - IM3, tones at 4.8 and 4.9 MHz (own row)
     - 0.4 Vppd each at LP
     - -68.8
     - -68.8
     - -57.4
     - dBc
     - max -60
     - missed on the schematic, pending
     - ota_core extracted, other blocks schematic, tt, slow_hot
   * - IM3, tones at 3 and 4 MHz (own row)
     - ff, 85 C, 1.08 V, bcs passives
     - -52.9
     - -
     - -52.9
     - dBc
     - max -60
     - missed on the schematic, pending
     - ota_core extracted, other blocks schematic, fast_cold
   * - IM3, tones at 3 and 4 MHz (own row)
     - tt, 85 C, 1.08 V
     - -58.3
     - -58.3
     - -58.3
     - dBc
     - max -60
     - missed on the schematic, pending
     - ota_core extracted, other blocks schematic, tt
   * - headroom slow hot (own row)
     - the corner with the lowest tail node and the largest Vdsat
     - -32
     - -
     - -32
     - mV
     - min 0
     - missed on the schematic, pending
     - ota_core extracted, other blocks schematic, slow_hot
   * - headroom fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - -62.2
     - -
     - -62.2
     - mV
     - min 0
     - missed on the schematic, pending
     - ota_core extracted, other blocks schematic, fast_cold
   * - pm stage1 cm a1 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 112.1
     - -
     - 112.1
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, fast_cold
   * - pm stage1 cm a2 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 110.9
     - -
     - 110.9
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, fast_cold
   * - pm inputcm a1 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 101.1
     - -
     - 101.1
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, fast_cold
   * - pm inputcm a2 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 100.7
     - -
     - 100.7
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, fast_cold
   * - pm ref a1 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 72.4
     - -
     - 72.4
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, fast_cold
   * - pm ref a2 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 72.4
     - -
     - 72.4
     - deg
     - min 45
     - met on the schematic
     - ota_core extracted, other blocks schematic, fast_cold
   * - Start-up gate-level error (own row)
     - ff, 85 C, 1.08 V, both ramps
     - 2.25
     - -
     - 2.25
     - mV
     - max 10
     - met on the schematic
     - ota_core extracted, other blocks schematic, fast_cold
   * - Supply power (own row)
     - ff, 85 C, 1.32 V, bcs passives
     - 5.76
     - -
     - 5.76
     - mW
     - max 6
     - met on the schematic
     - ota_core extracted, other blocks schematic, fast_cold

Rows not met in this run:

- noise: 73.2 uV rms against max 60 uV rms (missed on the schematic, pending)
- iq_spread_stretch: 18.7 % against max 10 % (missed on the schematic (stretch))
- model_band_stretch: -48.8 dBc against max -70 dBc (missed on the schematic (stretch))
- pm_stage1_cm_a2: 42.2 deg against min 45 deg (missed on the schematic, pending)
- im3_close_tones: -57.4 dBc against max -60 dBc (missed on the schematic, pending)
- im3_fast_hot_low: -52.9 dBc against max -60 dBc (missed on the schematic, pending)
- im3_tt_hot_low: -58.3 dBc against max -60 dBc (missed on the schematic, pending)
- headroom_slow_hot: -32 mV against min 0 mV (missed on the schematic, pending)
- headroom_fast_hot_low: -62.2 mV against min 0 mV (missed on the schematic, pending)

.. electrical end

Mismatch
--------

The sign-off run draws 20 fixed-seed mismatch samples at every corner. The 100-sample runs
outside CI (``make mismatch-100``, extracted core, commit 12c392c) give an input offset sigma
of 0.84 mV (A1) and 0.82 mV (A2) at tt, and 0.79 and 0.77 mV at slow_cold, against 2 mV. The
worst output-branch quiescent current moves 15.3 % (tt) and 15.6 % (slow_cold) from its
mismatch-free value, against 20 %. More than a fifth of the samples pass the 10 % stretch
bar, so that row is not met.

Area and power
--------------

The drawn op-amp core covers 10,725 um2 (``ota_core.area_um2`` from signoff's LVS, CI run on
commit 21e19d8). The bias, error amplifiers, CMFB, trim banks and resistors are not drawn yet.
Supply power is given in the table above. At ff, 85 C and 1.32 V it is 5.76 mW (power bench,
same run, extracted core).

Curves
------

Every plot is made by ``doc/datasheet.py`` from the run named in its title.

.. image:: datasheet_lp.png

.. image:: datasheet_f0_code.png

.. image:: datasheet_im3.png

.. image:: datasheet_noise.png

.. image:: ota_core_layout.png
