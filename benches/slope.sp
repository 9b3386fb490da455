VREF temperature slope at the lowest and highest codes
.include cells/vref_top.spice

* SUPPLY AND CODE PINS
Vsupply supply 0 {vdd}
Rsupply supply VDD 10
Vcode code 0 0
Rd0 code D0 1k
Rd1 code D1 1k
Rd2 code D2 1k
Rd3 code D3 1k
Rd4 code D4 1k
Rd5 code D5 1k

X1 VDD 0 D0 D1 D2 D3 D4 D5 VREF vref_top
.csparam supply_level={vdd}
Cload VREF 0 10p

* RELEASED TIE
* ngspice's search for an operating point from zero lands on a dead or half
* started generator, so pbias is tied near its running value at the start of
* each analysis and released over five points from 155 C, each a hundred times weaker,
* before the first measured point.
.func tie_strength(step) = (step > 0.75) * pow(10, -1 - 2 * (5 - min(step, 5)))
Btie x1.pbias 0 i = tie_strength((temper - 130) / 5) * (v(x1.pbias) - v(supply) + 1.05)

.control
save v(vref) v(x1.st) i(v.x1.vsense_iu) i(v.x1.vsense_corr)

* QUADRATIC TERM
* For equally spaced points the least-squares quadratic term is
* mean(v p2) / mean(p2 p2), with p2 the centred square less its mean.
let temps = 105 - vector(30) * 5
let centred = temps - mean(temps)
let p2 = centred * centred - mean(centred * centred)

set slopes = ( low_mv_per_c high_mv_per_c )
set curvatures = ( low_curv_uv_per_c2 high_curv_uv_per_c2 )
let level = 0
foreach side 1 2
  alter vcode dc = $&level
  dc temp 155 -40 -5

  * WINDOW, EVERY MEASURED POINT
  * The first ten points, 155 to 110 C, release the tie.
  let iu = i(v.x1.vsense_iu)[10,39]
  let vout = v(vref)[10,39]
  let st = v(x1.st)[10,39]
  let ratio = i(v.x1.vsense_corr)[10,39]/iu
  let point = 0
  while point < 30
    let each_ratio = ratio[point]
    let each_temp = temps[point]
    echo "correction ratio $&each_ratio at $&each_temp C"
    let point = point + 1
  end
  let inside = (vecmin(iu) ge 50n) & (vecmax(iu) le 200n) & (vecmax(st) lt 0.1) & (vecmin(vout) ge 0.5) & (vecmax(vout) le 1.6)
  if inside
    let slope = 1000*(vout[0] - vout[29])/145
    let curvature = 1e6 * mean(vout * p2) / mean(p2 * p2)
    echo "$slopes[$side] = $&slope"
    echo "$curvatures[$side] = $&curvature"
  else
    echo "$slopes[$side] outside the window"
  end
  let level = supply_level
end
.endc
.end
