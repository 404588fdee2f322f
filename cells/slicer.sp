* Trimmed slicer
.subckt slicer inp inm clk ocode0 ocode1 ocode2 ocode3 ocode4 q qb vdd vss

* bias
* The trim units take their gate from above the boost resistor. The 40 to 55 mV that it adds raises the unit
* current more at cold than at hot, which cancels most of the pair's transconductance drift with temperature.
Xrbias vdd nbu vss rppd w=0.5u l=30u b=0 ; about 15.5 kOhm, 49 uA at typical; twice the current of the 12 kOhm loads' preamplifier
Xrboost nbu nb vss rppd w=0.5u l=1.75u b=0 ; about 1 kOhm, lifts the unit gates by 40 to 55 mV
Xbias nb nb vss vss sg13_lv_nmos w=19.8u l=2u ng=66 ad=3.762p as=3.852p pd=44.88u ps=46.08u ; copy of the tail, 0.3 um fingers as the units

* n-side preamplifier, static split tails and resistor loads
* The loads and the capacitance on xp and xm set the stage's time constant, which is the slicer's aperture. At 12 kOhm
* and half this current a rising ramp across the low Vref was sampled 161 ps later than a falling one at
* typical, and a level 0 followed by a level 3 was read as 1 in the lane.
* Both pairs and their tails are static, so the pin and the Vref never see a switching node. A clocked tail
* kicked the 200 fF pad by 14 mV.
* Each n device has half the tail, and an NMOS bridge gated by the Vref joins their sources. Near the trip the
* bridge works as a resistor and the pair as one, with its gain lowered by about a fifth. When the pin goes
* far above the Vref the bridge saturates, carrying about three quarters of a half tail (it is three times
* the Vref device), so the Vref device keeps the rest and its source stays near its level. On one common
* tail that source followed the pin to 0.73 V through idle and slewed back on 20 uA, and a level 0 after
* idle was read 220 to 340 ps late.
Xnin_p xp inp tailnp vss sg13_lv_nmos w=8u l=0.5u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u ; 1.2 uA/um, 0.42 V gate drive at 0.57 V at slow and cold
Xnin_m xm inm tailn vss sg13_lv_nmos w=8u l=0.5u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u ; 1.2 uA/um, 0.42 V gate drive at 0.57 V at slow and cold
Xntail tailn nb vss vss sg13_lv_nmos w=9.9u l=2u ng=33 ad=1.881p as=1.971p pd=22.44u ps=23.64u ; half the bias copy, weak inversion, saturated with 0.15 V
Xntail_p tailnp nb vss vss sg13_lv_nmos w=9.9u l=2u ng=33 ad=1.881p as=1.971p pd=22.44u ps=23.64u ; the pin side's half
Xbridge tailnp inm tailn vss sg13_lv_nmos w=24u l=0.5u ng=24 ad=4.560p as=4.860p pd=33.12u ps=35.72u ; 3 x the Vref device: 16 um compressed the trim above code 16 to 4.9 mV steps at slow and cold
Xrload_p vdd xp vss rppd w=0.5u l=11.2u b=0 ; about 6 kOhm at twice the current, the gain of 12 kOhm with half its output time constant
Xrload_m vdd xm vss rppd w=0.5u l=11.2u b=0 ; about 6 kOhm at twice the current, the gain of 12 kOhm with half its output time constant
Cwxp xp vss 1f ; wire estimate
Cwxm xm vss 1f ; wire estimate

* neutralisation
* The pin devices' gate-drain overlap carried a full-swing step into xp and dpp against the new decision: a fall
* from VDDQ pulled xp down by 60 mV and dpp by 130 mV. A capacitor from each input to the other side's node
* carries the same charge there, so the step reaches the loads as common mode. Dummy devices in their place
* added junctions to the loads and recovered 30 to 50 ps later.
Xcneu_n xm inp cap_cmim w=1.4u l=1.4u ; 3.2 fF, the pin device's gate-drain overlap
Xcneu_nm xp inm cap_cmim w=1.4u l=1.4u ; its twin from the Vref, so both loads carry the same capacitance

* p-side pair, folded onto the same loads
* A triode tail let the pair's current grow as the pin fell, and the diodes, off through a long symbol, took
* about 200 ps to charge again: both held the old decision on the loads.
Xpin_p dpp inp tailp vdd sg13_lv_pmos w=4u l=0.3u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; adds gain below 0.7 V at the fast corners
Xpin_m dpm inm tailp vdd sg13_lv_pmos w=4u l=0.3u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; adds gain below 0.7 V at the fast corners
Xptail tailp pb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; four units from the bleed bias, a current that the pin cannot raise
Xpdio_p dpp dpp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static drain for the pin side
Xpdio_m dpm dpm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static drain for the Vref side
Xpmir_p xp dpm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1:1, crossed so both pairs pull xp for a high pin
Xpmir_m xm dpp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1:1, crossed so both pairs pull xp for a high pin
Xkeep_p dpp pb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.1p as=0.1p pd=1.2u ps=1.2u ; four units keep the diode on, so it need not charge from off
Xkeep_m dpm pb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.1p as=0.1p pd=1.2u ps=1.2u ; four units keep the diode on, so it need not charge from off
* The p-side capacitors are four times the p pin device's 1.5 fF overlap. After a long symbol far below the Vref
* the loads sit 90 to 100 mV further off balance than after a near one, and the larger charge of the larger
* rising step, mirrored into xp, takes it back. A falling step cannot overdo it, because it only turns the
* mirrors off.
Xcneu_p dpm inp cap_cmim w=2u l=2u ; 6.3 fF; the least MIM (2.1 fF) left the high Vref 94 ps behind at slow
Xcneu_pm dpp inm cap_cmim w=2u l=2u ; its twin from the Vref

* offset trim, binary current units steered between the loads
* Each unit reaches xp or xm through an NMOS cascode, so both loads see the same switch capacitance whatever
* the code. A PMOS path on one side left its units' drains on xp and offset code 16 by 7 mV. Switches as wide
* as their units put 9 um of drain on each load and slowed its recovery.
Xtrim0 ts0 nbu vss vss sg13_lv_nmos w=0.3u l=7.7u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one unit, about 3 mV; 7.7 um long, as the bridge lowers the pair's transconductance
Xtrim1 ts1 nbu vss vss sg13_lv_nmos w=0.6u l=7.7u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; two units
Xtrim2 ts2 nbu vss vss sg13_lv_nmos w=1.2u l=7.7u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u ; four units
Xtrim3 ts3 nbu vss vss sg13_lv_nmos w=2.4u l=7.7u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; eight units
Xtrim4 ts4 nbu vss vss sg13_lv_nmos w=4.8u l=7.7u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; sixteen units
Xtrim_fix tsf nbu vss vss sg13_lv_nmos w=0.3u l=7.7u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one unit on xp, centres the trip on code 16
Xsw_fix xp vdd tsf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; always on, as the steering switches
Xswm0 xm ocode0 ts0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswp0 xp ocodeb0 ts0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswm1 xm ocode1 ts1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswp1 xp ocodeb1 ts1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswm2 xm ocode2 ts2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswp2 xp ocodeb2 ts2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswm3 xm ocode3 ts3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswp3 xp ocodeb3 ts3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswm4 xm ocode4 ts4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xswp4 xp ocodeb4 ts4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; least width: a cascode, so its drop does not set the unit's current, and it loads xp and xm least
Xcinv_p0 ocodeb0 ocode0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static code, minimum size
Xcinv_n0 ocodeb0 ocode0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; static code, minimum size
Xcinv_p1 ocodeb1 ocode1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static code, minimum size
Xcinv_n1 ocodeb1 ocode1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; static code, minimum size
Xcinv_p2 ocodeb2 ocode2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static code, minimum size
Xcinv_n2 ocodeb2 ocode2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; static code, minimum size
Xcinv_p3 ocodeb3 ocode3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static code, minimum size
Xcinv_n3 ocodeb3 ocode3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; static code, minimum size
Xcinv_p4 ocodeb4 ocode4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static code, minimum size
Xcinv_n4 ocodeb4 ocode4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; static code, minimum size

* load bleed, sixteen units into each load so the trim current leaves the common mode near 0.95 V
Xpbias_n pb nbu vss vss sg13_lv_nmos w=4.8u l=7.7u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; sixteen units, as the trim MSB
Xpbias_p pb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long, saturates with 0.15 V
Xbleed_p xp pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of the diode
Xbleed_m xm pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of the diode

* StrongARM
Xsa_tail st clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; twice the input pair
Xsa_inp sxa xp st vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; small, keeps the kick on xp near 0.1 V
Xsa_inm sxb xm st vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; small, keeps the kick on xm near 0.1 V
Xsa_na sa sb sxa vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.2 um for a lower threshold at ss and cold
Xsa_nb sb sa sxb vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.2 um for a lower threshold at ss and cold
Xsa_pa sa sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration
Xsa_pb sb sa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration
Xsa_ra sa clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; 0.3 um left the reset incomplete at slow and cold
Xsa_rb sb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; 0.3 um left the reset incomplete at slow and cold
Xsa_rxa sxa clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; inner reset
Xsa_rxb sxb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; inner reset
Cwsa sa vss 1f ; wire estimate
Cwsb sb vss 1f ; wire estimate

* buffers
* Only inverters load the StrongARM, because their outputs start from the same state in every cycle. A
* driver with its drain on q loaded sa and sb by the stored bit and gave 0.5 mV of hysteresis.
Xbuf_pa seta sa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; light load on the StrongARM
Xbuf_na seta sa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; light load on the StrongARM
Xbuf_pb setb sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; light load on the StrongARM
Xbuf_nb setb sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; light load on the StrongARM
Xbuf2_pa sab seta vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; drives the qb pull-up
Xbuf2_na sab seta vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; drives the qb pull-up
Xbuf2_pb sbb setb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; drives the q pull-up
Xbuf2_nb sbb setb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; drives the q pull-up

* output drivers and keeper
Xdrv_qp q sbb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 5 fF load in under 40 ps
Xdrv_qn q seta vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; 5 fF load in under 40 ps
Xdrv_qbp qb sab vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 5 fF load in under 40 ps
Xdrv_qbn qb setb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; 5 fF load in under 40 ps
Xkeep_qp q qb vdd vdd sg13_lv_pmos w=0.2u l=0.5u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u ; weak, holds q through the reset half
Xkeep_qn q qb vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u ; weak, holds q through the reset half
Xkeep_qbp qb q vdd vdd sg13_lv_pmos w=0.2u l=0.5u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u ; weak, holds qb through the reset half
Xkeep_qbn qb q vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u ; weak, holds qb through the reset half
.ends slicer
