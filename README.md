# VREF

VREF is a MOSFET-only voltage reference with a trimmable temperature slope. It is hard IP for the 3.3 V analog domain of an image sensor on IHP SG13G2, built from sg13_hv devices alone. A self-cascode generator makes a unit current I_u that tracks the sheet current of the NMOS device type. A 6-bit mirror DAC feeds K = code + 1 copies of it into a grounded MOS diode, so the diode runs at an inversion level set by the code alone. Its gate voltage is then linear in temperature, with a slope that goes from negative at low codes to positive at high codes, and the code is the temperature trim. A two-stage Miller buffer drives the gate voltage onto a 10 pF load.

```
 VDD ──┬──────────────┬─────────────────┬──────────────────────┐
       │              │                 │                      │
   vref_start ──► vref_gen ══ pbias ══► vref_kdac ──kout──┬──► vref_buf ──► VREF (10 pF)
                  (I_u)    │            D[5:0]            │      ▲
                           └══ nbias ═════════════════════┼══════┘
                                                     vref_diode
 VSS ─────────────────────────────────────────────────────┴──────────────────
```

The core (vref_gen, vref_kdac and vref_diode) is drawn and passes DRC and LVS on its own, but the rows of the whole circuit still run on the schematic. The behavioural model is still to come.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground |
| D0 to D5 | input | static trim code, D5 is the MSB, 3.3 V CMOS levels |
| VREF | output | buffered reference, 10 pF load, no DC load |

## Blocks

| Cell | Function |
|---|---|
| vref_gen | self-cascode (Oguey type) generator, 8 I_u reference branch for pbias, one I_u branch (nbias) for the buffer |
| vref_start | static start-up, a 32-device PMOS pull-up of about 0.1 uA and an injector on pbias |
| vref_kdac | 64 PMOS units steered to kout or to VSS by the code, each unit its own instance |
| vref_diode | grounded sg13_hv_nmos diode, 4 in series by 2 in parallel of the generator unit |
| vref_buf | PMOS-input two-stage Miller buffer, 4.5 pF cap_cmim with a triode MOS in series |
| vref_top | parent with the five instances, an I_u sense source and estimated wire loads |

cells/vref_kdac.spice is typed out by cells/vref_kdac.py (`make netlists`). The other cells are hand-written.

## Results

All figures are schematic figures from one run of `make test` (`signoff run signoff/vref.toml`) on the committed cells, over the corners tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C) and ff_hot (3.6 V, 105 C). Worst values are given. Nothing is extracted yet.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| function_tt, box TC after the 27 and 105 C trim | at most 150 ppm/C | 139.3 ppm/C | tt | met |
| function_corners | at most 150 ppm/C | 145.0 ppm/C | ss_cold | met |
| tc_trimmed, 20 mismatch samples at each corner | at most 150 ppm/C | 164.5 ppm/C, 9 of 60 samples above | ss_cold sample 6 | open |
| slope_negative, code 0 | at most -0.5 mV/C | -0.734 mV/C | ff_hot | met |
| slope_positive, code 63 | at least 0.5 mV/C | 1.287 mV/C | ff_hot | met |
| line_regulation, 2.7 to 3.6 V | at most 30 mV/V | 6.74 mV/V | ss_cold | met |
| supply_current, code 63 | at most 20 uA | 12.96 uA | tt | met |
| startup_fast_ramp, 10 us ramp, at -40 and 105 C | at most 1 % | 0.48 % | ss_cold, 105 C | met |
| startup_slow_ramp, 1 ms ramp, at -40 and 105 C | at most 1 % | 0.0056 % | ss_cold, -40 C | met |
| buffer_phase_margin, codes 0 and 63 | at least 55 deg | 76.6 deg | ff_hot | met |
| output_sigma, 30 samples, code 14 | at most 8 mV | 7.52 mV | tt | met |
| model_agreement | at most 3 mV | no model yet | | open |
| tc_trimmed_stretch (stretch) | at most 60 ppm/C | 164.5 ppm/C | ss_cold sample 6 | missed |
| line_regulation_stretch (stretch) | at most 10 mV/V | 6.74 mV/V | ss_cold | met |

At tt the trim picks code 14, where VREF is 0.952 V at 27 C. I_u is 108 nA at tt and 27 C. The planted fault that cuts the start-up injector is caught by startup_fast_ramp at every corner.

The open rows and the parts not built yet are listed in signoff/pending. The trimmed TC misses on some mismatch samples because the generator's current bends with temperature. The design failures note in doc/ gives the analysis under "TC after trim above 150 ppm/C on some samples", and the design review note lists the review findings with the runs that cover them.

## Sign-off

The project needs `signoff`, the sign-off command of this machine. `make test` runs the Python tests, then `signoff run signoff/vref.toml`, then prints the open items of signoff/pending. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list, which is the state of this first cut.

`make layout` draws the core into build/gds/vref_core.gds, and `signoff run signoff/vref_core.toml` then checks it (DRC, LVS, extraction and the core bench at the three corners). `make layout-png` renders doc/vref_core.png from it.

`make run` runs the trim bench at tt and prints the chosen code, VREF at 27 C, the box TC, the line regulation, the residual curvature at the chosen code and its slope step to the neighbouring codes.

The CI entry point is `.ci/run`. It installs pytest and numpy from PyPI (and make and patch from Debian where they are missing) and calls `make test`. A run of `.ci/run` on a clean clone with an empty HOME, after the mismatch bench moved to code 14, took 2 min 46 s on 8 cores (signoff itself 164 s), most of it the 63 trim runs and the 12 slow start-up runs. The figures in the table above are those of that run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the leaf cells and vref_top, SPICE |
| benches/ | ngspice decks and the trim command bench |
| vref/ | Python: the code-scan deck, ngspice output parsing, trim search, box TC, curvature fit and line regulation |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| layout/ | the KLayout script that draws vref_core, and the one that renders doc/vref_core.png |
| doc/ | design review table, design failures and the core's layout picture |
