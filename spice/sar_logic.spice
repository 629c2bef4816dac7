* SAR logic
.subckt sar_logic clks c1p c1n c2p c2n c3p c3n outp outn run en high1b low1b high2b low2b
+ c1 c2 c3 f2 f1 f0 vdd vss

* flag a coarse comparator that has not decided
xcvp1 cvb c1p cv1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair per comparator
xcvp2 cv1 c1n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair per comparator
xcvp3 cvb c2p cv2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair per comparator
xcvp4 cv2 c2n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair per comparator
xcvp5 cvb c3p cv3 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair per comparator
xcvp6 cv3 c3n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair per comparator
xcvn1 cvb c1p cvn1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ settles long before the fine sample, minimum
xcvn2 cvb c1n cvn1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pair per comparator
xcvn3 cvn1 c2p cvn2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pair per comparator
xcvn4 cvn1 c2n cvn2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pair per comparator
xcvn5 cvn2 c3p vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pair per comparator
xcvn6 cvn2 c3n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pair per comparator

* run the comparator from the sample until the third bit is in
xcvip cv cvb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum, settles before the sample
xcvin cv cvb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum
xstopp1 stop cv vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pull-up
xstopp2 stop high3b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ parallel pull-up, widened so stop follows the last flag within one gate
xstopp3 stop low3b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xstopp2
xstopn1 stop cv stop_1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 3-high stack, not timing-critical
xstopn2 stop_1 high3b stop_2 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 3-high stack
xstopn3 stop_2 low3b vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 3-high stack
xrunp1 run_1 stop vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 2-high stack, widened for the start edge
xrunp2 run clks run_1 vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ last to switch, next to the output
xrunn1 run stop vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pull-down
xrunn2 run clks vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pull-down

* take bit 1, its flags driving the f2 capacitor drivers directly
* A flag falls when the comparator output rises in its step, and the other flag of the pair
* then blocks it against the later decisions.
xprehigh1b high1b en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharges the flag while tracking
xcaphigh1ba high1b outp high1b_1 vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 2-high capture stack, pulls 40 fF down in one gate
xcaphigh1bb high1b_1 low1b vss vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ blocks once the other flag has fallen
xprelow1b low1b en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharges the flag while tracking
xcaplow1ba low1b outn low1b_1 vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 2-high capture stack, pulls 40 fF down in one gate
xcaplow1bb low1b_1 high1b vss vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ blocks once the other flag has fallen

* arm step 2 once bit 1 is in and the comparator outputs are low again
xrarm2 arm2 clks vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clears the arm while tracking
xsarm2a arm2_1 high1b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ either flag of the last step
xsarm2b arm2_1 low1b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ either flag of the last step
xsarm2c arm2_2 outp arm2_1 vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ waits until both outputs are low again, widened for the 3-high stack
xsarm2d arm2 outn arm2_2 vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ so the last decision cannot set this step

* take bit 2, its flags driving the f1 capacitor drivers directly
* The flags of steps 2 and 3 are held high until their step is armed. The comparator pulses of
* the earlier steps would otherwise share their charge with the capture stacks and droop them.
xprehigh2b high2b arm2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the flag high until its step is armed
xcaphigh2ba high2b outp high2b_1 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 3-high capture stack, pulls 25 fF down in one gate
xcaphigh2bb high2b_1 low2b high2b_2 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ blocks once the other flag has fallen
xcaphigh2bc high2b_2 arm2 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ open from step 2 on
xprelow2b low2b arm2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the flag high until its step is armed
xcaplow2ba low2b outn low2b_1 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 3-high capture stack, pulls 25 fF down in one gate
xcaplow2bb low2b_1 high2b low2b_2 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ blocks once the other flag has fallen
xcaplow2bc low2b_2 arm2 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ open from step 2 on

* arm step 3 once bit 2 is in and the comparator outputs are low again
xrarm3 arm3 clks vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clears the arm while tracking
xsarm3a arm3_1 high2b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ either flag of the last step
xsarm3b arm3_1 low2b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ either flag of the last step
xsarm3c arm3_2 outp arm3_1 vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ waits until both outputs are low again, widened for the 3-high stack
xsarm3d arm3 outn arm3_2 vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ so the last decision cannot set this step

* take bit 3
xprehigh3b high3b arm3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the flag high until its step is armed
xcaphigh3ba high3b outp high3b_1 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 3-high capture stack, pulls 12 fF down in one gate
xcaphigh3bb high3b_1 low3b high3b_2 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ blocks once the other flag has fallen
xcaphigh3bc high3b_2 arm3 vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ open from step 3 on
xprelow3b low3b arm3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the flag high until its step is armed
xcaplow3ba low3b outn low3b_1 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 3-high capture stack, pulls 12 fF down in one gate
xcaplow3bb low3b_1 high3b low3b_2 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ blocks once the other flag has fallen
xcaplow3bc low3b_2 arm3 vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ open from step 3 on

* drive the outputs
* A bit that has not resolved reads 0 and the bits after it read 1, so the code lies next to
* the threshold that was being tried.
xoc1p c1 c1n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives a segment register input, 15 fF
xoc1n c1 c1n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ half the PMOS
xoc2p c2 c2n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives a segment register input, 15 fF
xoc2n c2 c2n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ half the PMOS
xoc3p c3 c3n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives a segment register input, 15 fF
xoc3n c3 c3n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ half the PMOS
xof2p f2 high1b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives a segment register input, 15 fF
xof2n f2 high1b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ half the PMOS
xof1p1 f1 high2b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ parallel pull-up
xof1p2 f1 arm2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ reads 1 until the step is armed
xof1n1 f1 high2b of1_1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2-high stack, widened
xof1n2 of1_1 arm2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2-high stack, widened
xof0p1 f0 high3b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ parallel pull-up
xof0p2 f0 arm3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ reads 1 until the step is armed
xof0n1 f0 high3b of0_1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2-high stack, widened
xof0n2 of0_1 arm3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2-high stack, widened
.ends sar_logic
