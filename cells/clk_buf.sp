* Clock buffer with true and complement outputs
.subckt clk_buf in out outb vdd vss

* Split, inverter against always-on pass gate. Each arm rises and falls with equal delay into the
* drivers, so that both outputs keep the input's duty cycle whatever the shape of its edges.
Xsplit_p inb in vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u ; inb rises as fast as it falls
Xsplit_n inb in vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; sets the inverting arm's delay
Xpass_n intrue vdd in vss sg13_lv_nmos w=0.72u l=0.13u ng=1 ad=0.2448p as=0.2448p pd=2.12u ps=2.12u ; passes the fall as fast as the pmos the rise
Xpass_p intrue vss in vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; pass gate matches one inverter delay

* align the split nodes
Xalign_p1 inb intrue vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; weak, pulls the crossings together
Xalign_n1 inb intrue vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; weak, pulls the crossings together
Xalign_p2 intrue inb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; weak, pulls the crossings together
Xalign_n2 intrue inb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; weak, pulls the crossings together

* output drivers
Xout_p out inb vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u ; drives 40 fF with 50 ps edges
Xout_n out inb vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u ; drives 40 fF with 50 ps edges
Xoutb_p outb intrue vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u ; same as the true driver
Xoutb_n outb intrue vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u ; same as the true driver
.ends clk_buf
