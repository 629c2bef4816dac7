Coarse comparator threshold against reference common mode
.include sources.inc
.include ../spice/coarse_comparator.spice

* supply, VCMQ at half of it, and a ladder whose centre can be moved off VCMQ
vsupply vdd 0 {vdd}
ecommon vcmq 0 vdd 0 0.5
vshift shift 0 dc 0
eladder ladder_centre 0 value={v(vcmq) + v(shift)}
xladder vrefp vrefn vhigh vmid vlow ladder_centre 0 reference_ladder half=0.35625

* differential y centred on VCMQ, through the loop filter's output resistance
vdiff ydiff 0 dc 0.3
eyp ysp 0 value={v(vcmq) + v(ydiff)/2}
eyn ysn 0 value={v(vcmq) - v(ydiff)/2}
rsp ysp yp 200
rsn ysn yn 200
xloadp yp 0 cparasitic c=250f
xloadn yn 0 cparasitic c=250f

* coarse clock, high from 1 ns for 5.6 ns of every 6.25 ns
vclock clksrc 0 pulse(0 {vdd} 1n 100p 100p 5.5n 6.25n)
rclock clksrc clk 50

* the +300 mV comparator with the SAR logic and a segment register on its outputs
xdut yp yn vhigh vlow clk outp outn vdd 0 coarse_comparator
xloadop outp 0 cparasitic c=10f
xloadon outn 0 cparasitic c=10f

.control
save v(outp) v(outn)
set worst = 0
foreach supply 1.08 1.32
  alter vsupply dc = $supply
  alter @vclock[pulse] = [ 0 $supply 1n 100p 100p 5.5n 6.25n ]
  foreach offset 0 0.01 -0.01
    echo "searching the threshold at $supply V with the ladder $offset V off VCMQ"
    alter vshift dc = $offset

    * bisect the differential input, deciding on the second strobe
    set low = 0.15
    set high = 0.45
    repeat 15
      let middle = ($low + $high) / 2
      set trial = "$&middle"
      alter vdiff dc = $trial
      tran 5p 10.5n
      let last = length(time) - 1
      if v(outp)[last] > v(outn)[last]
        set high = $trial
      else
        set low = $trial
      end
    end

    * compare with the centred pair, which is always searched first
    let threshold = ($low + $high) / 2
    if $offset = 0
      set centred = "$&threshold"
    else
      let shift_value = abs(threshold - $centred) * 1000
      if shift_value > $worst
        set worst = "$&shift_value"
      end
    end
  end
end
echo "shift_mv = $worst"
.endc
.end
