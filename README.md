# VREF

VREF is a MOSFET-only voltage reference with a trimmable temperature slope. It is hard IP for the 3.3 V analog domain of an image sensor on IHP SG13G2, built from sg13_hv devices alone. A self-cascode generator makes a unit current I_u that tracks the sheet current of the NMOS device type. A 6-bit mirror DAC feeds K0 + code units of current into a grounded MOS diode, so the diode runs at an inversion level set by the code alone. Its gate voltage is then linear in temperature, with a slope that goes from negative at low codes to positive at high codes, and the code is the temperature trim. A two-stage Miller buffer drives the gate voltage onto a 10 pF load.

The DAC's units run from a gate line of their own, kbias, whose reference takes a fixed multiple of I_u and a correction current that rises faster than I_u with temperature. The mixture bows the diode's current upwards in ln T and takes out most of the curvature of the diode's V_T0, which otherwise sets the TC left after the trim.

```
 VDD ──┬──────────────┬──────────────────────────────────────────────┐
       │              │                                              │
   vref_start ──► vref_gen ══ pbias ══► vref_corr ══ kbias ══► vref_kdac ──kout──┬──► vref_buf ──► VREF (10 pF)
                  (I_u)  │               (5 I_u + correction)     D[5:0]          │      ▲
                         └══ nbias ════════════════════════════════════════════════┼══════┘
                                                                             vref_diode
 VSS ──────────────────────────────────────────────────────────────────────────────┴──────────────
           └─────────────────────────── vref_core (drawn) ─────────────────────────┘
```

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
| vref_core | the drawn leaf: vref_gen, vref_corr, vref_kdac and vref_diode as subcircuits |
| vref_gen | self-cascode (Oguey type) generator with a cascode on M2, an 8-unit reference for pbias, a 4-unit M3 branch, one I_u branch (nbias) for the buffer and a start-up release of four units in series on g2 |
| vref_corr | the K array's gate line kbias: a 13-unit reference fed by 5 I_u and by the curvature correction, both cascoded on g2 |
| vref_start | static start-up, a 32-device PMOS pull-up of about 0.1 uA and an injector on pbias |
| vref_kdac | 4 always-on and 63 switched PMOS units (W 1 um, L 16 um) on kbias, steered to kout or to VSS by the code, each unit its own instance |
| vref_diode | grounded sg13_hv_nmos diode, 4 in series by 2 in parallel of the generator unit |
| vref_buf | PMOS-input two-stage Miller buffer, 4.5 pF cap_cmim with a triode MOS in series |
| vref_top | parent with the three leaves, the I_u and correction sense sources and estimated wire loads between the leaves |

cells/vref_kdac.spice is typed out by cells/vref_kdac.py (`make netlists`). The other cells are hand-written.

## Curvature correction

The trimmed TC is set by the curvature of the diode's V_T0 at a constant inversion level, about -1.7 uV/C2, less what the generator's bend takes out. Before the correction the quadratic term left at the trim code was -0.60 (tt), -0.81 (ss_cold) and -0.34 uV/C2 (ff_hot) on the extracted core, and the least-slope trim gave 14.2 to 68.9 ppm/C over the 60 mismatch samples.

The correction is a PMOS in weak inversion, XPC, whose source sits on the V_GS of an NMOS diode fed with 2 I_u per unit and whose gate is at VSS. |V_TP| of the hv PMOS falls faster with temperature than V_TN, so XPC's current rises near T^2.4 against I_u: it is 0.50, 1.00 and 1.68 of I_u at -40, 27 and 105 C at tt. Six copies of it and 5 I_u feed the 13-unit reference of kbias, so the correction carries about a sixth of every K unit's current at 27 C and bows the diode's current upwards by about 0.5 in ln T. XPC sits in an NWell of its own, tied to its source, so that the supply does not reach its V_T through the body effect. The copies of I_u and of the correction have one-unit cascodes on g2, because the hv NMOS's barrier lowering and impact ionisation would otherwise make them follow the supply (design failures note, "Correction's copies followed the supply").

Each K unit carries 5/13 of I_u and its share of the correction, and four of them are always on, so K = (5/13)(4 + code) in units of I_u at 27 C. That map keeps the least-slope code at 19, where the slope step is 0.023 to 0.024 mV/C, and holds VREF at code 63 at ss, 2.7 V and 105 C to 1.266 V and at code 0 at ff and 105 C to 0.609 V.

The correction's current leaves the core on corr and returns to the reference on kbias through the 0 V source Vsense_corr in vref_top. Every bench holds the ratio of that current to the I_u sense within 30 % of its ratio in the plain run of the same process at the same temperature, vref/correction_window.csv, written by `make window` from the trim bench's plain runs. The command benches check it in Python (vref/window.py). The ngspice decks print the ratio at every point whose figure counts, and benches/correction_window.py, their post script, voids the run's figures when a point lies outside. A dead correction, or one at half its share, leaves the window at every point of every bench.

## Layout

![vref_core](doc/vref_core.png)

layout/vref_core.py draws vref_core from the kit's nmosHV and pmosHV cells (`make layout`, into build/gds/vref_core.gds). The lower array holds the 174 NMOS unit fingers of M1 to M4, M2's cascode, the release stack, the diode and the NMOS devices of vref_corr in a common-centroid pattern with a dummy ring and four inner substrate tie strips in mirror pairs. XNA and XNK sit together in the centre row, XNC in the centre with the six XNCP units around it. The upper array holds the 109 PMOS units of the generator's mirror, the feeds of vref_corr, the K reference and the K array, each bit point-symmetric about the centre and XPK's 13 units spread through the K units, in one NWell with a dummy ring. XPC's eight fingers sit between the two arrays in an NWell of their own, whose tie is on its source net, 2.0 um from the arrays' NWell. The steering switches and inverters sit above the PMOS array, with the code pins on the top edge and pbias, st, nbias, kout, kbias and corr on the right edge. The cell is 177.8 um by 224.3 um, 39876 um2. The script reads the cells' netlists and stops with one line and exit status 2 on one that is not UTF-8 text or that it cannot draw. The picture is rendered by layout/vref_core_png.py (`make layout-png`).

layout/rules.py measures two of the kit's rules on the built GDS, in addition to the kit's DRC deck: every part of an N+ area outside a well within 20 um of a substrate tie (LU.b), and the space beside a wide line on Metal1 to Metal5 and TopMetal2. It exits 1 on a violation and 2 on a file it can't read. Small layouts drawn to check the script, run once through the kit's own deck (run_drc.py) outside CI, showed that deck missing two wide lines facing each other, a notch in a wide line, and an N+ area whose far corner lay 21.2 um from a tie, each of which the script reports. The farthest N+ point of the core is 12.05 um from a tie.

The kit's deck does not check the space between XPC's NWell and the arrays' NWell either. A trial layout with a gap of 1.6 um, under the 1.8 um that the kit asks between wells on different nets, passed it, because the deck traces both wells to one net through the devices' active areas. The 2.0 um gap is held by the script's row height alone, and layout/rules.py does not measure it.

## Results

The figures come from one run of `.ci/run` on a clean clone of commit d234fa8 (`make run`, then `make test`). The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C) and ff_hot (3.6 V, 105 C). Worst values are given. "Extracted" means that the core was simulated from its extracted netlist, with vref_start and vref_buf as schematics. "Model" means the Verilog-A model against that same netlist. The last column gives the figure of the core before the correction, from the run of .ci/run on a clean clone of commit 9ac5dbe.

| Row | Limit | Result | Where | Netlist | Status | Before |
|---|---|---|---|---|---|---|
| function_tt, box TC after the 27 and 105 C trim | at most 150 ppm/C | 10.3 ppm/C | tt | extracted | met | 44.0 |
| function_corners | at most 150 ppm/C | 21.7 ppm/C | ss_cold | extracted | met | 64.2 |
| tc_trimmed, 20 mismatch samples at each corner | at most 150 ppm/C | 38.6 ppm/C | ss_cold sample 13 | extracted | met | 68.9 |
| slope_negative, code 0 | at most -0.5 mV/C | -0.588 mV/C | tt | extracted | met | -0.826 |
| slope_positive, code 63 | at least 0.5 mV/C | 0.680 mV/C | ff_hot | extracted | met | 0.885 |
| line_regulation, 2.7 to 3.6 V | at most 30 mV/V | 1.30 mV/V | ss_cold | extracted | met | 1.37 |
| supply_current, code 63 | at most 20 uA | 13.95 uA | tt | extracted | met | 16.54 |
| startup_fast_ramp, 10 us ramp, at -40 and 105 C | at most 1 % | 0.058 % | ss_cold, -40 C | extracted | met | 0.284 |
| startup_slow_ramp, 1 ms ramp, at -40 and 105 C | at most 1 % | 0.00035 % | ss_cold, -40 C | extracted | met | 0.0027 |
| buffer_phase_margin, codes 0 and 63 | at least 55 deg | 78.8 deg | ff_hot | extracted | met | 78.8 |
| output_sigma, 30 samples, code 19 | at most 8 mV | 3.82 mV | tt | extracted | met | 2.89 |
| model_agreement, codes 0, zero slope and 63 | at most 3 mV | 0.94 mV | ss_cold | model | met | 1.12 |
| zero_slope_code (the project's own) | 16 to 22 | 19 | every corner | model fit | met | 19 |
| supply_slope, largest local slope from 2.7 to 3.6 V (the project's own) | at most 5 mV/V | 2.58 mV/V | ff_hot | extracted | met | 2.58 |
| tc_centred, centred trim on the part's own curvature, 20 samples at each corner (the project's own) | at most 60 ppm/C | 22.8 ppm/C | ss_cold sample 13 | extracted | met | 38.6 |
| curvature_estimate, error of the part's estimated curvature, 20 samples at each corner (the project's own) | at most 0.3 uV/C2 | 0.182 uV/C2 | ss_cold sample 20 | extracted | met | 0.092 |
| tc_trimmed_stretch (stretch) | at most 60 ppm/C | 38.6 ppm/C | ss_cold sample 13 | extracted | met | missed on 7 of 63 |
| line_regulation_stretch (stretch) | at most 10 mV/V | 1.30 mV/V | ss_cold | extracted | met | met |
| curvature_trimmed (stretch, the project's own) | within 0.4 uV/C2 | -0.351 uV/C2 | ss_cold sample 13 | extracted | met | missed on 45 of 63 |
| tc_centred_stretch (stretch, the project's own) | at most 40 ppm/C | 22.8 ppm/C | ss_cold sample 13 | extracted | met | met |
| curvature_estimate_stretch (stretch, the project's own) | at most 0.1 uV/C2 | 0.182 uV/C2 | ss_cold sample 20 | extracted | missed on 14 of 63 | met |

At tt the trim picks code 19, where VREF is 0.9282 V at 27 C, the quadratic term left at that code is -0.097 uV/C2 and the slope step to the neighbouring codes is 0.0236 mV/C. The term is -0.212 at ss_cold and +0.071 uV/C2 at ff_hot, so the difference between ss_cold and ff_hot that the correction could not take out is -0.28 uV/C2, against -0.47 before. Over the 63 trim runs the least-slope trim gives 4.0 to 38.6 ppm/C and the quadratic term at the trim code lies between -0.351 and +0.265 uV/C2, so both stretch rows of the trim, tc_trimmed_stretch and curvature_trimmed, are met on every run. The 60 ppm/C of tc_trimmed_stretch are 8.1 mV at the trim code's 0.928 V. I_u is 135 nA at tt and 27 C, and the correction's sense carries 135 nA as well there. Four planted faults are each caught. Cutting the start-up injector fails startup_fast_ramp at every corner. Exchanging the K array's pins d4 and d5 on its instance in vref_core, which the layout script draws alike so that LVS still matches, moves the zero-slope code and fails zero_slope_code. Tying the gate of the correction's PMOS to its source, drawn alike, leaves the correction outside its window, and the trim bench prints no figure for function_tt. Exchanging the drains of an M1 finger and a diode finger in the layout script fails LVS in the vref_core configuration.

The output sigma rose from 2.89 to 3.82 mV, within the 8 mV row but past the 1.5 mV that the plan allows the correction to add (about 2.5 mV in quadrature). The schematic gives 3.51 mV. The correction's own current spreads by 3.1 % over the 30 samples, about 0.9 mV at VREF; the rest comes from the two mirror stages that now carry I_u to kbias (XPA, XNA to XNK) and from the K units, which run at about 0.46 I_u, nearer weak inversion than before (design failures note, "Output sigma with the correction").

The output noise at the trim code (benches/noise.sp, not in CI, `signoff sim signoff/vref.toml noise --samples 0` on a clean clone of 0945f12, extracted core with the start-up and buffer as schematics) is 43.4 uV rms from 0.1 to 10 Hz at tt, 48.6 at ss_cold and 43.4 at ff_hot, against 48.6, 58.0 and 46.6 uV rms before the correction (the same deck, less its correction-ratio lines, run the same way on a clean clone of 69f39d7), because S at the trim code fell from 0.19 to 0.178 V and the K units carry less current each. The density is 5.5 uV/rtHz at 10 Hz and 0.54 uV/rtHz at 10 kHz at tt, and the noise from 10 Hz to 1 MHz 160 uV rms.

## Model and trim tool

model/vref.va holds, for each code, VREF at 27 C, its linear and quadratic temperature terms and its line regulation, with the buffer's output resistance and the supply current. The model bench (benches/model.py) scans every code of the extracted core at -40, 27 and 105 C at the corner's supply and at 2.7 and 3.6 V at 27 C, fits the terms (vref/fit.py), compiles the model with OpenVAF and compares the two every 5 C from -37.5 to 102.5 C at codes 0, the zero-slope code and 63. It uses the same sweep deck as the trim bench (vref/sweep.py), each run afresh, and its comparison sweeps start with the same released tie. The model's parameter defaults (model/vref_terms.vams, model/vref_select.vams) and the typical table vref/terms_tt.csv are written by `make terms` from a fresh model run at tt. `make model` compiles build/vref.osdi.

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

The typical table centres slow and fast parts badly, since the quadratic term at the least-slope code differs from part to part (design failures note, "Centred trim on the typical curvature"). So the centred mode estimates each part's term at its least-slope code from its own scan (vref/curvature.py) and shifts the typical table's shape across codes to it. The estimate is a linear function of three features of the chord slope s(code) from 27 to 105 C, each free of the scale that an error of the hot insertion's temperature puts on every chord: the ratio s(63) / s(0), the fractional code where s passes through zero, and s(31) / (s(63) - s(0)). VREF at 27 C is left out, since the cold insertion's temperature and the supply move it and the bench scans slow parts at 2.7 V and fast ones at 3.6 V.

Two temperatures cannot tell the bias current's temperature exponent from its bend, so the estimate is a regression on this generator's exponent, not a measurement of curvature (design review note, finding F1). Its coefficients, vref/curvature_fit.csv, are fitted by `make estimate` on the trim bench's 63 runs at seed 17, so that CI's runs, at signoff's default seed, judge it out of sample. The file stores each feature's range over those runs and the range of the term, each widened by half its span on both sides. It must be fitted again whenever the core changes, and it was fitted again on the core with the correction. Until it is, the mode centred-typical, on a terms table written again by `make terms`, is the one to fall back on. A part outside a range, without a zero-slope code, or whose VREF at 27 or 105 C does not rise from every code to the next (a stuck bit, or a reading such as -0.5 V that no healthy part gives), keeps its least-slope code, is flagged in the report and is predicted with the typical term; the rest of the file is still trimmed. The trim bench stops with an error on a scan that does not rise, because the deck's own centred pick reads only the estimate. A missing, garbled, non-finite or non-UTF-8 coefficients file is refused with one line and exit status 2.

The trim bench prints the estimate and its error against the quadratic term of its own temperature sweep at the least-slope code, held by the project's rows curvature_estimate (0.3 uV/C2, which still catches a stale file, a sign slip or a factor of 2) and curvature_estimate_stretch (0.1 uV/C2). On the core with the correction the error is 0.070 uV/C2 rms and 0.206 at worst in the fit, and 0.182 at worst over the 63 runs of the CI run of commit d234fa8 (ss_cold sample 20), where it passes 0.1 uV/C2 on 14 runs. Before the correction it was 0.092 at worst. The correction changes the bend of the diode's current as well as its exponent, which is what F1 foresaw. No part is flagged.

| Trim, the 63 runs of the CI run of commit d234fa8 | tt | ss_cold | ff_hot |
|---|---|---|---|
| least slope, box TC | 4.0 to 29.6 ppm/C | 7.1 to 38.6 ppm/C | 5.7 to 24.0 ppm/C |
| centred on the part's own term | 4.0 to 18.3 ppm/C | 7.1 to 22.8 ppm/C | 5.7 to 14.3 ppm/C |

With the residual curvature this small, the code step sets most of what is left. One code moves the chord by about 0.024 mV/C and the vertex by that step over 2 |c|, 120 C at |c| = 0.1 uV/C2, so a part with a small term cannot be centred more closely than its least-slope code does, and the centred code equals the least-slope one on 34 of the 63 runs.

The production trim predicts each part's box TC with its own term in every mode. On the same 63 runs its prediction lies within -10.4 to +7.6 ppm/C of the simulated TC in both modes, and it names ss_cold sample 13 (31.5 ppm/C predicted, 38.6 simulated) as the worst least-slope part, the bench's worst too. The prediction's error grew from about 6 ppm/C before, since a quadratic in temperature now leaves a larger share of what remains.

The test floor's errors move the estimate little (design review note, finding F3). The bench estimate_floor (`make estimate-floor`) scans each corner's plain part at 27 and 105 C, then with the cold insertion at 25 and 29 C, the hot one at 104 and 106 C and the supply 0.3 V either side of the corner's, and reads each pair as if it had been taken at 27 and 105 C at the corner's supply. The budget is 0.05 uV/C2 for each move, a sixth of the error row. On the tree of commit c9fb9bb, extracted core:

| Move of the estimate, uV/C2 | tt | ss_cold | ff_hot |
|---|---|---|---|
| cold insertion at 25 C / 29 C | +0.0000 / -0.0001 | -0.0013 / +0.0012 | +0.0030 / -0.0030 |
| hot insertion at 104 C / 106 C | -0.0001 / +0.0001 | -0.0003 / +0.0003 | +0.0010 / -0.0010 |
| supply 0.3 V low / high | +0.0060 / -0.0000 | +0.0044 / -0.0094 | -0.0001 / +0.0079 |

The largest move, 0.0094 uV/C2, is within the budget, and the insertions move the estimate about ten times less than on the core before the correction (0.024 uV/C2 at most then). The centred code moved by one at ff_hot, from 20 to 19, with the cold insertion at 29 C, the hot one at 106 C or the supply low, since a part near a decision boundary changes code under the chord's own error as well as the estimate's. The window of the correction is carried on 5 C past its table's ends for the insertion at 106 C.

## Cost of a trim run

The trim bench's deck (vref/sweep.py) scans every code at 27 and 105 C, picks the code, powers the part up at it and sweeps temperature and supply there. Each edge between two codes of the scan has levels of its own bit and direction, fine only where a large bit's current joins or leaves the DAC output, so that a scan at one temperature is 1294 DC points with the five tied ones before it. It was 1111 before the correction, since then the falling edges at high codes lost their coarser levels and bits 3 and 4 rise in the fine steps of bit 5, because a point found from zero no longer lands on the running state (design failures note, "Operating points lost once the K array had a gate line of its own"). The DC analyses run on KLU and the power-up on the default solver. The power-up's supply has a corner every 2 us up to 40 us, which holds the step short while the start-up fires, and its step may then grow to 10 us. Every code is reached from the one before it by continuation from the live state, and every analysis starts from the tied point before its first measured one.

In the CI run of commit d234fa8 a trim run took 49.1 to 75.6 CPU seconds (median 60.9 s) on the extracted core, with the other benches sharing the 8 cores, against 32.6 to 44.2 s (median 35.1 s) in the CI run of commit 042ac10 before the correction. The extracted core has about a quarter more devices, each scan 183 more points and each temperature sweep ten more, and the supply sweep is nested around ten temperature sweeps from 155 C down to the corner's temperature. The aim of the first design review's finding R8, 30 CPU seconds, is not reached. The side-by-side cost script of the old and new decks (make trim-cost) was dropped, since the old deck cannot find the operating point of the core with the correction.

## Plots

doc/plots.py draws the pictures in doc/ from a folder of runs of the start-up, loop, trim and model benches at the three corners, with the trim bench's 20 mismatch samples at each corner. It needs matplotlib and Pillow from PyPI (`python3 -m pip install matplotlib pillow`). `make plots` checks them, runs those benches into build/plots and draws. The script stops with one line and exit status 2 on a missing or garbled run folder, file, figure or limits file, and writes no picture then. For the plots, the start-up benches write startup.txt (VREF at codes 0 and 63 against time) and the loop bench writes loop0.txt and loop63.txt (gain and phase) into each run folder. The pictures in doc/ are drawn by `python3 doc/plots.py build/signoff/vref` from the runs of the CI run of commit d234fa8, the same runs as the results table.

| Picture | Content | Runs |
|---|---|---|
| doc/vref_temperature.png | VREF against temperature at codes 0, the zero-slope code and 63 | model, every corner |
| doc/slope_code.png | chord slope from 27 to 105 C against code | model, every corner |
| doc/tc_samples.png | trimmed TC of every mismatch sample, with the tc_trimmed limit | trim, 20 samples at each corner |
| doc/startup.png | VREF against time after the 10 us and the 1 ms ramps, codes 0 and 63 | the run of largest err_pct of each bench |
| doc/loop.png | loop gain and phase of the buffer, codes 0 and 63 | loop, every corner |
| doc/supply.png | VREF against supply at the trimmed code | trim, every corner without mismatch |
| doc/model.png | model against transistors, and their difference in mV | model, every corner |

## Sign-off

The project needs `signoff`, the sign-off command of this machine. `make test` runs the Python tests, draws the core, runs layout/rules.py on it, then runs `signoff run` on signoff/vref_core.toml (DRC, LVS, extraction and the core bench at the three corners, with the planted layout fault) and on signoff/vref.toml (every row of the specification on the extracted core, the model bench and the three circuit faults), and prints the open items of signoff/pending, which is empty. Only a last line of SIGNOFF PASS is signed off.

`make run` draws the core if it is missing, runs the trim bench at tt and prints the chosen code, VREF at 27 C, the box TC, the line regulation, the largest local supply slope, the residual curvature at the chosen code, its slope step to the neighbouring codes, the part's estimated quadratic term with its error, and the centred code with its box TC. Outside CI, `make window` writes the correction's window again from the plain trim runs, `make terms` the typical terms table and the model's defaults, `make estimate` the estimate's coefficients (about 8 minutes on 8 cores), `make estimate-floor` runs the test floor's moves of the estimate and `make crossings` the crossing corners of benches/crossings.toml. Every one of them must run again whenever the core changes, in that order, each from a clean clone so that its note names a commit. The noise bench runs with `signoff sim signoff/vref.toml noise`. Every make target draws the core first when it is missing or older than the cells or the layout script.

The CI entry point is `.ci/run`. It installs pytest, numpy and klayout from PyPI (and make and patch from Debian where they are missing), checks that signoff, ngspice, openvaf, klayout, magic and netgen are on the PATH, and calls `make run` and then `make test`, so both of the README's commands run where nothing was built before. It fails unless both configurations end in SIGNOFF PASS. A run of `.ci/run` on a clean clone of commit d234fa8 with an empty HOME exited 0 after 1182 s (19 min 42 s) on 8 cores (the vref.toml spec check 856 s, its faults 242 s), with SIGNOFF PASS on both configurations and 345 Python tests passed. It gave the figures above. The last run, of commit f95d3e5 (after d234fa8 it changes the documents, the plots' reader, the correction's window, which it carries 5 C past its table's ends, and the refusal of garbled files), exited 0 after 1622 s (27 min 2 s, the spec check 1262 s, its faults 243 s), with SIGNOFF PASS on both configurations and 350 Python tests passed. The stretch figures that it prints and the figures of its start-up decks are those above; its other figures were not compared. Before the correction, the run of commit 2b2400f took 670 s. Its lock check reads N/A, since a clone has no ../shared beside it, and `signoff lock` passes in the working tree.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the leaf cells and vref_top, SPICE |
| benches/ | ngspice decks, the trim, model and estimate_floor command benches, the correction window's post script for the decks, and the crossings configuration |
| vref/ | Python: the code scan's edges and pins, the sweep decks with their released tie, the tables they write, ngspice output parsing, trim search, box TC, curvature fit, line regulation, the model's fit, the part's own curvature estimate with its fitted coefficients, the correction's window with its table, the measured parts file's reader and writer, the production trim tool, the datasheet's table writer and the typical terms table |
| model/ | the Verilog-A model and its generated parameter files |
| layout/ | the KLayout script that draws vref_core, the one that renders doc/vref_core.png, and the rules script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the datasheet with its plots and their script, design review, design failures, crossings and the core's layout picture |
