# kokab

kokab is the first resonator of a continuous-time delta-sigma loop filter for an ultrasound
receive channel: a fully differential active-RC biquad (Tow-Thomas) with f0 = 5 MHz, Q = 4 and
unity DC gain, on IHP SG13G2 sg13_lv MOS, for 1.08 to 1.32 V and -40 to 85 C. Its two
op-amps use a regulated class-AB output stage, in which two error amplifiers hold the output
gate levels at references taken from replicas of the output devices. Every integrating
capacitor has a 4-bit trim bank set by static pins.

This is a first cut on transistors (schematic). The op-amp core is not drawn yet, and the
model of the op-amp is not built yet; both stand in `signoff/pending`.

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
  inp/inn -> input pair (ota_input) -> xp/xn -> level shifters (ota_shift) -> gn, gp -> class-AB pair -> outp/outn
          -> feedforward pair (ota_ff) -----------------------------------------------------------> outp/outn
  gn common mode -> error amplifier N (ota_erramp_n) -> controlled sources on gn    (against vrefn)
  gp common mode -> error amplifier P (ota_erramp_p) -> controlled sources on gp    (against vrefp)
  outp/outn common mode -> CMFB (ota_cmfb) -> output-node sources                   (against vcm)
  ibias -> bias tree and replicas (ota_bias) -> vrefn, vrefp, mirror references
  replica and reference drains -> ota_refamp (three) -> vrefn, vrefp, vbp           (against vcm)
```

## Results

Figures per corner from the whole `signoff run`. Status is signoff's own word; a missed row is
also listed in `signoff/pending` with its reason. The table is written by `doc/results.py`
from that run's `spec/values.csv` and `spec/table.md`.

<!-- results start -->
Figures from `signoff run signoff/kokab.toml` on commit 0727df4, all from the schematic. A range is the spread over ramps or mismatch samples at that corner.

| row | limit | tt | slow_hot | slow_cold | fast_cold | slow_cold_lowrc | status |
|---|---|---|---|---|---|---|---|
| function_tt | min -1.0 max 1.5 dB | 0.3274 | - | - | - | - | met on the schematic |
| function | min -1.0 max 1.5 dB | 0.3274 | 0.5029 | 0.486 | 0.2053 | 0.2 | met on the schematic |
| f0 | min 4.75 max 5.25 MHz | 5.057 | 4.886 | 5.032 | 4.952 | 4.93 | met on the schematic |
| q | min 3.2 max 4.8  | 3.684 | 3.605 | 3.65 | 3.743 | 3.513 | met on the schematic |
| gain_a1 | min 30 dB | 36.7 | 34.51 | 37.62 | 38.99 | 36.73 | met on the schematic |
| gain_a2 | min 30 dB | 36.69 | 34.51 | 37.61 | 38.98 | 36.73 | met on the schematic |
| pm_a1 | min 45 deg | 49.38 | 52.42 | 52.55 | 45.19 | 51.28 | met on the schematic |
| pm_a2 | min 45 deg | 46.48 | 48.91 | 49.38 | 42.99 | 48.29 | missed on the schematic, pending |
| pm_cmfb_a1 | min 45 deg | 95.56 | 171.5 | 81.28 | 94.95 | 161.3 | met on the schematic |
| pm_cmfb_a2 | min 45 deg | 86.09 | 156.9 | 69.81 | 86.95 | 155.4 | met on the schematic |
| pm_errn_a1 | min 45 deg | 87.19 | 89.23 | 87.52 | 84.13 | 88.2 | met on the schematic |
| pm_errp_a1 | min 45 deg | 87.46 | 88.24 | 86.81 | 86.32 | 87.68 | met on the schematic |
| pm_errn_a2 | min 45 deg | 87.16 | 89.22 | 87.52 | 84.07 | 88.19 | met on the schematic |
| pm_errp_a2 | min 45 deg | 87.45 | 88.25 | 86.82 | 86.3 | 87.7 | met on the schematic |
| startup_cm | max 10 mV | 2.161 | 3.3 | 2.087 | 1.69 | 551.8 to 551.9 | missed on the schematic, pending |
| startup_gate | max 10 mV | 3.048 | 6.969 | 1.99 | 5.801 | 404.8 to 404.9 | missed on the schematic, pending |
| im3 | max -60 dBc | -62.62 | -58.4 | -61.61 | -60.96 | -59.91 | missed on the schematic, pending |
| im3_tone_low | min 0.38 Vppd | 0.3999 | 0.3999 | 0.3999 | 0.3999 | 0.3999 | met on the schematic |
| im3_tone_high | max 0.42 Vppd | 0.4 | 0.4001 | 0.4001 | 0.4001 | 0.4001 | met on the schematic |
| noise | max 60 uV rms | - | 72.5 | - | - | - | missed on the schematic, pending |
| offset_a1 | max 2 mV | 1.322 | 1.33 | 1.375 | 1.33 | 1.386 | met on the schematic |
| offset_a2 | max 2 mV | 1.561 | 1.606 | 1.559 | 1.535 | 1.518 | met on the schematic |
| iq_spread | max 20 % | 4.119 to 14.69 | 2.952 to 13.61 | 3.337 to 17.99 | 4.441 to 16.34 | 3.446 to 17.25 | met on the schematic |
| iq_spread_stretch | max 10 % | 4.119 to 14.69 | 2.952 to 13.61 | 3.337 to 17.99 | 4.441 to 16.34 | 3.446 to 17.25 | missed on the schematic (stretch) |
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
matplotlib and pytest.

| make target | what it does |
|---|---|
| `make tables` | gm/ID and fT tables from ngspice (`tables/`) |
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
above. Cell `ota_core` gained the ports vcm and vtail against the plan: the start-up pair
beside the input pair is gated by vcm, and both tails take their gate from a reference that
follows the input common mode (see `doc/failures.rst`).

## Documents

- `doc/sizing.rst`: operating points from the gm/ID tables, headroom checks.
- `doc/design_review.rst`: the design review's findings and what covers each.
- `doc/porting.rst`: changes from the published 1.8 V design.
- `doc/failures.rst`: design failures, their causes and fixes, and attempts at unmet rows.
- `doc/sweeps.rst`: sweeps run outside CI.

![LP response](doc/lp_response.png)
![Two-tone spectrum](doc/im3_spectrum.png)
