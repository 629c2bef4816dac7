* First loop-filter OTA

* Two-stage amplifier with its output CM sense
.subckt ota1_amplifier inp inn outp outn vsense cmc cmdump pbias ibias vdd vss

* bias from ibias (20 uA into xmnb)
xmnb ibias ibias vss vss sg13_lv_nmos w=4.67u l=1u ng=1 ad=1.59p as=1.59p pd=10.02u ps=10.02u $ gm/ID 10 at 20 uA, L 1 um so the copies hold at 1.32 V
xmn1 pbias ibias vss vss sg13_lv_nmos w=9.33u l=1u ng=2 ad=1.19p as=1.19p pd=7.51u ps=7.51u $ 2 x xmnb, 40 uA
xmn2 pbias2 ibias vss vss sg13_lv_nmos w=4.67u l=1u ng=1 ad=1.59p as=1.59p pd=10.02u ps=10.02u $ copy of xmnb, 20 uA
xmb1 pbias pbias vdd vdd sg13_lv_pmos w=33.6u l=0.2u ng=4 ad=7.14p as=7.14p pd=43.7u ps=43.7u $ gm/ID 18 at 40 uA, low VSG for the tail
xmb3 pbias2 pbias2 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ gm/ID 8 at 20 uA, a narrow output source

* input stage
xm0 tail pbias vdd vdd sg13_lv_pmos w=504u l=0.2u ng=60 ad=87.1p as=87.1p pd=533u ps=533u $ 15 x xmb1, 600 uA
xm1 stage1p inp tail tail sg13_lv_pmos w=96u l=0.13u ng=12 ad=17.3p as=17.3p pd=105.6u ps=105.6u $ gm/ID 15, 4.7 mS, 125 fF of gate on the virtual ground
xm2 stage1n inn tail tail sg13_lv_pmos w=96u l=0.13u ng=12 ad=17.3p as=17.3p pd=105.6u ps=105.6u $ matched to xm1
xm3a stage1p cmdump vss vss sg13_lv_nmos w=5.25u l=0.3u ng=1 ad=1.79p as=1.79p pd=11.2u ps=11.2u $ 1 x xmd2, 75 uA, the 1:3 split halves the CM loop gain
xm3b stage1p cmc vss vss sg13_lv_nmos w=15.75u l=0.3u ng=3 ad=3.57p as=3.57p pd=22.4u ps=22.4u $ 3 x xmd1, 225 uA, L 0.3 for gain
xm4a stage1n cmdump vss vss sg13_lv_nmos w=5.25u l=0.3u ng=1 ad=1.79p as=1.79p pd=11.2u ps=11.2u $ matched to xm3a
xm4b stage1n cmc vss vss sg13_lv_nmos w=15.75u l=0.3u ng=3 ad=3.57p as=3.57p pd=22.4u ps=22.4u $ matched to xm3b
xw1p stage1p vss cparasitic c=3f
xw1n stage1n vss cparasitic c=3f

* output stage
xm6p outp stage1p vss vss sg13_lv_nmos w=93u l=0.2u ng=10 ad=17.4p as=17.4p pd=106u ps=106u $ gm/ID 12, 14 mS
xm6n outn stage1n vss vss sg13_lv_nmos w=93u l=0.2u ng=10 ad=17.4p as=17.4p pd=106u ps=106u $ matched to xm6p
xm7p outp pbias2 vdd vdd sg13_lv_pmos w=104u l=0.2u ng=52 ad=18.2p as=18.2p pd=125u ps=125u $ 52 x xmb3, 1.16 mA, half the drain of a gm/ID 12 source
xm7n outn pbias2 vdd vdd sg13_lv_pmos w=104u l=0.2u ng=52 ad=18.2p as=18.2p pd=125u ps=125u $ matched to xm7p

* Miller compensation
* The 300 Ohm zero resistor puts a left-half-plane zero near the loop crossover at ff_cold, where
* the phase margin of the Rz loop is least, so Cc can be small for the slow corners.
xccp outp millerp cap_cmim w=18.2u l=18.2u $ 0.5 pF, gm1 / (2 pi Cc) = 1.5 GHz
xccn outn millern cap_cmim w=18.2u l=18.2u $ 0.5 pF
xrcp millerp stage1p vss rppd w=2u l=2.04u b=0 $ 300 Ohm, left-half-plane zero near 1.4 GHz
xrcn millern stage1n vss rppd w=2u l=2.04u b=0 $ 300 Ohm

* output CM sense
xrsp outp vsense vss rppd w=0.5u l=58u b=0 $ 30 kOhm, light load beside 4.4 kOhm of network
xrsn outn vsense vss rppd w=0.5u l=58u b=0 $ 30 kOhm, light load beside 4.4 kOhm of network
xcsp outp vsense cap_cmim w=11.45u l=11.45u $ 200 fF, keeps the sense flat past the gate pole for the CM margin at ss, 1.08 V, -40 C, fast passives
xcsn outn vsense cap_cmim w=11.45u l=11.45u $ 200 fF, matched to xcsp
.ends ota1_amplifier

* CMFB error amplifier, drives cmc and cmdump
* Its pair and tail copy the input stage's current density at the same gate voltage, so at
* 1.08 V and -40 C, where xm0 leaves saturation, xmc0 loses the same share of its current
* and the loads still balance the input pair.
.subckt ota1_cmfb vsense vcm cmc cmdump pbias vdd vss
xmc0 cmtail pbias vdd vdd sg13_lv_pmos w=126u l=0.2u ng=15 ad=22.8p as=22.8p pd=140u ps=140u $ 15 fingers of xm0, 150 uA
xmc1 cmc vsense cmtail cmtail sg13_lv_pmos w=24u l=0.13u ng=3 ad=5.1p as=5.1p pd=31.1u ps=31.1u $ 3 fingers of xm1, 75 uA
xmc2 cmdump vcm cmtail cmtail sg13_lv_pmos w=24u l=0.13u ng=3 ad=5.1p as=5.1p pd=31.1u ps=31.1u $ matched to xmc1
xmd1 cmc cmc vss vss sg13_lv_nmos w=5.25u l=0.3u ng=1 ad=1.79p as=1.79p pd=11.2u ps=11.2u $ gm/ID 10 at 75 uA
xmd2 cmdump cmdump vss vss sg13_lv_nmos w=5.25u l=0.3u ng=1 ad=1.79p as=1.79p pd=11.2u ps=11.2u $ matched to xmd1
.ends ota1_cmfb

.subckt ota1 inp inn outp outn vcm ibias vdd vss
xamplifier inp inn outp outn vsense cmc cmdump pbias ibias vdd vss ota1_amplifier
xcmfb vsense vcm cmc cmdump pbias vdd vss ota1_cmfb
.ends ota1
