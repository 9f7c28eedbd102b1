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

The whole CI run on a clean clone of commit 21e19d8 (`bash .ci/run` with an empty HOME, 28.6
minutes on 8 cores from the pip install to the last line, with no other simulation on the
machine) ended `SIGNOFF OPEN` for kokab, 40 of its 47 rows met and the 7 others all in
`signoff/pending`, and `SIGNOFF PASS` for ota_core; 210 tests passed. kokab's rows took 17.5
minutes and its two planted faults 4.9, because cmfb_sense_short runs the model bench at every
corner. That fault moved model_agreement to 3.9 to 20.7 dB at the five corners, against 3 dB
(ota_core extracted, same run). The run on e6aac6c took 22 minutes, before the
rows of our own added since (the loop and headroom rows, the crossing). The run on the
landing of commit 8c03d1a took 40 minutes. Since then the benches search the trim code only
around 5 MHz and run the two-tone transient at a 1 ns step, which gives the same codes and IM3
within 0.01 dB (`doc/failures.rst`). The drawn core covers 10,725 um2 (`ota_core.area_um2`,
from signoff's LVS in the run on 21e19d8), and its row gain_core, with the core extracted, is
39.0 dB at slow_hot and 42.0 to 44.8 dB at the other corners against 30 dB (same run;
`doc/layout.rst`).

<!-- results start -->
Figures from `signoff run signoff/kokab.toml` on commit 21e19d8, from the schematic netlist (each row's status says which). ota_core is extracted from its layout and the other blocks are schematic, and signoff calls a row schematic while any of its blocks is. A range is the spread over ramps, crossings or mismatch samples at that corner. Rows marked (own) are the project's own, outside the specification's.

| row | limit | tt | slow_hot | slow_cold | fast_cold | slow_cold_lowrc | status |
|---|---|---|---|---|---|---|---|
| function_tt | min -1.0 max 1.5 dB | 0.3463 | - | - | - | - | met on the schematic |
| function | min -1.0 max 1.5 dB | 0.3463 | 0.5244 | 0.5004 | 0.2206 | 0.2195 | met on the schematic |
| f0 | min 4.75 max 5.25 MHz | 4.918 | 4.941 | 5.087 | 4.998 | 4.996 | met on the schematic |
| q | min 3.2 max 4.8  | 4.174 | 4.217 | 4.052 | 4.117 | 3.881 | met on the schematic |
| gain_a1 | min 30 dB | 41.96 | 39.03 | 44.15 | 44.79 | 43.9 | met on the schematic |
| gain_a2 | min 30 dB | 41.95 | 39.03 | 44.13 | 44.78 | 43.89 | met on the schematic |
| pm_a1 | min 45 deg | 61.75 | 69.01 | 65.3 | 54.19 | 59.48 | met on the schematic |
| pm_a2 | min 45 deg | 57.59 | 63.88 | 60.92 | 50.94 | 55.57 | met on the schematic |
| pm_cmfb_a1 | min 45 deg | 72.82 | 66.31 | 69.61 | 75.32 | 69.4 | met on the schematic |
| pm_cmfb_a2 | min 45 deg | 81.02 | 70.28 | 74.41 | 85.8 | 74.43 | met on the schematic |
| pm_errn_a1 | min 45 deg | 66.71 | 64.38 | 58.13 | 69.78 | 56.88 | met on the schematic |
| pm_errp_a1 | min 45 deg | 66.93 | 70.78 | 67.92 | 65.12 | 68.3 | met on the schematic |
| pm_errn_a2 | min 45 deg | 66.7 | 64.46 | 58.18 | 69.79 | 56.86 | met on the schematic |
| pm_errp_a2 | min 45 deg | 66.93 | 70.77 | 67.95 | 65.1 | 68.34 | met on the schematic |
| startup_cm | max 10 mV | 1.713 | 2.671 | 1.872 | 1.378 | 1.906 | met on the schematic |
| startup_gate | max 10 mV | 1.197 | 0.1203 | 0.5294 | 2.083 | 0.1847 | met on the schematic |
| im3 | max -60 dBc | -73.13 | -62.06 | -71.74 | -79.44 | -71.65 | met on the schematic |
| im3_tone_low | min 0.38 Vppd | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | met on the schematic |
| im3_tone_high | max 0.42 Vppd | 0.4 | 0.4001 | 0.4 | 0.4 | 0.4 | met on the schematic |
| noise | max 60 uV rms | - | 73.24 | - | - | - | missed on the schematic, pending |
| offset_a1 | max 2 mV | 0.7357 | 0.8169 | 0.6716 | 0.6848 | 0.6861 | met on the schematic |
| offset_a2 | max 2 mV | 0.7072 | 0.7227 | 0.6949 | 0.6946 | 0.695 | met on the schematic |
| iq_spread | max 20 % | 3.454 to 15.27 | 2.46 to 11.43 | 3.917 to 13.49 | 4.496 to 18.67 | 3.845 to 13.3 | met on the schematic |
| iq_spread_stretch | max 10 % | 3.454 to 15.27 | 2.46 to 11.43 | 3.917 to 13.49 | 4.496 to 18.67 | 3.845 to 13.3 | missed on the schematic (stretch) |
| power | max 6 mW | 5.026 | - | - | - | - | met on the schematic |
| model_agreement | max 3 dB | 0.769 | 1.545 | 0.5153 | 0.5077 | 1.099 | met on the schematic |
| model_band_stretch | max -70 dBc | -61.46 | -48.77 | -60.11 | -68.1 | -60.73 | missed on the schematic (stretch) |
| startup_differential (own) | max 20 mV | 2.101e-08 to 2.15e-08 | 6.131e-08 to 9.048e-08 | 2.761e-08 to 4.117e-08 | 3.235e-08 to 3.288e-08 | 2.856e-08 to 2.927e-08 | met on the schematic |
| cm_step_recovery (own) | max 2000 ns | 804.4 | 1652 | 1121 | 378.9 | 1111 | met on the schematic |
| cm_step_ripple (own) | max 1 mV | 7.985e-06 | 6.196e-06 | 9.167e-06 | 8.467e-06 | 1.071e-05 | met on the schematic |
| pm_stage1_cm_a1 (own) | min 45 deg | 117.7 | 122.2 | 57.02 | 112 | 121.2 | met on the schematic |
| pm_stage1_cm_a2 (own) | min 45 deg | 118.1 | 125.7 | 42.19 | 111.3 | 93.09 | missed on the schematic, pending |
| pm_inputcm_a1 (own) | min 45 deg | 98.63 | 105.5 | 101.1 | 91.41 | 107.5 | met on the schematic |
| pm_inputcm_a2 (own) | min 45 deg | 98.13 | 105.6 | 101.3 | 90.88 | 107.6 | met on the schematic |
| pm_ref_a1 (own) | min 45 deg | 71.19 | 75.62 | 73.77 | 66.57 | 71.81 | met on the schematic |
| pm_ref_a2 (own) | min 45 deg | 71.21 | 75.62 | 73.8 | 66.6 | 71.83 | met on the schematic |
| im3_close_tones (own) | max -60 dBc | -68.8 | -57.44 | - | - | - | missed on the schematic, pending |
| im3_fast_hot_low (own) | max -60 dBc | - | - | - | -52.88 | - | missed on the schematic, pending |
| im3_tt_hot_low (own) | max -60 dBc | -58.29 | - | - | - | - | missed on the schematic, pending |
| headroom_slow_hot (own) | min 0 mV | - | -32 | - | - | - | missed on the schematic, pending |
| headroom_fast_hot_low (own) | min 0 mV | - | - | - | -62.18 | - | missed on the schematic, pending |
| pm_stage1_cm_a1_fast_hot_low (own) | min 45 deg | - | - | - | 112.1 | - | met on the schematic |
| pm_stage1_cm_a2_fast_hot_low (own) | min 45 deg | - | - | - | 110.9 | - | met on the schematic |
| pm_inputcm_a1_fast_hot_low (own) | min 45 deg | - | - | - | 101.1 | - | met on the schematic |
| pm_inputcm_a2_fast_hot_low (own) | min 45 deg | - | - | - | 100.7 | - | met on the schematic |
| pm_ref_a1_fast_hot_low (own) | min 45 deg | - | - | - | 72.41 | - | met on the schematic |
| pm_ref_a2_fast_hot_low (own) | min 45 deg | - | - | - | 72.42 | - | met on the schematic |
| startup_gate_fast_hot_low (own) | max 10 mV | - | - | - | 2.247 | - | met on the schematic |
| power_fast_hot_high (own) | max 6 mW | - | - | - | 5.757 | - | met on the schematic |

Mismatch-free quiescent currents of both op-amps (mismatch bench, the same run), the spread over the two sides and the two op-amps:

| corner | output NMOS (uA) | output PMOS (uA) | CMFB output-node sources (uA) |
|---|---|---|---|
| tt | 251.6 to 251.6 | 243.6 to 243.6 | 321.8 to 322.2 |
| slow_hot | 243.1 to 243.1 | 243 to 243 | 311.7 to 312.2 |
| slow_cold | 241.7 | 245.4 to 245.4 | 310.5 to 310.9 |
| fast_cold | 259.4 to 259.4 | 244.6 to 244.6 | 333.1 to 333.4 |
| slow_cold_lowrc | 242.5 to 242.5 | 243.6 to 243.6 | 313 to 313.5 |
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
| vcm | in | 0.6 V common-mode reference |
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
