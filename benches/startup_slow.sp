VREF start-up error after a 1 ms supply ramp
.include cells/vref_top.spice

* SUPPLIES, ONE FOR EACH CODE
* The code pins of code 63 follow the supply, as the chip's static levels do.
Vsupply0 supply0 0 pwl(0 0 1m {vdd})
Rsupply0 supply0 VDD0 10
Vsupply63 supply63 0 pwl(0 0 1m {vdd})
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

* The start-up snaps near 0.9 V of supply. Tighter charge and current tolerances
* (the pull-up carries tens of nA) and a 0.5 us step limit keep the solver from
* stopping there with timestep too small.
.option chgtol=1e-16 abstol=1e-13

.control
save v(vref0) v(vref63) v(x0.st) v(x63.st) i(v.x0.vsense_iu) i(v.x63.vsense_iu) i(v.x0.vsense_corr) i(v.x63.vsense_corr)
tran 1u 1.55m 0 0.5u
wrdata startup.txt v(vref0) v(vref63)
* Settling runs from the end of the ramp to the last sample outside 1 % of
* vfinal, interpolated to the next one, and is zero when VREF is already inside.
let ramp_end = 1e-3
* CODE 0
meas tran vout find v(vref0) at=1.05m
meas tran vfinal find v(vref0) at=1.55m
meas tran iu find i(v.x0.vsense_iu) at=1.55m
meas tran corr find i(v.x0.vsense_corr) at=1.55m
let ratio = corr/iu
echo "correction ratio $&ratio"
meas tran st find v(x0.st) at=1.55m
if (iu ge 50n) & (iu le 200n) & (st lt 0.1) & (vfinal ge 0.5) & (vfinal le 1.6)
  let err_pct = 100*abs(vout - vfinal)/vfinal
  echo "err_pct = $&err_pct"
  let band = vfinal/100
  let deviation = abs(v(vref0) - vfinal)
  let last = vecmax(vector(length(time)) * (deviation gt band))
  let next = last + 1
  let crossing = time[last] + (time[next] - time[last])*(deviation[last] - band)/(deviation[last] - deviation[next])
  let settle_us = 1e6*(crossing - ramp_end)
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
else
  echo "code 0 outside the window"
end
* CODE 63
meas tran vout find v(vref63) at=1.05m
meas tran vfinal find v(vref63) at=1.55m
meas tran iu find i(v.x63.vsense_iu) at=1.55m
meas tran corr find i(v.x63.vsense_corr) at=1.55m
let ratio = corr/iu
echo "correction ratio $&ratio"
meas tran st find v(x63.st) at=1.55m
if (iu ge 50n) & (iu le 200n) & (st lt 0.1) & (vfinal ge 0.5) & (vfinal le 1.6)
  let err_pct = 100*abs(vout - vfinal)/vfinal
  echo "err_pct = $&err_pct"
  let overshoot_peak_v = vecmax(v(vref63))
  echo "overshoot_peak_v = $&overshoot_peak_v"
  let band = vfinal/100
  let deviation = abs(v(vref63) - vfinal)
  let last = vecmax(vector(length(time)) * (deviation gt band))
  let next = last + 1
  let crossing = time[last] + (time[next] - time[last])*(deviation[last] - band)/(deviation[last] - deviation[next])
  let settle_us = 1e6*(crossing - ramp_end)
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
else
  echo "code 63 outside the window"
end
.endc
.end
