Capacitor array matching
.include sources.inc

* supply and references (VREFP - VREFN = 10 LSB)
vsupply vdd 0 {vdd}
vcommon vcmq 0 {vdd/2}
xladder vrefp vrefn vhigh vmid vlow vcmq 0 reference_ladder half=0.375

* y held at VCMQ through the loop filter's output resistance
rsp vcmq yp 200
rsn vcmq yn 200

* sample, then convert with the coarse groups at -1, +1, -1 and the fine flags released
* Each group then steps to its other level and back, 1 ns apart, with 100 ps edges.
vsmp smpsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vtrk trksrc 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0)
vtrkb trkbsrc 0 pwl(0 0 1.2n 0 1.3n {vdd})
ven ensrc 0 pwl(0 0 1.4n 0 1.5n {vdd})
venb enbsrc 0 pwl(0 {vdd} 1.4n {vdd} 1.5n 0)
vc1p c1psrc 0 pwl(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0)
vc1n c1nsrc 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4n 0 4.1n {vdd})
vc2p c2psrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 6n 0 6.1n {vdd})
vc2n c2nsrc 0 pwl(0 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0)
vc3p c3psrc 0 pwl(0 0 7n 0 7.1n {vdd} 8n {vdd} 8.1n 0)
vc3n c3nsrc 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 8n 0 8.1n {vdd})
vhigh1 high1src 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 10n 0 10.1n {vdd})
vlow1 low1src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 12n 0 12.1n {vdd})
vhigh2 high2src 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 14n 0 14.1n {vdd})
vlow2 low2src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 16n 0 16.1n {vdd})

* logic drive through the gate resistance of the SAR logic and the coarse output inverters
rsmp smpsrc smp 200
rtrk trksrc trk 200
rtrkb trkbsrc trkb 200
ren ensrc en 200
renb enbsrc enb 200
rc1p c1psrc c1p 2k
rc1n c1nsrc c1n 2k
rc2p c2psrc c2p 2k
rc2n c2nsrc c2n 2k
rc3p c3psrc c3p 2k
rc3n c3nsrc c3n 2k
rhigh1 high1src high1b 500
rlow1 low1src low1b 500
rhigh2 high2src high2b 500
rlow2 low2src low2b 500

* the array with the SAR comparator on its top plates, held in reset
xarray yp yn topp topn vrefp vrefn smp trk trkb en enb c1p c1n c2p c2n c3p c3n high1b low1b high2b low2b
+ vdd 0 sar_dac
xcomparator topn topp 0 outp outn vdd 0 sar_comparator

.control
echo "stepping each capacitor group out and back"
save v(topp) v(topn)
tran 20p 17n
let top = v(topp) - v(topn)
let idx = vector(length(time))

* top-plate difference 0.9 ns after each edge, and 0.1 ns before the first edge
let edges = vector(14)
let n = 0
while n < 14
  let edges[n] = (3 + n) * 1e-9
  let n = n + 1
end
let level = vector(15)
let n = 0
while n < 15
  if n eq 0
    let t = 2.9n
  else
    let t = edges[n - 1] + 0.9n
  end
  let j = vecmax(idx * (time le t))
  let w = (t - time[j]) / (time[j + 1] - time[j])
  let level[n] = top[j] + w * (top[j + 1] - top[j])
  let n = n + 1
end

* average the step out and back for each group
* A coarse group swings both plates, so it weighs twice its units. A fine flag raises one plate.
let units = vector(7)
let units[0] = 8
let units[1] = 8
let units[2] = 8
let units[3] = 4
let units[4] = 4
let units[5] = 2
let units[6] = 2
let step = vector(7)
let g = 0
while g < 7
  let step[g] = (abs(level[2 * g + 1] - level[2 * g]) + abs(level[2 * g + 2] - level[2 * g + 1])) / 2
  let g = g + 1
end
let unit = mean(step) / mean(units)

* error of each step against its share of the switched units
let worst = 0
let g = 0
while g < 7
  let size = units[g]
  let error = (step[g] / (size * unit) - 1) * 100
  let stepmv = step[g] * 1000
  echo "group $&g, $&size side units: step $&stepmv mV, error $&error %"
  let worst = max(worst, abs(error))
  let g = g + 1
end
echo "step_error_pct = $&worst"
.endc
.end
