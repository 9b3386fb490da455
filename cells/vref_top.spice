* VREF parent: leaf instances and estimated wire loads
.subckt vref_top VDD VSS D0 D1 D2 D3 D4 D5 VREF

xcore VDD VSS pbias nbias st D0 D1 D2 D3 D4 D5 kout kbias corr vref_core
xstart VDD VSS pbias st vref_start
xbuf VDD VSS kout nbias_buf VREF vref_buf

* I_U SENSE
* A 0 V source on the buffer's bias branch, so that every bench reads I_u
* without device names, which change once the core is extracted.
Vsense_iu nbias nbias_buf 0

* CORRECTION SENSE
* The correction's copies leave the core on corr and return to its K reference
* on kbias through this source, so that every bench reads the correction's
* current and holds it to its own window.
Vsense_corr kbias corr 0

* ESTIMATED WIRE LOADS
* Routes between the leaves only, Metal2 at about 0.1 fF/um. The wiring inside
* vref_core comes from its extraction.
Cw_pbias pbias VSS 10f $ core edge to the start-up injector, about 100 um
Cw_kout kout VSS 30f $ core edge to the buffer input, about 300 um
Cw_nbias nbias VSS 30f $ core edge to the buffer, about 300 um
Cw_st st VSS 10f $ start-up beside the core, about 100 um
Cw_vref VREF VSS 50f $ buffer output to the pin, about 500 um

.ends vref_top
