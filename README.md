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

The design is at schematic level. Nothing is drawn yet, and the behavioural model is still to come.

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
| vref_gen | self-cascode (Oguey type) generator, 4 I_u reference branch for pbias, one I_u branch (nbias) for the buffer |
| vref_start | static start-up, a 32-device PMOS pull-up of about 0.1 uA and an injector on pbias |
| vref_kdac | 64 PMOS units steered to kout or to VSS by the code, each unit its own instance |
| vref_diode | grounded sg13_hv_nmos diode, 4 in series by 2 in parallel of the generator unit |
| vref_buf | PMOS-input two-stage Miller buffer, 4.5 pF cap_cmim with a triode MOS in series |
| vref_top | parent with the five instances, an I_u sense source and estimated wire loads |

cells/vref_kdac.spice is typed out by cells/vref_kdac.py (`make netlists`). The other cells are hand-written.

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command of this machine. `make test` runs the Python tests, then `signoff run signoff/vref.toml`, then prints the open items of signoff/pending. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list, which is the state of this first cut.

`make run` runs the trim bench at tt and prints the chosen code, VREF at 27 C and the box TC.

The CI entry point is `.ci/run`. It installs pytest and numpy from PyPI (and make and patch from Debian where they are missing) and calls `make test`. CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the leaf cells and vref_top, SPICE |
| benches/ | ngspice decks and the trim command bench |
| vref/ | Python: ngspice output parsing, trim search, box TC and line regulation |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review table and design failures |
