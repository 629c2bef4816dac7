Coarse comparator offset
.include sources.inc

* supply, common mode and the reference ladder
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

* y of each strobe, set by the search below
.param level0=0 level1=0 level2=0 level3=0 level4=0 level5=0 level6=0 level7=0 level8=0 level9=0
vy ydiff 0 pwl(
+ 0n {level0} 3.20n {level0} 3.30n {level1} 5.45n {level1} 5.55n {level2} 7.70n {level2}
+ 7.80n {level3} 9.95n {level3} 10.05n {level4} 12.20n {level4} 12.30n {level5} 14.45n {level5}
+ 14.55n {level6} 16.70n {level6} 16.80n {level7} 18.95n {level7} 19.05n {level8} 21.20n {level8}
+ 21.30n {level9} 24n {level9}
+ )

* differential y around VCMQ, through the second integrator's output resistance
eyp ysp 0 value={v(vcmq) + v(ydiff)/2}
eyn ysn 0 value={v(vcmq) - v(ydiff)/2}
xrsp ysp yp 0 rppd w=1u l=0.77u b=0
xrsn ysn yn 0 rppd w=1u l=0.77u b=0

* strobe every 2.25 ns, high for 1.4 ns, with the array tracking y throughout
vclkc clkcsrc 0 pulse(0 {vdd} 1.6n 0.1n 0.1n 1.3n 2.25n)
vclks clkssrc 0 dc {vdd}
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

* The +300 mV comparator drives c3. Each pass strobes it at 10 levels spread evenly over the
* bracket, and the next pass takes the two levels where c3 changes as its bracket, widened by a
* quarter of the spacing on each side. y keeps part of the last level at each strobe, and
* without the margin that error could push the threshold out of the bracket. The first bracket
* spans the whole redundancy of 150 mV on either side, and three passes narrow it to 1.4 mV.
.control
echo "searching the threshold of the +300 mV comparator through the quantizer"
op
let pair_value = v(vhigh) - v(vlow)
let half_value = v(vdd) / 2
set pair = "$&pair_value"
set half = "$&half_value"
save v(c3)

set low = 0.15
set high = 0.45
set pass = 0
repeat 3
  let k = 0
  while k < 10
    let value = $low + ($high - $low) * k / 9
    alterparam level$&k = $&value
    let k = k + 1
  end
  reset
  tran 20p 24n
  let idx = vector(length(time))
  let newlow = $low
  let newhigh = $high
  let seen = 0
  let k = 0
  while k < 10
    let value = $low + ($high - $low) * k / 9
    let sample = 1.6e-9 + k * 2.25e-9 + 1.35e-9
    let j = vecmax(idx * (time le sample))
    let above = v(c3)[j] gt $half
    if (above eq 0) * (seen eq 0)
      let newlow = value
    end
    if (above eq 1) * (seen eq 0)
      let newhigh = value
      let seen = 1
    end
    let k = k + 1
  end
  if (seen eq 0) + (newhigh le newlow)
    echo "c3 does not change inside the bracket $low to $high V"
    quit 1
  end
  let margin = ($high - $low) / 36
  let newlow = newlow - margin
  let newhigh = newhigh + margin
  set low = "$&newlow"
  set high = "$&newhigh"
  let lmv = newlow * 1000
  let hmv = newhigh * 1000
  echo "pass $pass: threshold between $&lmv and $&hmv mV"
  let next = $pass + 1
  set pass = "$&next"
end
let offset = (($low + $high) / 2 - $pair) * 1000
echo "offset_mv = $&offset"
.endc
.end
