* VREF core: generator, K mirror DAC and MOS diode, drawn as one cell
.subckt vref_core vdd vss pbias nbias st d0 d1 d2 d3 d4 d5 kout
xgen vdd vss pbias nbias st vref_gen
xkdac vdd vss pbias d0 d1 d2 d3 d4 d5 kout vref_kdac
xdiode kout vss vref_diode
.ends vref_core
