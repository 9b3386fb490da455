* Two-stage Miller buffer, unity gain, PMOS input pair, drives 10 pF
.subckt vref_buf vdd vss inp nbias out

* BIAS FROM THE GENERATOR
XNB nbias nbias vss vss sg13_hv_nmos w=5u l=10u ng=1     $ generator unit, takes I_u from vref_gen
XNP pb nbias vss vss sg13_hv_nmos w=20u l=10u ng=4       $ 4 I_u into the PMOS bias diode
XPB pb pb vdd vdd sg13_hv_pmos w=8u l=4u ng=1            $ PMOS bias unit, i near 15 at 4 I_u

* FIRST STAGE
XPT tail pb vdd vdd sg13_hv_pmos w=16u l=4u ng=2         $ tail, 2 units, 8 I_u
XPI1 a out tail vdd sg13_hv_pmos w=12u l=4u ng=2         $ S = 3, moderate inversion, GBW near 220 kHz with Cc
XPI2 o1 inp tail vdd sg13_hv_pmos w=12u l=4u ng=2
XNL1a a a l1 vss sg13_hv_nmos w=5u l=10u ng=1            $ mirror load, 2 in series, i near 40, gm/I below the pair's
XNL1b l1 a vss vss sg13_hv_nmos w=5u l=10u ng=1
XNL2a o1 a l2 vss sg13_hv_nmos w=5u l=10u ng=1
XNL2b l2 a vss vss sg13_hv_nmos w=5u l=10u ng=1

* SECOND STAGE
XPS out pb vdd vdd sg13_hv_pmos w=48u l=4u ng=6          $ source, 6 units, 24 I_u
XN2 out o1 vss vss sg13_hv_nmos w=15u l=5u ng=3          $ 6 times the load's S for zero systematic offset

* COMPENSATION
* The triode NMOS moves the right-half-plane zero into the left half plane.
* Its resistance is lowest at ff, 3.6 V, -40 C, where the margin is least.
XRZ o1 vdd cz vss sg13_hv_nmos w=0.5u l=10u ng=1
XCC cz out cap_cmim w=55u l=55u                          $ 4.5 pF

.ends vref_buf
