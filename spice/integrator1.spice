* First integrator

* Passive network around OTA1
.subckt integrator1_network vinp vinn vgp vgn zp zn x1p x1n vss

* input resistors
xr1p vinp vgp vss rppd w=2u l=38.31u b=0 $ R1 5 kOhm, sets Iu = 37.5 mV / R1
xr1n vinn vgn vss rppd w=2u l=38.31u b=0 $ R1 5 kOhm

* feedback: Rz in series with C1
xrzp vgp zp vss rppd w=2u l=22.88u b=0 $ Rz 3 kOhm, direct path for the half-period delay
xrzn vgn zn vss rppd w=2u l=22.88u b=0 $ Rz 3 kOhm
xczp vgp zp cap_cmim w=5.72u l=5.72u $ Cz 50 fF, lead for the loop at ff_cold, costs 0.15 ns of direct path
xczn vgn zn cap_cmim w=5.72u l=5.72u $ Cz 50 fF
xc1p zp x1p cap_cmim w=34.68u l=34.68u $ C1 1.810 pF, tau1 = R1 C1
xc1n zn x1n cap_cmim w=34.68u l=34.68u $ C1 1.810 pF

* wire loads
xwvgp vgp vss cparasitic c=5f
xwvgn vgn vss cparasitic c=5f
xwzp zp vss cparasitic c=3f
xwzn zn vss cparasitic c=3f
xwx1p x1p vss cparasitic c=8f
xwx1n x1n vss cparasitic c=8f
.ends integrator1_network

* Reset switches across C1, on while rst is high
* Pull the virtual grounds down while C1 is shorted. Through Rz and the closed switch, x1 then
* reaches the input pair, and without the pull a supply ramp with rst high ends in a second stable
* state with x1 at VDD and the pair cut off, at every corner. With 1 kOhm the virtual ground stays
* below 0.3 V even with x1 at VDD, so the pair conducts and that state is gone at ss_cold too.
.subckt integrator1_reset vgp vgn zp zn x1p x1n rst vdd vss
xinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xinvp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xswpn zp rst x1p vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4 fF off beside 1.81 pF, empties C1 in about 1 ns
xswpp zp rstb x1p vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=10.76u ps=16.68u $ conducts where x1 sits high
xswnn zn rst x1n vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4 fF off beside 1.81 pF, empties C1 in about 1 ns
xswnp zn rstb x1n vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=10.76u ps=16.68u $ conducts where x1 sits high

* virtual-ground pull-down, 1 kOhm to VSS
xpullp vgp rst pullp vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 3 fF on the virtual ground when off
xpulln vgn rst pulln vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 3 fF on the virtual ground when off
xrpullp pullp vss vss rppd w=1u l=3.85u b=0 $ 1 kOhm, holds vg near 0.16 V in reset and under 0.3 V with x1 at VDD
xrpulln pulln vss vss rppd w=1u l=3.85u b=0 $ 1 kOhm
.ends integrator1_reset

.subckt integrator1 vinp vinn vgp vgn x1p x1n vcmi ibias rst vdd vss
xnetwork vinp vinn vgp vgn zp zn x1p x1n vss integrator1_network
xreset vgp vgn zp zn x1p x1n rst vdd vss integrator1_reset
xota vgn vgp x1p x1n vcmi ibias vdd vss ota1
.ends integrator1
