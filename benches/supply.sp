VREF supply current at code 63
.include cells/vref_top.spice

* SUPPLY AND CODE PINS
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 10
Vcode code 0 pwl(0 0 10u {vdd})
Rd0 code D0 1k
Rd1 code D1 1k
Rd2 code D2 1k
Rd3 code D3 1k
Rd4 code D4 1k
Rd5 code D5 1k

X1 VDD 0 D0 D1 D2 D3 D4 D5 VREF vref_top
Cload VREF 0 10p

* The generator snaps on within a microsecond once the injector fires. Tight charge
* and current tolerances and a 0.5 us step limit carry the solver through it.
.option chgtol=1e-16 abstol=1e-13

.control
save v(vref) v(x1.st) i(vsupply) i(v.x1.vsense_iu) i(v.x1.vsense_corr)
tran 1u 400u 0 0.5u
meas tran iu find i(v.x1.vsense_iu) at=400u
meas tran corr find i(v.x1.vsense_corr) at=400u
let ratio = corr/iu
echo "correction ratio $&ratio"
meas tran st find v(x1.st) at=400u
meas tran vout find v(vref) at=400u
meas tran idd avg i(vsupply) from=300u to=400u

* WINDOW
if (iu ge 50n) & (iu le 200n) & (st lt 0.1) & (vout ge 0.5) & (vout le 1.6)
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "outside the window: iu $&iu st $&st vout $&vout"
end
.endc
.end
