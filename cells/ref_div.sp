* ZQ reference divider
.subckt ref_div en t80 t60 t50 t40 vddq vss

* power-down switch
* Stack the switch to cut its off current. With en low the middle node rises until the upper device's
* gate sits below its source.
xswtop b0 en b1 vss sg13_lv_nmos w=160u l=0.13u ng=64 ad=30.4p as=31.15p pd=184.32u ps=189.92u ; twice the single switch's width, so the pair keeps its few Ohm, taken out of the bottom trim
xswbot b1 en vss vss sg13_lv_nmos w=160u l=0.13u ng=64 ad=30.4p as=31.15p pd=184.32u ps=189.92u ; twice the single switch's width, so the pair keeps its few Ohm, taken out of the bottom trim

* ladder of equal units, so the sheet and its ends scale together
* Each segment ends in a short, wide trim for its half-step shift. Its ends are a few percent of it,
* and the trim is under 1 % of the ladder, so its corner spread moves a tap by under 0.002 %.
xrbot0 b0 bot_1 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrbot1 bot_1 bot_2 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrbot2 bot_2 bot_3 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrbot3 bot_3 bot_4 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrbott bot_4 t40 vss rppd w=1.443u l=2.0u b=0 ; trim, 405.8 Ohm
xrs450 t40 s45_1 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrs45t s45_1 t50 vss rppd w=4.661u l=2.0u b=0 ; trim, 126.3 Ohm
xrs560 t50 s56_1 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrs56t s56_1 t60 vss rppd w=12.056u l=2.0u b=0 ; trim, 48.9 Ohm
xrs680 t60 s68_1 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrs681 s68_1 s68_2 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrs68t s68_2 t80 vss rppd w=3.131u l=2.0u b=0 ; trim, 187.8 Ohm
xrtop0 t80 top_1 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrtop1 top_1 top_2 vss rppd w=1.0u l=7.5u b=0 ; unit, 2.00 kOhm
xrtopt top_2 vddq vss rppd w=3.516u l=2.0u b=0 ; trim, 167.3 Ohm

* wire loads
cwt80 t80 vss 5f ; wire estimate
cwt60 t60 vss 5f ; wire estimate
cwt50 t50 vss 5f ; wire estimate
cwt40 t40 vss 5f ; wire estimate
cwb0 b0 vss 3f ; wire estimate
.ends ref_div
