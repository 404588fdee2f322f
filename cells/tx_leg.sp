* POD unit leg
.subckt tx_leg pu pd pcode0 pcode1 pcode2 pcode3 ncode0 ncode1 ncode2 ncode3 pad vdd vddq vss

* The pre-drivers run on vddq and take VDD-domain inputs directly, because VDD and VDDQ are equal at every
* corner. The vdd port only keeps the lane's pin order.

* P-side input buffer
xpbuf1n pub pu vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; light load on the lane's data net
xpbuf1p pub pu vddq vddq sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; light load on the lane's data net
xpbuf2n pubuf pub vss vss sg13_lv_nmos w=3.76u l=0.13u ng=4 ad=0.7144p as=0.9964p pd=5.28u ps=7.76u ; fans out to five slice gates, 1.5 times the first cut for the doubled drivers
xpbuf2p pubuf pub vddq vddq sg13_lv_pmos w=7.5u l=0.13u ng=6 ad=1.425p as=1.8p pd=9.78u ps=12.88u ; fans out to five slice gates, 1.5 times the first cut for the doubled drivers
cwpubuf pubuf vss 4f ; wire estimate

* N-side input buffer
xnbuf1n pdb pd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; light load on the lane's data net
xnbuf1p pdb pd vddq vddq sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; light load on the lane's data net
xnbuf2n pdbuf pdb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; fans out to five slice gates, 1.5 times the first cut for the doubled drivers
xnbuf2p pdbuf pdb vddq vddq sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; fans out to five slice gates, 1.5 times the first cut for the doubled drivers
cwpdbuf pdbuf vss 4f ; wire estimate

* Build every slice resistor from 22 pieces 0.5 um long. The kit's contact resistance does not follow
* the sheet-resistance corner and drifts the other way with temperature, so short pieces narrow the leg's
* corner spread to what 16 codes of about 3% can cover.
* Each output transistor is three times the first cut's width and drops about 0.04 V at VDDQ/2 (0.14 V in
* the first cut), and four more pieces take up the rest. The leg's resistance then moves under 1.2% over the
* pad's range at every corner, against 30% at slow in the first cut, so the middle levels sit within a
* code of their targets before the level trim (design review finding 21), and the ZQ codes land at 5, 7
* and 10 at fast, typical and slow, five codes from either end.

* Pull-up base slice
xpgbasena pgbase pubuf pgbasem vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; drives the base gate, timed like the trim NANDs, twice the first cut for the tripled gate
xpgbasenb pgbasem vddq vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; drives the base gate, timed like the trim NANDs, twice the first cut for the tripled gate
xpgbasepa pgbase pubuf vddq vddq sg13_lv_pmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; drives the base gate, timed like the trim NANDs, twice the first cut for the tripled gate
xpgbasepb pgbase vddq vddq vddq sg13_lv_pmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; drives the base gate, timed like the trim NANDs, twice the first cut for the tripled gate
cwpgbase pgbase vss 3f ; wire estimate
xpubase prbase_0 pgbase vddq vddq sg13_lv_pmos w=94.08u l=0.13u ng=96 ad=17.88p as=18.17p pd=130.6u ps=133.1u ; 32 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrpbase_0 prbase_0 prbase_1 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_1 prbase_1 prbase_2 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_2 prbase_2 prbase_3 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_3 prbase_3 prbase_4 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_4 prbase_4 prbase_5 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_5 prbase_5 prbase_6 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_6 prbase_6 prbase_7 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_7 prbase_7 prbase_8 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_8 prbase_8 prbase_9 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_9 prbase_9 prbase_10 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_10 prbase_10 prbase_11 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_11 prbase_11 prbase_12 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_12 prbase_12 prbase_13 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_13 prbase_13 prbase_14 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_14 prbase_14 prbase_15 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_15 prbase_15 prbase_16 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_16 prbase_16 prbase_17 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_17 prbase_17 prbase_18 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_18 prbase_18 prbase_19 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_19 prbase_19 prbase_20 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_20 prbase_20 prbase_21 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrpbase_21 prbase_21 pad vss rppd w=16u l=0.5u b=0 ; 32 units wide

* Pull-up trim slice 1
xpg1na pg1 pubuf pg1m vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg1nb pg1m pcode0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg1pa pg1 pubuf vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg1pb pg1 pcode0 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpu1 pr1_0 pg1 vddq vddq sg13_lv_pmos w=2.92u l=0.13u ng=4 ad=0.5548p as=0.7738p pd=4.44u ps=6.5u ; one unit, three times the first cut's finger, 0.04 V at VDDQ/2 keeps the leg linear
xrp1_0 pr1_0 pr1_1 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_1 pr1_1 pr1_2 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_2 pr1_2 pr1_3 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_3 pr1_3 pr1_4 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_4 pr1_4 pr1_5 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_5 pr1_5 pr1_6 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_6 pr1_6 pr1_7 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_7 pr1_7 pr1_8 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_8 pr1_8 pr1_9 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_9 pr1_9 pr1_10 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_10 pr1_10 pr1_11 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_11 pr1_11 pr1_12 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_12 pr1_12 pr1_13 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_13 pr1_13 pr1_14 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_14 pr1_14 pr1_15 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_15 pr1_15 pr1_16 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_16 pr1_16 pr1_17 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_17 pr1_17 pr1_18 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_18 pr1_18 pr1_19 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_19 pr1_19 pr1_20 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_20 pr1_20 pr1_21 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrp1_21 pr1_21 pad vss rppd w=0.5u l=0.5u b=0 ; one unit wide

* Pull-up trim slice 2
xpg2na pg2 pubuf pg2m vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg2nb pg2m pcode1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg2pa pg2 pubuf vddq vddq sg13_lv_pmos w=0.62u l=0.13u ng=2 ad=0.1178p as=0.2108p pd=1.38u ps=2.6u ; drives its own slice gate, twice the first cut for the tripled gate
xpg2pb pg2 pcode1 vddq vddq sg13_lv_pmos w=0.62u l=0.13u ng=2 ad=0.1178p as=0.2108p pd=1.38u ps=2.6u ; drives its own slice gate, twice the first cut for the tripled gate
xpu2 pr2_0 pg2 vddq vddq sg13_lv_pmos w=5.88u l=0.13u ng=6 ad=1.117p as=1.411p pd=8.16u ps=10.72u ; 2 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrp2_0 pr2_0 pr2_1 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_1 pr2_1 pr2_2 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_2 pr2_2 pr2_3 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_3 pr2_3 pr2_4 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_4 pr2_4 pr2_5 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_5 pr2_5 pr2_6 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_6 pr2_6 pr2_7 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_7 pr2_7 pr2_8 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_8 pr2_8 pr2_9 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_9 pr2_9 pr2_10 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_10 pr2_10 pr2_11 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_11 pr2_11 pr2_12 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_12 pr2_12 pr2_13 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_13 pr2_13 pr2_14 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_14 pr2_14 pr2_15 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_15 pr2_15 pr2_16 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_16 pr2_16 pr2_17 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_17 pr2_17 pr2_18 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_18 pr2_18 pr2_19 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_19 pr2_19 pr2_20 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_20 pr2_20 pr2_21 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrp2_21 pr2_21 pad vss rppd w=1u l=0.5u b=0 ; 2 units wide

* Pull-up trim slice 4
xpg4na pg4 pubuf pg4m vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg4nb pg4m pcode2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg4pa pg4 pubuf vddq vddq sg13_lv_pmos w=1.24u l=0.13u ng=2 ad=0.2356p as=0.4216p pd=2u ps=3.84u ; drives its own slice gate, twice the first cut for the tripled gate
xpg4pb pg4 pcode2 vddq vddq sg13_lv_pmos w=1.24u l=0.13u ng=2 ad=0.2356p as=0.4216p pd=2u ps=3.84u ; drives its own slice gate, twice the first cut for the tripled gate
xpu4 pr4_0 pg4 vddq vddq sg13_lv_pmos w=11.76u l=0.13u ng=12 ad=2.234p as=2.528p pd=16.32u ps=18.88u ; 4 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrp4_0 pr4_0 pr4_1 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_1 pr4_1 pr4_2 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_2 pr4_2 pr4_3 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_3 pr4_3 pr4_4 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_4 pr4_4 pr4_5 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_5 pr4_5 pr4_6 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_6 pr4_6 pr4_7 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_7 pr4_7 pr4_8 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_8 pr4_8 pr4_9 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_9 pr4_9 pr4_10 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_10 pr4_10 pr4_11 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_11 pr4_11 pr4_12 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_12 pr4_12 pr4_13 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_13 pr4_13 pr4_14 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_14 pr4_14 pr4_15 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_15 pr4_15 pr4_16 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_16 pr4_16 pr4_17 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_17 pr4_17 pr4_18 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_18 pr4_18 pr4_19 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_19 pr4_19 pr4_20 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_20 pr4_20 pr4_21 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrp4_21 pr4_21 pad vss rppd w=2u l=0.5u b=0 ; 4 units wide

* Pull-up trim slice 8
xpg8na pg8 pubuf pg8m vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg8nb pg8m pcode3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg8pa pg8 pubuf vddq vddq sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg8pb pg8 pcode3 vddq vddq sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpu8 pr8_0 pg8 vddq vddq sg13_lv_pmos w=23.52u l=0.13u ng=24 ad=4.469p as=4.763p pd=32.64u ps=35.2u ; 8 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrp8_0 pr8_0 pr8_1 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_1 pr8_1 pr8_2 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_2 pr8_2 pr8_3 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_3 pr8_3 pr8_4 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_4 pr8_4 pr8_5 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_5 pr8_5 pr8_6 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_6 pr8_6 pr8_7 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_7 pr8_7 pr8_8 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_8 pr8_8 pr8_9 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_9 pr8_9 pr8_10 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_10 pr8_10 pr8_11 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_11 pr8_11 pr8_12 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_12 pr8_12 pr8_13 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_13 pr8_13 pr8_14 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_14 pr8_14 pr8_15 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_15 pr8_15 pr8_16 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_16 pr8_16 pr8_17 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_17 pr8_17 pr8_18 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_18 pr8_18 pr8_19 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_19 pr8_19 pr8_20 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_20 pr8_20 pr8_21 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrp8_21 pr8_21 pad vss rppd w=4u l=0.5u b=0 ; 8 units wide

* Pull-down base slice
xnnbasena nnbase pdbuf nnbasem vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate inverter, timed like the trim NANDs, 1.5 times the first cut for the doubled inverter
xnnbasenb nnbasem vddq vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate inverter, timed like the trim NANDs, 1.5 times the first cut for the doubled inverter
xnnbasepa nnbase pdbuf vddq vddq sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate inverter, timed like the trim NANDs, 1.5 times the first cut for the doubled inverter
xnnbasepb nnbase vddq vddq vddq sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate inverter, timed like the trim NANDs, 1.5 times the first cut for the doubled inverter
xngbasen ngbase nnbase vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate, twice the first cut for the tripled gate
xngbasep ngbase nnbase vddq vddq sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u ; drives the base gate, twice the first cut for the tripled gate
cwngbase ngbase vss 2f ; wire estimate
xpdbase nrbase_0 ngbase vss vss sg13_lv_nmos w=41.28u l=0.13u ng=96 ad=7.843p as=7.972p pd=77.76u ps=79.22u ; 32 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrnbase_0 nrbase_0 nrbase_1 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_1 nrbase_1 nrbase_2 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_2 nrbase_2 nrbase_3 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_3 nrbase_3 nrbase_4 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_4 nrbase_4 nrbase_5 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_5 nrbase_5 nrbase_6 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_6 nrbase_6 nrbase_7 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_7 nrbase_7 nrbase_8 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_8 nrbase_8 nrbase_9 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_9 nrbase_9 nrbase_10 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_10 nrbase_10 nrbase_11 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_11 nrbase_11 nrbase_12 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_12 nrbase_12 nrbase_13 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_13 nrbase_13 nrbase_14 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_14 nrbase_14 nrbase_15 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_15 nrbase_15 nrbase_16 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_16 nrbase_16 nrbase_17 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_17 nrbase_17 nrbase_18 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_18 nrbase_18 nrbase_19 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_19 nrbase_19 nrbase_20 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_20 nrbase_20 nrbase_21 vss rppd w=16u l=0.5u b=0 ; 32 units wide
xrnbase_21 nrbase_21 pad vss rppd w=16u l=0.5u b=0 ; 32 units wide

* Pull-down trim slice 1
xnn1na nn1 pdbuf nn1m vss sg13_lv_nmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn1nb nn1m ncode0 vss vss sg13_lv_nmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn1pa nn1 pdbuf vddq vddq sg13_lv_pmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn1pb nn1 ncode0 vddq vddq sg13_lv_pmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xng1n ng1 nn1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xng1p ng1 nn1 vddq vddq sg13_lv_pmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own slice gate, twice the first cut for the tripled gate
xpd1 nr1_0 ng1 vss vss sg13_lv_nmos w=1.28u l=0.13u ng=4 ad=0.2432p as=0.3392p pd=2.8u ps=4.04u ; one unit, three times the first cut's finger, 0.04 V at VDDQ/2 keeps the leg linear
xrn1_0 nr1_0 nr1_1 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_1 nr1_1 nr1_2 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_2 nr1_2 nr1_3 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_3 nr1_3 nr1_4 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_4 nr1_4 nr1_5 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_5 nr1_5 nr1_6 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_6 nr1_6 nr1_7 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_7 nr1_7 nr1_8 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_8 nr1_8 nr1_9 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_9 nr1_9 nr1_10 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_10 nr1_10 nr1_11 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_11 nr1_11 nr1_12 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_12 nr1_12 nr1_13 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_13 nr1_13 nr1_14 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_14 nr1_14 nr1_15 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_15 nr1_15 nr1_16 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_16 nr1_16 nr1_17 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_17 nr1_17 nr1_18 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_18 nr1_18 nr1_19 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_19 nr1_19 nr1_20 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_20 nr1_20 nr1_21 vss rppd w=0.5u l=0.5u b=0 ; one unit wide
xrn1_21 nr1_21 pad vss rppd w=0.5u l=0.5u b=0 ; one unit wide

* Pull-down trim slice 2
xnn2na nn2 pdbuf nn2m vss sg13_lv_nmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn2nb nn2m ncode1 vss vss sg13_lv_nmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn2pa nn2 pdbuf vddq vddq sg13_lv_pmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn2pb nn2 ncode1 vddq vddq sg13_lv_pmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xng2n ng2 nn2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xng2p ng2 nn2 vddq vddq sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpd2 nr2_0 ng2 vss vss sg13_lv_nmos w=2.58u l=0.13u ng=6 ad=0.4902p as=0.6192p pd=4.86u ps=6.32u ; 2 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrn2_0 nr2_0 nr2_1 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_1 nr2_1 nr2_2 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_2 nr2_2 nr2_3 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_3 nr2_3 nr2_4 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_4 nr2_4 nr2_5 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_5 nr2_5 nr2_6 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_6 nr2_6 nr2_7 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_7 nr2_7 nr2_8 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_8 nr2_8 nr2_9 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_9 nr2_9 nr2_10 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_10 nr2_10 nr2_11 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_11 nr2_11 nr2_12 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_12 nr2_12 nr2_13 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_13 nr2_13 nr2_14 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_14 nr2_14 nr2_15 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_15 nr2_15 nr2_16 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_16 nr2_16 nr2_17 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_17 nr2_17 nr2_18 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_18 nr2_18 nr2_19 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_19 nr2_19 nr2_20 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_20 nr2_20 nr2_21 vss rppd w=1u l=0.5u b=0 ; 2 units wide
xrn2_21 nr2_21 pad vss rppd w=1u l=0.5u b=0 ; 2 units wide

* Pull-down trim slice 4
xnn4na nn4 pdbuf nn4m vss sg13_lv_nmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn4nb nn4m ncode2 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn4pa nn4 pdbuf vddq vddq sg13_lv_pmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn4pb nn4 ncode2 vddq vddq sg13_lv_pmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xng4n ng4 nn4 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own slice gate, twice the first cut for the tripled gate
xng4p ng4 nn4 vddq vddq sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpd4 nr4_0 ng4 vss vss sg13_lv_nmos w=5.16u l=0.13u ng=12 ad=0.9804p as=1.109p pd=9.72u ps=11.18u ; 4 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrn4_0 nr4_0 nr4_1 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_1 nr4_1 nr4_2 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_2 nr4_2 nr4_3 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_3 nr4_3 nr4_4 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_4 nr4_4 nr4_5 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_5 nr4_5 nr4_6 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_6 nr4_6 nr4_7 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_7 nr4_7 nr4_8 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_8 nr4_8 nr4_9 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_9 nr4_9 nr4_10 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_10 nr4_10 nr4_11 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_11 nr4_11 nr4_12 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_12 nr4_12 nr4_13 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_13 nr4_13 nr4_14 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_14 nr4_14 nr4_15 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_15 nr4_15 nr4_16 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_16 nr4_16 nr4_17 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_17 nr4_17 nr4_18 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_18 nr4_18 nr4_19 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_19 nr4_19 nr4_20 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_20 nr4_20 nr4_21 vss rppd w=2u l=0.5u b=0 ; 4 units wide
xrn4_21 nr4_21 pad vss rppd w=2u l=0.5u b=0 ; 4 units wide

* Pull-down trim slice 8
xnn8na nn8 pdbuf nn8m vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn8nb nn8m ncode3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn8pa nn8 pdbuf vddq vddq sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn8pb nn8 ncode3 vddq vddq sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xng8n ng8 nn8 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own slice gate, twice the first cut for the tripled gate
xng8p ng8 nn8 vddq vddq sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives its own slice gate, twice the first cut for the tripled gate
xpd8 nr8_0 ng8 vss vss sg13_lv_nmos w=10.32u l=0.13u ng=24 ad=1.961p as=2.09p pd=19.44u ps=20.9u ; 8 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrn8_0 nr8_0 nr8_1 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_1 nr8_1 nr8_2 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_2 nr8_2 nr8_3 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_3 nr8_3 nr8_4 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_4 nr8_4 nr8_5 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_5 nr8_5 nr8_6 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_6 nr8_6 nr8_7 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_7 nr8_7 nr8_8 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_8 nr8_8 nr8_9 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_9 nr8_9 nr8_10 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_10 nr8_10 nr8_11 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_11 nr8_11 nr8_12 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_12 nr8_12 nr8_13 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_13 nr8_13 nr8_14 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_14 nr8_14 nr8_15 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_15 nr8_15 nr8_16 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_16 nr8_16 nr8_17 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_17 nr8_17 nr8_18 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_18 nr8_18 nr8_19 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_19 nr8_19 nr8_20 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_20 nr8_20 nr8_21 vss rppd w=4u l=0.5u b=0 ; 8 units wide
xrn8_21 nr8_21 pad vss rppd w=4u l=0.5u b=0 ; 8 units wide

.ends tx_leg
