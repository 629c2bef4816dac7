Quantizer timing
.include sources.inc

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

* use KLU at reltol 3e-4 with trapezoidal integration for this run alone
* At reltol 1e-3 a period 77 mV below the one before took codes one and two LSB off at tt, and
* thresholds moved by 0.2 to 2.5 mV between passes. At 3e-4 and at 1e-4 the same periods gave
* the same codes every time, and trapezoidal integration at 3e-4 gave them too for 3.6 s of CPU
* a period at tt, against 5.7 s with Gear and 3.5 s at 1e-3.
.options klu reltol=3e-4 method=trap

* Every threshold is searched alone, and only thresholds still open are simulated again. Each
* of the 19 code changes is a decision of the fine SAR, because the coarse decision only picks
* which fine threshold applies, so the SAR comparator's offset, charge injection and the LSB
* scale place it, a few mV from ideal, while a coarse comparator's offset of tens of mV does not
* move it. The first period sits on the ideal threshold, and the next ones step away by 3, 12
* and 36 mV towards the side that the code points to, until the code changes. Nothing is
* searched beyond 36 mV, because the next ideal threshold is 75 mV away. Bisection then halves
* the bracket each pass down to 0.4 mV, and pairs of periods 0.1 mV on either side of its centre
* follow. A pair that lands on one side moves the bracket and the next pair, up to four pairs,
* because the periods before a pair differ from those before the bisection periods. Near a coarse
* threshold the code can change more than once, so a pair whose codes differ in either order is
* a threshold that the quantizer really has.
*
* A search period that is not done by the SAR reset may lie closer to the threshold than the
* comparator resolves in time, so a pair is placed around it at once, and the search steps away
* again from a pair that lands on one side. A pair period that is not done leaves its threshold
* without a time, and so does a threshold never straddled. The search stops at 100 periods,
* about 9.5 minutes of CPU, and thresholds still open then leave no figure.
.control
let slots = 44
let thresholds = 19
let near = 0.1m
let resolution = 0.4m
let farthest = 36m
let pairlimit = 4
let budget = 100
let passes = 20
set store = $curplot
let slotthreshold = vector(slots) * 0
let slotlevel = vector(slots) * 0
let slotkind = vector(slots) * 0
let lower = vector(thresholds) * 0
let upper = vector(thresholds) * 0
let lowerside = vector(thresholds) * 0
let verified = vector(thresholds) * 0
let probe = vector(thresholds) * 0
let anchor = vector(thresholds) * 0
let step = vector(thresholds) * 0
let lastside = vector(thresholds) * 0
let direction = vector(thresholds) * 0
let stage = vector(thresholds) * 0
let pairs = vector(thresholds) * 0
let ready = vector(thresholds) * 0
let pending = vector(thresholds) * 0 + 1
let failed = 0
let spent = 0
let passcount = 0
save v(vdd) v(c1) v(c2) v(c3) v(f2) v(f1) v(f0) v(xquantizer.xlogic_stop)

* Stages: 0 the period on the ideal threshold, 1 stepping away, 2 bisection, 3 pairs.
* Slot kinds: 0 a search period, 1 and 2 the low and high periods of a pair.
let pass = 0
while pass < passes

  * lay out the periods of this pass
  let pend = {$store}.pending
  let stages = {$store}.stage
  let probes = {$store}.probe
  let used = 0
  let j = 0
  while j < thresholds
    let ideal = (j - 9) * 0.075
    if pend[j] eq 1
      if stages[j] < 2.5
        let {$store}.slotthreshold[used] = j
        let {$store}.slotlevel[used] = ideal + probes[j]
        let {$store}.slotkind[used] = 0
        let used = used + 1
      else
        let {$store}.slotthreshold[used] = j
        let {$store}.slotlevel[used] = ideal + probes[j] - near
        let {$store}.slotkind[used] = 1
        let {$store}.slotthreshold[used + 1] = j
        let {$store}.slotlevel[used + 1] = ideal + probes[j] + near
        let {$store}.slotkind[used + 1] = 2
        let used = used + 2
      end
    end
    let j = j + 1
  end
  if used eq 0
    break
  end
  if spent + used > budget
    echo "search stopped at $&spent periods, $&used more would pass the budget of $&budget"
    break
  end
  let spent = spent + used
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
  let finish = used * 6.25e-9
  echo "pass $&pass: $&used periods"
  tran 50p $&finish
  let passcount = pass + 1

  * read each period's finishing time and code up to the SAR reset at 5.0 ns
  let supply = v(vdd)[0]
  let half = supply / 2
  let idx = vector(length(time))
  let threshold = {$store}.slotthreshold
  let levels = {$store}.slotlevel
  let kinds = {$store}.slotkind
  let times = vector(used) * 0
  let sides = vector(used) * 0
  let dones = vector(used) * 0
  let k = 0
  while k < used
    let begin = k * 6.25e-9 + 0.5e-9
    let tend = begin + 4.98e-9
    let jend = vecmax(idx * (time le tend))
    let window = (time gt (begin + 0.1e-9)) * (time lt tend)
    let settled = 0
    foreach node c1 c2 c3 f2 f1 f0 xquantizer.xlogic_stop
      let wave = v($node)
      let wrongside = ((wave - half) * (wave[jend] - half)) lt 0
      let i = vecmax(idx * window * wrongside)
      if i > 0
        let crossing = time[i] + (half - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])
        let settled = max(settled, crossing - begin)
      end
    end
    let code = 4 * ((v(c1)[jend] gt half) + (v(c2)[jend] gt half) + (v(c3)[jend] gt half))
    let code = code + 4 * (v(f2)[jend] gt half) + 2 * (v(f1)[jend] gt half) + (v(f0)[jend] gt half)
    let j = threshold[k]
    let boundary = j + 1
    let done = v(xquantizer.xlogic_stop)[jend] gt half
    let sns = settled * 1e9
    let ymv = levels[k] * 1000
    echo "pass $&pass period $&k: y $&ymv mV, code $&code, settled $&sns ns"
    if done < 0.5
      echo "period $&k: not done by the SAR reset"
    else
      if abs(code - boundary + 0.5) > 1
        echo "period $&k: code $&code is not next to threshold $&boundary"
        let failed = failed + 1
      end
    end
    let times[k] = settled
    let sides[k] = code ge boundary
    let dones[k] = done
    let k = k + 1
  end

  * move each threshold's search on from its periods
  let k = 0
  while k < used
    let j = threshold[k]
    let kind = kinds[k]
    let offset = levels[k] - (j - 9) * 0.075
    let omv = offset * 1000
    let pend = {$store}.pending
    let stages = {$store}.stage
    let lowers = {$store}.lower
    let uppers = {$store}.upper
    let lowersides = {$store}.lowerside
    let verifieds = {$store}.verified
    let anchors = {$store}.anchor
    let steps = {$store}.step
    let lastsides = {$store}.lastside
    let directions = {$store}.direction
    let pairsdone = {$store}.pairs

    * search period not done, pair around it
    if (pend[j] eq 1) * (kind eq 0) * (dones[k] < 0.5)
      echo "threshold $&j: unresolved at $&omv mV from ideal, the pair goes around it"
      let {$store}.stage[j] = 3
      let {$store}.lower[j] = offset - 2 * near
      let {$store}.upper[j] = offset + 2 * near
      let {$store}.lowerside[j] = 0
      let {$store}.verified[j] = 0
    end

    * period on the ideal threshold
    if (pend[j] eq 1) * (kind eq 0) * (dones[k] > 0.5) * (stages[j] eq 0)
      let {$store}.lastside[j] = sides[k]
      let {$store}.direction[j] = 1 - 2 * sides[k]
      let {$store}.anchor[j] = 0
      let {$store}.step[j] = 9m
      let {$store}.probe[j] = 3m * (1 - 2 * sides[k])
      let {$store}.stage[j] = 1
    end

    * stepping away until the code changes
    if (pend[j] eq 1) * (kind eq 0) * (dones[k] > 0.5) * (stages[j] eq 1)
      if sides[k] eq lastsides[j]
        if abs(offset) > farthest - 1u
          echo "threshold $&j: not straddled within 36 mV of the ideal threshold"
          let failed = failed + 1
          let {$store}.pending[j] = 2
        else
          let next = offset + directions[j] * steps[j]
          if abs(next) > farthest
            let next = farthest * directions[j]
          end
          let {$store}.anchor[j] = offset
          let {$store}.step[j] = steps[j] * 3
          let {$store}.probe[j] = next
        end
      else
        let {$store}.lower[j] = min(offset, anchors[j])
        let {$store}.upper[j] = max(offset, anchors[j])
        let {$store}.lowerside[j] = sides[k]
        if directions[j] > 0
          let {$store}.lowerside[j] = lastsides[j]
        end
        let {$store}.verified[j] = 1
        let {$store}.stage[j] = 2
      end
    end

    * bisection period
    if (pend[j] eq 1) * (kind eq 0) * (dones[k] > 0.5) * (stages[j] eq 2)
      if sides[k] eq lowersides[j]
        let {$store}.lower[j] = offset
      else
        let {$store}.upper[j] = offset
      end
    end

    * pair, both periods in
    if (pend[j] eq 1) * (kind eq 2)
      if dones[k - 1] * dones[k] < 0.5
        let cmv = floor((omv - 0.1) * 1e4 + 0.5) / 1e4
        echo "threshold $&j: the pair around $&cmv mV from ideal is not done by the SAR reset"
        let failed = failed + 1
        let {$store}.pending[j] = 2
      else
        if sides[k - 1] ne sides[k]
          let {$store}.ready[j] = max(times[k - 1], times[k])
          let {$store}.pending[j] = 0
        else
          let centre = offset - near
          let {$store}.pairs[j] = pairsdone[j] + 1
          if verifieds[j] > 0.5
            if sides[k] eq lowersides[j]
              let {$store}.lower[j] = centre + near
              let {$store}.upper[j] = max(uppers[j], centre + 3 * near)
            else
              let {$store}.upper[j] = centre - near
              let {$store}.lower[j] = min(lowers[j], centre - 3 * near)
            end
          else
            let heading = 1 - 2 * sides[k]
            let {$store}.stage[j] = 1
            let {$store}.lastside[j] = sides[k]
            let {$store}.direction[j] = heading
            let {$store}.anchor[j] = centre + heading * near
            let {$store}.step[j] = 9m
            let {$store}.probe[j] = centre + heading * (near + 3m)
          end
          if pairsdone[j] + 1 ge pairlimit
            echo "threshold $&j: no straddling pair at 0.1 mV in $&pairlimit pairs"
            let failed = failed + 1
            let {$store}.pending[j] = 2
          end
        end
      end
    end
    let k = k + 1
  end

  * place the next bisection period or pair
  let pend = {$store}.pending
  let stages = {$store}.stage
  let lowers = {$store}.lower
  let uppers = {$store}.upper
  let j = 0
  while j < thresholds
    if (pend[j] eq 1) * (stages[j] > 1.5)
      let middle = (lowers[j] + uppers[j]) / 2
      let {$store}.probe[j] = middle
      if abs(uppers[j] - lowers[j]) le resolution
        let {$store}.stage[j] = 3
      end
      let lmv = lowers[j] * 1000
      let umv = uppers[j] * 1000
      let xmv = middle * 1000
      echo "threshold $&j: between $&lmv and $&umv mV from ideal, next try $&xmv mV"
    end
    let j = j + 1
  end
  let pass = pass + 1
end

* report each threshold and the worst
let worst = 0
let readies = {$store}.ready
let probes = {$store}.probe
let pend = {$store}.pending
let j = 0
while j < thresholds
  let rns = readies[j] * 1e9
  let xmv = probes[j] * 1000
  if pend[j] eq 0
    echo "threshold $&j at $&xmv mV from ideal: ready $&rns ns"
    let worst = max(worst, rns)
  end
  if pend[j] eq 1
    echo "threshold $&j: still open when the search stopped"
    let failed = failed + 1
  end
  if pend[j] eq 2
    echo "threshold $&j: no time"
  end
  let j = j + 1
end
echo "search took $&passcount passes and $&spent periods"
if failed > 0
  echo "$&failed measures could not be made, no figure"
else
  echo "ready_ns = $&worst"
end
rusage time
.endc
.end
