* SAR comparator
.subckt sar_comparator inp inn run outp outn vdd vss

* reset once an output has risen, or while run is low
* The comparator clocks itself. It resets one gate after either output rises and restarts once
* both have fallen again. The outputs come from inverters with a low threshold, so the common-mode
* droop of the latch nodes before they part does not start the reset.
xevp1 ev1 outp vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 2-high stack, raises evc into 25 fF
xevp2 evc outn ev1 vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 2-high stack
xevn1 evc outp vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ starts the precharge one gate after a decision
xevn2 evc outn vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ matches xevn1
xrsp1 rst evc vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ stops the preamplifier, 35 fF
xrsp2 rst run vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ holds the reset while idle
xrsn1 rst evc rs1 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, widened for the restart edge
xrsn2 rs1 run vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack

* integrate the input on the preamplifier outputs, reset low
* The inputs sit near VREFN, so the pair is a PMOS pair in strong inversion. Four separate fingers
* a side average the length and width mismatch, which outweighs the threshold term here.
xtail s1 rst vdd vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ switch, widened until the decision time at ss stopped improving
xinp1 fp inp s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 4 x 10 / 0.3 um a side, sigma Vth 0.9 mV for the pair
xinp2 fp inp s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ finger 2 of 4
xinp3 fp inp s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ finger 3 of 4
xinp4 fp inp s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ finger 4 of 4
xinn1 fn inn s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xinp1
xinn2 fn inn s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xinp2
xinn3 fn inn s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xinp3
xinn4 fn inn s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xinp4
xrfp fp rst vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ clears the outputs within one gate at ss
xrfn fn rst vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xrfp
xrfe fp rst fn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equalizer, so that no decision is remembered

* regenerate on the preamplifier outputs
xmp xp fp vss vss sg13_lv_nmos w=12u l=0.2u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ L 0.2 um for a low Vth at -40 C, so the latch starts early
xmn xn fn vss vss sg13_lv_nmos w=12u l=0.2u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ matches xmp
xlnp op on xp vss sg13_lv_nmos w=4u l=0.2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ L 0.2 um regenerates twice as fast as 0.5 um
xlnn on op xn vss sg13_lv_nmos w=4u l=0.2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xlnp
xlpp op on vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ holds the high side against the common-mode droop
xlpn on op vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xlpp
xpcp op evc vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ precharges 25 fF in one gate at ss
xpcn on evc vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xpcp
xpxp xp evc vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ precharges the latch sources
xpxn xn evc vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xpxp
xeqo op evc on vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equalizes the latch, so that the last decision leaves no memory
xeqx xp evc xn vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ equalizes the latch sources

* drive the outputs, outp rises when inp is above inn
xiopp outp on vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ drives three capture stacks and the reset gate, 25 fF
xiopn outp on vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ twice the PMOS, so outp rises only once on is below 0.4 V
xionp outn op vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ matches xiopp
xionn outn op vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ matches xiopn

* add wire loads
xwfp fp vss cparasitic c=2f
xwfn fn vss cparasitic c=2f
xwop op vss cparasitic c=2f
xwon on vss cparasitic c=2f
xws1 s1 vss cparasitic c=2f
xwrst rst vss cparasitic c=3f
xwevc evc vss cparasitic c=3f
.ends sar_comparator
