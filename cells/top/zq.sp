* ZQ calibration block
.subckt zq en rep_pu rep_pd pcode0 pcode1 pcode2 pcode3 ncode0 ncode1 ncode2 ncode3 node1 node0 target1 target0
+ swap clk zq pad ncal out vdd vddq vss

* replica 1, pull-up on the ZQ pin against the off-chip 240 Ohm
xrep1 rep_pu park pcode0 pcode1 pcode2 pcode3 park park park park zq vdd vddq vss tx_leg

* park replica 1's pull-down
* Turn replica 1's pull-down on at code 15 while en and rep_pu are low. Its pre-drivers then leave the
* narrow devices off rather than the 24 um base-gate PMOS and the trim-gate PMOS, and the ZQ pin stays at
* VSS as it does through the 240 Ohm alone.
xparkpa park_m en vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nor, minimum, static
xparkpb park rep_pu park_m vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nor, minimum, static
xparkna park en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor, minimum, static
xparknb park rep_pu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor, minimum, static
xesdzq zq vddq vss pad_esd

* replica 2, pull-up at replica 1's code against its own pull-down
xrep2 rep_pu rep_pd pcode0 pcode1 pcode2 pcode3 ncode0 ncode1 ncode2 ncode3 ncal vdd vddq vss tx_leg

* targets, selection and decision
xref en t80 t60 t50 t40 vddq vss ref_div
xmux node1 node0 target1 target0 swap zq ncal pad t80 t60 t50 t40 inp inm vddq vss cmp_mux
xcmp inp inm clk en out vdd vss zq_cmp

* wire loads
cwzq zq vss 20f ; pin to replica 1 and the mux
cwncal ncal vss 5f ; between the replicas
cwpad pad vss 30f ; DQ pad to the mux across the IO ring
cwinp inp vss 3f ; wire estimate
cwinm inm vss 3f ; wire estimate
cwout out vss 5f ; wire estimate
.ends zq
