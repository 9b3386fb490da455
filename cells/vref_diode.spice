* Grounded MOS diode biased at K I_u
.subckt vref_diode kout vss
* 4 in series by 2 parallel of the generator unit, S = 1/4, i near 10 at K = 1,
* which keeps VREF above 0.5 V at code 0 and 105 C on the ff corner
XMDa kout kout da vss sg13_hv_nmos w=10u l=10u ng=2
XMDb da kout db vss sg13_hv_nmos w=10u l=10u ng=2
XMDc db kout dc vss sg13_hv_nmos w=10u l=10u ng=2
XMDd dc kout vss vss sg13_hv_nmos w=10u l=10u ng=2
.ends vref_diode
