Op-amp model
============

The model (``kokab/model.py``) treats each op-amp as a linear response A(f) followed by a
static nonlinearity at its output. The first stage drives x = A(f) vin, and the output obeys
x = vout + k3 vout^3 + k5 vout^5 in differential volts. The common mode is held by the CMFB and
is not modelled. The biquad's node equations (Rin, RQ, Rf, R2, both trim banks with their
series resistance, the gate wire loads) are solved in the frequency domain for the linear
response. Two tones are solved by a Volterra series to fifth order, with both op-amps'
nonlinearity at once and every product taken through the same linear network. The noise
budget carries each op-amp's input-referred density and 4kTR of every resistor to the
biquad's input at unity DC gain.

The next-stage loads (r_lp, c_lp, r_bp and c_bp) are not in the model's equations. A1 and A2
are measured inside the running biquad, so they already hold the op-amp's output impedance
against these loads, and adding them again would count them twice.

Parameters
----------

The ``model`` bench makes every parameter at its own corner and code, and reads nothing from
another bench:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - A1(f), A2(f)
     - AC of the whole biquad at the best code, 5 kHz to 50 MHz, A1 = (bpp - bpn) /
       (vg1p - vg1n) and A2 = (lpp - lpn) / (vg2p - vg2n), so each includes its own load
   * - k3, k5
     - DC sweep of each op-amp alone in an inverting stage of kit resistors (2.5 kOhm in and
       back), output -0.5 to 0.5 V differential, all loops closed; odd fit with offset and
       even terms, residual printed
   * - Input noise
     - .noise of the same stage with noiseless resistors, divided by the gain from a 0 V
       source in series with the op-amp's inputs
   * - Passives
     - DC runs of each rppd size, AC runs of the trim bank at the code (C and series R at
       5 MHz) and of the wire loads

The stage is not the op-amp's biquad load. Besides Rin and Rf it holds, on each output, the
next-stage resistor and capacitor that the biquad bench hangs on that op-amp's outputs (r_bp
and c_bp for A1, r_lp and c_lp for A2), and the gate wire load on each input. RQ, R2 and the
trim banks are not in it. Each op-amp has its own DC and noise runs (``dc_a1``,
``noise_a1``, ``dc_a2`` and ``noise_a2``), which place the wrapper that the bench's op-amp map
gives for it. A1's k3, k5 and noise come from A1's runs and A2's from A2's, so a second op-amp
design would be fitted from its own wrapper. Today both op-amps are the ``ota`` wrapper around
``ota_core``, and the record's source names the wrapper and core of each.

The bench writes the parameters to ``model_parameters.json`` in its run folder and builds the
model from that file, so the record format is read on every run. The transistor two-tone at
3 and 4 MHz (0.4 Vppd per tone at LP) is run by the same bench.

Agreement
---------

``signoff sim signoff/kokab.toml model --corner C --schematic``, commit fa1e584 (tt) and the
same code before a renaming of two noise figures (other corners), schematic core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - slow_cold_lowrc
   * - IM3, transistors (dBc)
     - -73.2
     - -62.2
     - -71.9
     - -79.6
     - -71.8
   * - IM3, model (dBc)
     - -73.3
     - -60.6
     - -71.5
     - -80.0
     - -71.7
   * - Error (dB)
     - 0.72
     - 1.58
     - 0.44
     - 0.43
     - 1.04
   * - Worst IM3 across the band, model (dBc)
     - -61.6
     - -48.9
     - -60.2
     - -68.2
     - -60.8
   * - f0, model / transistors (MHz)
     - 4.934 / 4.920
     - 4.959 / 4.944
     - 5.103 / 5.089
     - 5.012 / 5.000
     - 5.010 / 4.999
   * - Q, model / transistors
     - 4.12 / 4.16
     - 4.16 / 4.20
     - 4.02 / 4.05
     - 4.07 / 4.11
     - 3.84 / 3.88
   * - Input noise, model (uV rms)
     - 58.0
     - 71.3
     - 48.5
     - 45.6
     - 47.0

The README's results table gives the row on the extracted core from the whole sign-off run.
``signoff sim signoff/kokab.toml model --corner tt`` (extracted ota_core, other blocks
schematic) gave an error of
0.769 dB (transistors -73.13 dBc, model -73.25 dBc) on efdebc0 and the same 35 figures on
0c31e5d, the commit that gives each op-amp its own runs.
The model leaves out the trim banks' stray capacitance to ground and the op-amp's input
capacitance, which puts f0 0.3 % high and Q about 1 % low.

The worst IM3 across the band lies above f0, for tones near 6.5 and 7.5 MHz, where the op-amp
gain is lower and the products at 5.5 and 8.5 MHz still sit near the resonance. The
stretch row (-70 dBc across the band) is missed at every corner. Only the 3 and 4 MHz pair is
compared with transistors in CI. ``make im3-tones`` compares more pairs outside CI (Sweeps
outside CI).

Noise budget
------------

At tt (same run), referred to the input from 10 kHz to 5 MHz: A1 45.9 uV, Rin 20.3 uV, Rf
20.3 uV, R2 13.1 uV, A2 12.5 uV, RQ 10.2 uV and the trim banks' series resistance 0.4 uV,
58.0 uV in total. The noise bench on the transistors gives 59.8 uV at tt (schematic, same
commit). A1's own noise is most of the budget.

The k3 fit depends on the sweep range: sweeping to 0.477 V instead of 0.5 V moved k3 at tt
from 0.064 to 0.056 1/V^2, while the IM3 error at 3 and 4 MHz stayed within 1.6 dB.

Checks
------

The unit tests check the model against independent solutions:

- a nodal solve of both sides of the netlist, for the linear response and for A1's cubic
  product,
- the same nodal solve with each noise source placed in its own branch or op-amp input, one
  side at a time, for every term of the budget (with nonzero series resistance in both trim
  banks),
- a harmonic-balance solve of the whole biquad for one tone pair (``scipy.optimize``), which
  the fifth-order IM3 must match within 0.005 dB and whose tone compression it must match
  within 5 %.

Four slips that the earlier tests let through are kept as patches (A2's noise at A1's
output row and doubled, R2's noise at A1's virtual ground at half power, the C1 banks' series
resistance noise doubled, and the tone compression left out). A test applies each to a copy
and checks that the test written for it fails.
