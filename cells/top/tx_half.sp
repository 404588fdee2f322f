* Lane transmitter half
.subckt tx_half dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ sd0 sd1 sdb0 sdb1 ck2 ck4 ck8 ck8q
+ pcode0 pcode1 pcode2 pcode3 pquad0 pquad1 pquad2 pquad3 ppair0 ppair1 ppair2 ppair3
+ ncode0 ncode1 ncode2 ncode3 oe dq dqs dqsb vdd vddq vddqs vss
* vddqs is the strobe legs' VDDQ, apart from the data legs' so that a bench can meter each

* MSB and LSB planes
xmsb dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 ck2 ck4 ck8 qm vdd vss ser_plane
xlsb dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck2 ck4 ck8 ql vdd vss ser_plane

* Pull-up and pull-down drive from each plane
* The splitter matches its true and complement outputs as clk_buf does, and oe low turns both sides
* of every data leg off, so the pin is high-Z for reads and the slicer offset search.
xsplitm qm oe pum pdm vdd vss oe_split
xsplitl ql oe pul pdl vdd vss oe_split
cwpum pum vss 20f ; wire estimate
cwpdm pdm vss 20f ; wire estimate
cwpul pul vss 10f ; wire estimate
cwpdl pdl vss 10f ; wire estimate
cwoe oe vss 10f ; wire estimate

* Six data legs, the quad on the MSB plane and the pair on the LSB plane
* The quad and the pair take their own level-trimmed p-codes, and the strobe legs the ZQ code.
* The quad and the pair are single instances with m = 4 and m = 2. Their legs share inputs, codes and
* pad, so this is the same circuit in a schematic simulation, and it saves a third of the lane's CPU time.
xquad pum pdm pquad0 pquad1 pquad2 pquad3 ncode0 ncode1 ncode2 ncode3 dq vdd vddq vss tx_leg m=4
xpair pul pdl ppair0 ppair1 ppair2 ppair3 ncode0 ncode1 ncode2 ncode3 dq vdd vddq vss tx_leg m=2
xpaddq dq vddq vss pad_esd

* Strobe transmitter on the quadrature phase, two legs on each pin
* Each pin has its own last-stage mux, so idle (both high) and the preamble (DQS low, DQS# high)
* come from the mux inputs, and the toggle comes from sd0/sd1 = 1/0 and sdb0/sdb1 = 0/1.
xsclk ck8q sclk sclkb vdd vss clk_buf
xsmux sd0 sd1 sclk sclkb sq vdd vss ser_mux2
xsbmux sdb0 sdb1 sclk sclkb sbq vdd vss ser_mux2
xssplit sq spu spd vdd vss clk_buf
xsbsplit sbq sbpu sbpd vdd vss clk_buf
xslegs spu spd pcode0 pcode1 pcode2 pcode3 ncode0 ncode1 ncode2 ncode3 dqs vdd vddqs vss tx_leg m=2
xsblegs sbpu sbpd pcode0 pcode1 pcode2 pcode3 ncode0 ncode1 ncode2 ncode3 dqsb vdd vddqs vss tx_leg m=2
xpaddqs dqs vddqs vss pad_esd
xpaddqsb dqsb vddqs vss pad_esd
.ends tx_half
