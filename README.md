# kokab

kokab is the first resonator of a continuous-time delta-sigma loop filter for an ultrasound
receive channel: a fully differential active-RC biquad (Tow-Thomas) with f0 = 5 MHz, Q = 4 and
unity DC gain, on IHP SG13G2 sg13_lv MOS, for 1.08 to 1.32 V and -40 to 85 C. Its two
op-amps use a regulated class-AB output stage, in which two error amplifiers hold the output
gate levels at references taken from replicas of the output devices. Every integrating
capacitor has a 4-bit trim bank set by static pins.

Each op-amp has its own core (the signal path's transistors): `ota_core` in A1, with a
low-noise first stage, and `ota_core_a2` in A2. One gdstk script draws both, and every
biquad bench simulates both as extracted from their layouts (`doc/layout.rst`). The other
blocks are schematic. A Python model of the op-amp (`kokab/model.py`) closes the biquad's
loop for IM3 against tone frequency and the noise budget, with its parameters from block runs
that its own bench makes at each corner. The datasheet is `doc/datasheet.rst`.

kokab has no clocked logic, since the trim pins are static, so there is no logic bench,
OpenROAD flow or logic fault.

## Block diagram

```
                   RQ, C1 (trim bank)                        C2 (trim bank)
                  +------||------+                          +------||------+
  inp --Rin--+----|-            |-+---- bpp ---R2----+------|-            |-+---- lpp
             |    |      A1     | |                  |      |      A2     | |
  inn --Rin--+----|+            |-+---- bpn ---R2----+------|+            |-+---- lpn
             |    +--------------+                          +--------------+
             +---------- Rf, crossed from lpn / lpp --------------------------+

  op-amp (ota for A1, ota_a2 for A2):
  inp/inn -> cascoded input pair (ota_input, ota_input_a2) -> xp/xn -> level shifters (ota_shift) -> gn, gp -> class-AB pair -> outp/outn
          -> feedforward pair (ota_ff) -----------------------------------------------------------> outp/outn
  gn common mode -> error amplifier N (ota_erramp_n) -> controlled sources on gn    (against vrefn)
  gp common mode -> error amplifier P (ota_erramp_p) -> controlled sources on gp    (against vrefp)
  xp/xn common mode -> amplifier (ota_input_cm) -> load gates, held by ota_input_hold(_a1) (against 0.55 of the room above the tail)
  outp/outn common mode -> CMFB (ota_cmfb) -> output-node sources                   (against vcm)
  ibias -> bias tree and replicas (ota_bias) -> vrefn, vrefp, mirror references
  replica and reference drains -> ota_refamp (three) -> vrefn, vrefp, vbp           (against vcm)
```

## Results

Figures per corner from the whole `signoff run`. Status is signoff's own word; a missed row is
also listed in `signoff/pending` with its reason. The table is written by `doc/results.py`
from that run's `spec/values.csv` and `spec/table.md` (`PYTHONPATH=. python3 doc/results.py COMMIT`).

Two benches show at every corner that no loop oscillates, because the function, AC and
mismatch benches start from an operating point, where an unstable loop can rest. The
cmstep bench dips vcm by 200 mV from 1 to 2 us, which drives both common-mode loops and the
gate loops out of their small-signal range. It reads the time from the return until the
output common mode stays within 10 mV of vcm, and the error and ripple from 11 to 12 us, the
last 1 us of the run. The startup bench ramps the supply from 0 and reads the common mode,
the gate levels and the differential output over its last 1 us. Both decks print the largest
time step over the windows they read, and print no figure when it is above 2 ns. The stability bench gives the margin of every loop at every crossing of
|T| = 1 and the gain margin at every -180 degree crossing. Its loops include the first
stage's common-mode loop, broken in phase at xp and xn between the core and every cell that
reads them, the input common-mode sensor's loop and the three reference loops of each
op-amp, each with a row of our own. The im3 bench also prints the smallest Vds - Vdsat over
its two-tone run of the first stage's pairs, cascodes and tails and the feedforward pairs
and tails (headroom rows at slow_hot and at ff, 85 C, 1.08 V; the device headroom note,
`doc/headroom.rst`, lists every device).

The whole CI run on a clean clone of commit 521c099 (`bash .ci/run` with an empty HOME, 24.4
minutes on 8 cores from the apt and pip installs to the last line, with one other ngspice run,
`make im3-tones`, on the machine for its first minutes) ended `SIGNOFF OPEN` for kokab, 43
of its 47 rows met and the 4 others all in `signoff/pending`, and `SIGNOFF PASS` for ota_core
and ota_core_a2; 210 tests passed. kokab's rows took 17.4 minutes and its two planted faults
5.5, because cmfb_sense_short runs the model bench at every corner. That fault moved
model_agreement to 2.7 to 10.8 dB at the five corners, four of them above 3 dB (both cores
extracted, same run). A1's core covers 11,254 um2 and A2's 10,725 um2 (`ota_core.area_um2`
and `ota_core_a2.area_um2`, from signoff's LVS in the same run). The rows gain_core and
gain_core_a2, each with its core extracted, are 35.1 and 38.2 dB at slow_hot and 37.8 to
41.0 and 40.5 to 43.0 dB at the other corners against 30 dB (same run; `doc/layout.rst`).

<!-- results start -->
Figures from `signoff run signoff/kokab.toml` on commit 521c099, from the schematic netlist (each row's status says which). ota_core and ota_core_a2 are extracted from their layouts and the other blocks are schematic, and signoff calls a row schematic while any of its blocks is. A range is the spread over ramps, crossings or mismatch samples at that corner. Rows marked (own) are the project's own, outside the specification's.

| row | limit | tt | slow_hot | slow_cold | fast_cold | slow_cold_lowrc | status |
|---|---|---|---|---|---|---|---|
| function_tt | min -1.0 max 1.5 dB | 0.3481 | - | - | - | - | met on the schematic |
| function | min -1.0 max 1.5 dB | 0.3481 | 0.53 | 0.5033 | 0.2205 | 0.2197 | met on the schematic |
| f0 | min 4.75 max 5.25 MHz | 5.077 | 4.905 | 5.059 | 4.975 | 4.975 | met on the schematic |
| q | min 3.2 max 4.8  | 4.406 | 4.517 | 4.221 | 4.257 | 4.022 | met on the schematic |
| gain_a1 | min 30 dB | 37.81 | 35.12 | 39.78 | 40.95 | 40.38 | met on the schematic |
| gain_a2 | min 30 dB | 40.46 | 38.16 | 42.61 | 43 | 42.38 | met on the schematic |
| pm_a1 | min 45 deg | 86.36 | 92.54 | 86.92 | 76.96 | 81.92 | met on the schematic |
| pm_a2 | min 45 deg | 67.4 | 73.17 | 69.08 | 58.77 | 63.62 | met on the schematic |
| pm_cmfb_a1 | min 45 deg | 75.25 | 75.33 | 76.73 | 77.47 | 77.13 | met on the schematic |
| pm_cmfb_a2 | min 45 deg | 82.53 | 81.86 | 83.43 | 85.22 | 84.25 | met on the schematic |
| pm_errn_a1 | min 45 deg | 62.87 | 60.79 | 54.56 | 67.86 | 53.61 | met on the schematic |
| pm_errp_a1 | min 45 deg | 69.91 | 75.81 | 73.26 | 67.86 | 75.22 | met on the schematic |
| pm_errn_a2 | min 45 deg | 63.35 | 61.6 | 55.37 | 68.16 | 54.67 | met on the schematic |
| pm_errp_a2 | min 45 deg | 70.44 | 76 | 73.46 | 68.36 | 75.74 | met on the schematic |
| startup_cm | max 10 mV | 1.547 | 2.31 | 1.52 | 1.272 | 1.615 | met on the schematic |
| startup_gate | max 10 mV | 2.508 | 1.683 | 1.326 to 1.326 | 3.153 to 3.153 | 1.035 | met on the schematic |
| im3 | max -60 dBc | -71.69 | -61.81 | -69.27 | -77.69 | -69.45 | met on the schematic |
| im3_tone_low | min 0.38 Vppd | 0.4 | 0.4001 | 0.4 | 0.4 | 0.4 | met on the schematic |
| im3_tone_high | max 0.42 Vppd | 0.4 | 0.4001 | 0.4 | 0.4 | 0.4001 | met on the schematic |
| noise | max 60 uV rms | - | 58.14 | - | - | - | met on the schematic |
| offset_a1 | max 2 mV | 0.5712 | 0.5849 | 0.5633 | 0.5615 | 0.5683 | met on the schematic |
| offset_a2 | max 2 mV | 0.7847 | 0.8141 | 0.7341 | 0.7518 | 0.7384 | met on the schematic |
| iq_spread | max 20 % | 4.33 to 13.06 | 3.6 to 12.03 | 4.767 to 14.74 | 5.038 to 15.98 | 4.774 to 14.26 | met on the schematic |
| iq_spread_stretch | max 10 % | 4.33 to 13.06 | 3.6 to 12.03 | 4.767 to 14.74 | 5.038 to 15.98 | 4.774 to 14.26 | missed on the schematic (stretch) |
| power | max 6 mW | 5.174 | - | - | - | - | met on the schematic |
| model_agreement | max 3 dB | 1.247 | 1.465 | 0.5693 | 0.9613 | 1.155 | met on the schematic |
| model_band_stretch | max -70 dBc | -57.15 | -46.4 | -56.35 | -64.63 | -57.55 | missed on the schematic (stretch) |
| startup_differential (own) | max 20 mV | 3.164e-08 to 6.959e-08 | 7.396e-08 to 8.202e-08 | 1.893e-08 to 3.634e-08 | 3.179e-08 to 3.534e-08 | 1.659e-08 to 3.134e-08 | met on the schematic |
| cm_step_recovery (own) | max 2000 ns | 455.2 | 656.2 | 836.2 | 329.5 | 714 | met on the schematic |
| cm_step_ripple (own) | max 1 mV | 0.0004362 | 0.001084 | 4.065e-05 | 0.0001118 | 0.0001275 | met on the schematic |
| pm_stage1_cm_a1 (own) | min 45 deg | 108.3 | 109.7 | 113.5 | 104.2 | 110.5 | met on the schematic |
| pm_stage1_cm_a2 (own) | min 45 deg | 108.2 | 111.4 | 114.2 | 103 | 110.6 | met on the schematic |
| pm_inputcm_a1 (own) | min 45 deg | 101.9 | 106.3 | 102.2 | 98.6 | 108 | met on the schematic |
| pm_inputcm_a2 (own) | min 45 deg | 95.51 | 101.1 | 96.03 | 90.54 | 100.5 | met on the schematic |
| pm_ref_a1 (own) | min 45 deg | 71.34 | 75.73 | 73.91 | 66.7 | 71.99 | met on the schematic |
| pm_ref_a2 (own) | min 45 deg | 71.37 | 75.72 | 73.98 | 66.72 | 72.05 | met on the schematic |
| im3_close_tones (own) | max -60 dBc | -67.19 | -56.67 | - | - | - | missed on the schematic, pending |
| im3_fast_hot_low (own) | max -60 dBc | - | - | - | -55.13 | - | missed on the schematic, pending |
| im3_tt_hot_low (own) | max -60 dBc | -59.55 | - | - | - | - | missed on the schematic, pending |
| headroom_slow_hot (own) | min 0 mV | - | 10.54 | - | - | - | met on the schematic |
| headroom_fast_hot_low (own) | min 0 mV | - | - | - | -43.78 | - | missed on the schematic, pending |
| pm_stage1_cm_a1_fast_hot_low (own) | min 45 deg | - | - | - | 103.2 | - | met on the schematic |
| pm_stage1_cm_a2_fast_hot_low (own) | min 45 deg | - | - | - | 103.8 | - | met on the schematic |
| pm_inputcm_a1_fast_hot_low (own) | min 45 deg | - | - | - | 105.7 | - | met on the schematic |
| pm_inputcm_a2_fast_hot_low (own) | min 45 deg | - | - | - | 98.85 | - | met on the schematic |
| pm_ref_a1_fast_hot_low (own) | min 45 deg | - | - | - | 72.59 | - | met on the schematic |
| pm_ref_a2_fast_hot_low (own) | min 45 deg | - | - | - | 72.63 | - | met on the schematic |
| startup_gate_fast_hot_low (own) | max 10 mV | - | - | - | 4.172 | - | met on the schematic |
| power_fast_hot_high (own) | max 6 mW | - | - | - | 5.875 | - | met on the schematic |

Mismatch-free quiescent currents of both op-amps (mismatch bench, the same run), the spread over the two sides and the two op-amps:

| corner | output NMOS (uA) | output PMOS (uA) | CMFB output-node sources (uA) |
|---|---|---|---|
| tt | 248.4 to 248.7 | 238.2 to 238.6 | 310 to 310.4 |
| slow_hot | 240 to 240.4 | 238.7 to 239.4 | 294.6 to 295.2 |
| slow_cold | 239.6 to 239.8 | 243 to 243.4 | 284.7 to 284.8 |
| fast_cold | 256.2 to 256.5 | 238.1 to 238.4 | 322.7 to 323 |
| slow_cold_lowrc | 241.1 to 241.4 | 240.8 to 241.3 | 291.4 to 291.8 |
<!-- results end -->

## Set-up

The main job (installs what it uses, then the tests and the whole sign-off):

    bash .ci/run

The tests alone:

    make setup && make test

## Tools

`signoff` is a required tool. It runs the benches at every locked corner and judges each
figure against the specification's limits in `signoff/kokab.limits.toml` (a locked copy).
Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure
stands in `signoff/pending`.

Also used: ngspice with the IHP SG13G2 models under `$PDK_ROOT`, Python 3 with numpy, scipy,
matplotlib, pytest and gdstk, and KLayout's Python module with the kit's PCells for the
layout.

| make target | what it does |
|---|---|
| `make tables` | gm/ID and fT tables from ngspice (`tables/`) |
| `make layout` | `build/gds/ota_core.gds` and its picture `doc/ota_core_layout.png` |
| `make rules` | our own LU.b and wide-line spacing checks on that GDS |
| `make bench BENCH=trim CORNER=tt` | one bench at one corner |
| `make signoff` | the whole sign-off run |
| `make test` | the measurement code's tests |
| `make datasheet COMMIT=abc1234` | the datasheet's table and plots, after a sign-off run on that commit |
| `make headroom` | the device headroom note, from the built cells and the extracted core |
| `make trim-bank CORNER=slow_cold_lowrc` | trim bank switch check, outside CI |
| `make sweep-codes`, `make crossings`, `make im3-tones` | sweeps outside CI, recorded in `doc/sweeps.rst` |

## Ports

Cell `kokab`:

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | differential input, common mode 0.6 V |
| lpp, lpn | out | low-pass output, the resonator's output |
| bpp, bpn | out | band-pass output |
| vcm | in | 0.6 V common-mode reference. It must reach 0.6 V no later than the supply reaches 1.08 V, because while vcm is well below 0.6 V the output common mode relaxes rail to rail. |
| ibias1, ibias2 | in | 20 uA reference current into each op-amp's bias tree, sunk to vss |
| trim3 .. trim0 | in | static trim code, 0 or vdd, shared by all four banks |

Cell `ota` (both op-amps): vdd, vss, inp, inn, outp, outn, vcm, ibias, as in the table
above. Cell `ota_core` holds only the signal path's transistors, so it has more ports than
the plan gave it:

| port | description |
|---|---|
| ffp, ffn | feedforward gates, tied to inp and inn in `ota` |
| vcm | gate of the start-up pair beside the input pair |
| vtail | gate of both tails, from a reference that follows the input common mode |
| vload | gates of the first-stage loads, on the resistive mean of xp and xn (`ota_input_hold`) |
| vcasc | gates of the input-pair cascodes (`ota_input_cm`) |
| tail | the input pair's tail node, where the cascode bias chain ends |

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/model.rst`: the op-amp model, its parameters, its agreement and the noise budget.
- `doc/sizing.rst`: operating points from the gm/ID tables, headroom checks.
- `doc/headroom.rst`: every device's Vds - Vdsat at slow_hot and at ff, 85 C, 1.08 V, written by `make headroom`.
- `doc/layout.rst`: the drawn op-amp core, its checks and its extracted figures.
- `doc/design_review.rst`: the design review's findings and what covers each.
- `doc/porting.rst`: changes from the published 1.8 V design.
- `doc/failures.rst`: design failures, their causes and fixes, and attempts at unmet rows.
- `doc/sweeps.rst`: sweeps run outside CI.

![LP response at every corner](doc/datasheet_lp.png)
![IM3 against tone frequency](doc/datasheet_im3.png)
