* Feedback DAC
.subckt dac c1 c2 c3 f2 f1 f0 clkd qc1 qc2 qc3 qf2 qf1 qf0 iop ion ibdac vdd vss

* latch clock
* The data latches close two gates after CLKD rises and open two gates after it falls, so a
* latch never changes while the switch-gate pull-downs still conduct.
xlatch_clock_in clockb clkd vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the second stage, 17 fF
xlatch_clock_ip clockb clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2:1 for equal edges
xlatch_clock_on latch_clock clockb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ drives 12 latch gates and wire, 85 fF in 50 ps
xlatch_clock_op latch_clock clockb vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ 2:1 for equal edges
xwclockb clockb vss cparasitic c=2f
xwlatch_clock latch_clock vss cparasitic c=10f

* segment registers and switch drivers
xsegc1 c1 clkd latch_clock qc1 dpc1 dnc1 vdd vss dac_segment
xsegc2 c2 clkd latch_clock qc2 dpc2 dnc2 vdd vss dac_segment
xsegc3 c3 clkd latch_clock qc3 dpc3 dnc3 vdd vss dac_segment
xsegf2 f2 clkd latch_clock qf2 dpf2 dnf2 vdd vss dac_segment
xsegf1 f1 clkd latch_clock qf1 dpf1 dnf1 vdd vss dac_segment
xsegf0 f0 clkd latch_clock qf0 dpf0 dnf0 vdd vss dac_segment

* unit cells, 4 4 4 4 2 1
xunit1 dpc1 dnc1 iop ion vbp vbc vdd dac_unit
xunit2 dpc1 dnc1 iop ion vbp vbc vdd dac_unit
xunit3 dpc1 dnc1 iop ion vbp vbc vdd dac_unit
xunit4 dpc1 dnc1 iop ion vbp vbc vdd dac_unit
xunit5 dpc2 dnc2 iop ion vbp vbc vdd dac_unit
xunit6 dpc2 dnc2 iop ion vbp vbc vdd dac_unit
xunit7 dpc2 dnc2 iop ion vbp vbc vdd dac_unit
xunit8 dpc2 dnc2 iop ion vbp vbc vdd dac_unit
xunit9 dpc3 dnc3 iop ion vbp vbc vdd dac_unit
xunit10 dpc3 dnc3 iop ion vbp vbc vdd dac_unit
xunit11 dpc3 dnc3 iop ion vbp vbc vdd dac_unit
xunit12 dpc3 dnc3 iop ion vbp vbc vdd dac_unit
xunit13 dpf2 dnf2 iop ion vbp vbc vdd dac_unit
xunit14 dpf2 dnf2 iop ion vbp vbc vdd dac_unit
xunit15 dpf2 dnf2 iop ion vbp vbc vdd dac_unit
xunit16 dpf2 dnf2 iop ion vbp vbc vdd dac_unit
xunit17 dpf1 dnf1 iop ion vbp vbc vdd dac_unit
xunit18 dpf1 dnf1 iop ion vbp vbc vdd dac_unit
xunit19 dpf0 dnf0 iop ion vbp vbc vdd dac_unit

* common-mode sinks, 9.5 Iu from each side
* The sink transistors are 19 copies of the bias mirror's half-Iu finger, so the ratio holds over
* corners.
xsinkp_cascode iop vbnc sinkp vss sg13_lv_nmos w=48u l=0.5u ng=8 ad=9.12p as=10.9p pd=51u ps=63.6u  $ gm/ID 15, Vdsat 0.13 V, shared drains for less virtual-ground load
xsinkp sinkp ibdac vss vss sg13_lv_nmos w=2u l=2u m=19 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ gm/ID 10, low noise and 0.17 V Vdsat under 0.45 V
xsinkn_cascode ion vbnc sinkn vss sg13_lv_nmos w=48u l=0.5u ng=8 ad=9.12p as=10.9p pd=51u ps=63.6u  $ gm/ID 15, Vdsat 0.13 V, shared drains for less virtual-ground load
xsinkn sinkn ibdac vss vss sg13_lv_nmos w=2u l=2u m=19 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ gm/ID 10, low noise and 0.17 V Vdsat under 0.45 V

* bias from ibdac
xbias ibdac vbp vbc vbnc vdd vss dac_bias

* wire loads
xwclkd clkd vss cparasitic c=15f
xwiop iop vss cparasitic c=10f
xwion ion vss cparasitic c=10f
.ends dac

* Segment register and switch driver
.subckt dac_segment d clkd latch_clock q dp dn vdd vss

* data latch, open while the latch clock is low
xlatchp_clock latchp_top latch_clock vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ series pair, 25 fF in 45 ps at tt, sets the setup time
xlatchp_data latchp d latchp_top vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ series pair, 25 fF in 45 ps at tt, sets the setup time
xlatchp_pull latchp d vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ single device, 25 fF in 30 ps

* complement latch
xlatchn_clock latchn_top latch_clock vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ series pair, 25 fF in 45 ps at tt, sets the setup time
xlatchn_data latchn latchp latchn_top vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ series pair, 25 fF in 45 ps at tt, sets the setup time
xlatchn_pull latchn latchp vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ single device, 25 fF in 30 ps

* positive switch gate
* The clocked device sits at the gate net and the latch device at the rail, so a latch that
* changes while CLKD is low does not reach the switch. The gate rises only through the other
* gate, once that one is low, which keeps one switch of the pair on at every instant.
xdp_clock dp clkd dp_foot vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ series pair, 25 fF of switch gates down to 0.2 V in 50 ps at tt
xdp_pull dp_foot latchp vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ wider than the clocked device, so the clock edge sets the timing
xdp_hold dp_top latchp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ series pair, weaker than the pull-down for a late release
xdp_push dp dn dp_top vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ series pair, narrow since it loads the other gate
xdp_keep dp dn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the on gate low against CLKD feedthrough

* negative switch gate
xdn_clock dn clkd dn_foot vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ series pair, 25 fF of switch gates down to 0.2 V in 50 ps at tt
xdn_pull dn_foot latchn vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ wider than the clocked device, so the clock edge sets the timing
xdn_hold dn_top latchn vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ series pair, weaker than the pull-down for a late release
xdn_push dn dp dn_top vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ series pair, narrow since it loads the other gate
xdn_keep dn dp vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the on gate low against CLKD feedthrough

* register output
xq_n q dn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ drives 20 fF within half a period
xq_p q dn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 2:1 for equal edges

* wire loads
xwlatchp latchp vss cparasitic c=1f
xwlatchn latchn vss cparasitic c=1f
xwdp dp vss cparasitic c=5f
xwdn dn vss cparasitic c=5f
.ends dac_segment

* Bias of the feedback DAC
.subckt dac_bias ibdac vbp vbc vbnc vdd vss

* input, ibdac into a cascoded NMOS diode
xinput_cascode ibdac vbnc input vss sg13_lv_nmos w=2.5u l=0.5u m=2 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ sink cascode current density, so the mirror sees equal drains
xinput input ibdac vss vss sg13_lv_nmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ the sink finger, half Iu each

* unit replica, diode-connected through its cascode
xreplica_source replica vbp vdd vdd sg13_lv_pmos w=60u l=10u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ copy of the unit source
xreplica_cascode vbp vbc replica vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u  $ copy of the unit cascode
xpullp_cascode vbp vbnc pullp vss sg13_lv_nmos w=2.5u l=0.5u m=2 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ mirror finger, Iu
xpullp pullp ibdac vss vss sg13_lv_nmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror finger, Iu

* PMOS cascode bias
xcascode_diode vbc vbc vdd vdd sg13_lv_pmos w=2.5u l=2u ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ VSG 0.12 V above the cascode's, keeps the source 50 mV out of triode
xpullc_cascode vbc vbnc pullc vss sg13_lv_nmos w=2.5u l=0.5u m=2 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ mirror finger, Iu
xpullc pullc ibdac vss vss sg13_lv_nmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror finger, Iu

* NMOS cascode bias
xpushn_source pushn vbp vdd vdd sg13_lv_pmos w=6u l=1u ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ short copy of the unit source, near Iu
xpushn_cascode vbnc vbc pushn vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u  $ copy of the unit cascode
xnbias_diode vbnc vbnc vss vss sg13_lv_nmos w=0.7u l=2u ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ VGS 0.2 V above the cascode's, keeps the sink in saturation

* start-up
* The loop through vbp and vbnc also rests with no current at all, and the operating point at
* ss_cold found that state. A weak device from VDD keeps vbnc off the ground.
xstart vbnc vss vdd vdd sg13_lv_pmos w=0.15u l=20u ad=0.06p as=0.06p pd=1.1u ps=1.1u  $ 0.2 uA at ss_cold, 3 % of the diode's current

* wire loads
xwvbp vbp vdd cparasitic c=5f
xwvbc vbc vdd cparasitic c=5f
xwvbnc vbnc vss cparasitic c=5f
.ends dac_bias
