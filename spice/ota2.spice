* Second loop-filter OTA

* Two-stage amplifier with its output CM sense
.subckt ota2_amplifier inp inn outp outn vsense cmc cmdump pbias ibias vdd vss

* bias from ibias (20 uA into xmnb)
xmnb ibias ibias vss vss sg13_lv_nmos w=4.67u l=1u ng=1 ad=1.59p as=1.59p pd=10.02u ps=10.02u $ gm/ID 10 at 20 uA, L 1 um so the copies hold at 1.32 V
xmn1 pbias ibias vss vss sg13_lv_nmos w=4.67u l=1u ng=1 ad=1.59p as=1.59p pd=10.02u ps=10.02u $ copy of xmnb, 20 uA
xmn2 pbias2 ibias vss vss sg13_lv_nmos w=4.67u l=1u ng=1 ad=1.59p as=1.59p pd=10.02u ps=10.02u $ copy of xmnb, 20 uA
xmb1 pbias pbias vdd vdd sg13_lv_pmos w=16.8u l=0.2u ng=2 ad=4.28p as=4.28p pd=26.2u ps=26.2u $ gm/ID 18 at 20 uA, low VSG for the tail
xmb3 pbias2 pbias2 vdd vdd sg13_lv_pmos w=5.16u l=0.2u ng=1 ad=1.75p as=1.75p pd=11u ps=11u $ gm/ID 12 at 20 uA

* input stage
xm0 tail pbias vdd vdd sg13_lv_pmos w=336u l=0.2u ng=40 ad=60p as=60p pd=367u ps=367u $ 20 x xmb1, 400 uA
xm1 stage1p inp tail tail sg13_lv_pmos w=232u l=0.2u ng=16 ad=49.4p as=49.4p pd=296u ps=296u $ gm/ID 19, 4.0 mS, low VSG keeps the tail in saturation at ss_cold
xm2 stage1n inn tail tail sg13_lv_pmos w=232u l=0.2u ng=16 ad=49.4p as=49.4p pd=296u ps=296u $ matched to xm1
xm3a stage1p cmdump vss vss sg13_lv_nmos w=5.6u l=0.3u ng=4 ad=1.43p as=1.43p pd=10.4u ps=10.4u $ 2 x xmd2, 80 uA, the 2:3 split sets the CM loop gain
xm3b stage1p cmc vss vss sg13_lv_nmos w=8.4u l=0.3u ng=6 ad=1.9p as=1.9p pd=14.5u ps=14.5u $ 3 x xmd1, 120 uA, L 0.3 for gain
xm4a stage1n cmdump vss vss sg13_lv_nmos w=5.6u l=0.3u ng=4 ad=1.43p as=1.43p pd=10.4u ps=10.4u $ matched to xm3a
xm4b stage1n cmc vss vss sg13_lv_nmos w=8.4u l=0.3u ng=6 ad=1.9p as=1.9p pd=14.5u ps=14.5u $ matched to xm3b
xw1p stage1p vss cparasitic c=2f
xw1n stage1n vss cparasitic c=2f

* output stage
xm6p outp stage1p vss vss sg13_lv_nmos w=114u l=0.13u ng=12 ad=23.3p as=23.3p pd=142u ps=142u $ gm/ID 13, 15 mS for the quantizer's 0.6 pF
xm6n outn stage1n vss vss sg13_lv_nmos w=114u l=0.13u ng=12 ad=23.3p as=23.3p pd=142u ps=142u $ matched to xm6p
xm7p outp pbias2 vdd vdd sg13_lv_pmos w=258u l=0.2u ng=50 ad=44.7p as=44.7p pd=280u ps=280u $ 50 x xmb3, 1.15 mA
xm7n outn pbias2 vdd vdd sg13_lv_pmos w=258u l=0.2u ng=50 ad=44.7p as=44.7p pd=280u ps=280u $ matched to xm7p

* Miller compensation
xccp outp millerp cap_cmim w=8.89u l=8.89u $ 0.12 pF, gm1 / (2 pi Cc) = 5.3 GHz
xccn outn millern cap_cmim w=8.89u l=8.89u $ 0.12 pF
xrcp millerp stage1p vss rppd w=2u l=2.81u b=0 $ 400 Ohm, left-half-plane zero near 4 GHz
xrcn millern stage1n vss rppd w=2u l=2.81u b=0 $ 400 Ohm

* output CM sense, divided to 0.83 so that it sits at the input stage's 0.45 V at 1.08 V
xrsp outp vsense vss rppd w=0.5u l=77.57u b=0 $ 40 kOhm, light load on the output
xrsn outn vsense vss rppd w=0.5u l=77.57u b=0 $ 40 kOhm, light load on the output
xrsd vsense vss vss rppd w=0.5u l=194.3u b=0 $ 100 kOhm, divides the sensed CM to 0.83
xcsp outp vsense cap_cmim w=5.72u l=5.72u $ 50 fF, keeps the sense flat past the gate pole
xcsn outn vsense cap_cmim w=5.72u l=5.72u $ 50 fF, keeps the sense flat past the gate pole
xcsd vsense vss cap_cmim w=2.78u l=2.78u $ 12 fF, divides to 0.83 with the gate's 8 fF
.ends ota2_amplifier
* CMFB error amplifier, drives cmc and cmdump
* The wanted CM is divided like the sensed one, so at 1.08 V both pairs sit near 0.45 V and
* the loads still balance the input pair where xm0 leaves saturation. The 2:3 split of the
* first-stage loads holds the CM phase margin at ss_cold and the output CM within 15 mV of vcm.
.subckt ota2_cmfb vsense vcm cmc cmdump pbias vdd vss

* wanted CM, divided alike
xrrt vcm vref vss rppd w=0.5u l=77.57u b=0 $ 40 kOhm, draws 2.3 uA from vcm at 0.54 V
xrrb vref vss vss rppd w=0.5u l=388.96u b=0 $ 200 kOhm, ratio 0.83

* error amplifier
xmc0 cmtail pbias vdd vdd sg13_lv_pmos w=67.2u l=0.2u ng=8 ad=14.3p as=14.3p pd=84.7u ps=84.7u $ 4 x xmb1, 80 uA
xmc1 cmc vsense cmtail cmtail sg13_lv_pmos w=21.25u l=0.13u ng=2 ad=3.61p as=3.61p pd=21.9u ps=21.9u $ gm/ID 18 at 40 uA
xmc2 cmdump vref cmtail cmtail sg13_lv_pmos w=21.25u l=0.13u ng=2 ad=3.61p as=3.61p pd=21.9u ps=21.9u $ matched to xmc1
xmd1 cmc cmc vss vss sg13_lv_nmos w=2.8u l=0.3u ng=2 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ gm/ID 10 at 40 uA
xmd2 cmdump cmdump vss vss sg13_lv_nmos w=2.8u l=0.3u ng=2 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ matched to xmd1
.ends ota2_cmfb

.subckt ota2 inp inn outp outn vcm ibias vdd vss
xamplifier inp inn outp outn vsense cmc cmdump pbias ibias vdd vss ota2_amplifier
xcmfb vsense vcm cmc cmdump pbias vdd vss ota2_cmfb
.ends ota2
