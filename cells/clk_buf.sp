* Clock buffer with true and complement outputs
.subckt clk_buf in out outb vdd vss

* Split, inverter against always-on pass gate. Each arm's rise and fall delays are set equal at typical,
* slow and fast, so that both outputs keep the input's duty cycle whatever the shape of its edges.
Xsplit_p inb in vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u ; inb rises as fast as it falls
Xsplit_n inb in vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; sets the inverting arm's delay
Xpass_n intrue vdd in vss sg13_lv_nmos w=0.72u l=0.13u ng=1 ad=0.2448p as=0.2448p pd=2.12u ps=2.12u ; pass gate matches one inverter delay
Xpass_p intrue vss in vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u ; pass gate matches one inverter delay

* align the split nodes
Xalign_p1 inb intrue vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; weak, pulls the crossings together
Xalign_n1 inb intrue vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u ; weak, pulls the crossings together
Xalign_p2 intrue inb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; weak, pulls the crossings together
Xalign_n2 intrue inb vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u ; weak, pulls the crossings together

* output drivers
Xout_p out inb vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u ; drives 40 fF with 50 ps edges
Xout_n out inb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.456p as=0.636p pd=3.92u ps=5.72u ; falls as fast as the pmos rises
Xoutb_p outb intrue vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u ; same as the true driver
Xoutb_n outb intrue vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.456p as=0.636p pd=3.92u ps=5.72u ; same as the true driver
.ends clk_buf
