Quantizer timing
.include sources.inc
.include ../spice/quantizer.spice

* supply, common mode and the reference ladder (VREFP - VREFN = 10 LSB)
vsupply vdd 0 {vdd}
vcommon vcmq 0 {vdd/2}
xladder vrefp vrefn vhigh vmid vlow vcmq 0 reference_ladder half=0.375

* unshifted coarse pairs
rpair1p vlow vc1p 1m
rpair1n vhigh vc1n 1m
rpair2p vmid vc2p 1m
rpair2n vmid vc2n 1m
rpair3p vhigh vc3p 1m
rpair3n vlow vc3n 1m

* y of each period, set by the search below
.param level0=0 level1=0 level2=0 level3=0 level4=0 level5=0 level6=0 level7=0 level8=0 level9=0 level10=0
.param level11=0 level12=0 level13=0 level14=0 level15=0 level16=0 level17=0 level18=0 level19=0 level20=0 level21=0
.param level22=0 level23=0 level24=0 level25=0 level26=0 level27=0 level28=0 level29=0 level30=0 level31=0 level32=0
.param level33=0 level34=0 level35=0 level36=0 level37=0 level38=0 level39=0 level40=0 level41=0 level42=0 level43=0
vy ydiff 0 pwl(
+ 0.0000n {level0}
+ 4.5000n {level0}
+ 6.0000n {level1}
+ 10.7500n {level1}
+ 12.2500n {level2}
+ 17.0000n {level2}
+ 18.5000n {level3}
+ 23.2500n {level3}
+ 24.7500n {level4}
+ 29.5000n {level4}
+ 31.0000n {level5}
+ 35.7500n {level5}
+ 37.2500n {level6}
+ 42.0000n {level6}
+ 43.5000n {level7}
+ 48.2500n {level7}
+ 49.7500n {level8}
+ 54.5000n {level8}
+ 56.0000n {level9}
+ 60.7500n {level9}
+ 62.2500n {level10}
+ 67.0000n {level10}
+ 68.5000n {level11}
+ 73.2500n {level11}
+ 74.7500n {level12}
+ 79.5000n {level12}
+ 81.0000n {level13}
+ 85.7500n {level13}
+ 87.2500n {level14}
+ 92.0000n {level14}
+ 93.5000n {level15}
+ 98.2500n {level15}
+ 99.7500n {level16}
+ 104.5000n {level16}
+ 106.0000n {level17}
+ 110.7500n {level17}
+ 112.2500n {level18}
+ 117.0000n {level18}
+ 118.5000n {level19}
+ 123.2500n {level19}
+ 124.7500n {level20}
+ 129.5000n {level20}
+ 131.0000n {level21}
+ 135.7500n {level21}
+ 137.2500n {level22}
+ 142.0000n {level22}
+ 143.5000n {level23}
+ 148.2500n {level23}
+ 149.7500n {level24}
+ 154.5000n {level24}
+ 156.0000n {level25}
+ 160.7500n {level25}
+ 162.2500n {level26}
+ 167.0000n {level26}
+ 168.5000n {level27}
+ 173.2500n {level27}
+ 174.7500n {level28}
+ 179.5000n {level28}
+ 181.0000n {level29}
+ 185.7500n {level29}
+ 187.2500n {level30}
+ 192.0000n {level30}
+ 193.5000n {level31}
+ 198.2500n {level31}
+ 199.7500n {level32}
+ 204.5000n {level32}
+ 206.0000n {level33}
+ 210.7500n {level33}
+ 212.2500n {level34}
+ 217.0000n {level34}
+ 218.5000n {level35}
+ 223.2500n {level35}
+ 224.7500n {level36}
+ 229.5000n {level36}
+ 231.0000n {level37}
+ 235.7500n {level37}
+ 237.2500n {level38}
+ 242.0000n {level38}
+ 243.5000n {level39}
+ 248.2500n {level39}
+ 249.7500n {level40}
+ 254.5000n {level40}
+ 256.0000n {level41}
+ 260.7500n {level41}
+ 262.2500n {level42}
+ 267.0000n {level42}
+ 268.5000n {level43}
+ 273.2500n {level43}
+ 275.0000n {level43}
+ )

* differential y around VCMQ
eyp ysp 0 value={v(vcmq) + v(ydiff)/2}
eyn ysn 0 value={v(vcmq) - v(ydiff)/2}

* closed-loop output impedance of the second integrator
* A 200 ohm rppd per side stands in for OTA2 until the quantizer is driven through integrator2.
xrsp ysp yp 0 rppd w=1u l=0.77u b=0
xrsn ysn yn 0 rppd w=1u l=0.77u b=0

* clocks: period k starts 0.5 ns late so that the operating point sees both clocks settled
* CLKC is high from 0 to 5.6 ns of each period and CLKS low from t0 to 5.0 ns, 100 ps edges through 50 ohm
vclkc clkcsrc 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 5.5n 6.25n)
vclks clkssrc 0 pulse({vdd} 0 2.0125n 0.1n 0.1n 3.3375n 6.25n)
rclkc clkcsrc clkc 50
rclks clkssrc clks 50

* quantizer with its segment-register loads
xquantizer yp yn vcmq vrefp vrefn vc1p vc1n vc2p vc2n vc3p vc3n clkc clks c1 c2 c3 f2 f1 f0 vdd 0 quantizer
xload1 c1 0 cparasitic c=5f
xload2 c2 0 cparasitic c=5f
xload3 c3 0 cparasitic c=5f
xload4 f2 0 cparasitic c=5f
xload5 f1 0 cparasitic c=5f
xload6 f0 0 cparasitic c=5f

* Shunt every node with 1 Tohm: at -40 C the nodes held only by off transistors leave the
* operating point undefined, and the 1 pA this costs is far below anything the benches resolve.
.option rshunt=1e12

* use KLU at the default tolerance for this run alone
* The search simulates over a hundred periods, and at reltol 1e-4 one period cost 13 s of CPU.
.options klu reltol=1e-3

* Near a threshold x the finishing time follows t = a - tau ln|y - x|. The first pass puts y
* 12 mV on either side of every ideal threshold, and 3 mV on either side of the three coarse
* ones as well, whose two points on each side give tau. Every threshold then keeps the nearest
* period on each side, places x between them from their two times, and tries a pair 0.1 mV on
* either side of x. A pair that straddles the code change gives the figure, and one that does
* not narrows the bracket for the next pass. Near a coarse threshold the code can change more
* than once, because the coarse decision picks which fine threshold applies, so a pair whose
* codes differ in either order is a threshold that the quantizer really has.
.control
let slots = 44
let thresholds = 19
let outer = 12m
let inner = 3m
let near = 0.1m
let passes = 3
set store = $curplot
let slotthreshold = vector(slots) * 0
let slotlevel = vector(slots) * 0
let fourpoint = vector(thresholds) * 0
let fourpoint[5] = 1
let fourpoint[9] = 1
let fourpoint[13] = 1
let low = vector(thresholds) * 0 - outer - 1e-6
let high = vector(thresholds) * 0 + outer + 1e-6
let lowtime = vector(thresholds) * 0
let hightime = vector(thresholds) * 0
let lowseen = vector(thresholds) * 0
let highseen = vector(thresholds) * 0
let guess = vector(thresholds) * 0
let ready = vector(thresholds) * 0
let pending = vector(thresholds) * 0 + 1
let tau = 0
let failed = 0
save v(vdd) v(c1) v(c2) v(c3) v(f2) v(f1) v(f0) v(xquantizer.xlogic.stop)

let pass = 0
while pass < passes

  * lay out the periods of this pass, offsets from the ideal thresholds
  let fourflag = {$store}.fourpoint
  let pend = {$store}.pending
  let guesses = {$store}.guess
  let used = 0
  let j = 0
  while j < thresholds
    let ideal = (j - 9) * 0.075
    if pass eq 0
      let {$store}.slotthreshold[used] = j
      let {$store}.slotlevel[used] = ideal - outer
      let {$store}.slotthreshold[used + 1] = j
      let {$store}.slotlevel[used + 1] = ideal + outer
      let used = used + 2
      if fourflag[j] eq 1
        let {$store}.slotthreshold[used] = j
        let {$store}.slotlevel[used] = ideal - inner
        let {$store}.slotthreshold[used + 1] = j
        let {$store}.slotlevel[used + 1] = ideal + inner
        let used = used + 2
      end
    end
    if (pass > 0) * (pend[j] eq 1)
      let {$store}.slotthreshold[used] = j
      let {$store}.slotlevel[used] = ideal + guesses[j] - near
      let {$store}.slotthreshold[used + 1] = j
      let {$store}.slotlevel[used + 1] = ideal + guesses[j] + near
      let used = used + 2
    end
    let j = j + 1
  end
  if used eq 0
    break
  end
  let levels = {$store}.slotlevel
  let k = 0
  while k < slots
    let value = levels[k]
    if k ge used
      let value = levels[used - 1]
    end
    alterparam level$&k = $&value
    let k = k + 1
  end
  reset
  let stop = used * 6.25e-9
  echo "pass $&pass: $&used periods"
  tran 50p $&stop

  * read each period's finishing time and code up to the SAR reset at 5.0 ns
  let supply = v(vdd)[0]
  let half = supply / 2
  let idx = vector(length(time))
  let threshold = {$store}.slotthreshold
  let levels = {$store}.slotlevel
  let times = vector(used) * 0
  let sides = vector(used) * 0
  let k = 0
  while k < used
    let start = k * 6.25e-9 + 0.5e-9
    let tend = start + 4.98e-9
    let jend = vecmax(idx * (time le tend))
    let window = (time gt (start + 0.1e-9)) * (time lt tend)
    let settled = 0
    foreach node c1 c2 c3 f2 f1 f0 xquantizer.xlogic.stop
      let wave = v($node)
      let wrongside = ((wave - half) * (wave[jend] - half)) lt 0
      let i = vecmax(idx * window * wrongside)
      if i > 0
        let crossing = time[i] + (half - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])
        let settled = max(settled, crossing - start)
      end
    end
    let code = 4 * ((v(c1)[jend] gt half) + (v(c2)[jend] gt half) + (v(c3)[jend] gt half))
    let code = code + 4 * (v(f2)[jend] gt half) + 2 * (v(f1)[jend] gt half) + (v(f0)[jend] gt half)
    let j = threshold[k]
    let boundary = j + 1
    let done = v(xquantizer.xlogic.stop)[jend] gt half
    let sns = settled * 1e9
    let ymv = levels[k] * 1000
    echo "pass $&pass period $&k: y $&ymv mV, code $&code, settled $&sns ns"
    if done < 0.5
      echo "period $&k: not done by the SAR reset"
      let failed = failed + 1
    end
    if abs(code - boundary + 0.5) > 1
      echo "period $&k: code $&code is not next to threshold $&boundary"
      let failed = failed + 1
    end
    let times[k] = settled
    let sides[k] = code ge boundary
    let k = k + 1
  end

  * narrow each threshold's bracket, and keep a pair that straddles it
  let k = 0
  while k < used
    let j = threshold[k]
    let offset = levels[k] - (j - 9) * 0.075
    let lows = {$store}.low
    let highs = {$store}.high
    if (sides[k] eq 0) * (offset ge lows[j]) * (offset lt highs[j])
      let {$store}.low[j] = offset
      let {$store}.lowtime[j] = times[k]
      let {$store}.lowseen[j] = 1
    end
    if (sides[k] eq 1) * (offset le highs[j]) * (offset gt lows[j])
      let {$store}.high[j] = offset
      let {$store}.hightime[j] = times[k]
      let {$store}.highseen[j] = 1
    end
    if (pass > 0) * (k - 2 * floor(k / 2) eq 1)
      if sides[k - 1] ne sides[k]
        let {$store}.ready[j] = max(times[k - 1], times[k])
        let {$store}.pending[j] = 0
      end
    end
    let k = k + 1
  end

  * take tau from the coarse thresholds, which have two periods on one side
  if pass eq 0
    let count = 0
    let k = 0
    while k < used
      let j = threshold[k]
      let offset = levels[k] - (j - 9) * 0.075
      if (fourflag[j] eq 1) * (abs(offset - inner) < 1e-7)
        let tau = tau + (times[k] - times[k - 2] + times[k - 1] - times[k - 3]) / (2 * ln(outer / inner))
        let count = count + 1
      end
      let k = k + 1
    end
    if count > 0
      let tau = tau / count
    end
    if tau le 0
      let tau = 30e-12
      echo "no usable pair on one side for tau, the search starts from 30 ps"
    end
    let tps = tau * 1e12
    echo "tau $&tps ps"
  end

  * place the next guess inside each bracket from the times at its two ends
  let lows = {$store}.low
  let highs = {$store}.high
  let lowtimes = {$store}.lowtime
  let hightimes = {$store}.hightime
  let lowseens = {$store}.lowseen
  let highseens = {$store}.highseen
  let pend = {$store}.pending
  let j = 0
  while j < thresholds
    if pend[j] eq 1
      if (lowseens[j] eq 0) + (highseens[j] eq 0) + (lows[j] ge highs[j])
        echo "threshold $&j: not bracketed within 12 mV of the ideal threshold"
        let failed = failed + 1
        let {$store}.pending[j] = 2
      else
        let ratio = exp((hightimes[j] - lowtimes[j]) / tau)
        let x = (lows[j] + ratio * highs[j]) / (1 + ratio)
        let x = max(x, lows[j] + near)
        let x = min(x, highs[j] - near)
        if highs[j] - lows[j] < 2 * near
          let x = (lows[j] + highs[j]) / 2
        end
        let {$store}.guess[j] = x
        let lmv = lows[j] * 1000
        let hmv = highs[j] * 1000
        let xmv = x * 1000
        echo "threshold $&j: between $&lmv and $&hmv mV from ideal, next try $&xmv mV"
      end
    end
    let j = j + 1
  end
  let pass = pass + 1
end

* report each threshold and the worst
let worst = 0
let readies = {$store}.ready
let guesses = {$store}.guess
let pend = {$store}.pending
let j = 0
while j < thresholds
  let rns = readies[j] * 1e9
  let xmv = guesses[j] * 1000
  if pend[j] eq 0
    echo "threshold $&j at $&xmv mV from ideal: ready $&rns ns"
    let worst = max(worst, rns)
  else
    echo "threshold $&j: no straddling pair at 0.1 mV"
    let failed = failed + 1
  end
  let j = j + 1
end
if failed > 0
  echo "$&failed measures could not be made, no figure"
else
  echo "ready_ns = $&worst"
end
rusage time
.endc
.end
