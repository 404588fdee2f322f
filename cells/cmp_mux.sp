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
* Every switch sees only the comparator's gates, about 0.3 pF. With 1 pF added on each input, the switches'
* 17 to 43 kOhm near 0.57 V at ss and -40 C held the inputs 40 to 60 ns behind a change, longer than a compare.
xtzqn zq gzq sensed vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 4 kOhm at 0.57 V at ss and -40 C, where both sides are weak
xtzqp zq gzqb sensed vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail
xtncaln ncal gncal sensed vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 4 kOhm at 0.57 V at ss and -40 C, where both sides are weak
xtncalp ncal gncalb sensed vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail
xtpadn pad gpad sensed vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 11 kOhm at 0.57 V at ss and -40 C, 12 fF off load on the DQ pad
xtpadp pad gpadb sensed vddq sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; twice the n side, matching its strength at mid-rail

* target tap
xtt40n t40 gt40 target vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 4 kOhm at 0.57 V at ss and -40 C, under the tap's own 5 kOhm
xtt40p t40 gt40b target vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail
xtt50n t50 gt50 target vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 4 kOhm at 0.57 V at ss and -40 C, under the tap's own 5 kOhm
xtt50p t50 gt50b target vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail
xtt60n t60 gt60 target vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 4 kOhm at 0.57 V at ss and -40 C, under the tap's own 5 kOhm
xtt60p t60 gt60b target vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail
xtt80n t80 gt80 target vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 4 kOhm at 0.57 V at ss and -40 C, under the tap's own 5 kOhm
xtt80p t80 gt80b target vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail

* swap, inp takes the sensed node when swap is low
xsnsn sensed swapb inp vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; in series with every select gate, as wide as the widest
xsnsp sensed swap inp vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail
xstsn target swapb inm vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; in series with every select gate, as wide as the widest
xstsp target swap inm vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail
xsnwn sensed swap inm vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; in series with every select gate, as wide as the widest
xsnwp sensed swapb inm vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail
xstwn target swap inp vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; in series with every select gate, as wide as the widest
xstwp target swapb inp vddq sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; twice the n side, matching its strength at mid-rail

* wire loads
cwsensed sensed vss 5f ; wire estimate
cwtarget target vss 5f ; wire estimate
cwinp inp vss 3f ; wire estimate
cwinm inm vss 3f ; wire estimate
cwpad pad vss 2f ; wire estimate
.ends cmp_mux
