Design review
=============

The plan was reviewed before design work began, and a second review of the plan followed. This table keeps the findings, what was done about each and the run or test that covers it. Severity is the review's. Figures name the command that made them and are schematic figures.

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
     - The pull-up is a stack of 32 such devices, 95 nA at tt and 3.3 V (crossing run ``--corner tt``) and 134 nA (ss) and 155 nA (ff) at 3.6 V and -40 C (the crossing run named beside). The release device on g2 sinks several I_u, so st stays near 6 mV at 3.6 V and -40 C.
     - Crossing run ``signoff sim signoff/vref.toml crossing --corner ss_cold,ff_hot --at vdd=3.6 --at temp=-40``: st 6.4 mV at ss and ff, I_u 80 nA (ss) and 95 nA (ff), VREF 0.719 and 1.277 V (ss), 0.633 and 1.197 V (ff) at codes 0 and 63. line_regulation row, 6.74 mV/V worst.
   * - R2
     - A dead or half-started generator passes the supply and start-up benches.
     - high
     - Every bench holds each self-biased point to I_u of 50 to 200 nA (read on the Vsense_iu source in vref_top), st below 0.1 V and VREF of 0.5 to 1.6 V, and prints no figure outside it. Start-up error is taken against the value 500 us later, held to the same window.
     - Planted fault tests/faults/injector_open.patch, listed as a [[fault]] that must fail startup_fast_ramp. With it the transient leaves I_u near 37 pA and st at 3.3 V, and no figure is printed.
   * - R3
     - K units in weak inversion give 4 % current sigma and push output sigma past 8 mV.
     - high
     - K units and generator mirrors are W 1 um, L 8 um at i near 60, pbias comes from an 8-unit reference, and each K unit is its own instance.
     - output_sigma row, 7.52 mV over 30 samples at tt and code 14 (``make test``).
   * - R4
     - Extracted rows could be judged on the schematic, and a model could be compared on its own fit points.
     - medium
     - Not built yet. The drawn core and the model stand in signoff/pending.
     - signoff/pending rows core-layout and model.
   * - R5
     - The buffer offset budget left out the NMOS mirror load.
     - medium
     - The load is 2 units in series at i near 40, with a gm/I below the pair's, and Cc is 4.5 pF.
     - output_sigma row (7.52 mV) and buffer_phase_margin row (76.6 degrees worst, at ff_hot), both from ``make test``.
   * - R6
     - At ss, 2.7 V, 105 C the pair and the K array lose headroom near the top of the output range.
     - medium
     - Pair in moderate inversion (S = 3). At ss, 2.7 V, 105 C, VREF at code 63 is 1.463 V, the tail keeps 0.37 V across it and the K units with their switches 1.24 V.
     - Crossing run ``signoff sim signoff/vref.toml crossing --corner ss_cold --at vdd=2.7 --at temp=105``. slope_positive at ss_cold, 1.35 mV/C.
   * - R7
     - pbias and the generator lines settle more slowly than the plan estimated.
     - medium
     - pbias is driven by the 8 I_u reference, the buffer has its own nbias branch, and the M1 branch takes 8 I_u to charge the large g1 line.
     - startup_fast_ramp, 0.48 % worst, and startup_slow_ramp, 0.0056 % worst, over all corners at -40 and 105 C (``make test``).
   * - R8
     - 63 trim runs with a transient per point exceed the CI time.
     - medium
     - One ngspice process per corner and sample. The code scans at 27 and 105 C and the temperature and supply sweeps at the picked code are DC analyses that carry their solution from point to point, and name no net inside vref_top but st and the I_u sense. A power-up transient at the picked code must reach the same VREF. A trim run costs 11.5 to 20.2 CPU seconds of ngspice over the 21 runs at each of ss_cold and ff_hot (``signoff sim signoff/vref.toml trim --corner ss_cold --samples 20``, and the same at ff_hot).
     - CI run time in the README. The whole ``.ci/run`` on a clean clone, after the mismatch bench moved to code 14, took 2 min 46 s on 8 cores.
   * - R9
     - The line regulation budget was ten times too strict and invited cascodes.
     - low
     - Budget of 17 % of diode current per volt. No cascode is used.
     - line_regulation row, 6.74 mV/V worst (``make test``).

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
   * - S1
     - The common-centroid arrays interleave the diode with M1 to M4 and the K units with the generator's mirror reference, so no drawn leaf holds vref_diode, vref_gen or vref_kdac alone and LVS of each leaf fails.
     - medium
     - Not built yet. The drawn core will be one leaf, vref_core, with one layout, one analog configuration and one extracted netlist, and vref_gen, vref_diode and vref_kdac as subcircuits inside it. Until then the five schematic leaves stay listed in signoff/vref.toml.
     - signoff/pending row core-layout.
