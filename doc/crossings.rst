Crossings
=========

The three sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and heat. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at them, outside CI. The corners are in benches/crossings.toml, and ``make crossings`` runs them all on the extracted core, with vref_start and vref_buf as schematics. Every point below held the bench's window (I_u 50 to 200 nA, st below 0.1 V, VREF 0.5 to 1.6 V).

The figures are from the benches of ``make crossings``, run with ``signoff sim benches/crossings.toml crossing startup_fast slope loop`` at commit 4585d1c, after M2 of the generator had its cascode. The first set, at commit 6cca1f2, gave the same picture with I_u about 15 % lower.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - I_u
     - Pull-up
     - st
     - VREF code 0 / 63
     - Start-up error, 10 us ramp
     - Slope code 0 / 63
     - Phase margin
   * - ss_3v6_cold
     - ss, 3.6 V, -40 C, wcs
     - 115.9 nA
     - 134 nA
     - 3.9 mV
     - 0.742 / 1.385 V
     - 0.295 %
     - -0.829 / +0.994 mV/C
     - 77.2 deg
   * - ff_3v6_cold
     - ff, 3.6 V, -40 C, bcs
     - 139.8 nA
     - 155 nA
     - 3.8 mV
     - 0.657 / 1.311 V
     - 0.235 %
     - -0.826 / +0.885 mV/C
     - 68.4 deg
   * - ff_2v7_hot
     - ff, 2.7 V, 105 C, bcs
     - 145.8 nA
     - 52 nA
     - 1.7 mV
     - 0.537 / 1.438 V
     - 0.011 %
     - -0.825 / +0.889 mV/C
     - 90.5 deg
   * - ss_2v7_hot
     - ss, 2.7 V, 105 C, wcs
     - 129.2 nA
     - 44 nA
     - 1.6 mV
     - 0.621 / 1.528 V
     - 0.018 %
     - -0.829 / +0.996 mV/C
     - 102.0 deg
   * - ss_cold_cap_bcs
     - ss, 2.7 V, -40 C, cap bcs
     - 115.1 nA
     - 69 nA
     - 2.0 mV
     - 0.741 / 1.383 V
     - 0.282 %
     - -0.829 / +0.996 mV/C
     - 88.2 deg
   * - ff_hot_cap_wcs
     - ff, 3.6 V, 105 C, cap wcs
     - 146.4 nA
     - 98 nA
     - 3.1 mV
     - 0.537 / 1.440 V
     - 0.041 %
     - -0.826 / +0.885 mV/C
     - 84.7 deg

The slope bench sweeps -40 to 105 C at every corner, so its figures depend on process and supply only.

Notes:

- The pull-up of the start-up stack is strongest at 3.6 V and -40 C (155 nA at ff), and the release device on g2 still holds st at 3.9 mV there.
- The buffer's least margin is at ff, 3.6 V, -40 C, as on the first cut, where the nulling device's resistance is lowest.
- At ss, 2.7 V and 105 C, code 63 puts VREF at 1.528 V, 59 mV higher than before the cascode, since I_u rose by about 15 %. The buffer's tail keeps 0.32 V across it and the K units with their switches keep 1.17 V. This is the least headroom of the part, and the curvature correction, which rescales the code map, must bring code 63 back below 1.5 V there.
- VREF at code 0 falls to 0.537 V at ff, 2.7 V and 105 C, 37 mV above the bench window.
- The first run on the extracted core stopped with timestep too small in the start-up transients at ss, 3.6 V, -40 C. The transient decks now also tighten the current tolerance (abstol = 1e-13), after which the run above completed.

No crossing failed on the circuit, so none is kept as a row.
