* Self-cascode (Oguey type) current generator, I_u near 135 nA at tt
.subckt vref_gen vdd vss pbias nbias st g2

* PMOS MIRROR
* Units of W 1u L 16u, the K array's unit, run near i = 70, where their
* V_T offset costs half the current error of the L 8u unit.
XP1 g1 pbias vdd vdd sg13_hv_pmos w=8u l=16u ng=8     $ M1 branch, 8 units, charges the large g1 line
XP2 pbias pbias vdd vdd sg13_hv_pmos w=8u l=16u ng=8  $ reference, sets pbias at 8 I_u
XP3 g2 pbias vdd vdd sg13_hv_pmos w=4u l=16u ng=4     $ M3 branch, 4 units, so g2 settles within microseconds
XP4 nbias pbias vdd vdd sg13_hv_pmos w=1u l=16u ng=1  $ buffer bias branch, 1 unit

* NMOS CORE
* Every NMOS here is the diode's unit, W 5u L 10u. M1 and M2 run near weak
* inversion and set V(x). M3 and M4 run in strong inversion, where the drop
* across the triode M4 grows as the square root of the current, so the loop
* has one stable crossing. The M3 and M4 sizes place that crossing where
* I_u rises less than I_SQ at -40 C, which lifts the diode's inversion level
* when cold and takes out part of the V_T curvature at the trim code. M1 has
* 15 units per series device, one less than before M2 had its cascode, which
* sets I_u near T^0.15 at tt and leaves about -0.6 uV/C2 at the trim code.
XM1a g1 g1 m1a vss sg13_hv_nmos w=75u l=10u ng=15     $ M1, 4 series by 15 units, S = 1.9, i near 11, area for its V_T offset
XM1b m1a g1 m1b vss sg13_hv_nmos w=75u l=10u ng=15
XM1c m1b g1 m1c vss sg13_hv_nmos w=75u l=10u ng=15
XM1d m1c g1 vss vss sg13_hv_nmos w=75u l=10u ng=15
XM2 m2d g1 x vss sg13_hv_nmos w=320u l=10u ng=64      $ M2, 64 units, S = 32, i near 0.6
XM3a g2 g2 m3a vss sg13_hv_nmos w=5u l=10u ng=1       $ M3, 6 units in series, S = 1/12, i near 100
XM3b m3a g2 m3b vss sg13_hv_nmos w=5u l=10u ng=1
XM3c m3b g2 m3c vss sg13_hv_nmos w=5u l=10u ng=1
XM3d m3c g2 m3d vss sg13_hv_nmos w=5u l=10u ng=1
XM3e m3d g2 m3e vss sg13_hv_nmos w=5u l=10u ng=1
XM3f m3e g2 x vss sg13_hv_nmos w=5u l=10u ng=1
XM4a x g2 m4a vss sg13_hv_nmos w=10u l=10u ng=2       $ M4, 4 series by 2 units, S = 1/4, triode at 12 I_u
XM4b m4a g2 m4b vss sg13_hv_nmos w=10u l=10u ng=2
XM4c m4b g2 m4c vss sg13_hv_nmos w=10u l=10u ng=2
XM4d m4c g2 vss vss sg13_hv_nmos w=10u l=10u ng=2

* M2 CASCODE
* With its drain on pbias, M2 saw the supply, and its barrier lowering and impact
* ionisation, amplified by the loop, raised I_u by up to 5 %/V near 3.6 V. The
* cascode holds M2's drain near 0.35 V at every supply.
XMC pbias g2 m2d vss sg13_hv_nmos w=20u l=10u ng=4    $ 4 units, gate on g2

* START-UP RELEASE
XMRa st g2 mr1 vss sg13_hv_nmos w=5u l=10u ng=1       $ 4 units in series on g2: st stays high until I_u nears its
XMRb mr1 g2 mr2 vss sg13_hv_nmos w=5u l=10u ng=1      $ running value, and the release still sinks ten times the
XMRc mr2 g2 mr3 vss sg13_hv_nmos w=5u l=10u ng=1      $ pull-up at 3.6 V and -40 C
XMRd mr3 g2 vss vss sg13_hv_nmos w=5u l=10u ng=1

.ends vref_gen
