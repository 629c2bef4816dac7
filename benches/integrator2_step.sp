Second integrator step response against the ideal CIFF sum
.include sources.inc
.include ../spice/integrator2.spice

.param tstep = 5n
.param edge = 100p
.param vstep = 50m

* drive the supply and references
vdd vdd 0 {vdd}
vcmq_src vcmq_s 0 dc {vdd / 2}
rcmq vcmq_s vcmq 100

* bias OTA2
xbias2 ibota2 0 bias_source current=20u

* step x1 by 50 mV differential around 0.45 V, 50 Ohm per side
vx1p x1p_s 0 pwl(0 0.45 {tstep} 0.45 {tstep + edge} {0.45 + vstep / 2})
vx1n x1n_s 0 pwl(0 0.45 {tstep} 0.45 {tstep + edge} {0.45 - vstep / 2})
rx1p x1p_s x1p 50
rx1n x1n_s x1n 50

* second integrator with the quantizer's 610 fF per side
xint2 x1p x1n yp yn vcmq ibota2 0 vdd 0 integrator2
xquantp yp 0 cparasitic c=610f
xquantn yn 0 cparasitic c=610f

* replicate the passives on a held virtual ground for the ideal response
* The copy of x1 drives kit devices of the same size, so the ideal follows the corner's R2, C2
* and Cff and the real edge at the integrator's pins.
vground ground 0 dc 0.45
ecopy xcopy ground x1p x1n 1
xr2copy xcopy vr2 0 rppd w=1u l=38.42u b=0
xcffcopy xcopy vcff cap_cmim w=21.96u l=21.96u
xc2copy xcopy vc2 cap_cmim w=18.67u l=18.67u
vr2 vr2 0 dc 0.45
vcff vcff 0 dc 0.45
vc2 vc2 0 dc 0.45

.control
save v(yp) v(yn) v(x1p) v(x1n) i(vr2) i(vcff) i(vc2)
tran 5p 15n 0 5p

* resample onto a uniform grid
linearize v(yp) v(yn) v(x1p) v(x1n) i(vr2) i(vcff) i(vc2)
let time_ns = time * 1e9
let count = length(time)
let k = 0
while time_ns[k] < 4.9
  let k = k + 1
end
let start = k

* take the replica values at the end of the run
let xdiff = v(x1p) - v(x1n)
let xstep = xdiff[count - 1] - xdiff[start]
let charge_r2 = -integ(i(vr2))
let charge_cff = -integ(i(vcff))
let charge_c2 = -integ(i(vc2))
let c2 = (charge_c2[count - 1] - charge_c2[start]) / xstep

* form the ideal and the relative error from the step on
let ydiff = v(yp) - v(yn)
let yreal = ydiff - ydiff[start]
let yideal = -(charge_r2 - charge_r2[start] + charge_cff - charge_cff[start]) / c2
let error_pct = 100 * abs(yreal - yideal) / abs(yideal + 1e-12)

* find the last time the error is above 3 %
let settle_ns = 0
let k = count - 1
while (k > start) & (settle_ns = 0)
  if error_pct[k] > 3
    let settle_ns = time_ns[k] - 5
  end
  let k = k - 1
end

* read the error 1 ns after the step
let k = start
while time_ns[k] < 6
  let k = k + 1
end
let error_pct_at_1ns = error_pct[k]

echo "settle_ns = $&settle_ns"
echo "error_pct_at_1ns = $&error_pct_at_1ns"
.endc
.end
