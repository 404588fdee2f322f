* Strobe delay coarse cell
.subckt dly_coarse in out c vdd vss

* first stage
Xn1 drv1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as in dly_cell, so a coarse step equals 7.5 fine steps
Xp1 drv1 in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as in dly_cell
Xr1 drv1 mid vss rppd w=0.5u l=4u b=0 ; as in dly_cell

* second stage
Xn2 drv2 mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as in dly_cell
Xp2 drv2 mid vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as in dly_cell
Xr2 drv2 out vss rppd w=0.5u l=4u b=0 ; as in dly_cell

* code buffer
* One bit switches all 15 load units, so the four weighted buffers of dly_cell are one buffer of their
* summed widths here.
Xnb cb c vss vss sg13_lv_nmos w=4.5u l=0.13u ng=8 ad=0.99p as=1.35p pd=9.04u ps=12.64u ; holds the on level, dly_cell's 0.3 + 0.6 + 1.2 + 2.4 um
Xpb cb c vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=4 ad=0.612p as=0.612p pd=6.32u ps=6.32u ; holds the off level, four of dly_cell's 0.45 um
Xnp cp cb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4 ad=0.408p as=0.408p pd=5.12u ps=5.12u ; holds the off level, four of dly_cell's 0.3 um
Xpp cp cb vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=8 ad=1.485p as=2.025p pd=11.74u ps=16.54u ; holds the on level, dly_cell's 0.45 + 0.9 + 1.8 + 3.6 um

* switched loads
* Each node carries 15 unit fingers in one device, split between mid and out as in dly_cell.
Xnmid cb mid cb vss sg13_lv_nmos w=2.25u l=0.25u ng=15 ad=0.45p as=0.585p pd=8.4u ps=11.1u ; 15 unit fingers, on above the NMOS threshold
Xpmid cp mid cp vdd sg13_lv_pmos w=2.25u l=0.34u ng=15 ad=0.45p as=0.585p pd=8.4u ps=11.1u ; 15 unit fingers, longer to match the NMOS half
Xnout cb out cb vss sg13_lv_nmos w=2.25u l=0.25u ng=15 ad=0.45p as=0.585p pd=8.4u ps=11.1u ; 15 unit fingers, on above the NMOS threshold
Xpout cp out cp vdd sg13_lv_pmos w=2.25u l=0.34u ng=15 ad=0.45p as=0.585p pd=8.4u ps=11.1u ; 15 unit fingers, longer to match the NMOS half
Cwmid mid vss 1f ; wire estimate
Cwout out vss 1f ; wire estimate
.ends
