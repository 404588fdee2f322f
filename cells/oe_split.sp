* Data splitter with output enable
.subckt oe_split in oe pu pd vdd vss

* split, inverter against always-on pass gate
Xsplit_p inb in vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u ; as clk_buf
Xsplit_n inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a tenth over clk_buf, wins back the stack's slower rise on pu
Xpass_n intrue vdd in vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; a tenth over clk_buf, wins back the stack's slower rise on pd
Xpass_p intrue vss in vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as clk_buf

* align the split nodes
Xalign_p1 inb intrue vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; weak, pulls the crossings together
Xalign_n1 inb intrue vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; weak, pulls the crossings together
Xalign_p2 intrue inb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; weak, pulls the crossings together
Xalign_n2 intrue inb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; weak, pulls the crossings together

* enable complement
Xoeb_p oeb oe vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u ; turns 80 fF of stack gates within half a nanosecond at slow
Xoeb_n oeb oe vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u ; turns 80 fF of stack gates within half a nanosecond at slow

* Gate each output with a NOR of its split node and oeb. The oeb device sits at the rail and is wide, so the
* stack pulls up nearly like clk_buf's single driver while the split node sees the same gate as in clk_buf.
Xpu_pe pum oeb vdd vdd sg13_lv_pmos w=33.6u l=0.13u ng=24 ad=6.384p as=6.804p pd=42.72u ps=46.12u ; 7.5 times the driver, static, adds an eighth to the stack
Xpu_pi pu inb pum vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u ; clk_buf's driver, same load on the split node
Xpu_ni pu inb vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u ; clk_buf's driver, drives 40 fF with 50 ps edges
Xpu_ne pu oeb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u ; holds the output low when disabled against the stack's stored charge
Xpd_pe pdm oeb vdd vdd sg13_lv_pmos w=33.6u l=0.13u ng=24 ad=6.384p as=6.804p pd=42.72u ps=46.12u ; same as the pu stack
Xpd_pi pd intrue pdm vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u ; same as the pu stack
Xpd_ni pd intrue vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u ; same as the pu stack
Xpd_ne pd oeb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u ; same as the pu stack
.ends oe_split
