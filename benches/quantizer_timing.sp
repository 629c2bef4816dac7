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

* y of each period, set by the search below while the array tracks
vy ydiff 0 dc 0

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

* The thresholds are searched one after another in one run, and the simulation stops at the end
* of every period so that the search sets the next level with alter while the array tracks.
* Each of the 19 code changes is a decision of the fine SAR, because the coarse decision only
* picks which fine threshold applies. The drawn core's wiring moves them by up to tens of mV,
* alike for thresholds four apart, so a threshold starts from the place found four thresholds
* before (or the one before, at the low end). The first period sits on that guess, and the
* search steps away from it by 1, 2, 4 mV and so on, doubling, until the code changes, and
* bisection then halves the bracket. A threshold is timed once two
* periods no more than 0.2 mV apart straddle it, so one of them lies within 0.1 mV of it, and
* its time is the slower of the two. A period that is not done by the SAR reset lies closer to
* the threshold than the comparator resolves in time, so a pair goes around it at once, and a
* pair around it that lands on one side moves by its width, up to four times. A threshold whose
* straddling periods are not done by the SAR reset has no time. The search stops at 200
* periods, and thresholds still open then leave no figure.
.control
let thresholds = 19
let near = 0.1m
let resolution = 0.2m + 1u
let first_step = 1m
let farthest = 36m
let pairlimit = 4
let budget = 200
set store = $curplot
let position = vector(thresholds) * 0
let ready = vector(thresholds) * 0
let status = vector(thresholds) * 0
let failed = 0
save v(vdd) v(c1) v(c2) v(c3) v(f2) v(f1) v(f0) v(xquantizer.xlogic_stop)

* search state of the threshold in hand
* Phases: 0 the guess, 1 stepping away, 2 bisection, 3 and 4 the low and high periods of a pair
* around an unresolved period. Bracket ends keep their side, time and whether they were done.
let j = 0
let phase = 0
let centre = 0
let moves = 0
let lower = 0
let upper = 0
let lowerside = 0
let lowertime = 0
let uppertime = 0
let lowerdone = 0
let upperdone = 0
let anchor = 0
let anchorside = 0
let anchortime = 0
let anchordone = 0
let direction = 0
let step = 0
let firsttime = 0
let firstside = 0
let firstdone = 0
let level = -9 * 0.075

alter vy dc = $&level
let tstop = (budget * 6.25 + 0.5) * 1e-9
stop when time > 5.49n
tran 50p $&tstop
set period = 0
while $period < $&budget
  let k = $period
  let begin = k * 6.25e-9 + 0.5e-9

  * read the period's code and finishing time up to the SAR reset at 5.0 ns
  let supply = v(vdd)[0]
  let half = supply / 2
  let idx = vector(length(time))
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
  let done = v(xquantizer.xlogic_stop)[jend] gt half
  let boundary = j + 1
  let side = code ge boundary
  let offset = level - (j - 9) * 0.075
  let omv = offset * 1000
  let sns = settled * 1e9
  echo "period $period: threshold $&j, y $&omv mV from ideal, code $&code, settled $&sns ns"
  if done < 0.5
    echo "period $period: not done by the SAR reset"
  else
    if abs(code - boundary + 0.5) > 1
      echo "period $period: code $&code is not next to threshold $&j"
      let failed = failed + 1
    end
  end
  let finished = 0
  let timed = 0

  * search period not done, pair around it
  if (phase < 2.5) * (done < 0.5)
    echo "threshold $&j: unresolved at $&omv mV from ideal, a pair goes around it"
    let centre = offset
    let moves = 1
    let phase = 3
  else

    * the guess
    if phase eq 0
      let direction = 1 - 2 * side
      let anchor = offset
      let anchorside = side
      let anchortime = settled
      let anchordone = done
      let step = first_step
      let centre = offset + direction * step
      let phase = 1
    else

      * stepping away until the code changes
      if phase eq 1
        if side eq anchorside
          if abs(offset) > farthest - 1u
            echo "threshold $&j: not straddled within 36 mV of the ideal threshold"
            let failed = failed + 1
            let finished = 2
          else
            let anchor = offset
            let anchortime = settled
            let anchordone = done
            let step = step * 2
            let centre = offset + direction * step
            if abs(centre) > farthest
              let centre = farthest * direction
            end
          end
        else
          let lower = offset
          let lowerside = side
          let lowertime = settled
          let lowerdone = done
          let upper = anchor
          let uppertime = anchortime
          let upperdone = anchordone
          if direction > 0
            let lower = anchor
            let lowerside = anchorside
            let lowertime = anchortime
            let lowerdone = anchordone
            let upper = offset
            let uppertime = settled
            let upperdone = done
          end
          let phase = 2
        end
      else

        * bisection period
        if phase eq 2
          if side eq lowerside
            let lower = offset
            let lowertime = settled
            let lowerdone = done
          else
            let upper = offset
            let uppertime = settled
            let upperdone = done
          end
        else

          * low period of a pair
          if phase eq 3
            let firsttime = settled
            let firstside = side
            let firstdone = done
            let phase = 4
          else

            * high period of a pair, or a move by its width
            if firstside ne side
              let lower = centre - near
              let lowertime = firsttime
              let lowerdone = firstdone
              let upper = centre + near
              let uppertime = settled
              let upperdone = done
              let timed = 1
            else
              if moves ge pairlimit
                echo "threshold $&j: no straddling pair at 0.1 mV in $&pairlimit pairs"
                let failed = failed + 1
                let finished = 2
              end
              let moves = moves + 1
              let centre = centre + (1 - 2 * side) * 2 * near
              let phase = 3
            end
          end
        end
      end
    end
  end

  * bisect down to two straddling periods 0.2 mV apart
  if phase eq 2
    let centre = (lower + upper) / 2
    if upper - lower le resolution
      let timed = 1
    end
  end
  if timed > 0.5
    let centre = (lower + upper) / 2
    if lowerdone * upperdone < 0.5
      let cmv = centre * 1000
      echo "threshold $&j: the periods around $&cmv mV from ideal are not done by the SAR reset"
      let failed = failed + 1
      let finished = 2
    else
      let {$store}.ready[j] = max(lowertime, uppertime)
      let {$store}.position[j] = centre
      let finished = 1
    end
  end

  * next threshold, from the place found four or one before
  if finished > 0.5
    let {$store}.status[j] = finished
    if finished eq 1
      let rns = {$store}.ready[j] * 1e9
      let pmv = centre * 1000
      echo "threshold $&j at $&pmv mV from ideal: ready $&rns ns"
    end
    let j = j + 1
    if j ge thresholds
      break
    end
    let statuses = {$store}.status
    let positions = {$store}.position
    let centre = 0
    if j ge 1
      if statuses[j - 1] eq 1
        let centre = positions[j - 1]
      end
    end
    if j ge 4
      if statuses[j - 4] eq 1
        let centre = positions[j - 4]
      end
    end
    let moves = 0
    let phase = 0
  end

  * level of the next period
  let level = (j - 9) * 0.075 + centre
  if phase eq 3
    let level = level - near
  end
  if phase eq 4
    let level = level + near
  end

  * set it while the array tracks and go on
  alter vy dc = $&level
  let stop_at = begin + 6.25e-9 + 4.99e-9
  delete all
  let count = $period + 1
  set period = "$&count"
  if $period < $&budget
    stop when time > $&stop_at
    resume
  end
end

* report each threshold and the worst
let worst = 0
let readies = {$store}.ready
let positions = {$store}.position
let statuses = {$store}.status
let j = 0
while j < thresholds
  let rns = readies[j] * 1e9
  let pmv = positions[j] * 1000
  if statuses[j] eq 1
    echo "threshold $&j at $&pmv mV from ideal: ready $&rns ns"
    let worst = max(worst, rns)
  end
  if statuses[j] eq 0
    echo "threshold $&j: still open when the search stopped"
    let failed = failed + 1
  end
  if statuses[j] eq 2
    echo "threshold $&j: no time"
  end
  let j = j + 1
end
echo "search took $period periods"
if failed > 0
  echo "$&failed measures could not be made, no figure"
else
  echo "ready_ns = $&worst"
end
rusage time
.endc
.end
