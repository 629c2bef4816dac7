* SAR capacitor array
.subckt sar_dac yp yn topp topn vrefp vrefn smp trk trkb en enb c1p c1n c2p c2n c3p c3n
+ high1b low1b high2b low2b vdd vss

* reset the top plates to VREFN and short them together until the sampling instant
* The reset gates take CLKS itself, so that the top plates open before the bottom-plate switches.
xrstp topp smp vrefn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ gate 0.9 V above VREFN at ss, settles the top-plate CM in the track phase
xrstn topn smp vrefn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xrstp
xequal topp smp topn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ 150 ohm between the top plates, differential tau 20 ps, two fingers drawn at the two ends

* switch the coarse capacitor 1 (-300 mV comparator), 4 units
* A clocked inverter of the opposite comparator output drives each bottom plate.
xcc1p1 topp bc1p cap_cmim w=2.5u l=2.5u  $ Cu 9.8 fF, 0.4 % mismatch, each unit its own draw
xcc1p2 topp bc1p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc1p3 topp bc1p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc1p4 topp bc1p cap_cmim w=2.5u l=2.5u  $ unit Cu
xdc1ppa bc1p_u c1n vrefp vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ 2-high stack, 1.5 um per unit each
xdc1ppb bc1p enb bc1p_u vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ enable next to the plate
xdc1pnb bc1p en bc1p_d vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ enable next to the plate
xdc1pna bc1p_d c1n vrefn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, 0.75 um per unit each
xswc1pn bc1p trk yp vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswc1pp bc1p trkb yp vdd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 0.75 um per unit, takes over above mid-rail
xcc1n1 topn bc1n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc1n2 topn bc1n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc1n3 topn bc1n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc1n4 topn bc1n cap_cmim w=2.5u l=2.5u  $ unit Cu
xdc1npa bc1n_u c1p vrefp vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ 2-high stack, 1.5 um per unit each
xdc1npb bc1n enb bc1n_u vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ enable next to the plate
xdc1nnb bc1n en bc1n_d vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ enable next to the plate
xdc1nna bc1n_d c1p vrefn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, 0.75 um per unit each
xswc1nn bc1n trk yn vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswc1np bc1n trkb yn vdd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 0.75 um per unit, takes over above mid-rail

* switch the coarse capacitor 2 (0 mV comparator), 4 units
xcc2p1 topp bc2p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc2p2 topp bc2p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc2p3 topp bc2p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc2p4 topp bc2p cap_cmim w=2.5u l=2.5u  $ unit Cu
xdc2ppa bc2p_u c2n vrefp vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ 2-high stack, 1.5 um per unit each
xdc2ppb bc2p enb bc2p_u vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ enable next to the plate
xdc2pnb bc2p en bc2p_d vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ enable next to the plate
xdc2pna bc2p_d c2n vrefn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, 0.75 um per unit each
xswc2pn bc2p trk yp vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswc2pp bc2p trkb yp vdd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 0.75 um per unit, takes over above mid-rail
xcc2n1 topn bc2n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc2n2 topn bc2n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc2n3 topn bc2n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc2n4 topn bc2n cap_cmim w=2.5u l=2.5u  $ unit Cu
xdc2npa bc2n_u c2p vrefp vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ 2-high stack, 1.5 um per unit each
xdc2npb bc2n enb bc2n_u vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ enable next to the plate
xdc2nnb bc2n en bc2n_d vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ enable next to the plate
xdc2nna bc2n_d c2p vrefn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, 0.75 um per unit each
xswc2nn bc2n trk yn vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswc2np bc2n trkb yn vdd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 0.75 um per unit, takes over above mid-rail

* switch the coarse capacitor 3 (+300 mV comparator), 4 units
xcc3p1 topp bc3p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc3p2 topp bc3p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc3p3 topp bc3p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc3p4 topp bc3p cap_cmim w=2.5u l=2.5u  $ unit Cu
xdc3ppa bc3p_u c3n vrefp vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ 2-high stack, 1.5 um per unit each
xdc3ppb bc3p enb bc3p_u vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ enable next to the plate
xdc3pnb bc3p en bc3p_d vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ enable next to the plate
xdc3pna bc3p_d c3n vrefn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, 0.75 um per unit each
xswc3pn bc3p trk yp vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswc3pp bc3p trkb yp vdd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 0.75 um per unit, takes over above mid-rail
xcc3n1 topn bc3n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc3n2 topn bc3n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc3n3 topn bc3n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcc3n4 topn bc3n cap_cmim w=2.5u l=2.5u  $ unit Cu
xdc3npa bc3n_u c3p vrefp vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ 2-high stack, 1.5 um per unit each
xdc3npb bc3n enb bc3n_u vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ enable next to the plate
xdc3nnb bc3n en bc3n_d vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ enable next to the plate
xdc3nna bc3n_d c3p vrefn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, 0.75 um per unit each
xswc3nn bc3n trk yn vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswc3np bc3n trkb yn vdd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 0.75 um per unit, takes over above mid-rail

* switch the fine capacitor f2, 4 units
* Both plates start at VREFN, and the decision raises one of them to VREFP.
* The PMOS drivers are split into fingers of 6 um. A single sg13_lv_pmos finger carries no more
* current above about 12 um, and a 40 um finger carries less than a 10 um one.
xcf4p1 topp bf4p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcf4p2 topp bf4p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcf4p3 topp bf4p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcf4p4 topp bf4p cap_cmim w=2.5u l=2.5u  $ unit Cu
xdf4pp bf4p high1b vrefp vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ 6 um per unit in four 6 um fingers, settles the step before the next decision
xdf4pna bf4p high1b bf4p_d vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, 1.5 um per unit each, only holds VREFN
xdf4pnb bf4p_d en vrefn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ enable, off while tracking
xswf4pn bf4p trk yp vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswf4pp bf4p trkb yp vdd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 0.75 um per unit, takes over above mid-rail
xcf4n1 topn bf4n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcf4n2 topn bf4n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcf4n3 topn bf4n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcf4n4 topn bf4n cap_cmim w=2.5u l=2.5u  $ unit Cu
xdf4np bf4n low1b vrefp vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ 6 um per unit in four 6 um fingers, settles the step before the next decision
xdf4nna bf4n low1b bf4n_d vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 2-high stack, 1.5 um per unit each, only holds VREFN
xdf4nnb bf4n_d en vrefn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ enable, off while tracking
xswf4nn bf4n trk yn vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswf4np bf4n trkb yn vdd sg13_lv_pmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 0.75 um per unit, takes over above mid-rail

* switch the fine capacitor f1, 2 units
xcf2p1 topp bf2p cap_cmim w=2.5u l=2.5u  $ unit Cu
xcf2p2 topp bf2p cap_cmim w=2.5u l=2.5u  $ unit Cu
xdf2pp bf2p high2b vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u  $ 6 um per unit in two 6 um fingers, as for f2
xdf2pna bf2p high2b bf2p_d vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 2-high stack, 1.5 um per unit each, as for f2
xdf2pnb bf2p_d en vrefn vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ enable, off while tracking
xswf2pn bf2p trk yp vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswf2pp bf2p trkb yp vdd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 0.75 um per unit, takes over above mid-rail
xcf2n1 topn bf2n cap_cmim w=2.5u l=2.5u  $ unit Cu
xcf2n2 topn bf2n cap_cmim w=2.5u l=2.5u  $ unit Cu
xdf2np bf2n low2b vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u  $ 6 um per unit in two 6 um fingers, as for f2
xdf2nna bf2n low2b bf2n_d vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 2-high stack, 1.5 um per unit each, as for f2
xdf2nnb bf2n_d en vrefn vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ enable, off while tracking
xswf2nn bf2n trk yn vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswf2np bf2n trkb yn vdd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 0.75 um per unit, takes over above mid-rail

* switch the two sampling units
* These sample y with the others and go to VREFP on both sides while converting, so that the
* thresholds fall on whole LSBs with 20 units per side. They also centre the top-plate common mode.
xcsp1 topp bsp cap_cmim w=2.5u l=2.5u  $ unit Cu
xcsp2 topp bsp cap_cmim w=2.5u l=2.5u  $ unit Cu
xdsp bsp enb vrefp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 um per unit
xswspn bsp trk yp vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswspp bsp trkb yp vdd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 0.75 um per unit, takes over above mid-rail
xcsn1 topn bsn cap_cmim w=2.5u l=2.5u  $ unit Cu
xcsn2 topn bsn cap_cmim w=2.5u l=2.5u  $ unit Cu
xdsn bsn enb vrefp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 um per unit
xswsnn bsn trk yn vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1 um per unit, L 0.3 um for its low Vth at -40 C: 30 kohm mid-rail at ss, 9 tau in the track phase
xswsnp bsn trkb yn vdd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 0.75 um per unit, takes over above mid-rail

* decouple the references
xdecp vrefp vss cap_cmim w=18u l=18u  $ 0.49 pF, holds VREFP while 20 units switch
xdecn vrefn vss cap_cmim w=18u l=18u  $ 0.49 pF
.ends sar_dac
