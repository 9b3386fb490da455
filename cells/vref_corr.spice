* K array gate line with the curvature correction
.subckt vref_corr vdd vss pbias ncas kbias corr

* I_U PART
* The K array's units run from their own gate line, so that the correction does
* not enter the generator's loop on pbias. The line's reference takes 5 I_u and
* the correction, so a K unit carries 5/13 of I_u and its share of the correction.
XPA na pbias vdd vdd sg13_hv_pmos w=4u l=16u ng=4       $ 4 I_u from the generator's mirror
XNA na na vss vss sg13_hv_nmos w=20u l=10u ng=4         $ diode, one unit for each I_u
XNK nk na vss vss sg13_hv_nmos w=25u l=10u ng=5         $ 5 I_u into the reference
XNKC kbias ncas nk vss sg13_hv_nmos w=5u l=10u ng=1     $ cascode on g2, holds XNK's drain near 0.3 V at every supply
XPK kbias kbias vdd vdd sg13_hv_pmos w=13u l=16u ng=13  $ reference, 13 K units: zero-slope code 19 with K0 = 4

* CORRECTION
* XPC is a PMOS in weak inversion whose V_SG is the V_GS of an NMOS diode at a
* fixed multiple of I_u. |V_TP| falls faster with temperature than V_TN, so its
* current rises near T^2.4 against I_u: 0.50, 1.00 and 1.68 of I_u at -40, 27
* and 105 C at tt. Mixed into the K current at about 17 % it bows the diode's
* current upwards in ln T and takes out most of the V_T0 curvature.
XPD s pbias vdd vdd sg13_hv_pmos w=4u l=16u ng=4        $ 4 I_u into the drive diode
XND s s vss vss sg13_hv_nmos w=10u l=10u ng=2           $ drive diode, 2 units at 2 I_u each
XPC dc vss s s sg13_hv_pmos w=8u l=16u ng=8             $ own well on its source, so that VDD does not reach its V_T; 128 um2 for its offset
XNC dc dc vss vss sg13_hv_nmos w=5u l=10u ng=1          $ takes about I_u / 6
XNCP cp dc vss vss sg13_hv_nmos w=30u l=10u ng=6        $ 6 copies into the reference
XNCC corr ncas cp vss sg13_hv_nmos w=5u l=10u ng=1      $ cascode on g2, as XNKC

.ends vref_corr
