Loop filter response to feedback DAC code steps
.include sources.inc
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/dac.spice

.param period=6.25n

* supply and references
vdd vdd 0 {vdd}
vcmi_src vcmi_s 0 dc 0.45
rcmi vcmi_s vcmi 100
vcmq_src vcmq_s 0 dc {vdd / 2}
rcmq vcmq_s vcmq 100

* hold the inputs at VCMI, 50 Ohm per side
rdrivep vcmi_s vinp 50
rdriven vcmi_s vinn 50

* bias currents from an rppd replica
xbias1 ibota1 0 bias_source current=20u
xbias2 ibota2 0 bias_source current=20u
xbias3 ibdac 0 bias_source current=7.5u

* reset both integrators at the start of each group, until 3 ns after that period's update
* The DAC starts from whatever code its registers hold at the operating point, so the first reset
* holds the loop filter from the start.
vreset reset_source 0 pwl(0 {vdd} 7.6375n {vdd} 7.7375n 0 36.1375n 0 36.2375n {vdd} 38.8875n {vdd} 38.9875n 0 61.1375n 0 61.2375n {vdd} 63.8875n {vdd} 63.9875n 0)
rreset reset_source reset 50

* step the codes in three groups, 10 7 10 14 6, 10 9 10 9 and 9 12 5 13
* Each code reaches the segment inputs 1.5 ns ahead of its update.
* No quantizer closes the loop, so each group starts from a reset, and the order of its codes
* keeps x1 and y inside their swing.
vc1 c1_source 0 pwl(0n {vdd})
rc1 c1_source c1 1k
vc2 c2_source 0 pwl(0n {vdd} 9.4375n {vdd} 9.5375n 0 15.6875n 0 15.7875n {vdd} 28.1875n {vdd} 28.2875n 0 34.4375n 0 34.5375n {vdd} 71.9375n {vdd} 72.0375n 0 78.1875n 0 78.2875n {vdd})
rc2 c2_source c2 1k
vc3 c3_source 0 pwl(0n 0 21.9375n 0 22.0375n {vdd} 28.1875n {vdd} 28.2875n 0 65.6875n 0 65.7875n {vdd} 71.9375n {vdd} 72.0375n 0 78.1875n 0 78.2875n {vdd})
rc3 c3_source c3 1k
vf2 f2_source 0 pwl(0n 0)
rf2 f2_source f2 1k
vf1 f1_source 0 pwl(0n {vdd} 40.6875n {vdd} 40.7875n 0 46.9375n 0 47.0375n {vdd} 53.1875n {vdd} 53.2875n 0)
rf1 f1_source f1 1k
vf0 f0_source 0 pwl(0n 0 9.4375n 0 9.5375n {vdd} 15.6875n {vdd} 15.7875n 0 40.6875n 0 40.7875n {vdd} 46.9375n {vdd} 47.0375n 0 53.1875n 0 53.2875n {vdd} 65.6875n {vdd} 65.7875n 0 71.9375n 0 72.0375n {vdd})
rf0 f0_source f0 1k

* DAC clock, rising 0.15 ns ahead of each update at 4.6875 ns
vclkd clkd_source 0 pulse(0 {vdd} 4.4875n 100p 100p 3.025n {period})
rclkd clkd_source clkd 50

* loop filter and feedback DAC, D units into vgn
xint1 vinp vinn vgp vgn x1p x1n vcmi ibota1 reset vdd 0 integrator1
xint2 x1p x1n yp yn vcmq ibota2 reset vdd 0 integrator2
xdac c1 c2 c3 f2 f1 f0 clkd qc1 qc2 qc3 qf2 qf1 qf0 dacp dacn ibdac vdd 0 dac
vdacp dacp vgp 0
vdacn dacn vgn 0

* wire loads between blocks
xwvgp vgp 0 cparasitic c=4f
xwvgn vgn 0 cparasitic c=4f
xwx1p x1p 0 cparasitic c=6f
xwx1n x1n 0 cparasitic c=6f
xwyp yp 0 cparasitic c=8f
xwyn yn 0 cparasitic c=8f

* output logic on the segment registers
xloadqc1 qc1 0 cparasitic c=10f
xloadqc2 qc2 0 cparasitic c=10f
xloadqc3 qc3 0 cparasitic c=10f
xloadqf2 qf2 0 cparasitic c=10f
xloadqf1 qf1 0 cparasitic c=10f
xloadqf0 qf0 0 cparasitic c=10f

* load y with the quantizer
* Its input takes 610 fF per side while the array tracks y, from the charge it draws for a
* 100 mV step of y between the array's reconnection and the coarse strobe.
xquantp yp 0 cparasitic c=610f
xquantn yn 0 cparasitic c=610f

.control
save v(x1p) v(x1n) v(yp) v(yn) i(vdacp) i(vdacn)
echo "running 13 periods of DAC code steps"
tran 10p 85.9375n 0 50p

* resample onto a 10 ps grid in ns
linearize v(x1p) v(x1n) v(yp) v(yn) i(vdacp) i(vdacn)
let tn = time * 1e9
let step = tn[1] - tn[0]
let ydiff = v(yp) - v(yn)
let xdiff = v(x1p) - v(x1n)
let idiff = i(vdacp) - i(vdacn)
compose codes values 10 7 10 14 6 10 9 10 9 9 12 5 13
compose restart values 1 0 0 0 0 1 0 0 0 1 0 0 0
let periods = length(codes)

* fit each period's settled response from 2.5 ns after its update
* y is fitted with a quadratic, x1 with a line and the DAC current with a constant, the shapes
* that a constant DAC current gives. Rows 0, 1 and 2 of each coefficient vector hold them.
let fit_a = vector(3 * periods) * 0
let fit_b = vector(3 * periods) * 0
let fit_c = vector(3 * periods) * 0
let fit_t = vector(periods) * 0
let j = 0
while j < periods
  let update = 4.6875 + j * 6.25
  let first = floor((update + 2.5) / step + 0.5)
  let last = floor((update + 6.25) / step + 0.5) - 1
  let centre = update + 4.375
  let fit_t[j] = centre
  let t = tn[first,last] - centre
  let m1 = mean(t)
  let m2 = mean(t * t)
  let m3 = mean(t * t * t)
  let m4 = mean(t * t * t * t)
  let det = (m2 * m4 - m3 * m3) - m1 * (m1 * m4 - m3 * m2) + m2 * (m1 * m3 - m2 * m2)

  * quadratic on y
  let v = ydiff[first,last]
  let b0 = mean(v)
  let b1 = mean(t * v)
  let b2 = mean(t * t * v)
  let fit_a[j] = (b0 * (m2 * m4 - m3 * m3) - m1 * (b1 * m4 - m3 * b2) + m2 * (b1 * m3 - m2 * b2)) / det
  let fit_b[j] = ((b1 * m4 - m3 * b2) - b0 * (m1 * m4 - m3 * m2) + m2 * (m1 * b2 - b1 * m2)) / det
  let fit_c[j] = ((m2 * b2 - b1 * m3) - m1 * (m1 * b2 - b1 * m2) + b0 * (m1 * m3 - m2 * m2)) / det

  * line on x1
  let v = xdiff[first,last]
  let b0 = mean(v)
  let b1 = mean(t * v)
  let fit_b[periods + j] = (b1 - m1 * b0) / (m2 - m1 * m1)
  let fit_a[periods + j] = b0 - fit_b[periods + j] * m1

  * constant on the DAC current
  let fit_a[2 * periods + j] = mean(idiff[first,last])
  let j = j + 1
end

* compare each code step with the fits on either side
let direct_pct = 1000
let direct_max_pct = -1000
let lag_x1_ns = -1000
let lag_y_ns = -1000
let dac_delay_ns = -1000
let measured = 0
let k = 1
while k < periods
  if (codes[k] ne codes[k - 1]) & (restart[k - 1] eq 0) & (restart[k] eq 0)
    let update = 4.6875 + k * 6.25
    let strobe = update + 1.5625

    * take the first moment of each signal's shortfall against the ideal step at the update
    * The DAC current's moment is its own delay. The x1 lag is counted from the DAC current and
    * the y lag from x1, as the loop model chains them.
    let first = floor((update - 1) / step + 0.5)
    let last = floor((update + 2.5) / step + 0.5)
    let t = tn[first,last]
    let after = t ge update
    let moment = vector(3) * 0
    let s = 0
    foreach signal ydiff xdiff idiff
      let old = s * periods + k - 1
      let new = old + 1
      let t_old = t - fit_t[k - 1]
      let t_new = t - fit_t[k]
      let ideal = (1 - after) * (fit_a[old] + fit_b[old] * t_old + fit_c[old] * t_old * t_old) + after * (fit_a[new] + fit_b[new] * t_new + fit_c[new] * t_new * t_new)
      let u_old = update - fit_t[k - 1]
      let u_new = update - fit_t[k]
      let jump = fit_a[new] + fit_b[new] * u_new + fit_c[new] * u_new * u_new - (fit_a[old] + fit_b[old] * u_old + fit_c[old] * u_old * u_old)
      if abs(jump) < 1e-12
        echo "no step in $signal at $&update ns"
        quit 1
      end
      let moment[s] = mean(ideal - {$signal}[first,last]) * (last - first) * step / jump
      let s = s + 1
    end

    * take y at the coarse strobe against both fits
    * The ideal response is the new period's fit extrapolated back to the strobe, so a settled
    * loop reads 100 %.
    let at = floor(strobe / step + 0.5)
    let s_old = strobe - fit_t[k - 1]
    let s_new = strobe - fit_t[k]
    let y_old = fit_a[k - 1] + fit_b[k - 1] * s_old + fit_c[k - 1] * s_old * s_old
    let y_new = fit_a[k] + fit_b[k] * s_new + fit_c[k] * s_new * s_new
    let ideal_mv = (y_new - y_old) * 1000
    if abs(ideal_mv) < 30
      echo "the ideal step at $&strobe ns is only $&ideal_mv mV"
      quit 1
    end
    let share = 100 * (ydiff[at] - y_old) / (y_new - y_old)
    let dac = moment[2]
    let lag_x1 = moment[1] - moment[2]
    let lag_y = moment[0] - moment[1]
    let from = codes[k - 1]
    let to = codes[k]
    echo "step $&from to $&to: ideal $&ideal_mv mV, $&share % in at the strobe, DAC $&dac ns, x1 lag $&lag_x1 ns, y lag $&lag_y ns"
    let direct_pct = min(direct_pct, share)
    let direct_max_pct = max(direct_max_pct, share)
    let lag_x1_ns = max(lag_x1_ns, lag_x1)
    let lag_y_ns = max(lag_y_ns, lag_y)
    let dac_delay_ns = max(dac_delay_ns, dac)
    let measured = measured + 1
  end
  let k = k + 1
end
if measured < 7
  echo "only $&measured steps measured"
  quit 1
end

* report the worst step and the longest lags
echo "direct_pct = $&direct_pct"
echo "direct_max_pct = $&direct_max_pct"
echo "lag_x1_ns = $&lag_x1_ns"
echo "lag_y_ns = $&lag_y_ns"
echo "dac_delay_ns = $&dac_delay_ns"
.endc
.end
