* Lane receiver half
.subckt rx_half dq dqs dqsb en dqen clken tcode0 tcode1 tcode2 tcode3 tcode4
+ codeh0 codeh1 codeh2 codeh3 codem0 codem1 codem2 codem3 codel0 codel1 codel2 codel3
+ dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 selh selm sell
+ orh0 orh1 orh2 orh3 orh4
+ orm0 orm1 orm2 orm3 orm4
+ orl0 orl1 orl2 orl3 orl4
+ ofh0 ofh1 ofh2 ofh3 ofh4
+ ofm0 ofm1 ofm2 ofm3 ofm4
+ ofl0 ofl1 ofl2 ofl3 ofl4
+ qrh qrm qrl qfh qfm qfl vdd vddq vddqs vddqr vss
* vddqs feeds the strobe pins' terminations and vddqr the Vref ladder, apart from the DQ termination's
* vddq so that a bench can meter each

* Pads and terminations
* The DQ termination has its own enable, so the offset search can turn it off with the strobe's on.
xpaddq dq vddq vss pad_esd
xpaddqs dqs vddqs vss pad_esd
xpaddqsb dqsb vddqs vss pad_esd
xtermdq dqen tcode0 tcode1 tcode2 tcode3 tcode4 dq vddq vss rx_term
xtermdqs en tcode0 tcode1 tcode2 tcode3 tcode4 dqs vddqs vss rx_term
xtermdqsb en tcode0 tcode1 tcode2 tcode3 tcode4 dqsb vddqs vss rx_term

* Reference levels
xvref en codeh0 codeh1 codeh2 codeh3 codem0 codem1 codem2 codem3 codel0 codel1 codel2 codel3
+ vrefh vrefm vrefl vddqr vss vref_dac

* Join the idle pin to one Vref for the slicer offset search
xtie selh selm sell dq vrefh vrefm vrefl vddq vss vref_tie

* Strobe path
xdqs dqs dqsb en strobe vdd vss dqs_rx
xline strobe delayed dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 vdd vss dly_line

* Hold the slicer clock low until the preamble has passed
* The gate opens while DQS is low in the preamble, so it never cuts a strobe pulse.
xgate gated delayed clken vdd vss sg13g2_and2_2
xclk gated clk clkb vdd vss clk_buf
cwclk clk vss 15f ; wire estimate
cwclkb clkb vss 15f ; wire estimate
cwdq dq vss 20f ; wire estimate

* Slicers on the rising and falling strobe edges
xsrh dq vrefh clk orh0 orh1 orh2 orh3 orh4 qrh qrhb vdd vss slicer
xsrm dq vrefm clk orm0 orm1 orm2 orm3 orm4 qrm qrmb vdd vss slicer
xsrl dq vrefl clk orl0 orl1 orl2 orl3 orl4 qrl qrlb vdd vss slicer
xsfh dq vrefh clkb ofh0 ofh1 ofh2 ofh3 ofh4 qfh qfhb vdd vss slicer
xsfm dq vrefm clkb ofm0 ofm1 ofm2 ofm3 ofm4 qfm qfmb vdd vss slicer
xsfl dq vrefl clkb ofl0 ofl1 ofl2 ofl3 ofl4 qfl qflb vdd vss slicer
.ends rx_half
