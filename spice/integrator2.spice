* Second integrator

* Passive network around OTA2
.subckt integrator2_network x1p x1n sump sumn yp yn vss

* integral path
xr2p x1p sump vss rppd w=1u l=38.42u b=0 $ R2 10 kOhm, tau2 = R2 C2
xr2n x1n sumn vss rppd w=1u l=38.42u b=0 $ R2 10 kOhm

* feedforward path
xcffp x1p sump cap_cmim w=21.96u l=21.96u $ Cff 0.727 pF, proportional gain Cff / C2
xcffn x1n sumn cap_cmim w=21.96u l=21.96u $ Cff 0.727 pF

* feedback
xc2p sump yp cap_cmim w=18.67u l=18.67u $ C2 0.526 pF
xc2n sumn yn cap_cmim w=18.67u l=18.67u $ C2 0.526 pF

* wire loads
xwsump sump vss cparasitic c=4f
xwsumn sumn vss cparasitic c=4f
xwyp yp vss cparasitic c=8f
xwyn yn vss cparasitic c=8f
.ends integrator2_network

* Reset switches across the C2 pair, on while rst is high
* The switches short yp to yn and sump to sumn rather than each C2, because each C2 holds the
* step from the input common mode (VCMI) to the output common mode (VCMQ).
.subckt integrator2_reset sump sumn yp yn rst vdd vss
xinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xinvp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter
xswsn sump rst sumn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4 fF off beside the OTA input
xswsp sump rstb sumn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=10.76u ps=16.68u $ keeps the OTA input near zero
xswyn yp rst yn vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=10.76u ps=16.68u $ holds y against the output stage
xswyp yp rstb yn vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=3.4p pd=20.1u ps=21.4u $ holds y against the output stage
.ends integrator2_reset

.subckt integrator2 x1p x1n yp yn vcmq ibias rst vdd vss
xnetwork x1p x1n sump sumn yp yn vss integrator2_network
xreset sump sumn yp yn rst vdd vss integrator2_reset
xota sumn sump yp yn vcmq ibias vdd vss ota2
.ends integrator2
