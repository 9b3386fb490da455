* VREF core: generator, K gate line with the correction, K mirror DAC and MOS diode, drawn as one cell
.subckt vref_core vdd vss pbias nbias st d0 d1 d2 d3 d4 d5 kout kbias corr
xgen vdd vss pbias nbias st ncas vref_gen
xcorr vdd vss pbias ncas kbias corr vref_corr
xkdac vdd vss kbias d0 d1 d2 d3 d4 d5 kout vref_kdac
xdiode kout vss vref_diode
.ends vref_core
