* Vref tie for the slicer offset search
.subckt vref_tie selh selm sell pin vrefh vrefm vrefl vddq vss

* select complements
Xinvh_p selhb selh vddq vddq sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u ; static, minimum
Xinvh_n selhb selh vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; static, minimum
Xinvm_p selmb selm vddq vddq sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u ; static, minimum
Xinvm_n selmb selm vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; static, minimum
Xinvl_p sellb sell vddq vddq sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u ; static, minimum
Xinvl_n sellb sell vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; static, minimum

* Transmission gates, PMOS-weighted
* At slow and cold an NMOS at 0.5 V of gate drive conducts a thirtieth of what a PMOS of the same width does
* at the lowest Vref, so the width goes to the PMOS and each NMOS is kept small. A PMOS of two fingers or
* more has the pin on its shared drain, which halves its junction there.
Xtieh_n pin selh vrefh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; little gate drive near 0.9 VDDQ, minimum
Xtieh_p pin selhb vrefh vddq sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; 2 kOhm at slow and cold, settles the pin in a word clock
Xtiem_n pin selm vrefm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; little gate drive near 0.7 VDDQ, minimum
Xtiem_p pin selmb vrefm vddq sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; 2.6 kOhm at slow and cold, settles the pin in two word clocks
Xtiel_n pin sell vrefl vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; carries the low Vref at the fast corner, small because it fails at slow and cold
Xtiel_p pin sellb vrefl vddq sg13_lv_pmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u ; back-biased near 0.56 VDDQ, 5 kOhm at slow and cold, takes most of the pin budget
.ends vref_tie
