* Self-cascode (Oguey type) current generator, I_u near 110 nA at tt
.subckt vref_gen vdd vss pbias nbias st

* PMOS MIRROR
* units of W 1u L 8u run near i = 60 so their offset costs little current
XP1 g1 pbias vdd vdd sg13_hv_pmos w=8u l=8u ng=8     $ M1 branch, 8 units, matches XP2 and charges the large g1 line fast
XP2 pbias pbias vdd vdd sg13_hv_pmos w=8u l=8u ng=8  $ 8-unit reference, sets pbias at 8 I_u
XP3 g2 pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1     $ M3 branch, 1 unit
XP4 nbias pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1  $ buffer bias branch, 1 unit

* NMOS CORE
* Every NMOS here is the unit of the diode, W 5u L 10u, so I_SQ tracks.
* M1 and M2 carry 8 I_u each and run near weak inversion, so V(x) set by
* them rises only slowly with current. M3 and M4 run in strong inversion,
* where the drop across the triode M4 grows as the square root of the
* current. The loop settles where the two meet, and a current above that
* point decays, so the point is stable.
XM1a g1 g1 m1a vss sg13_hv_nmos w=40u l=10u ng=8     $ M1, 2 series by 8 units, S = 2, i near 10, area for 0.25 mV of V_T sigma
XM1b m1a g1 vss vss sg13_hv_nmos w=40u l=10u ng=8
XM2 pbias g1 x vss sg13_hv_nmos w=320u l=10u ng=64   $ M2, 64 units, S = 32, i near 0.6
XM3a g2 g2 m3a vss sg13_hv_nmos w=5u l=10u ng=1      $ M3, 13 units in series, S = 1/26, i near 80
XM3b m3a g2 m3b vss sg13_hv_nmos w=5u l=10u ng=1
XM3c m3b g2 m3c vss sg13_hv_nmos w=5u l=10u ng=1
XM3d m3c g2 m3d vss sg13_hv_nmos w=5u l=10u ng=1
XM3e m3d g2 m3e vss sg13_hv_nmos w=5u l=10u ng=1
XM3f m3e g2 m3f vss sg13_hv_nmos w=5u l=10u ng=1
XM3g m3f g2 m3g vss sg13_hv_nmos w=5u l=10u ng=1
XM3h m3g g2 m3h vss sg13_hv_nmos w=5u l=10u ng=1
XM3i m3h g2 m3i vss sg13_hv_nmos w=5u l=10u ng=1
XM3j m3i g2 m3j vss sg13_hv_nmos w=5u l=10u ng=1
XM3k m3j g2 m3k vss sg13_hv_nmos w=5u l=10u ng=1
XM3l m3k g2 m3l vss sg13_hv_nmos w=5u l=10u ng=1
XM3m m3l g2 x vss sg13_hv_nmos w=5u l=10u ng=1
XM4a x g2 m4a vss sg13_hv_nmos w=5u l=10u ng=1       $ M4, 2 units in series, S = 1/4, triode at 9 I_u
XM4b m4a g2 vss vss sg13_hv_nmos w=5u l=10u ng=1

* START-UP RELEASE
XMR st g2 vss vss sg13_hv_nmos w=5u l=10u ng=1       $ one unit on g2 sinks several I_u and holds st low

.ends vref_gen
