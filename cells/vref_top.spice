* VREF parent: leaf instances and estimated wire loads
.subckt vref_top VDD VSS D0 D1 D2 D3 D4 D5 VREF

xcore VDD VSS pbias nbias st D0 D1 D2 D3 D4 D5 kout vref_core
xstart VDD VSS pbias st vref_start
xbuf VDD VSS kout nbias_buf VREF vref_buf

* I_U SENSE
* A 0 V source on the buffer's bias branch, so that every bench reads I_u
* without device names, which change once the core is extracted.
Vsense_iu nbias nbias_buf 0

* ESTIMATED WIRE LOADS
* Metal2 at about 0.1 fF/um, lengths taken from the planned floorplan
Cw_pbias pbias VSS 150f $ pbias runs over the 64-unit K array and the generator mirror, about 1.5 mm in all
Cw_kout kout VSS 60f $ K array to the diode and across to the buffer input, about 600 um
Cw_nbias nbias VSS 30f $ generator to buffer, about 300 um
Cw_st st VSS 10f $ start-up beside the generator, about 100 um
Cw_vref VREF VSS 50f $ buffer output to the pin, about 500 um

.ends vref_top
