Design failures
===============

Each note gives what was seen, its cause and the fix. Figures are from scratch runs at tt unless a corner is named.

Generator settled far below its design current
----------------------------------------------

The first generator had M1 and M2 in strong inversion and M3 and M4 in weak inversion. A power-up transient settled at I_u of about 11 nA instead of 100 nA. An open-loop run (pbias forced, the M2 current compared with 4 I_u) showed why: the ratio crossed 1 at 94 nA, but from below, so that point was unstable and the loop ran either to zero or away from it. With the V(x) of the self-cascode pair fixed by weak inversion, the strong-inversion pair draws relatively more current as the current rises.

Fix: the roles were swapped. M1 and M2 now run near weak inversion, where their V(x) rises slowly, and M3 and M4 run in strong inversion, where the triode drop across M4 grows as the square root of the current. The crossing is now stable, at 119 nA (108 nA after the mismatch rework below).

Start-up pull-up four times too strong
--------------------------------------

A stack of 8 sg13_hv_pmos of W 0.3 um, L 10 um with gates at VSS carried 0.38 uA at 3.3 V, so st sat at 0.14 V with the generator running. The devices are in strong inversion with nearly the whole supply on their gates.

Fix: 32 devices in series, 95 nA at tt and 3.3 V (`signoff sim signoff/vref.toml crossing --corner tt`), 134 nA at ss and 155 nA at ff at 3.6 V and -40 C (`signoff sim signoff/vref.toml crossing --corner ss_cold,ff_hot --at vdd=3.6 --at temp=-40`).

VREF below 0.5 V at code 0, ff, 105 C
-------------------------------------

With a one-unit diode (S = 1/2, i near 5 at K = 1) the slope bench at ff_hot read 0.486 V at code 0 and 105 C, outside the bench window of 0.5 to 1.6 V.

Fix: the diode became 4 units in series by 2 in parallel (S = 1/4). A scratch scan then gave 0.54 V at code 0 and 105 C at ff, and 1.55 V at code 63, 105 C and 2.7 V at ss. The higher inversion level per code moves the zero-slope code down, so the trim now picks code 14 at tt instead of the plan's 15 to 25.

Start-up error of 13 to 48 % after 50 us
----------------------------------------

After a 10 us ramp, VREF at 60 us was still 13 to 48 % below its final value at tt. The start-up released at about a sixth of the final I_u, which the 5 I_u pull-down against a 0.1 uA pull-up implies, and the generator then charged the g1 line (68 unit gates, about 17 pF) from one PMOS unit at 10 nA.

Fix: the M1 branch took 4 units of current, and equal branch currents let M2 shrink from 64 to 32 units, so the g1 line charged about eight times faster. The mismatch rework below doubled both again, which keeps the ratio of line capacitance to charging current. The worst start-up error over the corners at -40 and 105 C is now 0.48 % (`make test`, startup_fast_ramp).

Output sigma of 8.5 mV
----------------------

The mismatch bench gave 8.46 mV over 30 samples at tt, against 8 mV. Runs with mismatch in one group of devices at a time put almost all of it in the generator: the XP1 to XP2 mirror ratio (5.8 mV) and M1 (5.7 mV) led. I_u spread by 4.7 %, and VREF moves about 1.8 mV for 1 % of I_u at the zero-slope code.

Fix: XP1 and XP2 became 8 units each, and M1 became 2 in series by 8 units, with M2 at 64 units to keep the current densities. M4 then carried 9 I_u instead of 5, which moved the crossing down to about 15 nA, so M3 grew from 9 to 13 units in series. I_u is 108 nA at tt and the output sigma was 7.12 mV at code 12 (`make test`, output_sigma), and 7.52 mV once the bench moved to code 14 (next note).

Mismatch bench at a stale code
------------------------------

The mismatch bench stayed at code 12 after the diode change had moved the zero-slope code at tt to 14. The trim scan at tt gives -0.068 mV/C at code 12 and +0.0074 mV/C at code 14, so the bench measured the spread of a part two codes away from its trim.

Fix: the bench sets code 14. Its sigma over 30 samples at tt rose from 7.12 to 7.52 mV (`signoff sim signoff/vref.toml mismatch --corner tt`), still within 8 mV.

Buffer phase margin of 30 degrees
---------------------------------

The first buffer had a W 40 um, L 2 um pair, in weak inversion, and a plain Miller capacitor. Its unity-gain frequency of 330 kHz sat above the output pole and the right-half-plane zero.

Fix: a smaller pair (W 12 um, L 4 um, S = 3) lowers the unity-gain frequency to about 220 kHz, and a triode NMOS (W 0.5 um, L 10 um, gate at VDD) in series with the capacitor moves the zero into the left half plane. An open-loop run of the buffer alone gave 66 degrees at ff, 3.6 V, -40 C, its worst case. A first try of the nulling device had its gate and source swapped, which left the capacitor floating.

Start-up transients stopped with timestep too small
---------------------------------------------------

The start-up benches stopped at about 0.9 V of supply at some corners, where the injector fires and the generator snaps on within a microsecond. The benches now set chgtol = 1e-16 and limit the time step, which carries the solver through the snap. The circuit is unchanged.

TC after trim above 150 ppm/C on some samples
---------------------------------------------

The first cut trimmed to 133 to 145 ppm/C at the three corners and 98 to 164 ppm/C over the 60 mismatch samples, 9 of which exceeded 150 ppm/C (`make test`, tc_trimmed). This was the first recorded attempt on the row.

Cause: the curvature is the diode's own V_T0(T) at a constant inversion level, not the bend of I_u. A DC sweep of the first-cut circuit from -40 to 105 C at tt gave a quadratic term of -1.64, -1.67 and -1.72 uV/C2 at codes 0, 14 and 63 (the slope and trim benches of commit 1a67d57 run on the first-cut cells of commit 0af73f6 with `signoff sim signoff/vref.toml slope trim --corner tt --schematic`). The diode's sensitivity to its inversion level grows about four times from code 0 to code 63, so a bend of the inversion level would have grown the curvature with the code, and it does not. I_u bends (a quadratic term near -1 in ln I_u against ln T), but the diode's I_SQ bends with it, and their ratio stays constant. The trim at 27 and 105 C leaves 9715 |c| of a curvature c at -40 C, 16 mV here. A diode fed with a pure power law of temperature trims to 10 to 14 ppm/C, since its inversion level then bows upwards by the bend that I_SQ lacks.

The sample spread came from the generator. Scratch runs at tt with mismatch in one group of devices at a time (the kit's mm_ok = 0 on the others, 10 to 12 samples each) moved the curvature only through I_u, by about 3.7 uV/C2 for each unit of ln I_u, with the PMOS mirror XP1 to XP3 in the lead.

Fix: the generator resize below, the second recorded attempt.

Generator resized for curvature, sigma and start-up
---------------------------------------------------

The generator's own deviation from I_SQ depends on where its loop crosses. Sizings whose crossing sits at higher current in M3 and M4 bend I_u less than I_SQ, which bows the diode's inversion level upwards and takes out part of the curvature. The sizings that went furthest (a bend of I_u near zero) sat close to the loop's runaway point, where I_u and the curvature followed every offset in the generator. In a scratch run of 12 samples at tt, one of them (M1 2 by 4 units, M2 24 units, M3 10 units in series) spread from 55 to 165 ppm/C. They were dropped.

Two tries on the way failed on start-up. PMOS units of L 16u, or M1 and M4 of four times the area, raised the error after the 10 us ramp from 0.48 % to 1.4 to 4.5 %. Transients showed I_u creeping to its final value over about 40 us after the injector released. The slow pole was the g2 line: M3 was 13 units in series (about 4 pF of gate) and XP3 fed it with one unit, so its time constant was near 12 us before the loop stretched it.

Fix: XP3 became 4 units and M3 6 units in series, which charges g2 eight times faster through a quarter of the gate area. With that, the PMOS units became W 1u L 16u (generator mirror and K units), M1 4 in series by 16 units and M4 4 in series by 2 units. On the schematic at commit 0e3bbbf, the error after the 10 us ramp fell to 0.11 % worst over the three corners at -40 and 105 C (`signoff sim signoff/vref.toml startup_fast --corner tt,ss_cold,ff_hot --at temp=-40,105`), the output sigma to 2.94 mV at code 19 (`signoff sim signoff/vref.toml mismatch --corner tt`), and the trimmed TC to 52 to 77 ppm/C at the three corners and 45 to 96 ppm/C over the 60 samples (`signoff sim signoff/vref.toml trim --corner tt,ss_cold,ff_hot --samples 20`). On the extracted core (`make test` at commit 5f7fbbe) the figures are 0.295 %, 2.85 mV, 52 to 77 ppm/C and 44 to 94 ppm/C. I_u rose from 108 to 117 nA and the supply current at code 63 from 12.96 to 14.31 uA. The zero-slope code at tt moved from 14 to 19, where the slope step is 0.027 to 0.030 mV/C.

The residual curvature at the trim code is still about -1 uV/C2, so the trimmed TC at tt stays above 60 ppm/C. A log-convex bias for the diode, a mixture of currents with different temperature exponents, is the next step for that aim.

Supply and trim transients stopped with timestep too small
----------------------------------------------------------

With the resized generator, the supply bench and the trim bench's power-up transient stopped about 1 us into the supply ramp, where the injector fires. On the extracted core the trim's power-up failed on 6 of the 20 ss_cold samples (`make test` at commit ae09b37), and the crossing run at ss, 3.6 V, -40 C stopped the same way in the start-up benches. Every transient deck and the trim's power-up now use chgtol = 1e-16, abstol = 1e-13 and a 0.5 us step limit. With them the 20 ss_cold samples of the trim and every crossing completed. The circuit is unchanged.

Model bench stopped on a stale parameter file
---------------------------------------------

The model's parameter declarations (model/vref_terms.vams) are generated from the typical terms table, and the model bench compiles model/vref.va with them before it passes its own fit on a .model line. When the supply current went from a line in the code (idd0, idd_lsb) to one figure (idd), the fit and the model were changed but the generated file still declared the old names, and `make terms` stopped in OpenVAF with "'idd' was not found in the current scope". The supply current had been fitted as a line because the steering might have switched units off, but the scan showed 14.3 uA at every code with a slope of -0.08 nA per code, since unselected units are steered to VSS.

Fix: the parameter files were written again from the table, and `make terms` then ran through. tests/test_fit.py writes the files from vref/terms_tt.csv and compares them with the committed ones, so a stale file now fails the Python tests before any simulation.

Supply slope rising to 9 mV/V near 3.6 V
----------------------------------------

The trim bench's supply sweeps at the trim code gave a line regulation of 4.7 to 6.1 mV/V from 2.7 to 3.6 V, but the local slope of VREF against VDD rose from 3 to 5 mV/V near 2.7 V to 8.3 to 9.7 mV/V between 3.5 and 3.6 V. The supply rejection at low frequency follows the local slope, about -41 dB at 3.6 V, which left no room for the 40 dB we plan for the whole macro.

Cause: M2's drain. It sat on pbias, about 2.2 V above x at 3.3 V, so its drain-source voltage followed the supply one for one. Its barrier lowering and its impact ionisation then raised M2's current with the supply, and the loop, which compares M2 with M1, turned that into a rise of I_u. Scratch DC sweeps of the supply at code 19 on the schematic cells of commit 22b8b91 show it. The plain circuit gave a local slope of 3.7 to 8.2 mV/V at tt (27 C), 5.0 to 9.2 mV/V at ss (-40 C) and 3.1 to 8.5 mV/V at ff (105 C), with I_u rising by 1.7 %/V at the bottom and 3.8 %/V at the top at tt. The slope equalled that of kout, so the buffer adds nothing. Holding the drain of one device at a time at a fixed distance from its supply rail, with a voltage-controlled source and a current-controlled source returning its current to the old node, took out 10 % of the slope for XP1, 2 % for XP3 and nothing for XP4, and the start-up's pull-up and injector on a supply of their own changed nothing. Holding M2's drain at pbias less the change of the supply from 3.3 V left 0.68 to 0.82 mV/V at tt, 0.75 to 0.87 at ss and 0.71 to 0.92 at ff. M2's drain current exceeded its source current by 5 pA at 2.7 V and 1.38 nA at 3.6 V at tt, the impact-ionisation share, which grows exponentially with the drain voltage and gives the rise at the top.

A first fix put a 3-unit NMOS cascode with its gate on g2 under pbias and nothing else. The local slope fell to at most 2.6, 3.0 and 2.7 mV/V (tt, ss, ff), but I_u lost the barrier lowering that had lowered its temperature exponent, which went from 0.29 to 0.37 at tt. The quadratic term at the trim code went from -0.97 to -1.23 uV/C2 at tt, -1.37 at ss_cold and -1.07 at ff_hot, the trimmed TC from 74 to 92 ppm/C at tt and 102 at ss_cold, and the centred TC, still read with the typical terms of the old core, to 68 ppm/C at ss_cold, past its 60 ppm/C row (`signoff sim signoff/vref.toml trim --corner tt,ss_cold,ff_hot --samples 0 --schematic`). It was dropped.

Fix: M2 has a 4-unit cascode with its gate on g2, which holds M2's drain near 0.35 V, and M1 has 15 units per series device instead of 16. Scratch temperature sweeps of I_u at code 19 picked that step. Cascoded, M2 at 68 units would have given the old exponent and curvature back, but the array has no room for four more M2 fingers, and M1 at 15 units gives a lower exponent (0.15 at tt), which leaves less curvature at the trim code. The cascode takes four M1 slots of the NMOS array. On the extracted core (`signoff sim signoff/vref.toml trim slope supply loop startup_fast startup_slow mismatch --corner tt,ss_cold,ff_hot`, with the 20 mismatch samples of each corner, on the cells and layout script of commit 31137e1, and the same figures again in the run of .ci/run on a clean clone of commit 1576a31) the largest local supply slope is 2.14 to 2.58 mV/V over the three corners, the line regulation 1.13 to 1.37 mV/V, and the quadratic term at the trim code -0.60, -0.81 and -0.34 uV/C2 at tt, ss_cold and ff_hot. The trimmed TC is 14 to 69 ppm/C over the 60 samples, against 47 to 94 before. I_u rose from 117 to 135 nA at tt, and the supply current at code 63 from 14.31 to 16.54 uA. The start-up error after the 10 us ramp is 0.284 % at worst (ss_cold, -40 C), the phase margin 78.8 degrees at worst (ff_hot) and the output sigma 2.89 mV at tt. The trim code stays at 19. The cascode's own impact ionisation is what is left of the rise at 3.6 V.

Centred trim on the typical curvature
-------------------------------------

The centred trim first read each code's quadratic term from the typical terms table, since the test floor does not know a part's corner. At the least-slope code the table gives -0.63 uV/C2 (code 19, a fit through -40, 27 and 105 C), while the parts' own terms (from their temperature sweeps) were -0.42 to -0.69 uV/C2 over the tt runs, -0.65 to -0.91 over the ss_cold ones and -0.14 to -0.44 over the ff_hot ones in the run of .ci/run on a clean clone of commit c61d73c (extracted core). The chord target 67 c was then too steep for fast parts and too shallow for slow ones, so their vertices landed off 32.5 C. The centred TC was 16.7 to 37.3 ppm/C at ff_hot and 28.7 to 44.2 ppm/C at ss_cold, and tc_centred_stretch (40 ppm/C) was missed on 4 of the 63 runs. The production trim predicted each part's box TC with the same typical term, 1.3 to 18.5 ppm/C under the simulated TC at ss_cold and 14.1 to 34.7 ppm/C over it at ff_hot, and named a tt part at 55.5 ppm/C as the worst, where the worst simulated part was at ss_cold, 68.9 ppm/C.

Fix: the centred mode reads the part's own term, estimated from the shape of its chord slope across codes by coefficients fitted on trim runs of another seed (vref/curvature.py, ``make estimate``), and the production trim predicts with it in every mode. Over the 63 trim runs at signoff's default seed on the tree of commit 7740700 (extracted core), which are the same scans, the centred TC is 9.9 to 21.4 ppm/C at ff_hot and 28.7 to 38.6 ppm/C at ss_cold, and tc_centred_stretch is met on every run. The prediction lies within -7.3 to +5.3 ppm/C of the simulated TC over both modes. Centring on the typical table stays as the mode centred-typical.

Correction's copies followed the supply
---------------------------------------

The first correction fed the K reference from plain NMOS copies of its own diode and of an I_u diode, with their drains on kbias, about 1 V below the supply. Its trim at ff_hot gave a largest local supply slope of 6.1 mV/V and a line regulation of 3.6 mV/V, past the project's 5 mV/V supply_slope row (`signoff sim signoff/vref.toml trim --schematic --samples 0`). Scratch DC supply sweeps of the drive alone showed the copies' current rising by 2.2 to 9 %/V against 0.3 to 1 %/V for I_u: the copies' drains followed the supply one for one, and the barrier lowering and impact ionisation of the hv NMOS did the rest, as they had in M2.

Fix: both copies got a one-unit cascode with its gate on g2, as M2 has. The largest local supply slope is 2.3 to 2.6 mV/V and the line regulation 1.19 to 1.30 mV/V over the three corners, the figures of the core without the correction.

Operating points lost once the K array had a gate line of its own
-----------------------------------------------------------------

With the K array moved from pbias to kbias, ngspice no longer found the running state from zero. The trim bench stopped at ss_cold with "timestep too small" in its code scan, and at tt its supply sweep started from a point with the supply itself at 0 V, which the table check refused. The slope bench failed at every corner and the loop bench at tt and ss_cold. The dynamic and true gmin stepping and the source stepping failed, and ngspice's fallback, a transient operating point, returned a state with the supply at 0 V when the supply source carried the power-up ramp. Its first point landed on a partly started generator (I_u 14.7 nA, st released), an unstable equilibrium that a transient leaves in a few hundred microseconds. Gmin factors, gmin values, iteration limits, shunt resistors and nodesets on the nets of vref_top did not help. Moving any one bit of the K array back to pbias did, which shows that the path of the gmin stepping, not the circuit, had changed.

Fix: every DC analysis starts with pbias tied near its running value, 0.1 S to the supply less 1.05 V, and releases the tie over five points, each a hundred times weaker, before its first measured point. Code scans release it at codes -5 to -1, temperature sweeps from 155 C down to 135 C. At ss and -40 C even a tied start was not always found at one supply, so the supply sweep at the trim code runs as a nested sweep, each supply reached down a temperature sweep from the tied start to the corner's temperature. The DC sweeps after the power-up go back to the default charge and current tolerances, which the power-up tightens, because those stopped the supply sweep on five of the 63 runs of seed 17 at ss_cold. The loop and noise benches find the operating point of their small-signal runs with pbias held at the released value, through the tie at full strength (loop) or a 1e12 H choke (noise), each of which carries no current there. The loop bench's figures did not move on the core without the correction, where ngspice needs no tie (78.82 to 95.16 degrees either way). The tie is a bench element, and none of its current reaches a measured point.

A code scan at -40 C at ss also stopped at falling edges of bits 3 and 4 at high codes, where the edge levels had been coarser, and with bits 4 and 5 exchanged (the planted fault kdac_bits_swapped) at the first rising edge where bit 4's pin switched 32 units. Once such a point fails, ngspice looks for it from zero and no longer finds it. The falling edges now take the levels of the others, and bits 3 and 4 rise in the steps of bit 5, which adds 178 points to each scan.

Start-up released at a partly started generator
-----------------------------------------------

With the K array off pbias, the start-up error after the 10 us ramp rose to 2.85 to 5.59 % at ss_cold and -40 C (startup_fast, schematic), where it had been 0.28 %. The injector now pulled the light pbias line down within a microsecond, g2 overshot to 0.95 V while I_u was only 13.6 nA, and the single release unit on g2, which sinks 0.5 uA at 0.8 V at ss and -40 C against a pull-up of 69 nA, took st low. The generator then crept away from its partly started state for 60 us.

Fix: the release is four units in series on g2, so st stays high until I_u nears its running value. The start-up error is 0.006 to 0.024 % on the schematic over the corners at -40 and 105 C, and VREF at code 63 peaks at 1.21 to 1.29 V after the 10 us ramp, against 1.62 to 1.83 V before.

Output sigma with the correction
--------------------------------

With the correction the output sigma at code 19 rose from 2.89 to 3.82 mV over the 30 samples at tt (extracted core, run of .ci/run on a clean clone of commit d234fa8), and to 3.51 mV on the schematic (`signoff sim signoff/vref.toml mismatch --schematic`). That is within the 8 mV row, but about 2.5 mV in quadrature on top of the core before, where the plan allowed the correction 1.5 mV. The correction's own sense spreads by 3.1 % over the samples, which is 0.17 of 3.1 % of the diode's current, about 0.9 mV at VREF with S near 0.18 V. The rest comes from the path of I_u to kbias: a 4-unit PMOS copy on pbias into a 4-unit NMOS diode and a 5-unit copy into the 13-unit reference, two more mirror stages than when the K array sat on pbias, and from the K units themselves, which now run at about 0.46 I_u, nearer weak inversion. It is not mended. Larger feed, diode and reference devices would take it back at the cost of area and a few tenths of a microampere.

Curvature correction, attempt 1
-------------------------------

The plan's sizing with ideal currents called for a correction of about 10 to 15 % of the diode's current with a temperature exponent about 2 above that of I_u, a rising one, with the code map rescaled through the unit current. A weak-inversion PMOS whose V_SG is the V_GS of an NMOS diode at a fixed multiple of I_u gives such a current with MOSFETs alone, because |V_TP| of the hv PMOS falls faster with temperature than V_TN. Scratch DC temperature sweeps of the generator with candidate drives set the sizes: a 2-unit NMOS diode at 4 I_u and XPC of 8 PMOS units of W 1 um, L 16 um give a current of exponent 2.3 (ff) to 2.7 (ss) against I_u, and at a share of 0.15 a bow of 0.44 (ff) to 0.50 (ss) in ln T. A PMOS diode driving an NMOS in the other sense gave a falling current instead.

Built as vref_corr (six copies of XPC's current and 5 I_u into a 13-unit reference, four always-on K units), with the cascodes, the release stack and the released tie of the notes above, the first trim runs on the schematic (`signoff sim signoff/vref.toml trim --schematic`) gave, with the estimate's coefficients of the core before and so a stale centred trim:

- the quadratic term at code 19: -0.097 (tt), -0.212 (ss_cold) and +0.072 uV/C2 (ff_hot), against -0.60, -0.81 and -0.34 before, and a difference between ss_cold and ff_hot of -0.28 against -0.47;
- the trimmed TC over the 63 runs: 4.8 to 33.4 ppm/C, against 14.2 to 68.9, and the quadratic term within -0.371 and +0.207 uV/C2 on every run;
- slopes at codes 0 and 63 of -0.588 and +0.680 mV/C at the worst corner, S at code 19 of 0.178 V, code 63 at ss, 2.7 V and 105 C at 1.266 V and code 0 at ff and 105 C at 0.609 V.

Two earlier code maps of the same circuit missed the slope margin and the trim code: 9 reference units and K0 = 5 put the least-slope code at 17 and code 0's slope at -0.524 mV/C, and 12 units with K0 = 4 at 17 and -0.569 mV/C, against the 15 % beyond -0.5 mV/C that the plan asks. 13 units with K0 = 4 put it at 19 and -0.588 mV/C.

On the extracted core, with the estimate fitted again (`make estimate`, 0.070 uV/C2 rms and 0.206 at worst in the fit), the run of .ci/run on a clean clone of commit d234fa8 gives the figures of the README's results table: the trimmed TC is 4.0 to 38.6 ppm/C and the quadratic term at the trim code -0.351 to +0.265 uV/C2 over the 63 runs, so tc_trimmed_stretch and curvature_trimmed are met on every run, and the centred TC is 4.0 to 22.8 ppm/C. Every row met before is still met. The supply current at code 63 fell from 16.54 to 13.95 uA and the 0.1 to 10 Hz noise at tt from 48.6 to 43.4 uV rms (noise bench, not in CI, on clean clones of 69f39d7 and 0945f12, extracted core). The output sigma rose (previous note), and the estimate's error grew from 0.092 to 0.182 uV/C2 at worst, so curvature_estimate_stretch (0.1 uV/C2) is now missed on 14 of the 63 runs: the correction changes the bend of the diode's current and not only the exponent that the estimate reads. This first attempt met the stretch rows of the trim, so no second one was made.
