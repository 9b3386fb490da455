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
           └──────────────── vref_core (drawn) ───────────┘
```

The generator, the K mirror DAC and the diode are drawn as one cell, vref_core, because their common-centroid arrays interleave devices of all three. Every bench simulates its extracted netlist (capacitance only). vref_start and vref_buf are schematics with estimated wire loads to the core. model/vref.va is the behavioural model for chip-level runs. The [datasheet](doc/datasheet.md) gives the electrical characteristics over the corners, the trim procedure, the model and the typical curves.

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
| vref_core | the drawn leaf: vref_gen, vref_kdac and vref_diode as subcircuits |
| vref_gen | self-cascode (Oguey type) generator with a cascode on M2, an 8-unit reference for pbias, a 4-unit M3 branch and one I_u branch (nbias) for the buffer |
| vref_start | static start-up, a 32-device PMOS pull-up of about 0.1 uA and an injector on pbias |
| vref_kdac | 64 PMOS units (W 1 um, L 16 um) steered to kout or to VSS by the code, each unit its own instance |
| vref_diode | grounded sg13_hv_nmos diode, 4 in series by 2 in parallel of the generator unit |
| vref_buf | PMOS-input two-stage Miller buffer, 4.5 pF cap_cmim with a triode MOS in series |
| vref_top | parent with the three leaves, an I_u sense source and estimated wire loads between them |

cells/vref_kdac.spice is typed out by cells/vref_kdac.py (`make netlists`). The other cells are hand-written.

## Layout

![vref_core](doc/vref_core.png)

layout/vref_core.py draws vref_core from the kit's nmosHV and pmosHV cells (`make layout`, into build/gds/vref_core.gds). The lower array holds the 151 NMOS unit fingers of M1 to M4, M2's cascode, the release device and the diode in a common-centroid pattern with a dummy ring and four inner substrate tie strips in mirror pairs. The upper array holds the 85 PMOS units of the generator's mirror and the K array, each bit point-symmetric about the centre, in one NWell with a dummy ring. The steering switches and inverters sit above it, with the code pins on the top edge and pbias, st, nbias and kout on the right edge. The cell is 177.8 um by 188.5 um, 33512 um2. The picture is rendered by layout/vref_core_png.py (`make layout-png`).

layout/rules.py measures two of the kit's rules on the built GDS, in addition to the kit's DRC deck: every part of an N+ area outside a well within 20 um of a substrate tie (LU.b), and the space beside a wide line on Metal1 to Metal5 and TopMetal2. It exits 1 on a violation and 2 on a file it can't read. Small layouts drawn to check the script, run once through the kit's own deck (run_drc.py) outside CI, showed that deck missing two wide lines facing each other, a notch in a wide line, and an N+ area whose far corner lay 21.2 um from a tie, each of which the script reports. The farthest N+ point of the core is 12.05 um from a tie.

## Results

The figures come from one run of `.ci/run` on a clean clone of commit 9ac5dbe (`make run`, then `make test`); the runs of commits 042ac10 and c61d73c, before the part's own curvature estimate, gave the same figures to the digits given here for every row but the centred trim's, and the run of commit 1576a31, before the cheaper code scan, the same again. The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C) and ff_hot (3.6 V, 105 C). Worst values are given. "Extracted" means that the core was simulated from its extracted netlist, with vref_start and vref_buf as schematics. "Model" means the Verilog-A model against that same netlist.

| Row | Limit | Result | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, box TC after the 27 and 105 C trim | at most 150 ppm/C | 44.0 ppm/C | tt | extracted | met |
| function_corners | at most 150 ppm/C | 64.2 ppm/C | ss_cold | extracted | met |
| tc_trimmed, 20 mismatch samples at each corner | at most 150 ppm/C | 68.9 ppm/C | ss_cold sample 11 | extracted | met |
| slope_negative, code 0 | at most -0.5 mV/C | -0.826 mV/C | ff_hot | extracted | met |
| slope_positive, code 63 | at least 0.5 mV/C | 0.885 mV/C | ff_hot | extracted | met |
| line_regulation, 2.7 to 3.6 V | at most 30 mV/V | 1.37 mV/V | ss_cold | extracted | met |
| supply_current, code 63 | at most 20 uA | 16.54 uA | tt | extracted | met |
| startup_fast_ramp, 10 us ramp, at -40 and 105 C | at most 1 % | 0.284 % | ss_cold, -40 C | extracted | met |
| startup_slow_ramp, 1 ms ramp, at -40 and 105 C | at most 1 % | 0.0027 % | ss_cold, -40 C | extracted | met |
| buffer_phase_margin, codes 0 and 63 | at least 55 deg | 78.8 deg | ff_hot | extracted | met |
| output_sigma, 30 samples, code 19 | at most 8 mV | 2.89 mV | tt | extracted | met |
| model_agreement, codes 0, zero slope and 63 | at most 3 mV | 1.12 mV | ss_cold | model | met |
| zero_slope_code (the project's own) | 16 to 22 | 19 | every corner | model fit | met |
| supply_slope, largest local slope from 2.7 to 3.6 V (the project's own) | at most 5 mV/V | 2.58 mV/V | ss_cold | extracted | met |
| tc_centred, centred trim on the part's own curvature, 20 samples at each corner (the project's own) | at most 60 ppm/C | 38.6 ppm/C | ss_cold sample 9 | extracted | met |
| curvature_estimate, error of the part's estimated curvature, 20 samples at each corner (the project's own) | at most 0.3 uV/C2 | 0.092 uV/C2 | ss_cold sample 11 | extracted | met |
| tc_trimmed_stretch (stretch) | at most 60 ppm/C | 68.9 ppm/C | ss_cold sample 11 | extracted | missed on 7 of 63 |
| line_regulation_stretch (stretch) | at most 10 mV/V | 1.37 mV/V | ss_cold | extracted | met |
| curvature_trimmed (stretch, the project's own) | within 0.4 uV/C2 | -0.91 uV/C2 | ss_cold sample 16 | extracted | missed on 45 of 63 |
| tc_centred_stretch (stretch, the project's own) | at most 40 ppm/C | 38.6 ppm/C | ss_cold sample 9 | extracted | met |
| curvature_estimate_stretch (stretch, the project's own) | at most 0.1 uV/C2 | 0.092 uV/C2 | ss_cold sample 11 | extracted | met |

At tt the trim picks code 19, where VREF is 1.0585 V at 27 C, the quadratic term left at that code is -0.59 uV/C2 and the slope step to the neighbouring codes is 0.029 mV/C. The centred trim picks code 18 at tt, where the part's estimated quadratic term is -0.596 uV/C2 against -0.593 measured. I_u is 135 nA at tt and 27 C. Over the 63 trim runs the least-slope trim gives 14.2 to 68.9 ppm/C and the centred trim 9.9 to 38.6 ppm/C (16.7 to 44.2 ppm/C when it centred on the typical table). Three planted faults are each caught. Cutting the start-up injector fails startup_fast_ramp at every corner. Exchanging the K array's pins d4 and d5 on its instance in vref_core, which the layout script draws alike so that LVS still matches, moves the zero-slope code and fails zero_slope_code. Exchanging the drains of an M1 finger and a diode finger in the layout script fails LVS in the vref_core configuration.

The local slope of VREF against the supply is 2.1 to 2.6 mV/V at worst over the three corners, against 8.3 to 9.7 mV/V near 3.6 V before M2 of the generator had its cascode. M2's drain had followed the supply, and its barrier lowering and impact ionisation, amplified by the generator's loop, raised I_u with the supply (design failures note, "Supply slope rising to 9 mV/V near 3.6 V"). The cascode and one unit less in each M1 device also lowered the bias exponent, which took the quadratic term at the trim code from -0.97 to -0.59 uV/C2 at tt.

The trimmed TC is set by the curvature of the diode's V_T0 at constant inversion level, about -1.7 uV/C2, less the part that the generator's sizing takes out. The design failures note gives the analysis under "TC after trim above 150 ppm/C on some samples" and "Generator resized for curvature, sigma and start-up". The crossings note gives each block's shortest bench at the supply, temperature and passive pairings outside the three corners, and the design review note lists the review findings with the runs that cover them. A log-convex bias for the diode, a mixture of currents with different temperature exponents on a K gate line of its own, would aim at the 60 ppm/C stretch on every sample. It is not built.

## Model and trim tool

model/vref.va holds, for each code, VREF at 27 C, its linear and quadratic temperature terms and its line regulation, with the buffer's output resistance and the supply current. The model bench (benches/model.py) scans every code of the extracted core at -40, 27 and 105 C at the corner's supply and at 2.7 and 3.6 V at 27 C, fits the terms (vref/fit.py), compiles the model with OpenVAF and compares the two every 5 C from -37.5 to 102.5 C at codes 0, the zero-slope code and 63. It uses the same sweep deck as the trim bench (vref/sweep.py), each run afresh. The model's parameter defaults (model/vref_terms.vams, model/vref_select.vams) and the typical table vref/terms_tt.csv are written by `make terms` from a fresh model run at tt. `make model` compiles build/vref.osdi.

`python3 -m vref.trim FILE` is the production trim. It reads the 27 and 105 C scans of measured parts, picks each part's code by the same function as the trim bench, and predicts the box TC with the part's own quadratic term (next section). `--mode centred` picks the centred code instead. The datasheet gives the file format.

## Trim modes

Every mode picks a code from the same two scans at 27 and 105 C, in the trim bench and in the production trim alike.

| Mode | Rule | Test floor |
|---|---|---|
| least slope (the specification's, and the default) | the code of least chord slope from 27 to 105 C | `python3 -m vref.trim parts.csv` |
| centred | the code whose chord slope is nearest 67 c, with c the part's own estimated term | `python3 -m vref.trim --mode centred parts.csv` |
| centred on the typical table | the same, with c that code's quadratic term in vref/terms_tt.csv | `python3 -m vref.trim --mode centred-typical parts.csv` |

A part whose VREF is b (T - 27) + c (T - 27)^2 has its vertex at 32.5 C, the middle of -40 to 105 C, when its chord from 27 to 105 C is 67 c. The box then holds 5256 |c| instead of the 11236 |c| that a zero chord leaves. Every locked row uses the least-slope code. The trim bench also picks the centred code and prints code_centred and tc_centred_ppm, the box TC of its own temperature sweep at that code, held by the project's rows tc_centred (60 ppm/C) and tc_centred_stretch (40 ppm/C).

### The part's own curvature

The typical table centres slow and fast parts badly: at the least-slope code the quadratic term is -0.65 to -0.91 uV/C2 over the ss_cold samples and -0.14 to -0.44 over the ff_hot ones, against -0.63 in the table at code 19 (design failures note, "Centred trim on the typical curvature"). So the centred mode estimates each part's term at its least-slope code from its own scan (vref/curvature.py) and shifts the typical table's shape across codes to it. The estimate is a linear function of three features of the chord slope s(code) from 27 to 105 C, each free of the scale that an error of the hot insertion's temperature puts on every chord: the ratio s(63) / s(0), the fractional code where s passes through zero, and s(31) / (s(63) - s(0)). VREF at 27 C is left out, since the cold insertion's temperature and the supply move it and the bench scans slow parts at 2.7 V and fast ones at 3.6 V; with it, the error would fall to about 0.03 uV/C2.

Two temperatures cannot tell the bias current's temperature exponent from its bend, so the estimate is a regression on this generator's exponent, not a measurement of curvature (design review note, finding F1). Its coefficients, vref/curvature_fit.csv, are fitted by `make estimate` on the trim bench's 63 runs at seed 17, so that CI's runs, at signoff's default seed, judge it out of sample. The file stores each feature's range over those runs and the range of the term, each widened by half its span on both sides. It must be fitted again whenever the core changes; until it is, the mode centred-typical, on a terms table written again by `make terms`, is the one to fall back on. A part outside a range, without a zero-slope code, or whose VREF at 27 or 105 C does not rise from every code to the next (a stuck bit, or a reading such as -0.5 V that no healthy part gives), keeps its least-slope code, is flagged in the report and is predicted with the typical term; the rest of the file is still trimmed. The six recorded parts of tests/cases/estimate_parts.csv rise by at least 6.1 mV from one code to the next at both temperatures. The trim bench stops with an error on a scan that does not rise, because the deck's own centred pick reads only the estimate. A missing, garbled or non-finite coefficients file is refused with one line and exit status 2.

The trim bench prints the estimate and its error against the quadratic term of its own temperature sweep at the least-slope code, held by the project's rows curvature_estimate (0.3 uV/C2, which still catches a stale file, a sign slip or a factor of 2) and curvature_estimate_stretch (0.1 uV/C2). In the fit the error is 0.036 uV/C2 rms and 0.070 at worst. Over the 63 runs of `signoff sim signoff/vref.toml trim` at the default seed on the tree of commit 7740700 (extracted core, vref_start and vref_buf as schematics, as in every figure of this section) it is 0.092 uV/C2 at worst (ss_cold sample 11) and no part is flagged, and the CI run of commit 9ac5dbe gave the same.

| Trim, same 63 runs | tt | ss_cold | ff_hot |
|---|---|---|---|
| least slope, box TC | 23.5 to 59.1 ppm/C | 44.1 to 68.9 ppm/C | 14.2 to 35.0 ppm/C |
| centred on the part's own term | 19.7 to 33.6 ppm/C | 28.7 to 38.6 ppm/C | 9.9 to 21.4 ppm/C |
| centred on the typical table (CI run of commit c61d73c, same scans) | 19.7 to 31.5 ppm/C | 28.7 to 44.2 ppm/C | 16.7 to 37.3 ppm/C |

Centring on the part's own term brings the worst centred TC from 44.2 to 38.6 ppm/C and meets tc_centred_stretch on every run, where the typical table missed it on 4 of 63. The code step is most of what is left: one code moves the chord by about 0.029 mV/C, and with it the vertex by that step over 2 |c|, about 24 C at -0.6 uV/C2 and 43 C at -0.34 uV/C2, so a part can sit half of that away from 32.5 C.

The production trim predicts each part's box TC with its own term in every mode. On the same 63 runs its prediction lies within -6.4 to +5.3 ppm/C of the simulated TC for the least-slope code and -7.3 to +3.6 ppm/C for the centred code, and it names ss_cold sample 20 at 68.88 ppm/C as the worst least-slope part where the bench's worst is sample 11 at 68.89. With the typical term the prediction was 1.3 to 18.5 ppm/C low at ss_cold and 14.1 to 34.7 ppm/C high at ff_hot, and it named a tt part at 55.5 ppm/C as the worst.

The test floor's errors move the estimate little (design review note, finding F3). The bench estimate_floor (`make estimate-floor`) scans each corner's plain part at 27 and 105 C, then with the cold insertion at 25 and 29 C, the hot one at 104 and 106 C and the supply 0.3 V either side of the corner's, and reads each pair as if it had been taken at 27 and 105 C at the corner's supply. The budget is 0.05 uV/C2 for each move, a sixth of the error row. On the tree of commit 7740700, extracted core:

| Move of the estimate, uV/C2 | tt | ss_cold | ff_hot |
|---|---|---|---|
| cold insertion at 25 C / 29 C | -0.020 / +0.020 | -0.024 / +0.024 | -0.016 / +0.016 |
| hot insertion at 104 C / 106 C | -0.009 / +0.009 | -0.011 / +0.011 | -0.007 / +0.007 |
| supply 0.3 V low / high | -0.001 / +0.001 | +0.007 / +0.002 | -0.002 / +0.015 |

The largest move, 0.024 uV/C2, is within the budget. The centred code moved by one under some of these readings (tt: 17 with the cold insertion at 25 C and the hot at 104 C, against 18; ff_hot: 19 with the cold at 29 C, the hot at 106 C or the supply high, against 18), since a part near a decision boundary changes code under the chord's own error as well as the estimate's.

## Cost of a trim run

The trim bench's deck (vref/sweep.py) scans every code at 27 and 105 C, picks the code, powers the part up at it and sweeps temperature and supply there. Three changes cut its cost. Each edge between two codes of the scan has levels of its own bit and direction, fine only where a large bit's current joins or leaves the DAC output, so that a scan at one temperature is 1111 DC points instead of 2017. The DC analyses run on KLU and the power-up on the default solver. The power-up's supply has a corner every 2 us up to 40 us, which holds the step short while the start-up fires, and its step may then grow to 10 us where it was held at 0.5 us to the end. Every code is still reached from the one before it by continuation from the live state. In 62 of the 63 trim runs named below ngspice found only the first point of each analysis from zero, and one more point in the other.

`make trim-cost` (`python3 benches/trim_cost.py 21ed6c8`) extracts the core at each plain corner through `signoff sim`, then runs the trim bench of commit 21ed6c8 and that of this tree side by side on the same header and netlist on one machine, six ngspice processes at once on 8 cores. Its run on the tree of commit 095ca39 gave:

| Corner | Old deck, CPU s | New deck, CPU s | New / old | Codes, least slope and centred | Largest scan difference |
|---|---|---|---|---|---|
| tt | 56.6 | 35.0 | 0.618 | 19 and 17, both decks | 0.01 uV |
| ss_cold | 59.0 | 37.1 | 0.629 | 19 and 17, both decks | 0.02 uV |
| ff_hot | 54.6 | 32.8 | 0.601 | 19 and 18, both decks | 0.06 uV |

The box TC at the picked code moved by at most 0.0002 ppm/C, the line regulation by at most 0.00003 mV/V, the largest local supply slope by at most 0.0005 mV/V and the centred TC by at most 0.0003 ppm/C. Over the 63 trim runs of `signoff sim signoff/vref.toml trim -j 6` on the same tree, a run took 32.9 to 41.4 CPU seconds (median 35.1 s) and every printed figure's range was that of the CI run in the results table. In that CI run (commit 042ac10) they took 32.6 to 44.2 s (median 35.1 s), where the CI run of commit 22b8b91 had taken 67 to 94 s (median 77.7 s) with the old deck. The model bench's scans of every code, five points at tt, took 53.1 CPU seconds at tt in the same CI run; at ss_cold they found six points from zero besides the first of each scan, which the edge runs at 27 and 105 C that chose the levels did not foresee, and took 57.0 s. The aim of the first design review's finding R8, 30 CPU seconds, is not reached. Of the 19387 Newton iterations of the tt run (counted by ngspice after each analysis in a rerun of its deck), the two scans take 12169, the power-up 2697 and the three sweeps at the picked codes 4521, and the five operating points found from zero take about 1160 each. A scan at both temperatures in one nested analysis round the closed Gray cycle, which would spare one of them, was tried: ngspice starts each outer step of a nested sweep from its junction guesses, and each of the 63 trim runs of that version still found five or six operating points from zero, as the separate scans do, so the closing edge's 100 points only added cost.

## Plots

`make plots` runs the start-up, loop, trim and model benches at the three corners into build/plots, with the trim bench's 20 mismatch samples at each corner, and doc/plots.py then draws the pictures in doc/. It needs matplotlib and Pillow from PyPI (`python3 -m pip install matplotlib pillow`), which `make plots` checks before it simulates. The script stops with an error on a missing run folder, file or figure, and writes no picture then. For the plots, the start-up benches write startup.txt (VREF at codes 0 and 63 against time) and the loop bench writes loop0.txt and loop63.txt (gain and phase) into each run folder. These lines leave every printed figure as it was (the logs at tt are the same before and after). The pictures in doc/ are from `make plots` at commit 4fa8950, which took 18 min 5 s on 8 cores shared with other runs and printed the same figures as the results table.

| Picture | Content | Runs |
|---|---|---|
| doc/vref_temperature.png | VREF against temperature at codes 0, the zero-slope code and 63 | model, every corner |
| doc/slope_code.png | chord slope from 27 to 105 C against code | model, every corner |
| doc/tc_samples.png | trimmed TC of every mismatch sample, with the tc_trimmed limit | trim, 20 samples at each corner |
| doc/startup.png | VREF against time after the 10 us and the 1 ms ramps, codes 0 and 63 | the run of largest err_pct of each bench (ss_cold at -40 C for both) |
| doc/loop.png | loop gain and phase of the buffer, codes 0 and 63 | loop, every corner |
| doc/supply.png | VREF against supply at the trimmed code | trim, every corner without mismatch |
| doc/model.png | model against transistors, and their difference in mV | model, every corner |

## Sign-off

The project needs `signoff`, the sign-off command of this machine. `make test` runs the Python tests, draws the core, runs layout/rules.py on it, then runs `signoff run` on signoff/vref_core.toml (DRC, LVS, extraction and the core bench at the three corners, with the planted layout fault) and on signoff/vref.toml (every row of the specification on the extracted core, the model bench and the two circuit faults), and prints the open items of signoff/pending, which is empty. Only a last line of SIGNOFF PASS is signed off.

`make run` draws the core if it is missing, runs the trim bench at tt and prints the chosen code, VREF at 27 C, the box TC, the line regulation, the largest local supply slope, the residual curvature at the chosen code, its slope step to the neighbouring codes, the part's estimated quadratic term with its error, and the centred code with its box TC. `make estimate` fits the estimate's coefficients again (about 7 minutes on 8 cores) and `make estimate-floor` runs the test floor's moves of the estimate; neither runs in CI. Every make target draws the core first when it is missing or older than the cells or the layout script. `make crossings` runs the crossing corners of benches/crossings.toml, outside CI.

The CI entry point is `.ci/run`. It installs pytest, numpy and klayout from PyPI (and make and patch from Debian where they are missing), checks that signoff, ngspice, openvaf, klayout, magic and netgen are on the PATH, and calls `make run` and then `make test`, so both of the README's commands run where nothing was built before. It fails unless both configurations end in SIGNOFF PASS. A run of `.ci/run` on a clean clone of commit 042ac10 with an empty HOME exited 0 after 625 s (10 min 25 s) on 8 cores (the vref.toml spec check 471 s, its faults 97 s), with SIGNOFF PASS on both configurations and 235 Python tests passed. It gave the figures above. The run of commit e735d3a, whose trim deck differs from it in comments only, exited 0 after 633 s (spec check 484 s, faults 88 s) with the same figures, and the run of commit c61d73c (a test and the cost script changed) exited 0 after 684 s (spec check 525 s, faults 96 s) with the same figures. The run of commit 9ac5dbe, with the part's own curvature estimate, exited 0 after 627 s (spec check 477 s, faults 90 s) with SIGNOFF PASS on both configurations and 267 Python tests passed; it gave the figures of the results table. The last run, of commit 2b2400f (the benches' centred pick moved into vref.trim, and documents), exited 0 after 670 s (spec check 511 s, faults 97 s), SIGNOFF PASS on both configurations, 267 Python tests passed and the same figures. The run of commit 1576a31, with the old code scan, took 22 min 11 s (spec check 1115 s, faults 134 s). Its lock check reads N/A, since a clone has no ../shared beside it, and `signoff lock` passes in the working tree.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the leaf cells and vref_top, SPICE |
| benches/ | ngspice decks, the trim, model and estimate_floor command benches, the side-by-side cost script of the trim run and the crossings configuration |
| vref/ | Python: the code-scan deck, ngspice output parsing, trim search, box TC, curvature fit, line regulation, the model's fit, the part's own curvature estimate with its fitted coefficients, the measured parts file's reader and writer, the production trim tool, the datasheet's table writer and the typical terms table |
| model/ | the Verilog-A model and its generated parameter files |
| layout/ | the KLayout script that draws vref_core, the one that renders doc/vref_core.png, and the rules script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the datasheet with its plots and their script, design review, design failures, crossings and the core's layout picture |
