OTA2 common-mode loop gain in the second integrator
.include sources.inc
.include ../spice/integrator1.spice
* The CM loop is opened between OTA2's own subcircuits, so the deck includes its file.
.include ../spice/ota2.spice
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

* open OTA2's CM loop at its sense node
xnetwork x1p x1n sump sumn yp yn 0 integrator2_network
xreset sump sumn yp yn 0 vdd 0 integrator2_reset
xamplifier sumn sump yp yn vsense_network cmc cmdump pbias2 ibota2 vdd 0 ota2_amplifier
xcmfb vsense_gate vcmq cmc cmdump pbias2 vdd 0 ota2_cmfb

* inject between the CM sense and the error amplifier, voltage run first
vprobe vsense_gate vsense_network dc 0 ac 1
iprobe 0 vsense_network dc 0 ac 0

* stand in for the quantizer, 610 fF per side as it loads y while its array tracks
xquantp yp 0 cparasitic c=610f
xquantn yn 0 cparasitic c=610f

.control
save v(vsense_network) v(vsense_gate) i(vprobe)

* run the voltage injection, then the current injection
ac dec 40 1e5 1e10
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e10

* combine the two runs into the loop gain
let tv = -{$voltage_run}.v(vsense_network) / {$voltage_run}.v(vsense_gate)
let ti = (1 + i(vprobe)) / -i(vprobe)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* find the first falling 0 dB crossing on a log frequency scale
let logf = log10(real(frequency))
let count = length(logf)
let pm_deg = 0
let found = 0
let k = 1
while k < count
  if (found = 0) & (loop_db[k-1] > 0) & (loop_db[k] <= 0)
    let share = loop_db[k-1] / (loop_db[k-1] - loop_db[k])
    let phase = loop_phase[k-1] + share * (loop_phase[k] - loop_phase[k-1])
    let pm_deg = 180 + phase - 360 * floor((phase + 180) / 360)
    let found = 1
  end
  let k = k + 1
end

* report the figure, zero where no crossing was found
echo "pm_deg = $&pm_deg"
.endc
.end
