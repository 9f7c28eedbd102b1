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
     - 0.6 V common-mode reference. It must reach 0.6 V no later than the supply reaches 1.08 V,
       because while vcm is well below 0.6 V the output common mode relaxes rail to rail.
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

Figures from ``signoff run signoff/kokab.toml`` on commit 521c099 (CI run on a clean clone). Min and max are over the corners named in the source column, and over ramps, crossings and mismatch samples where the row has them. The source column names the blocks that each row's runs took as extracted from their layout, read from the cells that signoff gave those runs, and signoff calls a row schematic while any of its blocks is. Rows marked own are the project's own, outside the specification's.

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
     - 0.348
     - 0.348
     - 0.348
     - dB
     - min -1, max 1.5
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, tt
   * - LP gain at 1 MHz
     - 0.4 Vppd, default code
     - 0.22
     - 0.348
     - 0.53
     - dB
     - min -1, max 1.5
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Pole frequency f0
     - best trim code
     - 4.9
     - 5.08
     - 5.08
     - MHz
     - min 4.75, max 5.25
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Quality factor Q
     - best trim code
     - 4.02
     - 4.41
     - 4.52
     - 
     - min 3.2, max 4.8
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Op-amp gain at 5 MHz, A1
     - in the biquad
     - 35.1
     - 37.8
     - 41
     - dB
     - min 30
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Op-amp gain at 5 MHz, A2
     - in the biquad
     - 38.2
     - 40.5
     - 43
     - dB
     - min 30
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Phase margin, A1
     - loop broken at its output
     - 77
     - 86.4
     - 92.5
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Phase margin, A2
     - loop broken at its output
     - 58.8
     - 67.4
     - 73.2
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Output common-mode loop margin, A1
     -
     - 75.2
     - 75.2
     - 77.5
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Output common-mode loop margin, A2
     -
     - 81.9
     - 82.5
     - 85.2
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - NMOS gate loop margin, A1
     -
     - 53.6
     - 62.9
     - 67.9
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - PMOS gate loop margin, A1
     -
     - 67.9
     - 69.9
     - 75.8
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - NMOS gate loop margin, A2
     -
     - 54.7
     - 63.3
     - 68.2
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - PMOS gate loop margin, A2
     -
     - 68.4
     - 70.4
     - 76
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Start-up common-mode error
     - supply ramp 100 ns and 10 us, vcm and input common mode rising to 0.6 V within 1 us after it
     - 1.27
     - 1.55 to 1.55
     - 2.31
     - mV
     - max 10
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Start-up gate-level error
     - supply ramp 100 ns and 10 us, vcm and input common mode rising to 0.6 V within 1 us after it
     - 1.03
     - 2.51 to 2.51
     - 3.15
     - mV
     - max 10
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - IM3, tones at 3 and 4 MHz
     - 0.4 Vppd each at LP
     - -77.7
     - -71.7
     - -61.8
     - dBc
     - max -60
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Lower tone level at LP
     - IM3 bench
     - 0.4
     - 0.4
     - 0.4
     - Vppd
     - min 0.38
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Upper tone level at LP
     - IM3 bench
     - 0.4
     - 0.4
     - 0.4
     - Vppd
     - max 0.42
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Input noise, 10 kHz to 5 MHz
     - referred to the input
     - 58.1
     - -
     - 58.1
     - uV rms
     - max 60
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, slow_hot
   * - Input offset sigma, A1
     - 20 mismatch samples
     - 0.561
     - 0.571
     - 0.585
     - mV
     - max 2
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Input offset sigma, A2
     - 20 mismatch samples
     - 0.734
     - 0.785
     - 0.814
     - mV
     - max 2
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Quiescent current spread
     - worst branch, 20 samples
     - 3.6
     - 4.33 to 13.1
     - 16
     - %
     - max 20
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Quiescent current spread, stretch
     - worst branch, 20 samples
     - 3.6
     - 4.33 to 13.1
     - 16
     - %
     - max 10
     - missed on the schematic (stretch)
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Supply power
     - 1.2 V, 27 C
     - 5.17
     - 5.17
     - 5.17
     - mW
     - max 6
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, tt
   * - Model against transistors, IM3
     - tones at 3 and 4 MHz
     - 0.569
     - 1.25
     - 1.47
     - dB
     - max 3
     - met on the schematic
     - model against ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - IM3 across the band, stretch
     - model, tones 1.5 to 9 MHz, 1 MHz apart
     - -64.6
     - -57.2
     - -46.4
     - dBc
     - max -70
     - missed on the schematic (stretch)
     - model against ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Start-up differential output (own row)
     - supply ramp 100 ns and 10 us, vcm and input common mode rising to 0.6 V within 1 us after it, no differential input
     - 1.66e-08
     - 3.16e-08 to 6.96e-08
     - 8.2e-08
     - mV
     - max 20
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Common-mode recovery to 10 mV (own row)
     - after a 200 mV, 1 us dip of vcm
     - 329.5
     - 455.2
     - 836.2
     - ns
     - max 2000
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - Common-mode ripple, settled (own row)
     - after a 200 mV, 1 us dip of vcm
     - 4.07e-05
     - 0.000436
     - 0.00108
     - mV
     - max 1
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - pm stage1 cm a1 (own row)
     -
     - 104.2
     - 108.3
     - 113.5
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - pm stage1 cm a2 (own row)
     -
     - 103
     - 108.2
     - 114.2
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - pm inputcm a1 (own row)
     -
     - 98.6
     - 101.9
     - 108
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - pm inputcm a2 (own row)
     -
     - 90.5
     - 95.5
     - 101.1
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - pm ref a1 (own row)
     -
     - 66.7
     - 71.3
     - 75.7
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - pm ref a2 (own row)
     -
     - 66.7
     - 71.4
     - 75.7
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, every corner
   * - IM3, tones at 4.8 and 4.9 MHz (own row)
     - 0.4 Vppd each at LP
     - -67.2
     - -67.2
     - -56.7
     - dBc
     - max -60
     - missed on the schematic, pending
     - ota_core, ota_core_a2 extracted, other blocks schematic, tt, slow_hot
   * - IM3, tones at 3 and 4 MHz (own row)
     - ff, 85 C, 1.08 V, bcs passives
     - -55.1
     - -
     - -55.1
     - dBc
     - max -60
     - missed on the schematic, pending
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - IM3, tones at 3 and 4 MHz (own row)
     - tt, 85 C, 1.08 V
     - -59.6
     - -59.6
     - -59.6
     - dBc
     - max -60
     - missed on the schematic, pending
     - ota_core, ota_core_a2 extracted, other blocks schematic, tt
   * - headroom slow hot (own row)
     - the corner with the lowest tail node and the largest Vdsat
     - 10.5
     - -
     - 10.5
     - mV
     - min 0
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, slow_hot
   * - headroom fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - -43.8
     - -
     - -43.8
     - mV
     - min 0
     - missed on the schematic, pending
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - pm stage1 cm a1 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 103.2
     - -
     - 103.2
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - pm stage1 cm a2 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 103.8
     - -
     - 103.8
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - pm inputcm a1 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 105.7
     - -
     - 105.7
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - pm inputcm a2 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 98.9
     - -
     - 98.9
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - pm ref a1 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 72.6
     - -
     - 72.6
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - pm ref a2 fast hot low (own row)
     - the fast corner moved to 85 C and 1.08 V by at
     - 72.6
     - -
     - 72.6
     - deg
     - min 45
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - Start-up gate-level error (own row)
     - ff, 85 C, 1.08 V, supply ramp 100 ns and 10 us, vcm and input common mode rising to 0.6 V within 1 us after it
     - 4.17
     - -
     - 4.17
     - mV
     - max 10
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold
   * - Supply power (own row)
     - ff, 85 C, 1.32 V, bcs passives
     - 5.88
     - -
     - 5.88
     - mW
     - max 6
     - met on the schematic
     - ota_core, ota_core_a2 extracted, other blocks schematic, fast_cold

Rows not met in this run:

- iq_spread_stretch: 16 % against max 10 % (missed on the schematic (stretch))
- model_band_stretch: -46.4 dBc against max -70 dBc (missed on the schematic (stretch))
- im3_close_tones: -56.7 dBc against max -60 dBc (missed on the schematic, pending)
- im3_fast_hot_low: -55.1 dBc against max -60 dBc (missed on the schematic, pending)
- im3_tt_hot_low: -59.6 dBc against max -60 dBc (missed on the schematic, pending)
- headroom_fast_hot_low: -43.8 mV against min 0 mV (missed on the schematic, pending)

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

A1's drawn core covers 11,254 um2 and A2's 10,725 um2 (``ota_core.area_um2`` and
``ota_core_a2.area_um2`` from signoff's LVS, CI run on commit 521c099). The bias, error
amplifiers, CMFB, first-stage common-mode hold, trim banks and resistors are not drawn yet.
Supply power is given in the table above. At ff, 85 C and 1.32 V it is 5.88 mW (power bench,
same run, both cores extracted).

Curves
------

Every plot is made by ``doc/datasheet.py`` from the run named in its title.

.. image:: datasheet_lp.png

.. image:: datasheet_f0_code.png

.. image:: datasheet_im3.png

.. image:: datasheet_noise.png

.. image:: ota_core_layout.png

.. image:: ota_core_a2_layout.png
