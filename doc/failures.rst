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

The trimmed box TC is 133 to 145 ppm/C at the three corners and 98 to 164 ppm/C over the 60 mismatch samples, 9 of which exceed 150 ppm/C (`make test`, tc_trimmed). This is the first recorded attempt on the row, and the row stays open.

Cause: I_u bends in temperature. A fit of ln I_u against ln T over -40 to 105 C gives a slope near 0.7 and a curvature near -1. The diode alone, fed with a pure power law of the same current, trims to 10 to 14 ppm/C for exponents from 0.5 to 1.4, but to 129 ppm/C with a curvature of -1. The trim at 27 and 105 C then leaves the bend at -40 C. Sizing variants of M1 to M4 (20 variants, each with I_u between 60 and 200 nA) all kept the curvature between -0.65 and -1.2, so the bend belongs to the generator type on this kit rather than to one sizing.

Next step: a curvature correction that does not depend on the generator's sizing, to be planned and reviewed before it is built.
