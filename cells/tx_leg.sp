* POD unit leg
.subckt tx_leg pu pd pcode0 pcode1 pcode2 pcode3 ncode0 ncode1 ncode2 ncode3 pad vdd vddq vss

* The pre-drivers run on vddq and take VDD-domain inputs directly, because VDD and VDDQ are equal at every
* corner. The vdd port only keeps the lane's pin order.

* P-side input buffer
xpbuf1n pub pu vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; light load on the lane's data net
xpbuf1p pub pu vddq vddq sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; light load on the lane's data net
xpbuf2n pubuf pub vss vss sg13_lv_nmos w=3.76u l=0.13u ng=4 ad=0.7144p as=0.9964p pd=5.28u ps=7.76u ; fans out to five slice gates, 1.5 times the first cut for the doubled drivers
xpbuf2p pubuf pub vddq vddq sg13_lv_pmos w=7.5u l=0.13u ng=6 ad=1.425p as=1.8p pd=9.78u ps=12.88u ; fans out to five slice gates, 1.5 times the first cut for the doubled drivers

* N-side input buffer
xnbuf1n pdb pd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; light load on the lane's data net
xnbuf1p pdb pd vddq vddq sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; light load on the lane's data net
xnbuf2n pdbuf pdb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; fans out to five slice gates, 1.5 times the first cut for the doubled drivers
xnbuf2p pdbuf pdb vddq vddq sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; fans out to five slice gates, 1.5 times the first cut for the doubled drivers

* Each slice resistor is one rppd piece 16.5 um long, whose ends are 1.6% of it. The ends may move with
* the sheet on silicon, though the kit's model keeps them out of the sheet corner, so the trim range is
* sized on the sheet's full spread. The ZQ codes land at 2, 7 and 12 at fast, typical and slow, with code 1
* still above 240 Ohm at fast and code 14 below it at slow, and no step exceeds 3.2%.
* Each output transistor is three times the first cut's width and drops about 0.04 V at VDDQ/2 (0.14 V in
* the first cut). The leg's resistance then moves under 1.1% over the pad's range at every corner, so the
* middle levels sit within a code of their targets before the level trim (design review finding 21).

* Pull-up base slice
xpgbasena pgbase pubuf pgbasem vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; drives the base gate, timed like the trim NANDs, twice the first cut for the tripled gate
xpgbasenb pgbasem vddq vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; drives the base gate, timed like the trim NANDs, twice the first cut for the tripled gate
xpgbasepa pgbase pubuf vddq vddq sg13_lv_pmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; drives the base gate, timed like the trim NANDs, twice the first cut for the tripled gate
xpgbasepb pgbase vddq vddq vddq sg13_lv_pmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; drives the base gate, timed like the trim NANDs, twice the first cut for the tripled gate
xpubase prbase pgbase vddq vddq sg13_lv_pmos w=94.08u l=0.13u ng=96 ad=17.88p as=18.17p pd=130.6u ps=133.1u ; 32 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrpbase prbase pad vss rppd w=16u l=16.5u b=0 ; 32 units wide, one piece, ends 1.6% of it

* Pull-up trim slice 1
xpg1na pg1 pubuf pg1m vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg1nb pg1m pcode0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg1pa pg1 pubuf vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg1pb pg1 pcode0 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpu1 pr1 pg1 vddq vddq sg13_lv_pmos w=2.92u l=0.13u ng=4 ad=0.5548p as=0.7738p pd=4.44u ps=6.5u ; one unit, three times the first cut's finger, 0.04 V at VDDQ/2 keeps the leg linear
xrp1 pr1 pad vss rppd w=0.5u l=16.5u b=0 ; one unit wide, one piece, ends 1.6% of it

* Pull-up trim slice 2
xpg2na pg2 pubuf pg2m vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg2nb pg2m pcode1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xpg2pa pg2 pubuf vddq vddq sg13_lv_pmos w=0.62u l=0.13u ng=2 ad=0.1178p as=0.2108p pd=1.38u ps=2.6u ; drives its own slice gate, twice the first cut for the tripled gate
xpg2pb pg2 pcode1 vddq vddq sg13_lv_pmos w=0.62u l=0.13u ng=2 ad=0.1178p as=0.2108p pd=1.38u ps=2.6u ; drives its own slice gate, twice the first cut for the tripled gate
xpu2 pr2 pg2 vddq vddq sg13_lv_pmos w=5.88u l=0.13u ng=6 ad=1.117p as=1.411p pd=8.16u ps=10.72u ; 2 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrp2 pr2 pad vss rppd w=1u l=16.5u b=0 ; 2 units wide, one piece, ends 1.6% of it

* Pull-up trim slice 4
xpg4na pg4 pubuf pg4m vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg4nb pg4m pcode2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg4pa pg4 pubuf vddq vddq sg13_lv_pmos w=1.24u l=0.13u ng=2 ad=0.2356p as=0.4216p pd=2u ps=3.84u ; drives its own slice gate, twice the first cut for the tripled gate
xpg4pb pg4 pcode2 vddq vddq sg13_lv_pmos w=1.24u l=0.13u ng=2 ad=0.2356p as=0.4216p pd=2u ps=3.84u ; drives its own slice gate, twice the first cut for the tripled gate
xpu4 pr4 pg4 vddq vddq sg13_lv_pmos w=11.76u l=0.13u ng=12 ad=2.234p as=2.528p pd=16.32u ps=18.88u ; 4 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrp4 pr4 pad vss rppd w=2u l=16.5u b=0 ; 4 units wide, one piece, ends 1.6% of it

* Pull-up trim slice 8
xpg8na pg8 pubuf pg8m vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg8nb pg8m pcode3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg8pa pg8 pubuf vddq vddq sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpg8pb pg8 pcode3 vddq vddq sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpu8 pr8 pg8 vddq vddq sg13_lv_pmos w=23.52u l=0.13u ng=24 ad=4.469p as=4.763p pd=32.64u ps=35.2u ; 8 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrp8 pr8 pad vss rppd w=4u l=16.5u b=0 ; 8 units wide, one piece, ends 1.6% of it

* Pull-down base slice
xnnbasena nnbase pdbuf nnbasem vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate inverter, timed like the trim NANDs, 1.5 times the first cut for the doubled inverter
xnnbasenb nnbasem vddq vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate inverter, timed like the trim NANDs, 1.5 times the first cut for the doubled inverter
xnnbasepa nnbase pdbuf vddq vddq sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate inverter, timed like the trim NANDs, 1.5 times the first cut for the doubled inverter
xnnbasepb nnbase vddq vddq vddq sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate inverter, timed like the trim NANDs, 1.5 times the first cut for the doubled inverter
xngbasen ngbase nnbase vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives the base gate, twice the first cut for the tripled gate
xngbasep ngbase nnbase vddq vddq sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u ; drives the base gate, twice the first cut for the tripled gate
xpdbase nrbase ngbase vss vss sg13_lv_nmos w=41.28u l=0.13u ng=96 ad=7.843p as=7.972p pd=77.76u ps=79.22u ; 32 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrnbase nrbase pad vss rppd w=16u l=16.5u b=0 ; 32 units wide, one piece, ends 1.6% of it

* Pull-down trim slice 1
xnn1na nn1 pdbuf nn1m vss sg13_lv_nmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn1nb nn1m ncode0 vss vss sg13_lv_nmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn1pa nn1 pdbuf vddq vddq sg13_lv_pmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn1pb nn1 ncode0 vddq vddq sg13_lv_pmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xng1n ng1 nn1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xng1p ng1 nn1 vddq vddq sg13_lv_pmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own slice gate, twice the first cut for the tripled gate
xpd1 nr1 ng1 vss vss sg13_lv_nmos w=1.28u l=0.13u ng=4 ad=0.2432p as=0.3392p pd=2.8u ps=4.04u ; one unit, three times the first cut's finger, 0.04 V at VDDQ/2 keeps the leg linear
xrn1 nr1 pad vss rppd w=0.5u l=16.5u b=0 ; one unit wide, one piece, ends 1.6% of it

* Pull-down trim slice 2
xnn2na nn2 pdbuf nn2m vss sg13_lv_nmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn2nb nn2m ncode1 vss vss sg13_lv_nmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn2pa nn2 pdbuf vddq vddq sg13_lv_pmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn2pb nn2 ncode1 vddq vddq sg13_lv_pmos w=0.44u l=0.13u ng=2 ad=0.0836p as=0.1496p pd=1.2u ps=2.24u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xng2n ng2 nn2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; drives its own slice gate, twice the first cut for the tripled gate
xng2p ng2 nn2 vddq vddq sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpd2 nr2 ng2 vss vss sg13_lv_nmos w=2.58u l=0.13u ng=6 ad=0.4902p as=0.6192p pd=4.86u ps=6.32u ; 2 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrn2 nr2 pad vss rppd w=1u l=16.5u b=0 ; 2 units wide, one piece, ends 1.6% of it

* Pull-down trim slice 4
xnn4na nn4 pdbuf nn4m vss sg13_lv_nmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn4nb nn4m ncode2 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn4pa nn4 pdbuf vddq vddq sg13_lv_pmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn4pb nn4 ncode2 vddq vddq sg13_lv_pmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xng4n ng4 nn4 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=2 ad=0.1444p as=0.2584p pd=1.52u ps=2.88u ; drives its own slice gate, twice the first cut for the tripled gate
xng4p ng4 nn4 vddq vddq sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; drives its own slice gate, twice the first cut for the tripled gate
xpd4 nr4 ng4 vss vss sg13_lv_nmos w=5.16u l=0.13u ng=12 ad=0.9804p as=1.109p pd=9.72u ps=11.18u ; 4 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrn4 nr4 pad vss rppd w=2u l=16.5u b=0 ; 4 units wide, one piece, ends 1.6% of it

* Pull-down trim slice 8
xnn8na nn8 pdbuf nn8m vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn8nb nn8m ncode3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn8pa nn8 pdbuf vddq vddq sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xnn8pb nn8 ncode3 vddq vddq sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own gate inverter, 1.5 times the first cut for the doubled inverter
xng8n ng8 nn8 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; drives its own slice gate, twice the first cut for the tripled gate
xng8p ng8 nn8 vddq vddq sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; drives its own slice gate, twice the first cut for the tripled gate
xpd8 nr8 ng8 vss vss sg13_lv_nmos w=10.32u l=0.13u ng=24 ad=1.961p as=2.09p pd=19.44u ps=20.9u ; 8 units, three times the first cut's width, 0.04 V at VDDQ/2 keeps the leg linear
xrn8 nr8 pad vss rppd w=4u l=16.5u b=0 ; 8 units wide, one piece, ends 1.6% of it

.ends tx_leg
