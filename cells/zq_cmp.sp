* ZQ comparator
.subckt zq_cmp inp inm clk en out vdd vss

* enable
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static

* bias reference
xbiasen rtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drops a few mV at 20 uA
xrbias rtop nbias vss rppd w=0.5u l=66u b=0 ; 34 kOhm, about 20 uA at 1.2 V
xbiasn nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode of the n tail mirror
xbiasoff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the n tails off in power-down
xbiasfold pbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copies the reference into the p diode
xbiasp pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; diode of the p tail mirror
xbiaspoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the p tail off in power-down

* n input pair, works from about 0.55 V up
xtailn tailn nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 40 uA, twice the reference
xinnp cm inp tailn vss sg13_lv_nmos w=20u l=1u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; 20 um2, 1.2 mV sigma for the pair, 20 uA each
xinnm cp inm tailn vss sg13_lv_nmos w=20u l=1u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; 20 um2, 1.2 mV sigma for the pair, 20 uA each

* cascodes keep the latch's kickback off the inputs
* Without them, op and om jump 0.55 V when the latch resets and the n pair's overlap carries it to the inputs.
xcasm om vdd cm vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; as wide as the pair, short for the least headroom
xcasp op vdd cp vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; as wide as the pair, short for the least headroom

* p input pair, works up to about 0.7 V
xtailp tailp pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 40 uA, twice the reference
xinpp fp inp tailp vdd sg13_lv_pmos w=20u l=0.5u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; 10 um2, 1.0 mV sigma for the pair
xinpm fm inm tailp vdd sg13_lv_pmos w=20u l=0.5u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u ; 10 um2, 1.0 mV sigma for the pair

* fold the p pair into the loads
* A falling p current on the inp side must raise op, so each fold mirror lands on the opposite load from its n partner.
xfoldpd fp fp vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 16 um2 at 0.25 V overdrive, about 0.6 mV at the input, settles in 1 ns
xfoldpm op fp vss vss sg13_lv_nmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; matches its diode
xfoldmd fm fm vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 16 um2 at 0.25 V overdrive, about 0.6 mV at the input, settles in 1 ns
xfoldmm om fm vss vss sg13_lv_nmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; matches its diode

* loads
xrloadp vdd op vss rppd w=1u l=30.5u b=0 ; 8 kOhm, 0.32 V drop when both pairs conduct
xrloadm vdd om vss rppd w=1u l=30.5u b=0 ; 8 kOhm, 0.32 V drop when both pairs conduct

* latch, resets while clk is low
xlatail ls clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; fast enough to resolve within 1 ns
xlainp xa op ls vss sg13_lv_nmos w=16u l=1u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; 16 um2, 1.4 mV sigma, divided by the preamplifier gain of 3 to 6
xlainm xb om ls vss sg13_lv_nmos w=16u l=1u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; 16 um2, 1.4 mV sigma, divided by the preamplifier gain of 3 to 6
xlacna la lb xa vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; regeneration, twice minimum length for matching
xlacnb lb la xb vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; regeneration, twice minimum length for matching
xlacpa la lb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; regeneration, twice minimum length for matching
xlacpb lb la vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; regeneration, twice minimum length for matching
xlara la clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output reset
xlarb lb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output reset
xlarxa xa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inner reset
xlarxb xb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inner reset

* buffers give both latch sides the same load whatever the decision held
* The set-reset latch loaded la and lb by its own state and gave 5 to 17 mV of hysteresis at the input.
* Their threshold sits near 0.35 V, so both sides never set at once while a near-tie resolves.
xbufan sa la vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; strong, low threshold
xbufap sa la vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak, low threshold
xbufbn sb lb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; strong, low threshold
xbufbp sb lb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak, low threshold

* set-reset latch holds the decision through the reset half
xsrqna q sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor, minimum
xsrqnb q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor, minimum
xsrqpa srq sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nor, stacked pair
xsrqpb q qb srq vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nor, stacked pair
xsrqbna qb sa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor, minimum
xsrqbnb qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor, minimum
xsrqbpa srqb sa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nor, stacked pair
xsrqbpb qb q srqb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nor, stacked pair

* output buffers, equal loads on q and qb
xoutn out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the logic's input and a short wire
xoutp out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the logic's input and a short wire
xdumn qdum q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; balances the load on q
xdump qdum q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; balances the load on q

* wire loads
cwop op vss 3f ; wire estimate
cwom om vss 3f ; wire estimate
cwtailn tailn vss 2f ; wire estimate
cwtailp tailp vss 2f ; wire estimate
cwcm cm vss 1f ; wire estimate
cwcp cp vss 1f ; wire estimate
cwfp fp vss 2f ; wire estimate
cwfm fm vss 2f ; wire estimate
cwla la vss 2f ; wire estimate
cwlb lb vss 2f ; wire estimate
cwsa sa vss 1f ; wire estimate
cwsb sb vss 1f ; wire estimate
cwout out vss 5f ; wire estimate
cwnbias nbias vss 3f ; wire estimate
cwpbias pbias vss 3f ; wire estimate
.ends zq_cmp
