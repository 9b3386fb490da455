Design failures
===============

Each note gives what was seen, its cause and the fix. Figures are from scratch runs at tt unless a corner is named.

Generator settled far below its design current
----------------------------------------------

The first generator had M1 and M2 in strong inversion and M3 and M4 in weak inversion. A power-up transient settled at I_u of about 11 nA instead of 100 nA. An open-loop run (pbias forced, the M2 current compared with 4 I_u) showed why: the ratio crossed 1 at 94 nA, but from below, so that point was unstable and the loop ran either to zero or away from it. With the V(x) of the self-cascode pair fixed by weak inversion, the strong-inversion pair draws relatively more current as the current rises.

Fix: the roles were swapped. M1 and M2 now run near weak inversion, where their V(x) rises slowly, and M3 and M4 run in strong inversion, where the triode drop across M4 grows as the square root of the current. The crossing is now stable, at 119 nA.

Start-up pull-up four times too strong
--------------------------------------

A stack of 8 sg13_hv_pmos of W 0.3 um, L 10 um with gates at VSS carried 0.38 uA at 3.3 V, so st sat at 0.14 V with the generator running. The devices are in strong inversion with nearly the whole supply on their gates.

Fix: 32 devices in series, 95 nA at 3.3 V, 134 to 155 nA at 3.6 V and -40 C.

VREF below 0.5 V at code 0, ff, 105 C
-------------------------------------

With a one-unit diode (S = 1/2, i near 5 at K = 1) the slope bench at ff_hot read 0.486 V at code 0 and 105 C, outside the bench window of 0.5 to 1.6 V.

Fix: the diode became 4 units in series by 2 in parallel (S = 1/4). VREF at code 0 and 105 C is now 0.54 V at ff, and code 63 at 105 C and 2.7 V is 1.55 V at ss. The zero-slope code moved from about 12 to 6, where a code step changes the slope by about 0.07 mV/C.

Start-up error of 13 to 48 % after 50 us
----------------------------------------

After a 10 us ramp, VREF at 60 us was still 13 to 48 % below its final value at tt. The start-up released at about a sixth of the final I_u, which the 5 I_u pull-down against a 0.1 uA pull-up implies, and the generator then charged the g1 line (68 unit gates, about 17 pF) from one PMOS unit at 10 nA.

Fix: the M1 branch now takes 4 units of current, and equal branch currents let M2 shrink from 64 to 32 units. The g1 line charges about eight times faster. The worst start-up error over the corners at -40 and 105 C is now 0.55 %.

Buffer phase margin of 30 degrees
---------------------------------

The first buffer had a W 40 um, L 2 um pair, in weak inversion, and a plain Miller capacitor. Its unity-gain frequency of 330 kHz sat above the output pole and the right-half-plane zero.

Fix: a smaller pair (W 12 um, L 4 um, S = 3) lowers the unity-gain frequency to about 220 kHz, and a triode NMOS (W 0.5 um, L 10 um, gate at VDD) in series with the capacitor moves the zero into the left half plane. An open-loop run of the buffer alone gave 66 degrees at ff, 3.6 V, -40 C, its worst case. A first try of the nulling device had its gate and source swapped, which left the capacitor floating.

Start-up transients stopped with timestep too small
---------------------------------------------------

The start-up benches stopped at about 0.9 V of supply at some corners, where the injector fires and the generator snaps on within a microsecond. The benches now set chgtol = 1e-16 and limit the time step, which carries the solver through the snap. The circuit is unchanged.
