* Hemiq modulator
.subckt hemiq vinp vinn vcmi vcmq vrefp vrefn vc1p vc1n vc2p vc2n vc3p vc3n
+ ibota1 ibota2 ibdac clkc clks clkd rst c0 c1 c2 f0 f1 f2 vdd vss

* loop filter
xint1 vinp vinn vgp vgn x1p x1n vcmi ibota1 rst vdd vss integrator1
xint2 x1p x1n yp yn vcmq ibota2 rst vdd vss integrator2

* PSQ quantizer
xquant yp yn vcmq vrefp vrefn vc1p vc1n vc2p vc2n vc3p vc3n clkc clks
+ qc1 qc2 qc3 qf2 qf1 qf0 vdd vss quantizer

* feedback DAC, D units into vgn
xdac qc1 qc2 qc3 qf2 qf1 qf0 clkd c0 c1 c2 f2 f1 f0 vgp vgn ibdac vdd vss dac

* wire loads between blocks
xw_vgp vgp vss cparasitic c=4f
xw_vgn vgn vss cparasitic c=4f
xw_x1p x1p vss cparasitic c=6f
xw_x1n x1n vss cparasitic c=6f
xw_yp yp vss cparasitic c=8f
xw_yn yn vss cparasitic c=8f
xw_qc1 qc1 vss cparasitic c=10f
xw_qc2 qc2 vss cparasitic c=10f
xw_qc3 qc3 vss cparasitic c=10f
xw_qf2 qf2 vss cparasitic c=10f
xw_qf1 qf1 vss cparasitic c=10f
xw_qf0 qf0 vss cparasitic c=10f
xw_rst rst vss cparasitic c=10f
.ends hemiq
