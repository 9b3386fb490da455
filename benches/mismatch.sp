VREF output spread at the zero-slope code
.include cells/vref_top.spice

* SUPPLY AND CODE PINS
* Code 19 (D0, D1 and D4 high) has the least slope between 27 and 105 C at tt, the code that
* the trim picks on a typical part, so this is the spread that the trim starts from.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 10
Vhigh high 0 pwl(0 0 10u {vdd})
Rd0 high D0 1k
Rd1 high D1 1k
Rd2 0 D2 1k
Rd3 0 D3 1k
Rd4 high D4 1k
Rd5 0 D5 1k

X1 VDD 0 D0 D1 D2 D3 D4 D5 VREF vref_top
Cload VREF 0 10p

* The generator snaps on within a microsecond once the injector fires. Tight charge
* and current tolerances and a 0.5 us step limit carry the solver through it.
.option chgtol=1e-16 abstol=1e-13

.control
save v(vref) v(x1.st) i(v.x1.vsense_iu) i(v.x1.vsense_corr)
tran 1u 400u 0 0.5u
meas tran iu find i(v.x1.vsense_iu) at=400u
meas tran corr find i(v.x1.vsense_corr) at=400u
let ratio = corr/iu
echo "correction ratio $&ratio"
meas tran st find v(x1.st) at=400u
meas tran vout find v(vref) at=400u

* WINDOW
if (iu ge 50n) & (iu le 200n) & (st lt 0.1) & (vout ge 0.5) & (vout le 1.6)
  let vout_mv = 1000*vout
  echo "vout_mv = $&vout_mv"
else
  echo "outside the window: iu $&iu st $&st vout $&vout"
end
.endc
.end
