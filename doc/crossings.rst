Crossings
=========

The three sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and heat. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at them, outside CI. The corners are in benches/crossings.toml, and ``make crossings`` runs them all on the extracted core, with vref_start and vref_buf as schematics. Every point below held the bench's window (I_u 50 to 200 nA, st below 0.1 V, VREF 0.5 to 1.6 V).

The figures are from the benches of ``make crossings``, run with ``signoff sim benches/crossings.toml crossing startup_fast slope loop`` on the tree of commit b53a20f, the core with the curvature correction. Every point also held the correction's window (its ratio to I_u within 30 % of the plain run's at the same temperature). The set of commit 4585d1c, before the correction, is kept in the notes where a figure moved.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - I_u
     - Correction / I_u
     - Pull-up
     - st
     - VREF code 0 / 63
     - Start-up error, 10 us ramp
     - Slope code 0 / 63
     - Phase margin
   * - ss_3v6_cold
     - ss, 3.6 V, -40 C, wcs
     - 115.9 nA
     - 0.429
     - 134 nA
     - 15.8 mV
     - 0.777 / 1.160 V
     - 0.065 %
     - -0.589 / +0.744 mV/C
     - 77.2 deg
   * - ff_3v6_cold
     - ff, 3.6 V, -40 C, bcs
     - 139.8 nA
     - 0.558
     - 155 nA
     - 15.6 mV
     - 0.695 / 1.089 V
     - 0.047 %
     - -0.592 / +0.680 mV/C
     - 68.4 deg
   * - ff_2v7_hot
     - ff, 2.7 V, 105 C, bcs
     - 145.8 nA
     - 1.707
     - 52 nA
     - 6.7 mV
     - 0.608 / 1.185 V
     - 0.001 %
     - -0.591 / +0.682 mV/C
     - 90.5 deg
   * - ss_2v7_hot
     - ss, 2.7 V, 105 C, wcs
     - 129.2 nA
     - 1.598
     - 44 nA
     - 6.3 mV
     - 0.691 / 1.266 V
     - 0.002 %
     - -0.589 / +0.745 mV/C
     - 102.0 deg
   * - ss_cold_cap_bcs
     - ss, 2.7 V, -40 C, cap bcs
     - 115.1 nA
     - 0.426
     - 69 nA
     - 8.0 mV
     - 0.776 / 1.158 V
     - 0.057 %
     - -0.589 / +0.745 mV/C
     - 88.2 deg
   * - ff_hot_cap_wcs
     - ff, 3.6 V, 105 C, cap wcs
     - 146.4 nA
     - 1.709
     - 98 nA
     - 12.7 mV
     - 0.609 / 1.187 V
     - 0.003 %
     - -0.592 / +0.680 mV/C
     - 84.7 deg

The slope bench sweeps -40 to 105 C at every corner, so its figures depend on process and supply only.

Notes:

- The pull-up of the start-up stack is strongest at 3.6 V and -40 C (155 nA at ff), and the release, now four units in series on g2, holds st at 15.6 to 15.8 mV there, against 3.8 to 3.9 mV with the single unit before.
- The buffer's least margin is at ff, 3.6 V, -40 C, 68.4 degrees as before the correction, where the nulling device's resistance is lowest.
- At ss, 2.7 V and 105 C, code 63 puts VREF at 1.266 V, against 1.528 V before the correction, since the rescaled code map puts about 30 units of I_u into the diode at code 63 instead of 64. The buffer's tail keeps 0.50 V across it (0.32 V before) and the K units with their switches 1.43 V (1.17 V before). The least tail voltage is now 0.48 V, at ss, 2.7 V and -40 C with cap bcs.
- VREF at code 0 is lowest at ff, 2.7 V and 105 C, 0.608 V, 108 mV above the bench window (0.537 V before).
- The correction's ratio to I_u spans 0.43 (ss, -40 C) to 1.71 (ff, 105 C) over these corners, each within its process's window at its temperature.

No crossing failed on the circuit, so none is kept as a row.
