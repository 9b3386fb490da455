Crossings
=========

The three sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and heat. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at them, outside CI. The corners are in benches/crossings.toml, and ``make crossings`` runs them all on the extracted core, with vref_start and vref_buf as schematics. Every point below held the bench's window (I_u 50 to 200 nA, st below 0.1 V, VREF 0.5 to 1.6 V).

The figures are from ``make crossings`` at commit 6cca1f2.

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
     - 96.8 nA
     - 134 nA
     - 4.3 mV
     - 0.730 / 1.330 V
     - 0.333 %
     - -0.821 / +1.001 mV/C
     - 74.3 deg
   * - ff_3v6_cold
     - ff, 3.6 V, -40 C, bcs
     - 116.2 nA
     - 155 nA
     - 4.3 mV
     - 0.645 / 1.254 V
     - 0.271 %
     - -0.814 / +0.913 mV/C
     - 65.9 deg
   * - ff_2v7_hot
     - ff, 2.7 V, 105 C, bcs
     - 128.2 nA
     - 52 nA
     - 1.8 mV
     - 0.525 / 1.379 V
     - 0.082 %
     - -0.808 / +0.936 mV/C
     - 87.7 deg
   * - ss_2v7_hot
     - ss, 2.7 V, 105 C, wcs
     - 113.8 nA
     - 44 nA
     - 1.7 mV
     - 0.610 / 1.469 V
     - 0.093 %
     - -0.817 / +1.019 mV/C
     - 99.9 deg
   * - ss_cold_cap_bcs
     - ss, 2.7 V, -40 C, cap bcs
     - 93.9 nA
     - 69 nA
     - 2.2 mV
     - 0.728 / 1.321 V
     - 0.240 %
     - -0.817 / +1.019 mV/C
     - 83.7 deg
   * - ff_hot_cap_wcs
     - ff, 3.6 V, 105 C, cap wcs
     - 130.3 nA
     - 98 nA
     - 3.4 mV
     - 0.527 / 1.386 V
     - 0.016 %
     - -0.814 / +0.913 mV/C
     - 82.5 deg

The slope bench sweeps -40 to 105 C at every corner, so its figures depend on process and supply only.

Notes:

- The pull-up of the start-up stack is strongest at 3.6 V and -40 C (155 nA at ff), and the release device on g2 still holds st at 4.3 mV there.
- The buffer's least margin is at ff, 3.6 V, -40 C, as on the first cut, where the nulling device's resistance is lowest.
- At ss, 2.7 V and 105 C, code 63 puts VREF at 1.469 V. The buffer's tail keeps 0.37 V across it and the K units with their switches keep 1.23 V.
- VREF at code 0 falls to 0.525 V at ff, 2.7 V and 105 C, 25 mV above the bench window.
- The first run on the extracted core stopped with timestep too small in the start-up transients at ss, 3.6 V, -40 C. The transient decks now also tighten the current tolerance (abstol = 1e-13), after which the run above completed.

No crossing failed on the circuit, so none is kept as a row.
