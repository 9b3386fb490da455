VREF buffer phase margin at codes 0 and 63
.include cells/vref_top.spice

* SUPPLY AND CODE PINS
Vsupply supply 0 dc {vdd}
Rsupply supply VDD 10
Vbit0 bit0 0 dc 0
Vbits bits 0 dc 0
Rd0 bit0 D0 1k
Rd1 bits D1 1k
Rd2 bits D2 1k
Rd3 bits D3 1k
Rd4 bits D4 1k
Rd5 bits D5 1k

X1 VDD 0 D0 D1 D2 D3 D4 D5 VREF vref_top
Cload VREF 0 10p

* TIE
* ngspice's search for an operating point from zero lands on a dead or half
* started generator, so pbias is tied near its running value and the tie is
* released over five points, each a hundred times weaker. The AC runs then
* find their operating point with the tie at full strength and its target at
* the released pbias, where it carries no current. It grounds pbias for AC,
* which the follower response below does not see, since the buffer's inputs
* are kout, nbias and VDD.
Vrelease release 0 dc 0
Vtarget target 0 dc 0
.func tie_strength(step) = (step > 0.75) * pow(10, -1 - 2 * (5 - min(step, 5)))
Btie x1.pbias 0 i = tie_strength(v(release)) * (v(x1.pbias) - v(supply) + 1.05 - v(target))

.control
save v(vref) v(x1.kout) v(x1.nbias_buf) v(vdd) v(x1.st) v(supply) i(v.x1.vsense_iu) i(v.x1.vsense_corr) v(x1.pbias)

foreach code 0 63
  if $code eq 63
    alter vbit0 dc = $level
    alter vbits dc = $level
  end

  alter vtarget dc = 0
  dc vrelease 5 0 -1
  let iu = i(v.x1.vsense_iu)[5]
  let ratio = i(v.x1.vsense_corr)[5]/iu
  echo "correction ratio $&ratio"
  let st = v(x1.st)[5]
  let vout = v(vref)[5]
  let supply_level = v(supply)[5]
  let offset = v(x1.pbias)[5] - supply_level + 1.05
  alter vtarget dc = $&offset
  alter vrelease dc = 5
  set level = "$&supply_level"

  * WINDOW
  if (iu ge 50n) & (iu le 200n) & (st lt 0.1) & (vout ge 0.5) & (vout le 1.6)

    * THREE STIMULI
    * At code 0 the bit-0 switch to kout is off, so D0 reaches kout mostly through pbias,
    * which also moves the buffer bias and VDD. The buffer output is linear in kout,
    * nbias_buf and VDD, so two more runs (supply, then Vsense_iu) separate its own response.
    alter vbit0 acmag = 1
    ac dec 50 10 100meg
    set from_pin = $curplot
    alter vbit0 acmag = 0
    alter vsupply acmag = 1
    ac dec 50 10 100meg
    set from_supply = $curplot
    alter vsupply acmag = 0
    alter v.x1.vsense_iu acmag = 1
    ac dec 50 10 100meg
    alter v.x1.vsense_iu acmag = 0

    * FOLLOWER RESPONSE
    let k1 = {$from_pin}.x1.kout
    let n1 = {$from_pin}.x1.nbias_buf
    let d1 = {$from_pin}.vdd
    let o1 = {$from_pin}.vref
    let k2 = {$from_supply}.x1.kout
    let n2 = {$from_supply}.x1.nbias_buf
    let d2 = {$from_supply}.vdd
    let o2 = {$from_supply}.vref
    let k3 = v(x1.kout)
    let n3 = v(x1.nbias_buf)
    let d3 = v(vdd)
    let o3 = v(vref)
    let det_input = k1*(n2*d3 - n3*d2) - n1*(k2*d3 - k3*d2) + d1*(k2*n3 - k3*n2)
    let det_output = o1*(n2*d3 - n3*d2) - n1*(o2*d3 - o3*d2) + d1*(o2*n3 - o3*n2)
    let h = det_output/det_input

    * LOOP GAIN
    let loop = h/(1 - h)
    let gain_db = db(loop)
    let phase_deg = 180/pi*cph(loop)
    let log_freq = log10(real(frequency))
    wrdata loop{$code}.txt gain_db phase_deg

    * UNITY-GAIN CROSSING
    let crossings = 0
    let index = 1
    while index lt length(gain_db)
      if (gain_db[index - 1] gt 0) ne (gain_db[index] gt 0)
        let crossings = crossings + 1
        let share = gain_db[index - 1]/(gain_db[index - 1] - gain_db[index])
        let ugf = exp(ln(10)*(log_freq[index - 1] + share*(log_freq[index] - log_freq[index - 1])))
        let phase = phase_deg[index - 1] + share*(phase_deg[index] - phase_deg[index - 1])
      end
      let index = index + 1
    end

    if (crossings eq 1) & (gain_db[0] gt 0)
      let margin = 180 + phase
      let ugf_khz = ugf/1e3
      set pm$code = "$&margin"
      set ugf$code = "$&ugf_khz"
      echo "code $code: phase margin $&margin deg, unity gain at $&ugf_khz kHz"
    else
      set withheld
      echo "code $code: loop gain crosses unity $&crossings times from $&gain_db[0] dB, no margin taken"
    end
  else
    set withheld
    echo "code $code: outside the window: iu $&iu st $&st vout $&vout"
  end
end

* FIGURES
* Both codes are judged, so neither figure is printed unless both were measured.
if $?withheld
  echo "phase margin withheld"
else
  echo "pm_deg = $pm0"
  echo "pm_deg = $pm63"
  echo "ugf_khz = $ugf0"
  echo "ugf_khz = $ugf63"
end
.endc
.end
