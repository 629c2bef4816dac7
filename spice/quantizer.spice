* PSQ quantizer
.subckt quantizer yp yn vcmq vrefp vrefn vc1p vc1n vc2p vc2n vc3p vc3n clkc clks c1 c2 c3 f2 f1 f0 vdd vss

* buffer the coarse strobe
xcb1p clkcb clkc vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 10 fF on the clock input
xcb1n clkcb clkc vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ half the PMOS
xcb2p clkcq clkcb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=5.76p pd=26.28u ps=34.72u  $ drives three comparator clocks, 120 fF
xcb2n clkcq clkcb vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u  $ half the PMOS

* buffer the sample clock
* The top-plate reset takes CLKS itself, so the sample is taken before any bottom-plate switch opens.
xsb1p clksb clks vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=17.0u ps=33.8u  $ drives the PMOS sampling switches and the NMOS driver enables, 130 fF
xsb1n clksb clks vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ half the PMOS
xsb2p clksq clksb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=5.76p pd=26.28u ps=34.72u  $ drives the NMOS sampling switches, the PMOS driver enables and the logic, 190 fF
xsb2n clksq clksb vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u  $ half the PMOS

* compare y with the coarse pairs at -300, 0 and +300 mV
xcoarse1 yp yn vc1p vc1n clkcq c1p c1n vdd vss coarse_comparator
xcoarse2 yp yn vc2p vc2n clkcq c2p c2n vdd vss coarse_comparator
xcoarse3 yp yn vc3p vc3n clkcq c3p c3n vdd vss coarse_comparator

* sample y on the bottom plates and convert the fine bits
* The comparator sees topn - topp, which is positive when y lies above the present threshold.
xarray yp yn topp topn vrefp vrefn clks clksq clksb clksb clksq c1p c1n c2p c2n c3p c3n
+ high1b low1b high2b low2b vdd vss sar_dac
xcomp topn topp run cmpp cmpn vdd vss sar_comparator
xlogic clksq c1p c1n c2p c2n c3p c3n cmpp cmpn run clksb high1b low1b high2b low2b
+ c1 c2 c3 f2 f1 f0 vdd vss sar_logic
.ends quantizer

.include coarse_comparator.spice
.include sar_dac.spice
.include sar_comparator.spice
.include sar_logic.spice
