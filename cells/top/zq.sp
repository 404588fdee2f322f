* ZQ calibration block
.subckt zq en rep_pu rep_pd pcode0 pcode1 pcode2 pcode3 ncode0 ncode1 ncode2 ncode3 node1 node0 target1 target0
+ swap clk zq pad ncal out vdd vddq vss

* replica 1, pull-up on the ZQ pin against the off-chip 240 Ohm
xrep1 rep_pu vss pcode0 pcode1 pcode2 pcode3 vss vss vss vss zq vdd vddq vss tx_leg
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
