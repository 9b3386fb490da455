VREF output noise at the trim code
.include cells/vref_top.spice

* SUPPLY AND CODE PINS
* Code 19 (D0, D1 and D4 high), the code that the trim picks on a typical part
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply VDD 10
Vhigh high 0 dc {vdd}
Rd0 high D0 1k
Rd1 high D1 1k
Rd2 0 D2 1k
Rd3 0 D3 1k
Rd4 high D4 1k
Rd5 0 D5 1k

X1 VDD 0 D0 D1 D2 D3 D4 D5 VREF vref_top
Cload VREF 0 10p

* TIE
* ngspice's search for an operating point from zero lands on a dead or half
* started generator, so pbias is first tied near its running value and the tie
* is released over five points, each a hundred times weaker. The noise runs
* then hold pbias at the released value through a 1e12 H choke, which is a
* short for their operating point and an open line from 0.1 Hz up.
Vrelease release 0 dc 0
.func tie_strength(step) = (step > 0.75) * pow(10, -1 - 2 * (5 - min(step, 5)))
Btie x1.pbias 0 i = tie_strength(v(release)) * (v(x1.pbias) - v(supply) + 1.05)
Vhold hold 0 dc 0
Rhold hold choke 1e15
Lhold choke x1.pbias 1e12

.control
dc vrelease 5 0 -1
let iu = i(v.x1.vsense_iu)[5]
let ratio = i(v.x1.vsense_corr)[5]/iu
echo "correction ratio $&ratio"
let st = v(x1.st)[5]
let vout = v(vref)[5]
let pbias = v(x1.pbias)[5]
alter vrelease dc = 0
alter vhold dc = $&pbias
alter rhold = 1

* WINDOW
if (iu ge 50n) & (iu le 200n) & (st lt 0.1) & (vout ge 0.5) & (vout le 1.6)
  * DENSITY
  noise v(vref) vsupply dec 20 1 100k
  setplot noise1
  let density = onoise_spectrum
  let at10 = density[20]
  let at10k = density[80]
  let check10 = frequency[20]
  let check10k = frequency[80]
  echo "frequency points $&check10 $&check10k Hz"
  let density_10hz_nv = at10*1e9
  let density_10khz_nv = at10k*1e9
  echo "noise_10hz_nv = $&density_10hz_nv"
  echo "noise_10khz_nv = $&density_10khz_nv"

  * INTEGRATED
  noise v(vref) vsupply dec 20 0.1 10
  setplot noise4
  let low_uv = onoise_total*1e6
  echo "noise_0p1_10hz_uv = $&low_uv"
  noise v(vref) vsupply dec 20 10 1meg
  setplot noise6
  let wide_uv = onoise_total*1e6
  echo "noise_10hz_1mhz_uv = $&wide_uv"
else
  echo "outside the window: iu $&iu st $&st vout $&vout"
end
.endc
.end
