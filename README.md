# kokab

kokab is the first resonator of a continuous-time delta-sigma loop filter for an ultrasound
receive channel: a fully differential active-RC biquad (Tow-Thomas) with f0 = 5 MHz, Q = 4 and
unity DC gain, on IHP SG13G2 sg13_lv MOS, for 1.08 to 1.32 V and -40 to 85 C. Its two
op-amps use a regulated class-AB output stage, in which two error amplifiers hold the output
gate levels at references taken from replicas of the output devices. Every integrating
capacitor has a 4-bit trim bank set by static pins.

The op-amp core `ota_core` (the signal path's transistors) is drawn by a gdstk script and
every biquad bench simulates it as extracted from its layout (`doc/layout.rst`). The other
blocks are schematic. The op-amp model and the datasheet are not built yet and stand in
`signoff/pending`, with the rows still missed.

## Block diagram

```
                   RQ, C1 (trim bank)                        C2 (trim bank)
                  +------||------+                          +------||------+
  inp --Rin--+----|-            |-+---- bpp ---R2----+------|-            |-+---- lpp
             |    |      A1     | |                  |      |      A2     | |
  inn --Rin--+----|+            |-+---- bpn ---R2----+------|+            |-+---- lpn
             |    +--------------+                          +--------------+
             +---------- Rf, crossed from lpn / lpp --------------------------+

  op-amp (ota):
  inp/inn -> cascoded input pair (ota_input) -> xp/xn -> level shifters (ota_shift) -> gn, gp -> class-AB pair -> outp/outn
          -> feedforward pair (ota_ff) -----------------------------------------------------------> outp/outn
  gn common mode -> error amplifier N (ota_erramp_n) -> controlled sources on gn    (against vrefn)
  gp common mode -> error amplifier P (ota_erramp_p) -> controlled sources on gp    (against vrefp)
  xp/xn common mode -> amplifier (ota_input_cm) -> load gates, held by ota_input_hold (against the mean of vrefn, vrefp)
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
cmstep bench dips vcm by 200 mV for 1 us, which drives both common-mode loops and the gate
loops out of their small-signal range, and reads the output common mode over the last 1 us
of 11 us at a step of 2 ns or less. The startup bench ramps the supply from 0 and reads the
common mode, the gate levels and the differential output over its last 1 us, also at a step
of 2 ns or less. The stability bench gives the margin of every loop at every crossing of
|T| = 1 and the gain margin at every -180 degree crossing.

<!-- results start -->
Figures from `signoff run signoff/kokab.toml` on commit 6bec874, with ota_core extracted from its layout and the other blocks from their schematics. A range is the spread over ramps or mismatch samples at that corner.

| row | limit | tt | slow_hot | slow_cold | fast_cold | slow_cold_lowrc | status |
|---|---|---|---|---|---|---|---|
| function_tt | min -1.0 max 1.5 dB | 0.3281 | - | - | - | - | met on the schematic |
| function | min -1.0 max 1.5 dB | 0.3281 | 0.5039 | 0.4867 | 0.2056 | 0.2005 | met on the schematic |
| f0 | min 4.75 max 5.25 MHz | 5.053 | 4.882 | 5.028 | 4.95 | 4.927 | met on the schematic |
| q | min 3.2 max 4.8  | 3.697 | 3.621 | 3.661 | 3.753 | 3.525 | met on the schematic |
| gain_a1 | min 30 dB | 36.66 | 34.46 | 37.58 | 38.96 | 36.7 | met on the schematic |
| gain_a2 | min 30 dB | 36.66 | 34.47 | 37.58 | 38.95 | 36.7 | met on the schematic |
| pm_a1 | min 45 deg | 50.65 | 53.65 | 53.74 | 46.47 | 52.63 | met on the schematic |
| pm_a2 | min 45 deg | 47.69 | 50.07 | 50.53 | 44.21 | 49.57 | missed on the schematic, pending |
| pm_cmfb_a1 | min 45 deg | 86.36 | 175.1 | 73.83 | 84.8 | 163.9 | met on the schematic |
| pm_cmfb_a2 | min 45 deg | 75.73 | 156.9 | 60.14 | 75.87 | 155 | met on the schematic |
| pm_errn_a1 | min 45 deg | 87.2 | 89.22 | 87.52 | 84.15 | 88.19 | met on the schematic |
| pm_errp_a1 | min 45 deg | 87.47 | 88.25 | 86.82 | 86.34 | 87.7 | met on the schematic |
| pm_errn_a2 | min 45 deg | 87.17 | 89.22 | 87.52 | 84.08 | 88.18 | met on the schematic |
| pm_errp_a2 | min 45 deg | 87.46 | 88.26 | 86.84 | 86.32 | 87.71 | met on the schematic |
| startup_cm | max 10 mV | - | - | - | - | - | not measured, pending |
| startup_gate | max 10 mV | - | - | - | - | - | not measured, pending |
| im3 | max -60 dBc | -62.56 | -58.3 | -61.54 | -60.91 | -59.85 | missed on the schematic, pending |
| im3_tone_low | min 0.38 Vppd | 0.3999 | 0.3999 | 0.3999 | 0.3999 | 0.3999 | met on the schematic |
| im3_tone_high | max 0.42 Vppd | 0.4001 | 0.4001 | 0.4001 | 0.4001 | 0.4001 | met on the schematic |
| noise | max 60 uV rms | - | 72.54 | - | - | - | missed on the schematic, pending |
| offset_a1 | max 2 mV | 1.543 | 1.497 | 1.493 | 1.578 | 1.467 | met on the schematic |
| offset_a2 | max 2 mV | 1.242 | 1.237 | 1.243 | 1.251 | 1.227 | met on the schematic |
| iq_spread | max 20 % | 5.284 to 20.31 | 4.657 to 19.49 | 6.79 to 24.16 | 6.406 to 21.87 | 6.695 to 23.76 | missed on the schematic, pending |
| iq_spread_stretch | max 10 % | 5.284 to 20.31 | 4.657 to 19.49 | 6.79 to 24.16 | 6.406 to 21.87 | 6.695 to 23.76 | missed on the schematic (stretch) |
| power | max 6 mW | 4.662 | - | - | - | - | met on the schematic |
| model_agreement | max 3 dB | - | - | - | - | - | not measured, pending |
| model_band_stretch | max -70 dBc | - | - | - | - | - | not measured (stretch) |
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
| `make plots` | the datasheet plots, after a sign-off run |
| `make trim-bank CORNER=slow_cold_lowrc` | trim bank switch check, outside CI |
| `make sweep-codes`, `make crossings` | sweeps outside CI, recorded in `doc/sweeps.rst` |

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

- `doc/sizing.rst`: operating points from the gm/ID tables, headroom checks.
- `doc/layout.rst`: the drawn op-amp core, its checks and its extracted figures.
- `doc/design_review.rst`: the design review's findings and what covers each.
- `doc/porting.rst`: changes from the published 1.8 V design.
- `doc/failures.rst`: design failures, their causes and fixes, and attempts at unmet rows.
- `doc/sweeps.rst`: sweeps run outside CI.

![LP response](doc/lp_response.png)
![Two-tone spectrum](doc/im3_spectrum.png)
