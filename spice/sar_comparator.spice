* SAR comparator
.subckt sar_comparator inp inn run outp outn vdd vss

* reset after each decision, or while run is low
* The comparator clocks itself. Either internal output clamps the preamplifier at once, and their
* NOR precharges the latch. The preamplifier is held one gate longer than the latch, which is the
* time the array needs to settle after the bit is taken.
xevp1 ev1 validp vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 2-high stack, raises evc into 30 fF
xevp2 evc validn ev1 vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 2-high stack
xevn1 evc validp vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ starts the precharge one gate after a decision
xevn2 evc validn vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ matches xevn1
xrsp1 rst evc vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ holds the preamplifier while the latch precharges
xrsp2 rst run vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds it while idle
xrsn1 rst evc rs1 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, widened for the restart edge
xrsn2 rs1 run vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack
xidlp idle run vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ stops the tail while idle
xidln idle run vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ starts the tail with run, 20 fF

* integrate the input on the preamplifier outputs, reset low
* The inputs sit near VREFN, so the pair is a PMOS pair in strong inversion. Four separate fingers
* a side average the length and width mismatch, which outweighs the threshold term here.
xtail s1 idle vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  $ two 8 um fingers, one finger carries no more above 12 um
xinp1 fp inp s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 4 x 10 / 0.3 um a side, sigma Vth 0.9 mV for the pair
xinp2 fp inp s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ finger 2 of 4
xinp3 fp inp s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ finger 3 of 4
xinp4 fp inp s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ finger 4 of 4
xinn1 fn inn s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xinp1
xinn2 fn inn s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xinp2
xinn3 fn inn s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xinp3
xinn4 fn inn s1 vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xinp4
xrfp fp rst vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ holds the output low until the array has settled
xrfn fn rst vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ matches xrfp
xrfe fp rst fn vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u  $ equalizer, so that no decision is remembered, two fingers drawn either side of the tail
xcfpp fp validp vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ clears the output one gate after a decision
xcfpn fp validn vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ matches xcfpp
xcfnp fn validp vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ matches xcfpp
xcfnn fn validn vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ matches xcfpp

* regenerate on the preamplifier outputs
* Near a threshold both latch nodes fall to mid-rail, where the NMOS and PMOS thresholds nearly
* add up to VDD at ss and -40 C. The feedback PMOS through the internal outputs keeps the loop
* gain there.
xmp xp fp vss vss sg13_lv_nmos w=12u l=0.2u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ L 0.2 um for a low Vth at -40 C, so the latch starts early
xmn xn fn vss vss sg13_lv_nmos w=12u l=0.2u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ matches xmp
xlnp op on xp vss sg13_lv_nmos w=8u l=0.15u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ L 0.15 um, the most gain per capacitance near mid-rail
xlnn on op xn vss sg13_lv_nmos w=8u l=0.15u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ matches xlnp
xlpp op on vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the high side against the common-mode droop
xlpn on op vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matches xlpp
xfbp op validn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ feedback through the internal output, shortens decisions near a threshold
xfbn on validp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xfbp
xpcp op evc vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ precharges 30 fF in one gate at ss
xpcn on evc vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ matches xpcp
xpxp xp evc vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ precharges the latch sources fully, or the last decision repeats
xpxn xn evc vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xpxp
xeqo op evc on vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ equalizes the latch, so that the last decision leaves no memory
xeqx xp evc xn vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ equalizes the latch sources
xpip op run vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharges the latch while idle, so every period starts alike
xpin on run vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matches xpip

* drive the internal outputs
xvpp validp on vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ drives the reset NOR, two clamps and a feedback gate, 25 fF
xvpn validp on vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 1.5 times the PMOS, so the common-mode droop does not reset
xvnp validn op vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xvpp
xvnn validn op vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ matches xvpn

* drive the outputs, outp rises when inp is above inn
* The outputs are a NOR latch with a low threshold, so that only one of them rises even when the
* latch nodes sit at mid-rail near a threshold. Both rose together at ff_cold with plain inverters.
xiopp1 outp_1 outn vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ 2-high stack, drives three capture stacks and two arms, 45 fF
xiopp2 outp on outp_1 vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ 2-high stack, last to switch
xiopn outp on vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ outp rises only once on is below about 0.45 V
xiopx outp outn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ holds outp low once outn has risen
xionp1 outn_1 outp vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ matches xiopp1
xionp2 outn op outn_1 vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ matches xiopp2
xionn outn op vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ matches xiopn
xionx outn outp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xiopx
.ends sar_comparator
