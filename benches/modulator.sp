Hemiq modulator, 4 periods from reset and 256 with a -3 dBFS tone
.include sources.inc
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/dac.spice
.include ../spice/hemiq.spice

.param period=6.25n
.param tone={3 / (256 * period)} amplitude={0.6 * 10 ** (-3 / 20) / 2}
.param half_ref=0.375 ib_ota1=20u ib_ota2=20u ib_dac=7.5u

* supply
vdd vdd 0 {vdd}

* input driver, 50 Ohm per side
vsrcp srcp 0 dc 0.45 sin(0.45 {amplitude} {tone})
vsrcn srcn 0 dc 0.45 sin(0.45 {-amplitude} {tone})
rsrcp srcp vinp 50
rsrcn srcn vinn 50

* common-mode references
vcmi_src vcmi_s 0 dc 0.45
rcmi vcmi_s vcmi_b 100
vmeas_vcmi vcmi_b vcmi 0
ecmq vcmq_s 0 vdd 0 0.5
rcmq vcmq_s vcmq_b 100
vmeas_vcmq vcmq_b vcmq 0

* reference ladder, one string for the SAR and the coarse pairs
xladder ladder_p ladder_n ladder_h ladder_m ladder_l vcmq_s 0 reference_ladder half={half_ref}
vmeas_vrefp ladder_p vrefp 0
vmeas_vrefn ladder_n vrefn 0
vmeas_vc1p ladder_l vc1p 0
vmeas_vc1n ladder_h vc1n 0
vmeas_vc2p ladder_m vc2p 0
vmeas_vc2n ladder_m vc2n 0
vmeas_vc3p ladder_h vc3p 0
vmeas_vc3n ladder_l vc3n 0

* bias currents from an rppd replica
xbias1 ibota1_b 0 bias_source current={ib_ota1}
xbias2 ibota2_b 0 bias_source current={ib_ota2}
xbias3 ibdac_b 0 bias_source current={ib_dac}
vmeas_ibota1 ibota1_b ibota1 0
vmeas_ibota2 ibota2_b ibota2 0
vmeas_ibdac ibdac_b ibdac 0

* start the loop filter at its common modes
* The reset holds this state, but at ss_cold the whole modulator's operating point does not
* converge from scratch (gmin and source stepping fail), so the state is given to it.
.ic v(xdut.x1p)=0.45 v(xdut.x1n)=0.45 v(xdut.xint1.zp)=0.45 v(xdut.xint1.zn)=0.45
.ic v(xdut.yp)={vdd / 2} v(xdut.yn)={vdd / 2}

* integrator reset, released after the first period
vrst rst_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rrst rst_s rst 50

* clocks, 100 ps edges through 50 Ohm
* CLKD leads t0 + T/2 by the segment registers' 0.15 ns at tt.
vclkc clkc_s 0 pulse(0 {vdd} -50p 100p 100p 5.5n {period})
vclks clks_s 0 pulse({vdd} 0 1.5125n 100p 100p 3.3375n {period})
vclkd clkd_s 0 pulse(0 {vdd} 4.4875n 100p 100p 3.025n {period})
rclkc clkc_s clkc 50
rclks clks_s clks 50
rclkd clkd_s clkd 50

xdut vinp vinn vcmi vcmq vrefp vrefn vc1p vc1n vc2p vc2n vc3p vc3n
+ ibota1 ibota2 ibdac clkc clks clkd rst c0 c1 c2 f0 f1 f2 vdd 0 hemiq

* use KLU at reltol 3e-4 with trapezoidal integration for this run alone
* With about 690 transistors the run took over 2 s of CPU a nanosecond with the sparse solver
* at reltol 1e-4, and KLU at 1e-3 halves that and more. At 1e-3 the quantizer alone gave wrong
* codes for identical periods, and 3e-4 with trapezoidal integration cost 4 % more than 1e-3
* with Gear on a 100 ns slice at tt.
.options klu reltol=3e-4 method=trap

.control
set wr_singlescale
set wr_vecnames
save v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(xdut.yp) v(xdut.yn) i(vdd) i(vmeas_vrefp) i(vmeas_vrefn) i(vmeas_vc1p) i(vmeas_vc1n) i(vmeas_vc2p) i(vmeas_vc2n) i(vmeas_vc3p) i(vmeas_vc3n) i(vmeas_vcmi) i(vmeas_vcmq) i(vmeas_ibota1) i(vmeas_ibota2) i(vmeas_ibdac)
tran 20p 1627n
wrdata modulator.dat v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(xdut.yp) v(xdut.yn) i(vdd) i(vmeas_vrefp) i(vmeas_vrefn) i(vmeas_vc1p) i(vmeas_vc1n) i(vmeas_vc2p) i(vmeas_vc2n) i(vmeas_vc3p) i(vmeas_vc3n) i(vmeas_vcmi) i(vmeas_vcmq) i(vmeas_ibota1) i(vmeas_ibota2) i(vmeas_ibdac)
.endc
.end
