* Self-cascode (Oguey type) current generator, I_u near 100 nA at tt
.subckt vref_gen vdd vss pbias nbias st

* PMOS MIRROR
* units of W 1u L 8u run near i = 50 so their offset costs little current
XP1 g1 pbias vdd vdd sg13_hv_pmos w=4u l=8u ng=4     $ M1 branch, 4 units, charges the large g1 line fast
XP2 pbias pbias vdd vdd sg13_hv_pmos w=4u l=8u ng=4  $ 4-unit reference, sets pbias at 4 I_u
XP3 g2 pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1     $ M3 branch, 1 unit
XP4 nbias pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1  $ buffer bias branch, 1 unit

* NMOS CORE
* Every NMOS here is the unit of the diode, W 5u L 10u, so I_SQ tracks.
* M1 and M2 run near weak inversion at equal currents (4 I_u each) and set V(x) = F(i1) - F(i2), which
* rises only slowly with current. M3 and M4 run in strong inversion, where
* the drop across the triode M4 grows as the square root of the current, so
* the loop settles where the two meet and a current above it decays.
XM1 g1 g1 vss vss sg13_hv_nmos w=10u l=10u ng=2       $ M1, 2 units, S = 1, i near 10 at 4 I_u
XM2 pbias g1 x vss sg13_hv_nmos w=160u l=10u ng=32   $ M2, 32 units, S = 16, i near 0.6
XM3a g2 g2 m3a vss sg13_hv_nmos w=5u l=10u ng=1      $ M3, 9 units in series, S = 1/18, i near 40
XM3b m3a g2 m3b vss sg13_hv_nmos w=5u l=10u ng=1
XM3c m3b g2 m3c vss sg13_hv_nmos w=5u l=10u ng=1
XM3d m3c g2 m3d vss sg13_hv_nmos w=5u l=10u ng=1
XM3e m3d g2 m3e vss sg13_hv_nmos w=5u l=10u ng=1
XM3f m3e g2 m3f vss sg13_hv_nmos w=5u l=10u ng=1
XM3g m3f g2 m3g vss sg13_hv_nmos w=5u l=10u ng=1
XM3h m3g g2 m3h vss sg13_hv_nmos w=5u l=10u ng=1
XM3i m3h g2 x vss sg13_hv_nmos w=5u l=10u ng=1
XM4a x g2 m4a vss sg13_hv_nmos w=5u l=10u ng=1       $ M4, 3 units in series, S = 1/6, triode at 5 I_u
XM4b m4a g2 m4b vss sg13_hv_nmos w=5u l=10u ng=1
XM4c m4b g2 vss vss sg13_hv_nmos w=5u l=10u ng=1

* START-UP RELEASE
XMR st g2 vss vss sg13_hv_nmos w=5u l=10u ng=1       $ one unit on g2 sinks several I_u and holds st low

.ends vref_gen
