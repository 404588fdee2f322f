* ZQ comparator input mux
.subckt cmp_mux node1 node0 target1 target0 swap zq ncal pad t80 t60 t50 t40 inp inm vddq vss

* select complements
xinode1n node1b node1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xinode1p node1b node1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xinode0n node0b node0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xinode0p node0b node0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xitarget1n target1b target1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xitarget1p target1b target1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xitarget0n target0b target0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xitarget0p target0b target0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xiswapn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xiswapp swapb swap vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static

* local decode, one nand and inverter a gate
xdzqpa gzqb node1b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdzqpb gzqb node0b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdzqna gzqb node1b dzqm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdzqnb dzqm node0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdzqin gzq gzqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xdzqip gzq gzqb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xdncalpa gncalb node1b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdncalpb gncalb node0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdncalna gncalb node1b dncalm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdncalnb dncalm node0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdncalin gncal gncalb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xdncalip gncal gncalb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xdpadpa gpadb node1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdpadpb gpadb node0b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdpadna gpadb node1 dpadm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdpadnb dpadm node0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdpadin gpad gpadb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xdpadip gpad gpadb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xdt40pa gt40b target1b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt40pb gt40b target0b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt40na gt40b target1b dt40m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt40nb dt40m target0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt40in gt40 gt40b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xdt40ip gt40 gt40b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xdt50pa gt50b target1b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt50pb gt50b target0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt50na gt50b target1b dt50m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt50nb dt50m target0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt50in gt50 gt50b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xdt50ip gt50 gt50b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xdt60pa gt60b target1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt60pb gt60b target0b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt60na gt60b target1 dt60m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt60nb dt60m target0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt60in gt60 gt60b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xdt60ip gt60 gt60b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static
xdt80pa gt80b target1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt80pb gt80b target0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt80na gt80b target1 dt80m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt80nb dt80m target0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nand, minimum
xdt80in gt80 gt80b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xdt80ip gt80 gt80b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static

* sensed node
xtzqn zq gzq sensed vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a few kOhm into the 1 pF input capacitor, settles in a few ns
xtzqp zq gzqb sensed vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; conducts near 1 V where the n side is weak
xtncaln ncal gncal sensed vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a few kOhm into the 1 pF input capacitor, settles in a few ns
xtncalp ncal gncalb sensed vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; conducts near 1 V where the n side is weak
xtpadn pad gpad sensed vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, 3 fF off load on the DQ pad
xtpadp pad gpadb sensed vddq sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small, 3 fF off load on the DQ pad

* target tap
xtt40n t40 gt40 target vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a few kOhm, small next to the tap's own 5 kOhm
xtt40p t40 gt40b target vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; conducts near 1 V where the n side is weak
xtt50n t50 gt50 target vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a few kOhm, small next to the tap's own 5 kOhm
xtt50p t50 gt50b target vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; conducts near 1 V where the n side is weak
xtt60n t60 gt60 target vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a few kOhm, small next to the tap's own 5 kOhm
xtt60p t60 gt60b target vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; conducts near 1 V where the n side is weak
xtt80n t80 gt80 target vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a few kOhm, small next to the tap's own 5 kOhm
xtt80p t80 gt80b target vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; conducts near 1 V where the n side is weak

* swap, inp takes the sensed node when swap is low
xsnsn sensed swapb inp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the select gates
xsnsp sensed swap inp vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; same as the select gates
xstsn target swapb inm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the select gates
xstsp target swap inm vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; same as the select gates
xsnwn sensed swap inm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the select gates
xsnwp sensed swapb inm vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; same as the select gates
xstwn target swap inp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the select gates
xstwp target swapb inp vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; same as the select gates

* equal input capacitors
* The latch's kickback lands on both inputs alike only if both see the same capacitance. With the
* 5 kOhm tap on one side and the 120 Ohm ZQ pin on the other, it read as up to 6 mV of offset at 1.1 V.
xcinp inp vss cap_cmim w=26u l=26u ; 1 pF, holds 18 fC of kickback to 18 mV of common mode
xcinm inm vss cap_cmim w=26u l=26u ; 1 pF, holds 18 fC of kickback to 18 mV of common mode

* wire loads
cwsensed sensed vss 5f ; wire estimate
cwtarget target vss 5f ; wire estimate
cwinp inp vss 3f ; wire estimate
cwinm inm vss 3f ; wire estimate
cwpad pad vss 2f ; wire estimate
.ends cmp_mux
