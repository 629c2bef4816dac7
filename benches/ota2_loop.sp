OTA2 open-loop bandwidth and second integrator loop gain
.include sources.inc
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice

* drive the supply and references
vdd vdd 0 {vdd}
vcmi_src vcmi_s 0 dc 0.45
rcmi vcmi_s vcmi 100
vcmq_src vcmq_s 0 dc {vdd / 2}
rcmq vcmq_s vcmq 100

* drive the inputs, 50 Ohm per side
rdrivep vcmi_s vinp 50
rdriven vcmi_s vinn 50

* bias both OTAs
xbias1 ibota1 0 bias_source current=20u
xbias2 ibota2 0 bias_source current=20u

* drive the second integrator from the first
xint1 vinp vinn vgp vgn x1p x1n vcmi ibota1 0 vdd 0 integrator1

* load the virtual grounds with the DAC's switches and sinks
* The DAC's 19 units cannot sit at a balanced code in an operating point, so its capacitance
* stands in for it here, 100 fF per side as an AC probe on its outputs reads at 100 MHz.
xdacp vgp 0 cparasitic c=100f
xdacn vgn 0 cparasitic c=100f

* open the second integrator at OTA2's gates
xnetwork x1p x1n sump sumn yp yn 0 integrator2_network
xreset sump sumn yp yn 0 vdd 0 integrator2_reset
xota gaten gatep yp yn vcmq ibota2 vdd 0 ota2

* inject differentially, voltage run first
vprobep gatep sump dc 0 ac 0.5
vproben gaten sumn dc 0 ac 0.5 180
iprobep 0 sump dc 0 ac 0
iproben 0 sumn dc 0 ac 0

* stand in for the quantizer, 610 fF per side as it loads y while its array tracks
xquantp yp 0 cparasitic c=610f
xquantn yn 0 cparasitic c=610f

.control
save v(sump) v(sumn) v(gatep) v(gaten) v(yp) v(yn) i(vprobep) i(vproben)

* run the voltage injection, then the current injection
ac dec 40 1e5 1e10
set voltage_run = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 180
ac dec 40 1e5 1e10

* combine the two runs into the loop gain
let tv = -({$voltage_run}.v(sump) - {$voltage_run}.v(sumn)) / ({$voltage_run}.v(gatep) - {$voltage_run}.v(gaten))
let ib = -(i(vprobep) - i(vproben))
let ia = 1 + i(vprobep) - i(vproben)
let ti = ia / ib
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* take the OTA's own gain with the network as its load
let open_db = db(({$voltage_run}.v(yp) - {$voltage_run}.v(yn)) / ({$voltage_run}.v(gaten) - {$voltage_run}.v(gatep)))

* find the first falling 0 dB crossings on a log frequency scale
let logf = log10(real(frequency))
let count = length(logf)
let ugbw_mhz = 0
let pm_deg = 0
let open_found = 0
let loop_found = 0
let k = 1
while k < count
  if (open_found = 0) & (open_db[k-1] > 0) & (open_db[k] <= 0)
    let share = open_db[k-1] / (open_db[k-1] - open_db[k])
    let ugbw_mhz = 10 ^ (logf[k-1] + share * (logf[k] - logf[k-1])) / 1e6
    let open_found = 1
  end
  if (loop_found = 0) & (loop_db[k-1] > 0) & (loop_db[k] <= 0)
    let share = loop_db[k-1] / (loop_db[k-1] - loop_db[k])
    let phase = loop_phase[k-1] + share * (loop_phase[k] - loop_phase[k-1])
    let pm_deg = 180 + phase - 360 * floor((phase + 180) / 360)
    let loop_found = 1
  end
  let k = k + 1
end

* report the figures, zero where no crossing was found
echo "pm_deg = $&pm_deg"
echo "ugbw_mhz = $&ugbw_mhz"
.endc
.end
