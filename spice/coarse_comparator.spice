* Coarse comparator
.subckt coarse_comparator inp inn refp refn clk outp outn vdd vss

* y pair and reference pair, summed on il and ir
* The sources sit on vss and the clock switches the drains instead of a tail. The pair's channel
* charge then barely changes at the strobe, so the kickback into y and the ladder stays small and
* the threshold holds against the ladder's common mode.
xinp il inp vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  $ gm/ID 4 at the 550 uA peak, sigma Vth 2 mV, low Vth at L 0.5
xrefn il refn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  $ copy of the y pair so the thresholds track
xinn ir inn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  $ gm/ID 4 at the 550 uA peak, sigma Vth 2 mV, low Vth at L 0.5
xrefp ir refp vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  $ copy of the y pair so the thresholds track

* clocked drain switches
xswitchl dl clk il vss sg13_lv_nmos w=16u l=0.2u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u  $ passes the 700 uA peak, L 0.2 um halves the mismatch of 0.13 um
xswitchr dr clk ir vss sg13_lv_nmos w=16u l=0.2u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u  $ passes the 700 uA peak, L 0.2 um halves the mismatch of 0.13 um

* cross-coupled latch
xlatnl al ar dl vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.7u ps=20.7u  $ L 0.5 um for low Vth, regenerates at 0.54 V and -40 C
xlatnr ar al dr vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.7u ps=20.7u  $ L 0.5 um for low Vth, regenerates at 0.54 V and -40 C
xlatpl al ar vdd vdd sg13_lv_pmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ L 0.3 um for lower Vth and 2.5 mV less offset than 0.13 um
xlatpr ar al vdd vdd sg13_lv_pmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ L 0.3 um for lower Vth and 2.5 mV less offset than 0.13 um

* reset to VDD while clk is low
xresal al clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ resets 40 fF in the 0.55 ns low phase
xresar ar clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ resets 40 fF in the 0.55 ns low phase
xresdl dl clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ resets 30 fF in the 0.55 ns low phase
xresdr dr clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ resets 30 fF in the 0.55 ns low phase
xequal al clk ar vdd sg13_lv_pmos w=1u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u  $ clears the last decision, memory under 0.05 mV; two fingers apart, one on each side of the latch

* output inverters, low during reset
xoutpn outp al vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ light load on the latch, drives 10 fF
xoutpp outp al vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 2:1 for equal edges into 10 fF
xoutnn outn ar vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ light load on the latch, drives 10 fF
xoutnp outn ar vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 2:1 for equal edges into 10 fF

* local decoupling of the reference pair
* The ladder taps are about 1.5 kOhm. With this load the residual kickback moves the +300 mV
* threshold by +5 to +10 mV alone and by -3 to -5 mV with all three comparators on the ladder.
xdecp refp vss cap_cmim w=12u l=12u  $ 216 fF
xdecn refn vss cap_cmim w=12u l=12u  $ 216 fF
.ends coarse_comparator
