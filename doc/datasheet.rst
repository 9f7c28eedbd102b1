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

Figures from ``signoff run signoff/kokab.toml`` on commit e6aac6c (CI run on a clean clone). Min and max are over the five corners, or over the corners named in the source column, and over ramps and mismatch samples where the row has them. "Extracted core" means ota_core extracted from its layout with the other blocks as schematic; signoff itself calls such a row schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - Pole frequency f0
     - best trim code
     - 4.92
     - 4.92
     - 5.09
     - MHz
     - extracted core, every corner
   * - Quality factor Q
     - best trim code
     - 3.88
     - 4.17
     - 4.22
     - 
     - extracted core, every corner
   * - LP gain at 1 MHz
     - 0.4 Vppd, default code
     - 0.22
     - 0.346
     - 0.524
     - dB
     - extracted core, every corner
   * - Op-amp gain at 5 MHz, A1
     - in the biquad
     - 39
     - 42
     - 44.8
     - dB
     - extracted core, every corner
   * - Op-amp gain at 5 MHz, A2
     - in the biquad
     - 39
     - 41.9
     - 44.8
     - dB
     - extracted core, every corner
   * - Phase margin, A1
     - loop broken at its output
     - 54.2
     - 61.8
     - 69
     - deg
     - extracted core, every corner
   * - Phase margin, A2
     - loop broken at its output
     - 50.9
     - 57.6
     - 63.9
     - deg
     - extracted core, every corner
   * - Common-mode loop margin, A1
     -
     - 66.3
     - 72.8
     - 75.3
     - deg
     - extracted core, every corner
   * - Common-mode loop margin, A2
     -
     - 70.3
     - 81
     - 85.8
     - deg
     - extracted core, every corner
   * - IM3, tones at 3 and 4 MHz
     - 0.4 Vppd each at LP
     - -79.4
     - -73.1
     - -62.1
     - dBc
     - extracted core, every corner
   * - IM3, tones at 4.8 and 4.9 MHz
     - 0.4 Vppd each at LP
     - -68.8
     - -68.8
     - -57.4
     - dBc
     - extracted core, tt, slow_hot
   * - Input noise, 10 kHz to 5 MHz
     - referred to the input
     - 73.2
     - -
     - 73.2
     - uV rms
     - extracted core, slow_hot
   * - Input offset sigma, A1
     - mismatch run, 20 samples
     - 0.672
     - 0.736
     - 0.817
     - mV
     - extracted core, every corner
   * - Input offset sigma, A2
     - mismatch run, 20 samples
     - 0.695
     - 0.707
     - 0.723
     - mV
     - extracted core, every corner
   * - Quiescent current spread
     - worst branch, 20 samples
     - 2.46
     - 3.45 to 15.3
     - 18.7
     - %
     - extracted core, every corner
   * - Start-up common-mode error
     - supply ramp 100 ns and 10 us
     - 1.38
     - 1.71 to 1.71
     - 2.67
     - mV
     - extracted core, every corner
   * - Start-up gate-level error
     - supply ramp 100 ns and 10 us
     - 0.12
     - 1.2 to 1.2
     - 2.08
     - mV
     - extracted core, every corner
   * - Supply power
     - 1.2 V, 27 C
     - 5.03
     - 5.03
     - 5.03
     - mW
     - extracted core, tt
   * - Model against transistors, IM3
     - tones at 3 and 4 MHz
     - 0.508
     - 0.769
     - 1.55
     - dB
     - model against extracted core, every corner
   * - IM3 across the band
     - tones 1.5 to 9 MHz, 1 MHz apart
     - -68.1
     - -61.5
     - -48.8
     - dBc
     - model, every corner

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
commit e6aac6c). The bias, error amplifiers, CMFB, trim banks and resistors are not drawn yet.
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
