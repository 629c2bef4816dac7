SAR comparator offset
.include sources.inc

* supply and the ladder that sets the top-plate common mode (VREFN)
vsupply vdd 0 {vdd}
vcommon vcmq 0 {vdd/2}
xladder vrefp vrefn vhigh vmid vlow vcmq 0 reference_ladder half=0.375

* differential input around VREFN, each side through the array's top plate
vdiff ddiff 0 dc 0
einp inps 0 value={v(vrefn) + v(ddiff)/2}
einn inns 0 value={v(vrefn) - v(ddiff)/2}
rinp inps inp 2k
rinn inns inn 2k
xtopp inp 0 cparasitic c=270f
xtopn inn 0 cparasitic c=270f

* run from the logic's NOR gate for one window of 1.5 ns
* The comparator clocks itself while run is high, so every decision in the window is the same.
vrun runsrc 0 pulse(0 {vdd} 0.5n 100p 100p 1.5n 5n)
rrun runsrc run 300

* the comparator with the SAR logic's gate load on its outputs
xdut inp inn run outp outn vdd 0 sar_comparator
xloadp outp 0 cparasitic c=12f
xloadn outn 0 cparasitic c=12f

.control
echo "searching the SAR comparator's threshold"
save v(outp) v(outn)

* bisect the differential input, reading which output pulsed in the window
* Shell variables carry the bounds, because vectors made by let stay in the plot of one run.
set low = -0.03
set high = 0.03
repeat 14
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alter vdiff dc = $trial
  tran 10p 2n
  if vecmax(v(outp)) > vecmax(v(outn))
    set high = $trial
  else
    set low = $trial
  end
end
let offset = ($low + $high) / 2 * 1000
echo "offset_mv = $&offset"
.endc
.end
