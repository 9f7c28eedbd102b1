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
  gn common mode -> error amplifier N (ota_erramp_n) -> controlled sinks on gn      (against vrefn)
  gp common mode -> error amplifier P (ota_erramp_p) -> controlled sources on gp    (against vrefp)
  outp/outn common mode -> CMFB (ota_cmfb) -> output-node sources                   (against vcm)
  ibias -> bias tree and replicas (ota_bias) -> vrefn, vrefp, mirror references
```

## Results

Figures per corner from the whole `signoff run`. Status is signoff's own word; a missed row is
also listed in `signoff/pending` with its reason. The table is written by `doc/results.py`
from that run's `spec/values.csv` and `spec/table.md`.

<!-- results start -->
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
