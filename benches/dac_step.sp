Feedback DAC code steps
.include sources.inc
.include ../spice/dac.spice

* supply and bias
vsupply vdd 0 {vdd}
xibias ibias_source 0 bias_source current=7.5u
vmeasure_bias ibias_source ibdac 0

* segment inputs with the quantizer's output timing
* Codes 0, 0, 19, 7 and 12 (C = 0, 0, 3, 1, 2 and F = 0, 0, 7, 3, 4), one a period.
vc1 c1_source 0 pwl(0n 0 13.5n 0 13.6n {vdd} 18.1n {vdd} 18.2n 0 19.75n 0 19.85n {vdd} 24.35n {vdd} 24.45n 0 26n 0 26.1n {vdd} 30.6n {vdd} 30.7n 0)
rc1 c1_source c1 1k
vc2 c2_source 0 pwl(0n 0 13.5n 0 13.6n {vdd} 18.1n {vdd} 18.2n 0 26n 0 26.1n {vdd} 30.6n {vdd} 30.7n 0)
rc2 c2_source c2 1k
vc3 c3_source 0 pwl(0n 0 13.5n 0 13.6n {vdd} 18.1n {vdd} 18.2n 0)
rc3 c3_source c3 1k
vf2 f2_source 0 pwl(0n 0 16.1n 0 16.2n {vdd} 17.5n {vdd} 17.6n 0 28.6n 0 28.7n {vdd} 30n {vdd} 30.1n 0)
rf2 f2_source f2 1k
vf1 f1_source 0 pwl(0n 0 16.1n 0 16.2n {vdd} 17.5n {vdd} 17.6n 0 22.35n 0 22.45n {vdd} 23.75n {vdd} 23.85n 0)
rf1 f1_source f1 1k
vf0 f0_source 0 pwl(0n 0 16.1n 0 16.2n {vdd} 17.5n {vdd} 17.6n 0 22.35n 0 22.45n {vdd} 23.75n {vdd} 23.85n 0)
rf0 f0_source f0 1k

* DAC clock, rising ahead of 4.6875 ns by the registers' delay at tt
.param advance=0.15e-9
vclkd clkd_source 0 pulse(0 {vdd} {4.6375e-9 - advance} 100p 100p 3.025n 6.25n)
rclkd clkd_source clkd 50

* first virtual grounds, held at VCMI by OTA1
vground_p ground_p 0 0.45
rground_p iop ground_p 100
vground_n ground_n 0 0.45
rground_n ion ground_n 100
xloadp iop 0 cparasitic c=250f
xloadn ion 0 cparasitic c=250f

* clock threshold at half the supply
vhalf half_supply 0 {vdd / 2}

* output logic on the register outputs
xloadqc1 qc1 0 cparasitic c=10f
xloadqc2 qc2 0 cparasitic c=10f
xloadqc3 qc3 0 cparasitic c=10f
xloadqf2 qf2 0 cparasitic c=10f
xloadqf1 qf1 0 cparasitic c=10f
xloadqf0 qf0 0 cparasitic c=10f

xdut c1 c2 c3 f2 f1 f0 clkd qc1 qc2 qc3 qf2 qf1 qf0 iop ion ibdac vdd 0 dac

.control
save i(vground_p) i(vground_n) i(vsupply) i(vmeasure_bias) v(clkd) v(half_supply)
echo "stepping the code through 0, 19, 7 and 12"
tran 10p 36n
let unit = mean(i(vmeasure_bias))
let difference = (i(vground_n) - i(vground_p)) / unit

* find the clock edges at the DAC pin
meas tran edge2 when v(clkd)=v(half_supply) rise=2
meas tran edge3 when v(clkd)=v(half_supply) rise=3
meas tran edge4 when v(clkd)=v(half_supply) rise=4
meas tran edge5 when v(clkd)=v(half_supply) rise=5

* average each code from 2 ns after its clock edge to 0.2 ns before the next
echo "averaging the four codes"
let window = (time gt edge2 + 2e-9) * (time lt edge3 - 0.2e-9)
let average = integ(difference * window)[length(time) - 1] / (edge3 - edge2 - 2.2e-9)
echo "diff_iu_0 = $&average"
let window = (time gt edge3 + 2e-9) * (time lt edge4 - 0.2e-9)
let average = integ(difference * window)[length(time) - 1] / (edge4 - edge3 - 2.2e-9)
echo "diff_iu_19 = $&average"
let window = (time gt edge4 + 2e-9) * (time lt edge5 - 0.2e-9)
let average = integ(difference * window)[length(time) - 1] / (edge5 - edge4 - 2.2e-9)
echo "diff_iu_7 = $&average"
let window = (time gt edge5 + 2e-9) * (time lt edge5 + 6.05e-9)
let average = integ(difference * window)[length(time) - 1] / 4.05e-9
echo "diff_iu_12 = $&average"

* average supply current over the four codes
let window = (time gt edge2) * (time lt edge5 + 6.05e-9)
let supply = -integ(i(vsupply) * window)[length(time) - 1] / (edge5 + 6.05e-9 - edge2) * 1e6
echo "supply_ua = $&supply"

* time to the middle of the 0 to 19 step, from the clock edge and from t0 + T/2
echo "timing the 0 to 19 step"
meas tran step_middle when difference=0 rise=1 from=16.9e-9
let update = (step_middle - edge3) * 1e9
echo "update_ns = $&update"
let update_from_half = (step_middle - 17.1875e-9) * 1e9
echo "update_from_half_ns = $&update_from_half"
.endc
.end
