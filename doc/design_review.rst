Design review
=============

The plan was reviewed before design work began. The first cut then had a review of its own, and the amended plan (curvature correction, the drawn core, the trim sweep and the crossings) a second one. A third review read the plan's work past the brief, from the centred trim to the drawn macro and the 1.2 V variant, a fourth the sources of the curvature correction, a fifth the part's own curvature estimate and a sixth the correction's sizing on the cascoded core. These tables keep the findings, what was done about each and the run or test that covers it. Severity is the review's. Unless a figure names another run, it comes from the run of .ci/run on a clean clone of commit d234fa8, on the extracted core with vref_start and vref_buf as schematics, and is the worst over the corners tt, ss_cold and ff_hot.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A single 0.3/10 um PMOS pull-up carries about 2.4 uA against a 100 nA pull-down, so the injector never releases and VREF follows the supply.
     - high
     - The pull-up is a stack of 32 such devices, 134 nA (ss) and 155 nA (ff) at 3.6 V and -40 C. The release is four units in series on g2 (one unit before the correction, see the design failures note, "Start-up released at a partly started generator"), and it holds st at 15.8 mV (ss) and 15.6 mV (ff) there.
     - Crossing runs ss_3v6_cold and ff_3v6_cold (``make crossings`` on the tree of commit b53a20f, table in the crossings note). line_regulation row, 1.30 mV/V.
   * - R2
     - A dead or half-started generator passes the supply and start-up benches.
     - high
     - Every bench holds each self-biased point to I_u of 50 to 200 nA (read on the Vsense_iu source in vref_top), st below 0.1 V and VREF of 0.5 to 1.6 V, and prints no figure outside it. Start-up error is taken against the value 500 us later, held to the same window. The trim bench's DC points reach the running state even with a dead start-up, so its power-up transient must land within 1 mV of the DC point.
     - Planted fault tests/faults/injector_open.patch, listed as a [[fault]] that must fail startup_fast_ramp. It is caught at every corner.
   * - R3
     - K units in weak inversion give 4 % current sigma and push output sigma past 8 mV.
     - high
     - K units and generator mirrors are W 1 um, L 16 um, and each K unit is its own instance. The generator's mirror runs at i near 70 from the 8-unit reference on pbias. The K units run at about 0.46 I_u (i near 32) from the 13-unit reference on kbias, since the correction's code map rescales them.
     - output_sigma row, 3.82 mV over 30 samples at tt and code 19 (2.89 mV before the correction, design failures note, "Output sigma with the correction").
   * - R4
     - Extracted rows could be judged on the schematic, and a model could be compared on its own fit points.
     - medium
     - vref_core has its layout key in signoff/vref.toml, so every bench simulates its extracted netlist. The model bench fits at -40, 27 and 105 C and at 2.7 and 3.6 V, and compares at -37.5 to 102.5 C in 5 C steps and at 2.75 to 3.55 V, so no comparison point is a fit point.
     - The vref.toml run notes that only vref_start and vref_buf are simulated from SPICE. model_agreement row, 0.94 mV worst (ss_cold, code 63 at -17.5 C).
   * - R5
     - The buffer offset budget left out the NMOS mirror load.
     - medium
     - The load is 2 units in series at i near 40, with a gm/I below the pair's, and Cc is 4.5 pF.
     - output_sigma row (3.82 mV) and buffer_phase_margin row (78.8 degrees).
   * - R6
     - At ss, 2.7 V, 105 C the pair and the K array lose headroom near the top of the output range.
     - medium
     - Pair in moderate inversion (S = 3). At ss, 2.7 V, 105 C, VREF at code 63 is 1.266 V with the correction's code map, the tail keeps 0.50 V across it and the K units with their switches 1.43 V (crossings on the tree of commit b53a20f).
     - Crossing run ss_2v7_hot. slope_positive row, 0.680 mV/C (ff_hot).
   * - R7
     - pbias and the generator lines settle more slowly than the plan estimated.
     - medium
     - pbias is driven by the 8 I_u reference, the buffer has its own nbias branch, the M1 branch takes 8 I_u to charge the large g1 line, and the M3 branch takes 4 I_u into a 6-unit stack so that g2 settles within microseconds.
     - startup_fast_ramp, 0.058 % worst, and startup_slow_ramp, 0.00035 % worst, over all corners at -40 and 105 C.
   * - R8
     - 63 trim runs with a transient per point exceed the CI time.
     - medium
     - One ngspice process per corner and sample. The code scans at 27 and 105 C and the temperature and supply sweeps at the picked code are DC analyses that carry their solution from point to point, each started from a tie on pbias that is released before its first measured point, and name no net inside vref_top but st, pbias and the sense sources. A trim run costs 49.1 to 75.6 CPU seconds of ngspice on the extracted core over the 63 runs of the CI run of commit d234fa8 (median 60.9 s), more than the plan's 30 s and than the 32.6 to 44.2 s before the correction: the core has about a quarter more devices, the scans more points, and the supply sweep is nested around a temperature sweep for every supply.
     - The 63 trim runs, README section "Cost of a trim run". CI run time in the README.
   * - R9
     - The line regulation budget was ten times too strict and invited cascodes.
     - low
     - Budget of 17 % of diode current per volt. Cascodes were added only where a run showed them needed: on M2 of the generator, whose drain followed the supply, and on the copies that feed the K reference.
     - line_regulation row, 1.30 mV/V, and the project's supply_slope row, 2.58 mV/V.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The trimmed TC missed 150 ppm/C on 9 of 60 samples, and the first analysis blamed the bend of I_u. The quadratic term is -1.64, -1.67 and -1.72 uV/C2 at codes 0, 14 and 63 (the run named in the design failures note, section "TC after trim above 150 ppm/C on some samples"), so it is the diode's V_T0 curvature at a constant inversion level.
     - high
     - The design failures note was corrected. The generator was resized so that I_u rises less than I_SQ when cold, which took the quadratic term at the trim code to -0.97 uV/C2 at tt, M2's cascode then to -0.60 and the curvature correction to -0.10.
     - The slope bench prints the quadratic term at codes 0 and 63 and the trim bench at the picked code, held by the stretch row curvature_trimmed (-0.351 to +0.265 uV/C2, met on every run). tc_trimmed row, 38.6 ppm/C worst over 60 samples.
   * - B2
     - The trim picks by the 27 to 105 C chord, so quantisation alone spanned 123 to 150 ppm/C at the first cut's curvature.
     - medium
     - The zero-slope code moved from 14 to 19, and it stays there with the correction's code map, where the slope step is 0.023 to 0.024 mV/C, within 0.035 mV/C.
     - step_mv_per_c printed by the trim bench at every corner and sample.
   * - B3
     - Output sigma was 7.52 mV against 8 mV, and 30 samples estimate a sigma only to about 13 %.
     - medium
     - The PMOS unit became W 1 um, L 16 um, XP3 became 4 units, M1 4 by 16 units and M4 4 by 2 units.
     - output_sigma row, 3.82 mV.
   * - B4
     - After a 10 us ramp, I_u overshoots as the injector fires and VREF creeps back, leaving 0.48 % at 60 us.
     - medium
     - The slow pole was the g2 line charged by one unit. The 4-unit M3 branch into a 6-unit stack settles it within microseconds.
     - startup_fast_ramp, 0.058 % worst.
   * - B5
     - The trim bench parsed the netlist to hold every node, which an extracted netlist with other net names would break.
     - medium
     - The bench is DC sweeps that carry their solution and name no net inside the core.
     - The trim bench runs on the extracted core in every signoff run of vref.toml.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The log-convex mixture was overstated by 2x and left out the shift of the mean exponent, so a falling mixture fails slope_positive and a rising one moves the trim code and VREF at code 63.
     - high
     - Corrected in the plan. The correction built is a rising one, a weak-inversion PMOS at about a sixth of the K current, with the code map rescaled through the unit current (fourth and sixth reviews below).
     - tc_trimmed_stretch and curvature_trimmed stretch rows, both met on every run (38.6 ppm/C and -0.351 uV/C2 at worst).
   * - C2
     - Generator sizing and the diode's operating point cannot carry the whole correction.
     - high
     - Confirmed. Sizing took the quadratic term at the trim code from -1.67 to -0.97 uV/C2 at tt. Sizings that went further sat near the loop's runaway point and spread to 165 ppm/C over 12 samples in scratch runs (section "Generator resized for curvature, sigma and start-up" of the design failures note). With the correction, S at the trim code is 0.178 V (from VREF at codes 18 and 20 in the trim bench's 27 C scan at tt, with K = (5/13)(4 + code)), under 0.20 V.
     - tc_trimmed and output_sigma rows. The scratch sizing runs are described in the design failures note.
   * - C3
     - A correction summed into the K array's gate line enters the generator's loop.
     - medium
     - The correction has its own K gate line, kbias, set by a 13-unit reference (vref_corr) fed by 5 I_u and by the correction. The K array moved from pbias to kbias, and the injector stays on pbias. The output sigma at code 19 rose from 2.89 to 3.82 mV, about 2.5 mV added in quadrature against the 1.3 mV budgeted here (design failures note, "Output sigma with the correction").
     - output_sigma row and the I_u window in every bench, in the run of .ci/run on a clean clone of commit d234fa8.
   * - C4
     - The TC budget was short by about 3 mV (leftover chord slope and curvature spread).
     - medium
     - The slope step at the trim code is 0.023 to 0.024 mV/C. With the correction the quadratic term spreads from -0.351 to +0.265 uV/C2 over the corners and samples, within the budget's 0.4 uV/C2.
     - tc_trimmed row and the curvature_trimmed stretch row.
   * - C5
     - A correction stuck at zero passes every window, and exchanging the drains of identical K units changes nothing that LVS compares.
     - medium
     - The correction's copies leave vref_core on corr and return on kbias through Vsense_corr in vref_top, and every bench holds the ratio of that current to I_u within 30 % of the plain run's ratio at the same temperature (vref/correction_window.csv). The layout fault exchanges the drains of an M1 finger and a diode finger. The circuit fault that moves a model figure exchanges the K array's pins d4 and d5 in vref_core, which LVS can't see because the layout script draws the same wiring.
     - [[fault]] tests/faults/correction_dead.patch in signoff/vref.toml, caught through the correction's window. [[fault]] tests/faults/core_drain_swap.patch in signoff/vref_core.toml, caught by lvs. [[fault]] tests/faults/kdac_bits_swapped.patch in signoff/vref.toml, caught by the project's zero_slope_code row. All three in the run of .ci/run on a clean clone of commit d234fa8.
   * - S1
     - The common-centroid arrays interleave the diode with M1 to M4 and the K units with the generator's mirror reference, so no drawn leaf holds vref_diode, vref_gen or vref_kdac alone and LVS of each leaf fails.
     - medium
     - The drawn core is one leaf, vref_core, with one layout, one analog configuration and one extracted netlist, and vref_gen, vref_diode and vref_kdac as subcircuits inside it.
     - signoff/vref_core.toml (DRC, LVS, extraction and the core bench at three corners).

Third review
------------

The third review took the plan as it stood once the brief was built (commit a975954). By then the plan had added the centred trim, a tighter curvature budget, the whole macro drawn with its views, noise and supply rejection, and the 1.2 V sg13_lv variant. One reviewer read these against the landed cells, benches and sweep code and against the output files of the 63 trim runs of that commit, without running a simulation (VREF plan design review, section "Third round: past the brief"). The supply currents of D1 and D2 and the supply slopes of D4 come from those trim runs, and the other figures in the failing cases are the reviewer's hand estimates. D1, D2, D3 and D5 concern the drawn macro and the 1.2 V variant, and none of them is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - If vref_top alone were listed once drawn, its 0 V sense sources would be lost, and the plan held the supply current to 6 to 24 uA in their place. The trim and model sweeps take the code pins through mid-rail, where the steering inverters draw 33 to 86 uA of crowbar current at the edge points (ss_cold to ff_hot). Every scan point would then fail that window, and no trim or model figure would be printed at any corner.
     - high
     - Not built yet. It belongs to the drawn-macro work, in which the configuration goes on listing the drawn leaves and the bench netlist keeps its sense sources, with wire loads taken from the macro's extraction. The configuration lists vref_core, vref_start and vref_buf today, and vref_top keeps Vsense_iu.
     - Not built yet. The trim and model rows on the drawn leaves, and a test that compares the bench netlist with the macro's LVS schematic, come with the drawn macro.
   * - D2
     - A supply window cannot see a weak correction. At code 19 the supply current spans 13.90 to 14.72 uA over the tt samples, and a correction adds 1.5 uA at most. At half its share the correction lowers the K current by 12.5 % and VREF by about 25 mV, and the trim code moves from 19 to 22, inside the 16 to 22 of zero_slope_code. The trimmed TC falls back to 44 to 94 ppm/C, which still passes 150.
     - high
     - The correction's current passes Vsense_corr in vref_top, and every bench holds its ratio to the I_u sense within 30 % of the plain run's ratio at the same temperature (G1 below). In the drawn macro the sense stays in the bench netlist.
     - The dead-correction fault (caught by function_tt) in the run of .ci/run on a clean clone of commit d234fa8, and the half-share run recorded with the fourth review below, which leaves the window at every point and moves the trim code to 28 and 29.
   * - D3
     - In the 1.2 V variant the start-up injector does not turn off when hot. At 105 C an sg13_lv_nmos of W/L 0.5 needs only about 0.10 V (tt) and 0.07 V (ff) of V_GS for 100 nA, so it still passes several nA at zero V_GS. An injector sized as in the 3.3 V part leaks 2 to 9 nA into pbias at ff_hot, where 0.1 % of an I_u near 80 nA is about 80 pA, and moves VREF by 2.6 to 5.5 mV out of a box of 8.7 mV.
     - high
     - Not built yet. It belongs to the 1.2 V work, in which every device that must be off is a series stack or has its source switched off, and channel leakage is added to the variant's list of differences.
     - Not built yet. A DC run at ff, 1.32 V and 105 C that prints the injector's current with st held at VSS comes with the variant.
   * - D4
     - The planned 40 dB supply-rejection row has almost no margin at 3.6 V. In the supply sweeps at the trim code, the local slope of VREF against VDD grows from 3 to 5 mV/V near 2.7 V to 8.3 to 9.7 mV/V between 3.5 and 3.6 V, which is about -40.3 to -41.6 dB at 100 Hz. A correction that raises S to the allowed 0.22 V would take it below 40 dB.
     - medium
     - Mended before the correction. The cause was M2's drain on pbias, whose barrier lowering and impact ionisation followed the supply and were amplified by the generator's loop (design failures note, "Supply slope rising to 9 mV/V near 3.6 V"). M2 has a 4-unit cascode with its gate on g2, and M1 one unit less in each series device. The trim bench prints the largest local supply slope.
     - The project's own supply_slope row on the trim bench, at most 5 mV/V at every corner: 2.14 to 2.58 mV/V (ss_cold worst), against 8.3 to 9.7 mV/V before, in the run of .ci/run on a clean clone of commit 1576a31, and 2.34 to 2.58 mV/V (ff_hot worst) with the correction. The PSRR bench itself comes with the drawn macro and is not built.
   * - D5
     - A fault patch that edits a schematic alone misses a drawn leaf. The injector fault changes only the start-up schematic. Once vref_start is drawn, the benches simulate its extraction, in which the injector is still wired, so startup_fast_ramp passes with the fault in place, or the fault is caught only through an LVS mismatch.
     - medium
     - Not built yet. It belongs to the drawn-macro work, in which a fault in a drawn leaf patches its schematic and its layout script together and is rebuilt with ``make layout``. vref_start is a schematic today, so the injector fault still reaches the benches and fails startup_fast_ramp at every corner.
     - Not built yet. ``signoff run signoff/vref.toml --only faults`` once the leaves are drawn.

Fourth review
-------------

The fourth review read the plan's sources of the correction current (falling, rising and one-sided) and the work items built on them, by hand and by short arithmetic, without a simulation (VREF plan design review, section "Fourth round: the correction's sources and the refiled work"). The figures in the failing cases are the reviewer's. The correction built is a rising one, a weak-inversion PMOS driven from an NMOS diode at a fixed multiple of I_u.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - A weak-inversion correction whose gate follows a V_GS fed by a copy of I_u multiplies the supply slope of I_u by 3 to 6, which would take the local supply slope to 7 to 16 mV/V at ff_hot and the line regulation past the 10 mV/V stretch row.
     - high
     - XPC's V_SG is the V_GS of an NMOS diode fed by a copy of I_u on pbias, so it moves with VDD as the copy does, and XPC's well sits on its own source, so that VDD does not reach its V_T through the body effect. The correction's current moved by 0.5 to 1.5 %/V in a scratch supply sweep of the drive alone, against 0.4 to 1.0 %/V for I_u. The first candidate's plain NMOS copies into kbias followed the supply by 2 to 9 %/V and took the local slope to 6.1 mV/V at ff_hot, so both copies have cascodes on g2 (design failures note, "Correction's copies followed the supply").
     - supply_slope row, 2.34 to 2.58 mV/V, and line_regulation_stretch, 1.19 to 1.30 mV/V, at every corner.
   * - E2
     - A rising mixture lowers VREF at the trim code, so the 60 ppm/C box in millivolts shrinks, and the mean shift adds a convex term of its own.
     - medium
     - The stretch budget is taken at the new trim code's VREF, 0.928 V at tt, where 60 ppm/C over 145 C is 8.1 mV. The quadratic term at the trim code lies within -0.351 and +0.265 uV/C2 on every sample, and the slope step there is 0.023 to 0.024 mV/C.
     - tc_trimmed_stretch, 38.6 ppm/C at worst over the 63 trim runs, and tc_centred_stretch, 22.8 ppm/C.
   * - E3
     - The curvature row on every sample needs more correction at ss than at ff, since the plain runs read -1.19 (ss_cold) and -0.74 (ff_hot) uV/C2 before the cascode.
     - medium
     - The correction's exponent is larger at ss (about 2.7) than at ff (about 2.3), though its share is smaller there, and the difference of the quadratic terms at the trim code, ss_cold less ff_hot, went from -0.47 to -0.28 uV/C2. curvature_trimmed is met on every sample.
     - curvature_trimmed stretch row: -0.351 to +0.265 uV/C2 over the 63 trim runs, met on all (missed on 45 of 63 before).
   * - E4
     - A one-sided correction with knees breaks the model's quadratic terms by 1.5 to 3.9 mV.
     - medium
     - The correction has no knee. XPC stays in weak inversion over the range, and its ratio to I_u is smooth in ln T (0.50, 1.00 and 1.68 of I_u at -40, 27 and 105 C at tt).
     - model_agreement row, 0.94 mV at worst (ss_cold), against 1.12 mV before.
   * - E5
     - One sense port cannot see a dead part of a mixture of several parts.
     - medium
     - The correction has one part, and its copies are sensed where they enter the K reference (Vsense_corr). A dead part is the planted fault tests/faults/correction_dead.patch, which ties XPC's gate to its source, so that the ratio falls to about 1e-6 of its plain value at every point.
     - The dead-correction fault, caught by function_tt (no figure printed) in the run of .ci/run on a clean clone of commit d234fa8, and the half-share run below.

A run at half the correction's share (XNCP at 3 units instead of 6, schematic, ``signoff sim signoff/vref.toml trim slope supply --schematic --samples 0``) leaves the correction's window at every point of every bench. With the window opened to half the plain ratio in a scratch copy, the same run moved the least-slope code to 28 and 29, where zero_slope_code would fail it, took the code-63 slope to 0.44 mV/C at ff_hot and 0.48 mV/C at tt, past slope_positive, and gave a trimmed TC of 6 to 31 ppm/C, which passes every TC row. So the window, zero_slope_code and slope_positive catch half the share, and the TC rows do not.

Fifth review
------------

The fifth review read the plan's centred mode on the part's own curvature, the work item and the trim code before the estimate was built (VREF plan design review, section "Fifth round: the part's own curvature estimate"). One reviewer fitted three feature sets to 21 trim runs at tt, without running a simulation. The figures in the failing cases are the reviewer's. The fourth round's findings (E1 to E5) concern the curvature correction and are entered here with it. Unless a figure names another run, the covering figures come from the 63 runs of ``signoff sim signoff/vref.toml trim`` at signoff's default seed, CI's draw, on the tree of commit 7740700, with the core extracted and vref_start and vref_buf as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Between 27 and 105 C a change of the bias current's temperature exponent and of its bend move the chords alike across codes, so two temperatures cannot tell them apart, and the estimate reads the exponent. Raising the table's curvature by 0.2 uV/C2 at every code moved the reviewer's fitted estimates by -0.25, -0.12 and -0.07 uV/C2. A correction that changes the bend and not the exponent breaks the relation; a file fitted before it would read about 0.8 uV/C2 off.
     - high
     - The estimate is called a regression on this generator's exponent wherever it appears: in vref/curvature.py, in the notes of vref/curvature_fit.csv written by ``make estimate``, in the Makefile beside the target, and in the README. The coefficients are fitted on seed 17 and judged on CI's draw. Centring on the typical table stays as the mode centred-typical, and a flagged part keeps its least-slope code.
     - The project's rows curvature_estimate (0.3 uV/C2) and curvature_estimate_stretch (0.1 uV/C2) on the trim bench. Before the correction: 0.092 uV/C2 at worst (ss_cold sample 11), 0.036 rms and 0.070 at worst in the fit itself. With the correction, fitted again by ``make estimate``: 0.182 uV/C2 at worst (ss_cold sample 20) in the run of .ci/run on a clean clone of commit d234fa8, 0.070 rms and 0.206 at worst in the fit, so the stretch row is missed on 14 of 63 runs, as this finding foresaw for a correction that changes the bend.
   * - F2
     - Synthetic parts of known curvature shift every chord by 78 c, so a test on them either fails or runs on invented coefficients that never check the committed ones.
     - medium
     - The tests use recorded scans: six parts of CI's draw, the plain run of each corner and its first sample, chosen by that rule, with their measured terms (tests/cases/estimate_parts.csv, written by estimate_cases.py). The arithmetic is tested on hand-written coefficients with hand-worked answers, one file with the sign of a coefficient flipped and one with every coefficient doubled.
     - tests/test_curvature.py: each recorded part's estimate with the committed coefficients within 0.1 uV/C2 of its measured term, in both input orders (parts and codes reversed); -13.25, -6.75 and -26.5 uV/C2 from the three hand-written files; ngspice's estimate in the trim deck equal to the Python one on the recorded and hand-worked scans; the production trim's codes equal to the bench's.
   * - F3
     - VREF at 27 C is not free of the test floor's errors: with it in the fit, a cold insertion 2 C warm moved the estimate by 0.043 uV/C2 and a slow part trimmed 0.6 V from the supply of its fit by 0.039. A check that varied only the hot insertion would see 0.005.
     - medium
     - The features read only the shape of the chord slope across codes (its ratio at codes 63 and 0, the zero-slope position, and its share at code 31), which no common scale of the chords moves. VREF at 27 C is left out, at the cost of the error: the fits with it gave about 0.03 uV/C2 on the other draw, against 0.09 without.
     - The bench estimate_floor (``make estimate-floor``) at the three corners, recorded in the README. On the core with the correction (tree of commit c9fb9bb) the cold insertion at 25 or 29 C moved the estimate by at most 0.003 uV/C2, the hot one at 104 or 106 C by at most 0.001 and the supply 0.3 V either side by at most 0.009, all within the budget of 0.05 uV/C2. Before the correction the moves were up to 0.024 uV/C2.
   * - F4
     - A part outside the fit's range gets a wild code or stops the lot: with D5 stuck low the reviewer's fits sent a part to codes 21, 0 and 14 (119, 1273 and 89 ppm/C, against 78.6 by least slope), and with D5 stuck high the part has no zero-slope code, which would have ended the whole file with exit status 2.
     - medium
     - The coefficients file stores each feature's range over the fit's runs and the range of the term, each widened by half its span. A part outside them, or with no zero-slope code, keeps its least-slope code, is predicted with the typical term and is flagged in the report, and the rest of the file is trimmed. A garbled, missing or non-finite coefficients file is refused with one line and exit status 2.
     - tests/test_curvature.py: parts with D5 stuck low and stuck high (tests/cases/estimate_stuck.csv) flagged and kept at their least-slope codes beside a good part; twelve damaged coefficients files and a missing one refused. No run of CI's draw was flagged.

Sixth review
------------

The sixth review read the plan's sizing of the correction with ideal currents on the cascoded core and the work item built on it, by arithmetic (VREF plan design review, section "Sixth round: the correction sized on the cascoded core"). The figures in the failing cases are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - A window of 30 % on a correction's current alone fails healthy parts, since a current of exponent 2 moves by 0.57 to 1.61 of its 27 C value over the range, and a window on the reference's total passes a dead correction.
     - high
     - The window is on the ratio of the correction's sense to the I_u sense, within 30 % of that ratio in the plain run of the same process at the same temperature (vref/correction_window.csv, written by ``make window``). The command benches check every point in Python and print no figure outside it. The decks print the ratio at every point whose figure counts, and their post script voids the run when a point lies outside.
     - The dead-correction fault and the half-share run above. tests/test_window.py: the window at 0.71 and 1.29 of the plain ratio passes and at 0.69, 1.31, half and zero fails, at 27 and -40 C.
   * - G2
     - A two-part falling correction cannot hold the code map, the slope rows and the 50 uV rms noise together.
     - high
     - The correction is a rising one. No falling part is used.
     - The noise bench at the trim code (not in CI, ``signoff sim signoff/vref.toml noise --samples 0`` on clean clones, extracted core): 43.4 uV rms from 0.1 to 10 Hz at tt on 0945f12, against 48.6 on 69f39d7 before the correction.
   * - G3
     - A rising correction puts the zero-slope point where the local slope step is 0.054 mV/C and code 63 at ss, 2.7 V and 105 C past the benches' 1.6 V window, unless the code map is rescaled through the unit current.
     - medium
     - K = (5/13)(4 + code) units of I_u and its share of the correction, from a 13-unit reference fed by 5 I_u and four always-on units. The trim code is 19 at every corner, the slope step there 0.023 to 0.024 mV/C, code 63 at ss, 2.7 V and 105 C is 1.266 V and code 0 at ff and 105 C is 0.609 V (0.537 V before). The slopes at codes 0 and 63 are -0.588 and +0.680 mV/C at the worst corner, 18 and 36 % beyond 0.5 mV/C.
     - zero_slope_code, slope_negative and slope_positive rows, and the trim bench's step_mv_per_c.
   * - G4
     - Rescaling through the diode adds 2.4 to 3.1 uA at code 63.
     - medium
     - The map is rescaled through the unit current, so the K array at code 63 carries about 31 units of I_u instead of 64, which pays for the new reference and its feeds.
     - supply_current row: 13.95 uA at code 63, against 16.54 uA before.
