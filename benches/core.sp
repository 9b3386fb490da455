VREF core alone at code 19: unit current and diode voltage

* SUPPLY AND CODE PINS
Vsupply supply 0 {vdd}
Rsupply supply VDD 10
Vhigh high 0 {vdd}
Rd0 high D0 1k
Rd1 high D1 1k
Rd2 0 D2 1k
Rd3 0 D3 1k
Rd4 high D4 1k
Rd5 0 D5 1k

X1 VDD 0 pbias nbias st D0 D1 D2 D3 D4 D5 kout kbias corr vref_core
Vsense_corr kbias corr 0

* BUFFER INPUT UNIT
Vsense_iu nbias nload 0
Xload nload nload 0 0 sg13_hv_nmos w=5u l=10u ng=1

* LIVE STATE
* The core has no start-up of its own and its zero-current state is also a
* solution, so pbias is tied near its running value at the start and the tie
* is released over five points, each a hundred times weaker. The last point
* is untied and held to the I_u window below.
Vrelease release 0 dc 0
.func tie_strength(step) = (step > 0.75) * pow(10, -1 - 2 * (5 - min(step, 5)))
Btie pbias 0 i = tie_strength(v(release)) * (v(pbias) - v(supply) + 1.05)

.control
dc vrelease 5 0 -1
let iu_na = i(vsense_iu)[5] * 1e9
let ratio = i(vsense_corr)[5]/i(vsense_iu)[5]
echo "correction ratio $&ratio"
let kout_v = v(kout)[5]
if (iu_na ge 50) & (iu_na le 200)
  echo "iu_na = $&iu_na"
  echo "kout_v = $&kout_v"
else
  echo "outside the window: iu_na $&iu_na kout_v $&kout_v"
end
.endc
.end
