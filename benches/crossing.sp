VREF start-up release and buffer headroom at codes 0 and 63
.include cells/vref_top.spice

* SUPPLIES, ONE FOR EACH CODE
Vsupply0 supply0 0 pwl(0 0 10u {vdd})
Rsupply0 supply0 VDD0 10
Vsupply63 supply63 0 pwl(0 0 10u {vdd})
Rsupply63 supply63 VDD63 10

* CODE 0
Rlow0 0 L0 1k
Rlow1 0 L1 1k
Rlow2 0 L2 1k
Rlow3 0 L3 1k
Rlow4 0 L4 1k
Rlow5 0 L5 1k
X0 VDD0 0 L0 L1 L2 L3 L4 L5 VREF0 vref_top
Cload0 VREF0 0 10p

* CODE 63
Rhigh0 supply63 H0 1k
Rhigh1 supply63 H1 1k
Rhigh2 supply63 H2 1k
Rhigh3 supply63 H3 1k
Rhigh4 supply63 H4 1k
Rhigh5 supply63 H5 1k
X63 VDD63 0 H0 H1 H2 H3 H4 H5 VREF63 vref_top
Cload63 VREF63 0 10p

.option chgtol=1e-16 abstol=1e-13

.control
* The pull-up current is read on the last device of the stack in the kit's wrapper.
save all @n.x0.xstart.xu32.nsg13_hv_pmos[ids]
tran 0.1u 400u 0 0.5u
meas tran iu find i(v.x0.vsense_iu) at=400u
meas tran corr find i(v.x0.vsense_corr) at=400u
let ratio = corr/iu
echo "correction ratio $&ratio"
meas tran iu63 find i(v.x63.vsense_iu) at=400u
meas tran corr63 find i(v.x63.vsense_corr) at=400u
let ratio = corr63/iu63
echo "correction ratio $&ratio"
meas tran st0 find v(x0.st) at=400u
meas tran st63 find v(x63.st) at=400u
meas tran vout0 find v(vref0) at=400u
meas tran vout63 find v(vref63) at=400u
meas tran vdd63 find v(vdd63) at=400u
meas tran tail63 find v(x63.xbuf.tail) at=400u
meas tran kb63 find v(x63.kbias) at=400u
meas tran kout63 find v(x63.kout) at=400u
meas tran pullup find @n.x0.xstart.xu32.nsg13_hv_pmos[ids] at=400u
let iu_na = iu*1e9
let st0_mv = st0*1e3
let st63_mv = st63*1e3
let tail_vsd_v = vdd63 - tail63
let kdac_vsd_v = vdd63 - kout63
let kdac_vsg_v = vdd63 - kb63
let pullup_na = abs(pullup)*1e9
echo "iu_na = $&iu_na"
echo "st0_mv = $&st0_mv"
echo "st63_mv = $&st63_mv"
echo "vref0_v = $&vout0"
echo "vref63_v = $&vout63"
echo "tail_vsd_v = $&tail_vsd_v"
echo "kdac_vsd_v = $&kdac_vsd_v"
echo "kdac_vsg_v = $&kdac_vsg_v"
echo "pullup_na = $&pullup_na"
.endc
.end
