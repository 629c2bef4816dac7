Fine SAR matching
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

* y of the next period, set by the search below while the array tracks
vy ydiff 0 dc 0.15
eyp ysp 0 value={v(vcmq) + v(ydiff)/2}
eyn ysn 0 value={v(vcmq) - v(ydiff)/2}
xrsp ysp yp 0 rppd w=1u l=0.77u b=0
xrsn ysn yn 0 rppd w=1u l=0.77u b=0

* clocks: period k starts 0.5 ns late so that the operating point sees both clocks settled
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

.option rshunt=1e12
.options klu reltol=3e-4 method=trap

* Ten periods bisect the code change at 150 mV, the first fine decision inside a coarse
* interval, from a 50 mV bracket to 0.05 mV. The SAR comparator's offset is the top-plate
* difference at which it balances, read in the last of them just before it answers. Four more
* periods at -450, -150, 150 and 450 mV read the top plates before each of the three answers.
* The second and third readings differ by the f2 group (4 units on one plate) and the third
* and fourth by f1 (2 units), and each step of y by 300 mV moves one coarse group (4 units on
* both plates) against 20 units of sampled y. Each group is judged against the mean unit, and
* the rows take the spread over the mismatch samples, because the readings 30 ps before an
* answer also hold the array's settling, the same in every sample.
* The simulation stops after every period, the next level is set with alter, and it resumes.
.control
let searches = 10
let periods = searches + 4
compose levels values (-0.45) (-0.15) 0.15 0.45
set low = 0.125
set high = 0.175
set store = $curplot
let readings = vector(12) * 0
let balance = 0
save v(vdd) v(vrefp) v(vrefn) v(c1) v(c2) v(c3) v(f2) v(f1) v(f0) v(xquantizer.topp) v(xquantizer.topn) v(xquantizer.cmpp) v(xquantizer.cmpn)

let first_level = ($low + $high) / 2
alter vy dc = $&first_level
let tstop = (periods * 6.25 + 0.5) * 1e-9
stop when time > 5.6n
tran 20p $&tstop
set period = 0
while $period < $&periods
  let start = $period * 6.25e-9 + 0.5e-9
  let half = v(vdd)[0] / 2
  let idx = vector(length(time))
  let here = vecmax(idx * (time le (start + 4.95e-9)))
  let code = 4 * ((v(c1)[here] gt half) + (v(c2)[here] gt half) + (v(c3)[here] gt half))
  let code = code + 4 * (v(f2)[here] gt half) + 2 * (v(f1)[here] gt half) + (v(f0)[here] gt half)

  * read the top plates 30 ps before each of the comparator's first three answers
  let top = v(xquantizer.topn) - v(xquantizer.topp)
  let answered = ((v(xquantizer.cmpp) gt half) + (v(xquantizer.cmpn) gt half)) gt 0
  let last = length(time)
  let after = start + 1.5625e-9
  let values = vector(3) * 0
  let n = 0
  while n < 3
    let found = vecmax((last - idx) * answered * (time gt after) * (time lt (start + 4.95e-9)))
    if found eq 0
      echo "period $period: the SAR comparator answered $&n times"
      quit 1
    end
    let i = last - found
    let before = vecmax(idx * (time le (time[i] - 30e-12)))
    let values[n] = top[before]
    let cleared = vecmax((last - idx) * (1 - answered) * (idx gt i))
    let after = time[last - cleared]
    let n = n + 1
  end

  * bisect, or keep the readings of a measuring period
  if $period < $&searches
    let level = ($low + $high) / 2
    if code ge 12
      set high = "$&level"
    else
      set low = "$&level"
    end
    if $period eq ($&searches - 1)
      let {$store}.balance = values[0]
    end
    let next = ($low + $high) / 2
    let ymv = level * 1000
    echo "period $period: y $&ymv mV, code $&code"
  else
    let m = $period - $&searches
    let {$store}.readings[3 * m] = values[0]
    let {$store}.readings[3 * m + 1] = values[1]
    let {$store}.readings[3 * m + 2] = values[2]
    let next = levels[min(m + 1, 3)]
    let ymv = levels[m] * 1000
    echo "period $period: y $&ymv mV, code $&code"
  end
  if $period eq ($&searches - 1)
    let next = levels[0]
  end

  * set the next level during the tracking phase and go on
  alter vy dc = $&next
  let stop_at = start + 11.35e-9
  delete all
  if $period < ($&periods - 1)
    stop when time > $&stop_at
  end
  let count = $period + 1
  set period = "$&count"
  resume
end

* size every group from the readings
let r = {$store}.readings
let reference = v(vrefp)[0] - v(vrefn)[0]
let fine2 = (abs(r[1] - r[0]) + abs(r[4] - r[3]) + abs(r[7] - r[6]) + abs(r[10] - r[9])) / 4
let fine1 = (abs(r[2] - r[1]) + abs(r[5] - r[4]) + abs(r[8] - r[7]) + abs(r[11] - r[10])) / 4
let unit = fine2 / 4
let sizes = vector(5) * 0
let sizes[0] = 4
let sizes[1] = fine1 / unit
let g = 0
while g < 3
  let sizes[2 + g] = abs((r[3 * g + 3] - r[3 * g]) / unit + 20 * 0.3 / reference) / 2
  let g = g + 1
end
compose shares values 4 2 4 4 4
let scale = mean(sizes) / mean(shares)
let error = (sizes / (shares * scale) - 1) * 100
let units = sizes / scale
let error_f2_pct = error[0]
let error_f1_pct = error[1]
let error_coarse1_pct = error[2]
let error_coarse2_pct = error[3]
let error_coarse3_pct = error[4]
let g = 0
while g < 5
  let size = units[g]
  echo "group $&g: $&size units"
  let g = g + 1
end
echo "error_f2_pct = $&error_f2_pct"
echo "error_f1_pct = $&error_f1_pct"
echo "error_coarse1_pct = $&error_coarse1_pct"
echo "error_coarse2_pct = $&error_coarse2_pct"
echo "error_coarse3_pct = $&error_coarse3_pct"
let offset_mv = -{$store}.balance * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
