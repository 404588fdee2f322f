* Strobe delay line
.subckt dly_line in out code0 code1 code2 code3 code4 code5 code6 vdd vss

* fine cell
* A code step is two load units, so a full cell adds 7.5 steps and its nodes settle well within
* one strobe half period at the slow corner. The fine cell's unit bit is left off.
Xfine in s1 vss code0 code1 code2 vdd vss dly_cell

* coarse cells
* A loaded cell also slows the input edge of the cell behind it, so every full cell is followed
* by another cell and weighs the same. A coarse cell switches all 15 load units on one bit, so it is
* dly_cell with its parallel loads and buffers merged into 14 devices, against 38.
Xcoarse3 s1 s2 code3 vdd vss dly_coarse
Xcoarse4a s2 s3 code4 vdd vss dly_coarse
Xcoarse4b s3 s4 code4 vdd vss dly_coarse
Xcoarse5a s4 s5 code5 vdd vss dly_coarse
Xcoarse5b s5 s6 code5 vdd vss dly_coarse
Xcoarse5c s6 s7 code5 vdd vss dly_coarse
Xcoarse5d s7 s8 code5 vdd vss dly_coarse
Xcoarse6a s8 s9 code6 vdd vss dly_coarse
Xcoarse6b s9 s10 code6 vdd vss dly_coarse
Xcoarse6c s10 s11 code6 vdd vss dly_coarse
Xcoarse6d s11 s12 code6 vdd vss dly_coarse
Xcoarse6e s12 s13 code6 vdd vss dly_coarse
Xcoarse6f s13 s14 code6 vdd vss dly_coarse
Xcoarse6g s14 s15 code6 vdd vss dly_coarse
Xcoarse6h s15 s16 code6 vdd vss dly_coarse

* spare cell
* Its loads of 1, 2, 4 and 8 units complete code3 to code6 with the full coarse cells, so the
* coarse bits weigh 16, 32, 64 and 128 units. It is placed last because it drives the clock gate,
* where it loses its slowing of a following cell, which is small for its partial loads.
Xspare s16 out code3 code4 code5 code6 vdd vss dly_cell

* wire loads
Cws1 s1 vss 1f ; wire estimate
Cws2 s2 vss 1f ; wire estimate
Cws3 s3 vss 1f ; wire estimate
Cws4 s4 vss 1f ; wire estimate
Cws5 s5 vss 1f ; wire estimate
Cws6 s6 vss 1f ; wire estimate
Cws7 s7 vss 1f ; wire estimate
Cws8 s8 vss 1f ; wire estimate
Cws9 s9 vss 1f ; wire estimate
Cws10 s10 vss 1f ; wire estimate
Cws11 s11 vss 1f ; wire estimate
Cws12 s12 vss 1f ; wire estimate
Cws13 s13 vss 1f ; wire estimate
Cws14 s14 vss 1f ; wire estimate
Cws15 s15 vss 1f ; wire estimate
Cws16 s16 vss 1f ; wire estimate
Cwout out vss 1f ; wire estimate
Cwcode0 code0 vss 3f ; wire estimate
Cwcode1 code1 vss 3f ; wire estimate
Cwcode2 code2 vss 3f ; wire estimate
Cwcode3 code3 vss 6f ; wire estimate
Cwcode4 code4 vss 8f ; wire estimate
Cwcode5 code5 vss 12f ; wire estimate
Cwcode6 code6 vss 20f ; wire estimate
.ends
