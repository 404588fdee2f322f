plaq datasheet
==============

plaq is one data bit of a PAM4 write path at 1.6 GBd (3.2 Gb/s) on IHP SG13G2, with the DRAM-side
receiver that it is verified against. Every block of the data path and the ZQ block are transistors in
ngspice with the kit's models. The unit leg is drawn, and every lane, calibration and model deck
simulates its extracted netlist (Magic's extraction with its fingers merged). The other blocks are
simulated on the schematic with junction areas and estimated wire loads. The calibration and training
logic is synthesisable RTL, verified around a real-number model of the lane whose parameters come from
those block simulations at each corner. Each figure below names the run that made it, its corner and
whether it comes from the model, the schematic or the extracted leg.

Lane
----

The lane carries 127 PRBS-7 PAM4 symbols (254 bits) from the serialiser inputs, through the pads and
the 4 dB channel, to the six slicers. It starts from idle with every leg up, sends one word clock of
strobe preamble, and then the data. In the lane deck the quad of legs is one ``tx_leg`` instance with
``m = 4``, the pair one with ``m = 2`` and each strobe pin's two legs one with ``m = 2``. Their legs share
inputs, codes and pad, so this is the same circuit in a schematic simulation.

The lane bench takes its codes and gear beats from the logic on the model at the same corner (see
Calibration and training on the model). It compares the decisions with the sent symbols at the trained
alignment only, and prints beside it the latency that a free search finds, so a wrong slip shows as
symbol errors. Each eye is read with one threshold over the samples of both strobe edges, at its own
slicer's decision instant, which the characterisation measures at the corner (see Real-number model).

The table below is from the lane benches of the clean-clone CI run of commit 90aef4a (``bash .ci/run``,
empty HOME, 8 cores), on the slicer with 6 kOhm loads, the extracted leg with the rest of the lane on
its schematic, and 127 symbols at each corner. A run of 127 symbols shows that the lane carries data and
proves no error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Codes from the logic: p, n, quad p, pair p, termination
     - 7, 7, 7, 7, 18
     - 12, 12, 12, 12, 27
     - 2, 2, 2, 2, 7
   * - Codes from the logic: Vref h, m, l, delay, slip
     - 7, 9, 8, 34, 10
     - 7, 9, 7, 57, 12
     - 8, 8, 7, 43, 9
   * - Slicer trim codes from the logic: rh, rm, rl, fh, fm, fl
     - 15, 15, 15, 15, 15, 15
     - 15, 15, 15, 15, 15, 15
     - 15, 15, 15, 15, 15, 15
   * - Symbol errors at the trained alignment, and the model's
     - 0, 0
     - 0, 0
     - 0, 0
   * - Free-search latency against the trained one (symbols)
     - 0
     - 0
     - 0
   * - Eye heights, low, middle, high (mV)
     - 81.0, 101.8, 106.6
     - 81.4, 98.6, 101.7
     - 89.6, 110.6, 113.8
   * - Eye widths, low, middle, high (UI)
     - 0.492, 0.607, 0.515
     - 0.483, 0.568, 0.488
     - 0.493, 0.627, 0.536
   * - Eye centres at the decision instants, low, middle, high (mV)
     - 672.3, 849.7, 1031.8
     - 635.5, 807.3, 979.6
     - 702.7, 891.4, 1084.5
   * - Smallest eye of the rising and the falling strobe edge (mV)
     - 88.64, 106.91
     - 89.32, 100.65
     - 96.6, 117.88
   * - UI after ck8's rising and falling edge at the driver pad (ps)
     - 624.3, 625.9
     - 624.1, 626.2
     - 627.7, 622.4
   * - Slicer decision delays, low, middle, high (ps)
     - -40.7, -56.3, -62.6
     - -41.3, -57.9, -62.7
     - -42.0, -54.7, -61.4
   * - Shift of the decision instants that would centre the eyes (ps)
     - 90.0
     - 70.0
     - 90.0
   * - Energy per bit, all current from VDD and VDDQ (pJ)
     - 8.186
     - 7.307
     - 8.87
   * - Model's smallest eye (mV), and its error against the lane (%)
     - 79.001, 2.52
     - 77.536, 4.71
     - 87.528, 2.3
   * - Budget eye after 10 mV of assumed supply noise and the delay step (mV)
     - 67.88
     - 66.29
     - 76.48
   * - CPU time of the bench, of which the characterisation and the model (minutes)
     - 20.5, 8.0
     - 21.7, 8.1
     - 22.6, 8.4

The lane reads every symbol at every corner, and so does the model.

.. image:: plots/eye_typical.png

The eye above is the typical lane at its decision instants. Every symbol is drawn around the middle
slicer's decision instant after its own strobe edge, the rising edge's symbols in blue and the falling
edge's in orange, the three shared thresholds are dashed, and each eye's opening is marked at its own
slicer's instant. ``make replot SPEC=FOLDER RUN_NAME=NAME`` draws it, the margin scan and the training trace again from a
signoff run's folders without simulating, and the title names the bench, the corner and the run.

Margin scan
~~~~~~~~~~~

.. image:: plots/margin_slow.png

The margin scan shifts every decision instant of the lane by the same time and reads the smallest of
the three eyes again, and the lane prints it at every corner. The plot above is the slow corner's, drawn
by ``make replot`` from the clean-clone CI run of commit 90aef4a (extracted leg, 127 symbols).

.. list-table::
   :header-rows: 1

   * - Figure, CI run of commit 90aef4a
     - typical
     - slow
     - fast
   * - Smallest eye at the trained instant (mV)
     - 81.0
     - 81.4
     - 89.6
   * - Shifts where the smallest eye stays above 45 mV (ps)
     - -130 to +110
     - -140 to +90
     - -140 to +110
   * - Highest smallest eye, and its shift (mV, ps)
     - 94.4, +90
     - 90.4, +70
     - 106.3, +90

The height rises slowly on the early side, where the channel's tail of earlier symbols still settles,
and falls within about 40 ps on the late side, where the next symbol's transition arrives, so the
highest eye lies 20 ps before the late edge of the 45 mV window at every corner. Training keeps the
centre of the slicers' error-free delay window, which lies 10 to 25 ps after the centre of the 45 mV
window. Moving to the highest eye would gain 9 to 17 mV and leave 20 ps of late timing margin, less
than two delay steps at slow, so training is not moved towards it. With the duty cycle mended the
figures are those that the CI run of commit 68d28fc gave with the kit buffer's clocks (peaks of 94.5,
86.7 and 109.8 mV, 60, 40 and 80 ps late), so the unused height comes from the eye's shape and not from
the alternating UIs.

Duty cycle at the driver pad
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The last ``ser_mux2`` passes the even symbols while ck8 is high, so the high phase of ck8 at its select
sets the UI of every symbol launched on ck8's rising edge (``ui_even_ps``), and the low phase the UI of
the others (``ui_odd_ps``). The lane times both at the driver pad from the symmetric transitions (0 to 3,
3 to 0, 1 to 2, 2 to 1), which cross the middle of the swing at the same point of their edge. It also
prints the smallest eye of each strobe edge's slicers (``eye_rise_mv``, ``eye_fall_mv``), read at their
own decision instants against the thresholds that both edges share.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - UI after ck8's rising and falling edge, CI run of commit 90aef4a (ps)
     - 624.3, 625.9
     - 624.1, 626.2
     - 627.7, 622.4
   * - Smallest eye of the rising and the falling edge, CI run of commit 90aef4a (mV)
     - 88.6, 106.9
     - 89.3, 100.7
     - 96.6, 117.9
   * - UI after ck8's rising and falling edge, kit buffer clocks and first-cut ``clk_buf``, CI run of
       commit 68d28fc (ps)
     - 610.6, 639.7
     - 605.4, 644.9
     - 616.2, 634.0

Both UIs lie within 2.7 ps of 625 ps at every locked corner, against 10 ps. The bench clocks are a 50 %
pulse with 50 ps edges behind 100 Ohm, and ``clk_buf`` keeps the high time of ck8 within 1 ps at
typical and 3 ps at slow (see Clock buffer). The first cut lost 8 to 13 ps of the high phase in the
bench's kit clock buffer and a further 2 to 6 ps in ``clk_buf`` (design notes, Even and odd UIs at the
driver pad). The ``tx_half`` bench drives the transmitter half on the channel from the same clocks and
times the UI at each stage (development runs of commit 4eaa7e5, the design of the CI run):

.. list-table::
   :header-rows: 1

   * - Stage, ``tx_half`` on commit 4eaa7e5 (UI after ck8's rising edge, ps)
     - typical
     - slow
     - fast
   * - ck8 at the clock pin
     - 624.9
     - 625.0
     - 625.0
   * - ``clk_buf`` true output, high time
     - 625.3
     - 624.2
     - 623.2
   * - ``clk_buf`` complement output, low time
     - 624.8
     - 626.9
     - 624.7
   * - ``ser_mux2`` output
     - 625.4
     - 626.4
     - 624.8
   * - Quad's p-gate
     - 625.5
     - 626.4
     - 625.0
   * - Driver pad
     - 624.6
     - 625.2
     - 624.3
   * - Driver pad, UI after ck8's falling edge
     - 625.4
     - 624.8
     - 625.6

The UI at the pad follows the high phase of ck8 at the pin one for one, so a duty-cycle error of the
clock source passes to the pad unchanged. A clock whose rising and falling edges differ moves it further,
by about a quarter of the difference in edge time (design notes, Even and odd UIs at the driver pad).

The rising edge's eye is the smaller one for two reasons that have nothing to do with the duty cycle.
Burst symbol 0, the first level 0 after idle, is read on a rising edge and bounds the low eye, and the
symbols that bound the middle and high eyes (88 and 24, 98 and 60) have even indices too. In the CI run
of commit 68d28fc the rising edge read the longer UI at fast and its eye was still 22 mV the smaller.

Eye budget
~~~~~~~~~~

``budget/budget.py`` adds up the eye at the slicer inputs from its parts, on the model's parameters of
the corner that the lane bench has just simulated, and the lane bench prints its table beside the
measured eye at every corner. The step is 0.2 VDDQ. The level error is the model's near-pad levels at
the trimmed codes against that step, and the termination current's drop across the channel moves the
far-pad levels. The channel's pulse response is the model's data step, measured on the transistors
through the channel at the corner, less itself one UI later. It is superposed over the 127 PRBS-7
symbols that the lane sends, at each slicer's decision instants on both strobe edges, so the line holds
the channel's loss, ISI and reflections together. The first strobe edges after the preamble move as
the model's do: the strobe pins' pattern (idle, preamble, toggle) is superposed with the same step, and
each edge takes the distance of its zero crossing from a settled toggle's, so the eye from the parts
equals the model's own eye. Supply noise is an allowance of 10 mV, not a simulation. The delay line's step is half of the step around the trained code, turned into
height at the eye's slope. The slicer offset is three times the rms about zero of each level's trimmed
slicers from the ``slicer`` bench, which runs apart from the lane, so it is typed into the script with
its source. A development run of the ``slicer`` bench on the slicer with 6 kOhm loads gave 3.05, 3.20
and 3.35 mV rms (high, middle and low).

The table below is the slow corner's, from the budget script run on the model folder of the slow lane
bench of the clean-clone CI run of commit 90aef4a, beside the transistor lane's measured eyes of the
same run (extracted leg, 127 symbols). The CI run printed the same figures apart from the last row,
which it took over the shifted instants of the first edges after the preamble too (14.2 mV at least);
those edges follow idle and not an arbitrary history, so the worst pattern is now taken on the settled
instants alone.

.. list-table::
   :header-rows: 1

   * - Eye height at slow (mV)
     - low
     - middle
     - high
   * - PAM4 step, 0.2 VDDQ
     - 228.0
     - 228.0
     - 228.0
   * - Level error after trim (model's levels at the trimmed codes)
     - +0.7
     - +0.7
     - -0.4
   * - Termination current's drop across the channel
     - -2.9
     - -2.9
     - -2.9
   * - Channel loss, ISI and reflections, 127 PRBS-7 symbols as sent
     - -148.2
     - -123.8
     - -126.2
   * - Eye from the parts (model)
     - 77.5
     - 102.0
     - 98.4
   * - Measured eye, transistor lane
     - 81.4
     - 98.6
     - 101.7
   * - Supply noise (assumed)
     - -10.0
     - -10.0
     - -10.0
   * - Delay line, half of an 11.9 ps step at the eye's slope
     - -1.2
     - -1.4
     - -1.6
   * - Budget eye at the slicer inputs (limit 45)
     - 66.3
     - 90.5
     - 86.8
   * - Trimmed slicer offset, 3 times its rms
     - -10.1
     - -9.6
     - -9.1
   * - Opening left to the slicer after its offset
     - 56.2
     - 80.9
     - 77.7
   * - Eye under the worst pattern (peak distortion)
     - 27.0
     - 22.3
     - 20.0

The parts give 77.5 mV for the smallest eye against 81.4 mV measured, and they equal the model's own
eye. In both the low eye is bounded by burst symbol 0, the first level-0 symbol after idle, and by
symbol 75. Channel loss, ISI and reflections take 124 to 148 mV, where the plan's budget allowed 105
to 130 mV. The main cursor is 0.800 of the step and the later cursors add up to 0.089. With 10 mV of
supply noise and the delay step the smallest eye is 66.3 mV, 21.3 mV above the limit, and 56.2 mV is
left after three times the trimmed slicers' offset rms. A PRBS-7 pattern of 127 symbols is far from
the worst case, and under peak distortion the eyes close to 20 to 27 mV.

A bit error ratio estimated from the model's eye at the trained Vrefs, with 1.67 mV rms of Gaussian
noise (the supply allowance read as six sigma) and 3 ps rms of jitter, both assumed, and without the
slicer offset, is about 1e-97 at slow. It is an estimate from the model, not a measured rate. The
transistor lane is silent, and 254 bits prove no error rate.

Energy by block
~~~~~~~~~~~~~~~

The lane deck feeds its blocks from separate supply sources at the same voltages, so the lane bench
meters each block's energy over the same window as the total, and it fails when the parts do not add up
to the total within 0.001 pJ. The leg pre-drivers are inside ``tx_leg`` on VDDQ, so they count with the
legs. The figures are from the CI run of commit 90aef4a, extracted leg, 127 symbols (254 bits).

.. list-table::
   :header-rows: 1

   * - Supply and blocks (pJ/bit)
     - typical
     - slow
     - fast
   * - Transmitter core on VDD: serialiser planes, clock buffers, data splitters, strobe muxes
     - 0.297
     - 0.260
     - 0.343
   * - Data legs with their pre-drivers, DQ pad, on VDDQ
     - 1.360
     - 1.240
     - 1.442
   * - Strobe legs with their pre-drivers, strobe pads, on VDDQ
     - 0.838
     - 0.786
     - 0.848
   * - DQ termination and pad at the DRAM side, on VDDQ
     - 2.246
     - 2.005
     - 2.397
   * - Strobe terminations and pads at the DRAM side, on VDDQ
     - 2.573
     - 2.300
     - 2.740
   * - Vref ladder, on VDDQ
     - 0.088
     - 0.073
     - 0.104
   * - Receiver core on VDD: strobe receiver, delay line, clock gate and buffer, slicers
     - 0.784
     - 0.644
     - 0.996
   * - All current from VDD and VDDQ
     - 8.186
     - 7.307
     - 8.87

Most of the energy is the current that the pulled-down legs draw through the 60 Ohm terminations, on the
data pin and on both strobe pins, split between the termination at the DRAM side and the legs at the
controller side.

Lane through the 6 dB channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``lane_6db`` bench is the lane bench through ``channel/dq_6db.sp``. Its characterisation, model and
training run on the same channel, as a link trains on the channel it has, so its codes are its own. Its
rows are stretch rows. The figures are from the ``lane_6db`` benches of the clean-clone CI run of commit
90aef4a, on the slicer with 6 kOhm loads, extracted leg, 127 symbols.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Codes from the logic: p, n, quad p, pair p, termination
     - 7, 7, 7, 7, 18
     - 12, 12, 12, 12, 27
     - 2, 2, 2, 2, 7
   * - Codes from the logic: Vref h, m, l, delay, slip
     - 5, 9, 8, 32, 10
     - 5, 9, 10, 4, 11
     - 6, 9, 10, 43, 9
   * - Slicer trim codes from the logic: rh, rm, rl, fh, fm, fl
     - 15, 15, 15, 15, 15, 15
     - 15, 15, 15, 15, 15, 15
     - 15, 15, 15, 15, 15, 15
   * - Symbol errors at the trained alignment, and the model's
     - 1, 1
     - 0, 0
     - 0, 0
   * - Free-search latency against the trained one (symbols)
     - 0
     - 0
     - 0
   * - Eye heights, low, middle, high (mV)
     - 28.0, 57.8, 63.5
     - 33.1, 60.0, 66.9
     - 37.9, 68.6, 72.2
   * - Eye widths, low, middle, high (UI)
     - 0.222, 0.388, 0.314
     - 0.191, 0.342, 0.280
     - 0.214, 0.395, 0.332
   * - Eye centres at the decision instants, low, middle, high (mV)
     - 696.9, 850.7, 1011.3
     - 657.8, 809.1, 962.3
     - 727.3, 893.0, 1064.0
   * - Smallest eye of the rising and the falling strobe edge (mV)
     - 38.69, 56.92
     - 36.61, 57.11
     - 48.05, 70.35
   * - UI after ck8's rising and falling edge at the driver pad (ps)
     - 623.7, 626.5
     - 628.4, 621.8
     - 626.9, 623.3
   * - Slicer decision delays, low, middle, high (ps)
     - -40.7, -56.3, -62.6
     - -41.3, -57.9, -62.7
     - -42.0, -54.7, -61.4
   * - Shift of the decision instants that would centre the eyes (ps)
     - 50.0
     - 0.0
     - 20.0
   * - Energy per bit, all current from VDD and VDDQ (pJ)
     - 8.149
     - 7.244
     - 8.831
   * - Model's smallest eye (mV), and its error against the lane (%)
     - 26.36, 5.82
     - 28.459, 14.05
     - 37.38, 1.48
   * - Budget eye after 10 mV of assumed supply noise and the delay step (mV)
     - 15.13
     - 10.06
     - 26.16
   * - CPU time of the bench, of which the characterisation and the model (minutes)
     - 20.6, 7.9
     - 20.9, 7.5
     - 22.1, 8.2

Every eye stays open at 6 dB, and training finds its delay window at every corner. The model reads
the smallest eye 1.5 to 14.1 % below the lane, where at 4 dB it is 2.3 to 4.7 % below. The model's
agreement row is judged at 4 dB only. At typical the lane and the model each misread one symbol. There
the model's low Vref sweep finds no error-free code, so training sets its flag and keeps code 8, below
the low eye, whose centre lies at 697 mV. In the development run of commit 82cab2d the misread symbol
was burst symbol 0, the first level 0 after idle, read as level 1 by both. At slow and fast the sweep
finds its window and keeps code 10, and neither the lane nor the model misreads a symbol. Before the
model's step and strobe changes (clean-clone CI run of commit 68d28fc) the model read the smallest eye
30 to 33 % low and both misread one symbol at every corner (design notes, Model eye at 6 dB).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD, VDDQ
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 105 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - bcs

Logic
-----

The calibration and training logic is the synthesisable module ``plaq_ctrl`` (``rtl/plaq_ctrl.sv``). It
contains the gear, the code searches, the ZQ and level-trim controllers, training with its PRBS-7
checker, the register block and the sequencer (``gear``, ``search``, ``zq_ctrl``, ``level_trim``,
``train``, ``prbs``, ``regs`` and ``seq``). After reset it runs ZQCL, level trim and training by
itself. It then goes to mission mode through the wake states when ``wake_req`` is 1, or to idle.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - 100 MHz word clock
   * - ``clk2``
     - in
     - 1
     - 200 MHz gear clock, rising edges aligned with the rising edges of ``clk``
   * - ``rst_n``
     - in
     - 1
     - Reset, asserted asynchronously and released synchronously inside
   * - ``wake_req``
     - in
     - 1
     - Level. 1 leaves idle (or starts up after reset), 0 returns to idle when the current burst ends
   * - ``zqcs_req``
     - in
     - 1
     - One-clock pulse that requests ZQCS in idle or mission mode
   * - ``tx_word``
     - in
     - 32
     - 16 symbols, symbol k in bits [2k+1:2k] as {g1, g0}, symbol 0 first on the pin
   * - ``tx_valid``
     - in
     - 1
     - Host word valid in mission mode. Idle level 3 is sent while it is low
   * - ``tx_ready``
     - out
     - 1
     - ``tx_word`` is taken in this clock (mission mode and the preamble clock)
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - in
     - 8, 8, 1
     - Register address, write data and write enable
   * - ``reg_rdata``
     - out
     - 8
     - Register read data
   * - ``cmp_out``
     - in
     - 1
     - ZQ comparator decision, valid from the clock after ``cmp_clk``
   * - ``cmp_clk``
     - out
     - 1
     - One-clock pulse that clocks ``zq_cmp`` after the 8-clock settle
   * - ``zq_en``
     - out
     - 1
     - Enables ``ref_div`` and ``zq_cmp``
   * - ``mux_node``
     - out
     - 2
     - Sensed node: 0 ZQ pin, 1 ``ncal``, 2 DQ pad, 3 none
   * - ``mux_target``
     - out
     - 2
     - Target tap: 0 t40, 1 t50, 2 t60, 3 t80
   * - ``mux_swap``
     - out
     - 1
     - 0 puts the node on ``inp`` and the target on ``inm``, 1 the reverse. ``cmp_out`` is 1 when
       v(inp) > v(inm)
   * - ``rep_pcode``, ``rep_ncode``
     - out
     - 4, 4
     - Replica codes during a ZQ run
   * - ``pcode``
     - out
     - 4
     - ZQ pull-up code (strobe legs, and the base of the lane p-codes)
   * - ``pcode_quad``, ``pcode_pair``
     - out
     - 4, 4
     - Lane p-codes, ``pcode`` plus the trim offset, saturated to 0..15
   * - ``ncode``
     - out
     - 4
     - ZQ pull-down code of every leg
   * - ``tcode``
     - out
     - 5
     - Far termination code, written to the DRAM before level trim
   * - ``vref_h``, ``vref_m``, ``vref_l``
     - out
     - 4 each
     - Vref codes
   * - ``dly_code``
     - out
     - 7
     - Strobe delay code
   * - ``slip``
     - out
     - 4
     - Symbol slip applied in the gear (data delayed by ``slip`` symbols)
   * - ``drv_en``
     - out
     - 1
     - Pre-drivers enabled. At 0 every leg is held up and the pin sits at VDDQ
   * - ``rx_en``
     - out
     - 1
     - Termination and ``dqs_rx`` bias enabled
   * - ``vref_en``
     - out
     - 1
     - Vref ladder on. It stays 1 in idle
   * - ``oe``
     - out
     - 1
     - Data legs' output enable. At 0 both sides of every data leg are off and the pin is high-Z. Low only
       during the slicer offset search
   * - ``dq_term_en``
     - out
     - 1
     - DQ pin's far termination, as ``rx_en`` except during the slicer offset search
   * - ``tie_h``, ``tie_m``, ``tie_l``
     - out
     - 1 each
     - ``vref_tie`` selects. At most one is 1, and only while ``oe`` and ``dq_term_en`` are 0
   * - ``ocode_rh``, ``ocode_rm``, ``ocode_rl``, ``ocode_fh``, ``ocode_fm``, ``ocode_fl``
     - out
     - 5 each
     - Slicer offset trim codes of the rising-edge (r) and falling-edge (f) slicers of each level
   * - ``dqs_mode``
     - out
     - 2
     - 0 idle (both strobe pins high), 1 preamble (DQS low, DQS# high), 2 toggle
   * - ``clk_gate``
     - out
     - 1
     - Slicer clock enable, opened in the preamble
   * - ``plane_msb``, ``plane_lsb``
     - out
     - 8, 8
     - Gear output on ``clk2``, one beat of 8 symbols as binary level planes, bit 0 first on the pin
   * - ``rx_valid``
     - in
     - 1
     - A word of DRAM-side decisions is present in this clock
   * - ``rx_h``, ``rx_m``, ``rx_l``
     - in
     - 16 each
     - Decisions of 16 consecutive strobe edges, bit k from edge k
   * - ``state``
     - out
     - 4
     - Sequencer state, for the testbench
   * - ``timeout_flag``, ``range_flag``, ``train_flag``, ``cal_done``, ``train_done``
     - out
     - 1 each
     - Status

A level L (0 to 3) puts 6 - 2L legs down. The quad follows ``plane_msb`` and the pair ``plane_lsb``, up
when the bit is 1, and Gray bits (g1, g0) map to L = 2 g1 + (g1 xor g0). ``dqs_mode``, ``clk_gate`` and
the planes change on ``clk2`` beats. The serialiser has a fixed pipeline of two beats, so the strobe
starts toggling two beats after the first beat of a burst, and its first edge is a DQS rise.

Registers
   .. list-table::
      :header-rows: 1
      :widths: 10 22 68

      * - Address
        - Name
        - Bits
      * - 0x00
        - status
        - 0 ``cal_done``, 1 ``train_done``, 2 ``timeout_flag``, 3 ``range_flag``, 4 ``train_flag``,
          5 slicer range flag (cleared by writing 1 to it or by a new calibration run), 7:6 zero
      * - 0x01
        - pcode, ncode
        - 3:0 ``pcode``, 7:4 ``ncode``
      * - 0x02
        - quad and pair offsets
        - 3:0 quad offset, 7:4 pair offset, two's complement (-8 to 7)
      * - 0x03
        - tcode
        - 4:0
      * - 0x04
        - vref_h, vref_m
        - 3:0 ``vref_h``, 7:4 ``vref_m``
      * - 0x05
        - vref_l, slip
        - 3:0 ``vref_l``, 7:4 ``slip``
      * - 0x06
        - dly_code
        - 6:0
      * - 0x07
        - settle
        - Wake settle in word clocks (default 6)
      * - 0x08
        - control
        - Writing 1 to bit 0 runs ZQCL, level trim and training again, and 1 to bit 1 runs ZQCS
      * - 0x09 to 0x0E
        - slicer trim codes
        - 4:0 ``ocode_rh``, ``ocode_rm``, ``ocode_rl``, ``ocode_fh``, ``ocode_fm``, ``ocode_fl`` in that
          order (reset 16)

   Every code can be read back, and a write to 0x01 to 0x06 or 0x09 to 0x0E overrides that code.

Sequencer states
   .. list-table::
      :header-rows: 1
      :widths: 8 14 78

      * - ``state``
        - Name
        - Operation
      * - 0
        - reset
        - Reset. The sequence then starts by itself
      * - 1
        - ZQCL
        - Pull-up search of the ZQ pin against t50, then pull-down search of ``ncal`` against t50, which
          ends on its result plus one (saturating)
      * - 2
        - level trim
        - Termination code against t40 with six legs down, quad p-code against t80 with the pair down,
          pair p-code against t60 with the quad down. Each search runs with ``mux_swap`` 0 and 1. The
          termination keeps the mean code, and the quad and pair keep the code nearest their level's
          target, which moves with L0. The n-codes keep their ZQ values
      * - 3
        - training
        - Slicer offset search, then the strobe delay swept over all 128 codes on the middle slicer,
          symbol slip from a known word, each Vref swept over its 16 codes at that delay, and the strobe
          delay swept again over all 128 codes on all three slicers
      * - 4
        - idle
        - Codes kept, ``drv_en`` 0, ``rx_en`` 0, ``vref_en`` 1
      * - 5
        - wake
        - ``drv_en`` and ``rx_en`` on, then ``settle`` word clocks
      * - 6
        - preamble
        - One word clock of DQS low and DQS# high, slicer clock opened
      * - 7
        - mission
        - One host word taken each clock
      * - 8
        - drain
        - The strobe toggles three more clocks after the last word, then idle

   Every comparison waits 8 word clocks and then pulses ``cmp_clk``. A compare takes 9 clocks inside a
   search and 10 between separate requests. A search that ends at a range end makes one window compare
   (t60 or t40). Inside the window the end code stays and ``range_flag`` is set. Outside it the search
   retries until the 256-clock ZQCL budget is spent, then sets ``timeout_flag`` and keeps the previous
   codes. ZQCS compares the current code and its bracketing neighbour and steps only when both lie on
   the same side of t50. Before any step it compares the pin against t60 or t40, and outside that window
   it sets ``timeout_flag`` and holds the codes. A trim offset outside -8 to 7 is clamped and sets
   ``range_flag``.

   The level trim keeps the sum of each level's two swapped searches, in half codes. RLM is read against
   the line through L0 and L3, so the ideal L1 and L2 lie two thirds and one third of L0's error above
   0.6 and 0.8 VDDQ. Where the termination's two searches add up to an odd number, the kept termination
   code leaves L0 about half a step above or below 0.4 VDDQ, and the pair's target moves half a code and
   the quad's a quarter code the same way, because a termination step moves L0 about 1.6 p-code steps.
   Each group takes the code nearest its target, and a tie keeps the ZQ p-code. The termination's 1.4 %
   steps leave L0's residual uncertain by up to half a pair code, so the trim cannot prove a one-code
   move, and a tie is left to the ZQ code, whose levels follow the termination as the other legs do.

   Training sends 8 toggle words (128 strobe edges) at each delay or Vref code. The delay sweep keeps
   the centre of the first complete error-free run of the self-synchronising checker on the middle
   slicer. A run that touches code 0 or 127 is skipped, and ``train_flag`` is set only when no complete
   run is found. The slip word is 32 symbols after idle level 3, with the levels
   0 1 2 0 0 0 1 3 3 2 3 3 2 2 1 1 1 0 2 3 2 3 2 0 0 3 1 2 1 3 3 0. Every slip from 0 to 15 is scored
   by the symbols that contradict it, and the best one is kept when it is the only best and has at most
   three wrong symbols. Each Vref sweep judges only its own slicer.

   Last, the delay is swept again over all 128 codes at the centred Vrefs and the kept slip, and every
   symbol of the burst is compared at all three slicers. The burst opens with a level 0 right after idle
   level 3 and holds every transition between two levels, so the low and middle slicers are judged after
   their longest high history and each slicer after every full swing. The centre of this sweep's first
   complete run is kept in the same way. When it has none, the first sweep's centre stays and
   ``train_flag`` is set. The slip is not measured again, because a code at which every symbol passes at
   the kept slip lies in the eye where the slip was measured, and the Vref codes stay, because every code
   of the kept run passed at them.

   The logic bench's ``low_slicer_lag`` case gives the model's low first stage a time constant of 100 ps
   and a clamp of 0.3 V on the synthetic parameters. By the stage's equation on the model's step, a level
   0 after 20 ns of level 3 is then read right 125 ps (0.2 UI) later than on the nominal stage at the
   first sweep's low Vref, and a level 0 after level 1 is read 99 ps later, because the first stage
   delays every slow edge by about its time constant. The first level 0 after idle opens at delay code 50
   in the first sweep instead of 36, while the middle slicer's run stays at codes 21 to 50. Its centre
   (code 35) leaves that symbol one code of margin, and the low Vref sweep there passes only code 13. The
   last sweep's run is codes 34 to 50, and training keeps code 42, eight codes inside the window that
   holds that symbol, with no flag and an error-free burst. Without the lag the same training keeps code
   37 and low Vref code 11. These figures come from the model, in a development run of the logic bench
   (``signoff sim signoff/lane.toml logic``).

   ZQCS requests are taken in idle and mission mode while no ZQ run is busy. A wake that arrives during
   training waits until training ends. Idle and mission mode have no time-out while ``wake_req`` is 1,
   and mission mode drains to idle 256 clocks after ``wake_req`` falls. ``tx_ready`` is also high in the
   preamble clock, so the first host word goes out with the preamble and the first strobe edge captures
   its symbol 0.

Clock counts
   The figures are from the logic bench on the model (``benches/logic.py``) with synthetic nominal
   parameters, and, for comparison, from the RTL unit tests on a behavioural stand-in lane
   (``tests/test_rtl.py``). No corner bears on them.

   .. list-table::
      :header-rows: 1

      * - Sequence
        - Logic bench on the model (word clocks)
        - RTL unit tests, stand-in lane (word clocks)
      * - ZQCL
        - 77
        - 77
      * - ZQCL, reference resistor open or shorted (ends with ``timeout_flag``, codes kept)
        - 255
        - 255
      * - ZQCS, nothing drifted
        - 43
        - 42
      * - ZQCS with a step or a window compare
        - 53
        - 52
      * - Level trim
        - 258
        - 258
      * - Training
        - 5656
        - 5656
      * - Wake from idle with retained codes
        - 10
        - 11

   On the model a crossing past the weak end ends ZQCL in 86 clocks on p-code 0, with ``range_flag``
   and no time-out. The last delay sweep on all three slicers adds 2451 clocks to training (3205 before
   it). A training run that gets no decision word back waits out every collect time and ends by itself
   after 18953 clocks on the stand-in lane with ``train_flag``, below the sequencer's training limit of
   24576 clocks. The wake count runs from ``wake_req`` rising in idle to the first data symbol
   captured correctly at the DRAM side. The specification's wake row is judged on the ``model`` bench at
   each corner, which counted 11 clocks at every corner in development runs. In development runs the reset test (``benches/reset.py``, Icarus) left no
   output unknown after reset, Yosys inferred no latch and found an asynchronous reset on every flop,
   and ``verilator --lint-only -Wall`` reported nothing.

Place and route
   ``flow/run.sh`` takes ``rtl/*.sv`` through the kit's stock OpenROAD flow scripts on the ihp-sg13g2
   platform, from synthesis (the flow's slang front end) to the filled layout and its final report, with
   ``flow/config.mk`` and the constraints in ``flow/plaq_ctrl.sdc``. ``clk`` is timed at 10 ns and
   ``clk2`` at 5 ns, synchronous with aligned rising edges, and a derate of 0.95 early and 1.05 late
   applies to cells and nets on clock and data paths. Every step loads the slow (1.08 V, 125 C) and the
   fast (1.32 V, -40 C) Liberty, and a script on the flow's final-report hook reports the worst setup and
   hold path at each corner on the routed design's extracted parasitics and writes the constraints as
   the timer applied them. The ``flow`` command bench runs the script in its own run folder and reads
   its figures from those reports and from the detailed router's metrics. The flow's own ``make lvs``
   is left out because it fails as installed, so the routed netlist is not compared with the layout.
   Every cell is placed with one free site on each side, and global routing keeps 70 % of Metal2 and
   30 % of every other layer free, so the long vertical runs go to Metal4 and Metal2 is left to the
   pins' vias (design notes, Detailed routing dominates the flow's cost).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Value
        - Before the routing settings
        - Limit
      * - Worst setup slack, slow Liberty (ns)
        - 1.734
        - 1.904
        - at least 0
      * - Worst hold slack, slow Liberty (ns)
        - 0.342
        - 0.321
        - at least 0
      * - Worst setup slack, fast Liberty (ns)
        - 3.497
        - 3.506
        - at least 0
      * - Worst hold slack, fast Liberty (ns)
        - 0.110
        - 0.109
        - at least 0
      * - Derate applied (%)
        - 5.0
        - 5.0
        - at least 5
      * - Detailed-route violations (DRC and antenna)
        - 0
        - 0
        - 0
      * - Cells, fill excluded, and their area (um2)
        - 5385, 77,787
        - 5348, 77,107
        -
      * - Core and die
        - 174,636 um2 of core at 45 % utilisation, a 455.6 x 455.6 um die
        - the same core and die at 44 %
        -
      * - Detailed router: violations after its first pass, passes to none
        - 1,024, 6
        - 1,935, 5
        -
      * - Wall time (minutes), CPU time (minutes), threads
        - 9.7, 25.6, 8
        - 18.3, 33.0, 2
        -

   The values are from a development run of ``signoff sim signoff/lane.toml flow`` on commit 583eabd with
   eight threads, beside other simulations that kept the 8-core machine at a load of about 11, its own
   threads included. The same settings on four threads, at a load of 5 to 9, took 7.5 minutes on the wall
   and 17.6 CPU minutes and gave the same cells, slacks and router passes, so the figures do not depend
   on the thread count. The column before the routing settings is the flow bench of the CI run of commit
   8b6f61c, with the same RTL and constraints, which spent 14 of its 18.3 minutes in detailed routing.

   Detailed routing took 10.3 CPU minutes on four threads, against 23.7 on two threads before, and the
   pin access that the global and the detailed router each run fell from about 2.5 to 0.7 CPU minutes.
   The main global placement step suffers most from a busy machine. On eight threads beside the other
   simulations it took 2.0 minutes and 5.7 CPU minutes, against 0.4 minutes and 0.6 CPU minutes on two
   threads in the CI run. The setup slack at slow is 0.17 ns smaller, because the padded placement's
   wires are longer. Hold repair adds 120 buffers on the inputs, because the input delays count from the
   clock's source edge and the clock tree's insertion delay lies behind them.

Calibration and training on the model
-------------------------------------

The ``calibration`` bench simulates the blocks at the corner, writes the model's parameters, and runs
ZQCL, level trim and one ZQCS of the logic on the model. It then builds the six transistor legs, the
pad and the far termination at the codes that the logic found, and measures every leg at VDDQ/2 after
ZQCL and after ZQCS (``leg_pu_ohm``, ``leg_pd_ohm``), the four DC levels and RLM with the trimmed codes
and with the ZQ codes alone (``rlm_trimmed``, ``rlm_untrimmed``), and the trim's monotonicity and largest
step (``trim_monotonic``, ``trim_step_max_pct``). The leg rows also run over 8 mismatch samples. The
bench prints each level-trim offset with its room to the range end, and it fails when an offset
saturates or when a model DC level differs from the transistor DC deck by more than 1 mV.

The table below is from the calibration benches of the clean-clone CI run of commit 90aef4a, on the
extracted leg at each corner, nominal, with the RLM of the first-cut trim from the clean-clone CI run of
commit 68d28fc beside it. No offset saturates, and each applied p-code sits at least two codes from
its range end.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ZQ codes p, n (after ZQCL and after ZQCS)
     - 7, 7
     - 12, 12
     - 2, 2
   * - Leg pull-up, pull-down at VDDQ/2 (Ohm)
     - 240.1, 238.2
     - 241.0, 239.3
     - 242.6, 243.1
   * - Termination code, quad and pair offsets (codes)
     - 18, 0, 0
     - 27, 0, 0
     - 7, 0, 0
   * - Pad levels with the trimmed codes (mV)
     - 481.1, 720.6, 960.5, 1200.0
     - 455.0, 683.7, 912.4, 1140.0
     - 502.1, 755.3, 1008.1, 1260.0
   * - RLM with the trimmed codes, with ZQ codes alone
     - 0.9989, 0.9989
     - 0.9937, 0.9937
     - 0.9942, 0.9942
   * - RLM with the first-cut trim (CI run of commit 68d28fc)
     - 0.9989
     - 0.9855
     - 0.9942
   * - Comparator offsets at ``t40``, ``t50``, ``t60``, ``t80`` (mV)
     - -0.06, -0.09, -0.06, +0.49
     - -0.08, -0.12, -0.09, +0.47
     - -0.05, -0.06, -0.55, -0.01
   * - Model's levels against the transistor DC deck (largest difference, mV)
     - 0.002
     - 0.002
     - 0.001
   * - Largest trim step (%), monotonic
     - 3.19, yes
     - 3.19, yes
     - 3.19, yes
   * - CPU time of the bench (minutes)
     - 1.4
     - 1.4
     - 1.2

RLM is read against the line through L0 and L3, so the ideal L1 and L2 move with L0's error. The quad
and the pair keep the sum of their two swapped searches in half codes, their targets move by L0's
half-step residual where the termination's two searches end one code apart, and each takes the code
nearest its target, a tie keeping the ZQ code. At slow the termination's searches now end on code 27,
which leaves L0 at 455.0 mV, 1.0 mV under 0.4 VDDQ, and both groups keep their ZQ codes. The first-cut
trim, behind the first-cut comparator, kept termination code 28 there and took the pair one code down,
and RLM fell from 0.9936 to 0.9855 (design notes, Level trim that lowered RLM). At fast the applied
p-codes are 2, two codes from their range end, because the leg's trim range is sized for the sheet's
whole spread.

Over the eight mismatch samples at typical of the same CI run:

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Quad and pair offsets (codes)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - -1, -1
     - +1, 0
   * - RLM with the trimmed codes
     - 0.9987
     - 0.9970
     - 0.9974
     - 0.9996
     - 0.9988
     - 0.9987
     - 0.9989
     - 0.9802
   * - RLM with ZQ codes alone
     - 0.9987
     - 0.9970
     - 0.9974
     - 0.9996
     - 0.9988
     - 0.9987
     - 0.9786
     - 0.9991

In sample 7 the trim takes one code off both groups, and RLM rises from 0.9786 to 0.9989. In sample 8
it takes the quad one code up although the quad's level at the ZQ code already sits on its ideal, and
RLM falls from 0.9991 to 0.9802, still above the 0.95 limit. That sample's ``t80`` tap reads 1.85 mV
(0.15 % of VDDQ) above its nominal ratio, and the swapped searches cancel the comparator's offset but
not a tap's error. Over the eight samples the taps spread by about 2 mV either way, so the divider
misses its 0.1 % tap error under mismatch, and the trim cannot tell a tap's error from a level's. This
is open in the pending list (``level_trim_rlm``, design notes, Level trim following a divider tap's
mismatch). The pull-up legs read 239.2 to 240.7 Ohm and the pull-down legs 238.2 to 244.9 Ohm, the
model's levels met the transistor DC deck within 0.001 mV, and each sample's bench took 1.2 to 1.5 CPU
minutes. Each DC deck lists the termination and the six legs in one order, so the model's tables come
from the same mismatched devices (see the design notes).

The ``model`` bench runs the whole sequence, training and a 127-symbol mission burst of PRBS-7 on the
model at the corner. It prints the codes and flags, the training trace, the model's eye at the decision
instants, the symbol errors of the burst, and ``wake_clocks``. The ``lane`` bench then sends the same
burst through the transistor lane on the codes and the gear beats that the logic produced (see Lane).
In the model bench at slow of the clean-clone CI run of commit 90aef4a, drawn below by ``make replot``,
the first delay sweep on the middle slicer passed at codes 0 to 14, 47 to 67 and 101 to 119. The Vref
windows were h 4 to 11, m 5 to 13 and l 5 to 10, and the last delay sweep on all three slicers passed
at codes 6 to 14, 50 to 65 and 101 to 120. Training kept delay code 57 and a symbol slip of 12. No window touched a range end, so the training flag stayed
clear, and wake took 11 word clocks.

.. image:: plots/training_slow.png

Slicer offset search
   Training begins with the slicer offset search. The logic turns both sides of every data leg off
   (``oe`` 0) and the DQ pin's far termination off (``dq_term_en`` 0), and ``vref_tie`` joins the pin to
   the high, middle and low Vref in turn while the strobe toggles, so both inputs of that level's two
   slicers see one voltage. The rising- and falling-edge slicers of the level are searched side by side
   through the shared search engine, five compares of their 5-bit codes. Each compare drops three
   decision words after the code change, which gives the trim a word clock to settle, and counts 16
   decisions of each slicer over the next two words. A slicer that decides 1 at least 9 times in 16 sits
   below its trip, and the search keeps the largest such code, so each slicer is left between one step
   below its trip and its trip. The pin settles for 16 word clocks after each tie, because the channel
   and the driver's pad stay behind it (see the design notes). A search that ends on code 31, or on a
   code 0 that decides 0, keeps that code and sets the slicer range flag (status bit 5). The six codes
   are registers (0x09 to 0x0E), kept through idle and wake.

   The logic bench on the model (``signoff sim signoff/lane.toml logic``) checks the search on known
   trim tables, on an offset past each end of the range (end code kept, flag set), on a search that
   receives no decisions, on decision words that arrive 0.7 ns after the word clock, and wake keeping
   the codes. The search takes 147 word clocks, 6 more for each level that ends on code 0.

   The ``slicer`` bench carries the ``slicer_offset`` row over 10 mismatch samples at typical. In each
   sample it measures the six slicers' trim tables on transistors (the trip at codes 0 and 31, each by a
   bisection of a DC input to 0.05 mV), runs the logic's offset search in Verilator on the model with those
   tables, and measures the six slicers again at the codes found. It prints the worst slicer's offset
   and each code. The figures are in the Slicer section under Blocks.

Blocks
------

Each figure below comes from the block bench named in its heading, run alone at the corner given
on the schematic, while the block was designed. Today you run them with ``make BLOCK CORNER=corner``,
which runs ``signoff sim signoff/dev/blocks.toml BLOCK`` with the header and cells that signoff gives the lane. The
bit and decision counts are given where the bench sends data.

Serialiser plane (``benches/ser_plane.py``, 96 bits a corner)
   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Bit errors
        - 0
        - 0
        - 0
      * - Latency from the launching beat to d0 (ps)
        - 9076
        - 9157
        - 9020
      * - Duty-cycle error of the last stage (ps)
        - 0.3
        - 0.6
        - 0.6
      * - ck8 high time at the pin, and after ``clk_buf`` on its true and complement outputs (ps)
        - 625.0, 625.5, 624.9
        - 625.0, 624.5, 622.7
        - 625.0, 623.7, 624.8
      * - ck8 to q (ps)
        - 214
        - 295
        - 158

   The figures are ``signoff sim`` development runs of commit 1593baa (``signoff/dev/blocks.toml``,
   schematic). The bench drives ck8, ck4 and ck2 as the lane does, each a 50 % pulse with 50 ps edges
   behind 100 Ohm, and the data through the kit's ``sg13g2_buf_4``. The bench drove its clocks through
   that kit buffer until then, whose unequal edges passed through ``clk_buf`` as a duty-cycle error of
   the bench's own (design notes, Even and odd UIs at the driver pad).

Clock buffer (``benches/clk_buf.py``)
   ``clk_buf`` makes the true and complement clocks of every serialiser stage, of the strobe and of the
   slicers. An inverter (1.7 and 0.9 um) and an always-on pass gate (0.72 and 1.5 um) split the input,
   a weak cross-coupled pair (0.64 and 0.42 um) pulls the two split nodes' crossings together, and a
   driver of 4.48 and 2.96 um drives each output. Each arm is sized to rise and fall with equal delay
   into its driver, so the high time of ``out`` and the low time of ``outb`` follow the input's high time
   whatever the shape of its edges. The bench drives three buffers from the bench clock source (a 50 %
   pulse behind 100 Ohm) with 30, 50 and 60 ps edges, each loaded as ck8 in ``ser_plane`` (3 fF of wire
   and a ``ser_mux2`` on each output), and times each output at VDD/2 against the input. The figures are
   ``signoff sim`` runs of commit 4eaa7e5 on the schematic, at the locked corners from
   ``signoff/dev/blocks.toml`` and at the others from ``signoff/dev/crossed.toml``, and each took about
   0.12 CPU minutes.

   .. list-table::
      :header-rows: 1

      * - Corner
        - High time error of ``out`` at 30, 50, 60 ps edges (ps)
        - Low time error of ``outb`` at 30, 50, 60 ps edges (ps)
        - Delay from the input, 50 ps edges (ps)
        - Largest skew, ``out`` to ``outb`` (ps)
      * - typical
        - +0.7, +0.5, +0.5
        - +0.7, +0.4, +0.3
        - 78.8 to 79.8
        - 0.7
      * - slow
        - -0.5, -0.6, -0.6
        - +3.0, +2.6, +2.5
        - 103.7 to 106.4
        - 2.5
      * - fast
        - -1.1, -1.3, -1.4
        - +0.7, +0.4, +0.3
        - 60.8 to 62.1
        - 1.2
      * - sf
        - -4.9, -5.2, -5.4
        - -0.4, -0.8, -1.1
        - 76.6 to 81.8
        - 3.1
      * - fs
        - +5.2, +5.2, +5.3
        - +2.6, +2.5, +2.5
        - 77.3 to 82.5
        - 2.2
      * - slow and cold
        - +0.6, +0.5, +0.4
        - +1.6, +1.2, +1.1
        - 104.2 to 106.2
        - 1.9
      * - fast, hot, low supply
        - -2.9, -3.1, -3.2
        - +2.0, +1.7, +1.5
        - 70.2 to 74.1
        - 4.0

   The buffer holds no passive device, so the runs at ss with bcs passives and at ff with wcs passives
   repeat the slow and the fast rows. The skewed corners move the error most, because there the
   inverter arm's PMOS and NMOS no longer keep their ratio.

Unit leg (``benches/tx_leg.py``, drawn and extracted)
   Each side has a base slice of 32 units and four binary trim slices, and each slice is its own
   transistor with its own rppd resistor, one piece 16.5 um long. The output transistors drop about
   0.04 V at VDDQ/2, so the leg's resistance hardly moves with the pad's voltage (design review finding
   21). The trim range is sized for the rppd sheet's whole spread with the resistor ends moving like the
   sheet (design review finding 17): code 1 must stay above 240 Ohm at fast and code 14 below it at slow,
   after the 0.16 % that the ends could add, so codes 0 and 15 are spare at every corner.

   The figures are development runs of ``make tx_leg`` at the three corners on commit 9133387, on the
   extracted leg with its fingers merged (the netlist that the lane simulates). The levels are those of
   six legs at the codes nearest 240 Ohm against an ideal 60 Ohm to VDDQ.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Code nearest 240 Ohm, pull-up and pull-down
        - 7, 7
        - 12, 12
        - 2, 2
      * - Margin of code 1 above 240 Ohm, pull-up and pull-down (%)
        - 18.2, 17.3
        - 33.8, 32.8
        - 4.0, 4.2
      * - Margin of code 14 below 240 Ohm, pull-up and pull-down (%)
        - 15.0, 15.7
        - 3.8, 4.5
        - 25.2, 25.0
      * - Largest trim step (%)
        - 3.19
        - 3.19
        - 3.19
      * - Monotonic
        - yes
        - yes
        - yes
      * - Resistance spread over the pad's range at that code, pull-up and pull-down (%)
        - 0.41, 0.53
        - 0.67, 1.01
        - 0.24, 0.35
      * - Middle levels' error at those codes, L1 and L2 (mV)
        - -1.96, -0.97
        - -0.85, -0.09
        - 2.93, 1.81
      * - Pad rise and fall, 20 to 80 % (ps)
        - 46, 42
        - 52, 43
        - 40, 36

   Pull-up and pull-down at VDDQ/2 against the trim code, in Ohm, from the same runs:

   .. list-table::
      :header-rows: 1

      * - Code
        - typical
        - slow
        - fast
      * - 0
        - 293.07, 290.80
        - 331.66, 329.28
        - 257.97, 258.46
      * - 1
        - 284.00, 281.81
        - 321.41, 319.11
        - 249.98, 250.46
      * - 2
        - 275.66, 273.53
        - 311.97, 309.72
        - 242.65, 243.11
      * - 3
        - 267.63, 265.56
        - 302.88, 300.71
        - 235.57, 236.02
      * - 4
        - 260.37, 258.35
        - 294.66, 292.54
        - 229.18, 229.62
      * - 5
        - 253.19, 251.23
        - 286.53, 284.48
        - 222.86, 223.28
      * - 6
        - 246.54, 244.63
        - 279.01, 277.00
        - 217.01, 217.42
      * - 7
        - 240.09, 238.23
        - 271.71, 269.77
        - 211.33, 211.73
      * - 8
        - 234.36, 232.55
        - 265.23, 263.31
        - 206.29, 206.68
      * - 9
        - 228.52, 226.76
        - 258.62, 256.77
        - 201.15, 201.54
      * - 10
        - 223.10, 221.37
        - 252.48, 250.66
        - 196.37, 196.75
      * - 11
        - 217.80, 216.12
        - 246.49, 244.72
        - 191.71, 192.08
      * - 12
        - 212.97, 211.32
        - 241.02, 239.28
        - 187.46, 187.82
      * - 13
        - 208.14, 206.53
        - 235.56, 233.87
        - 183.21, 183.56
      * - 14
        - 203.63, 202.05
        - 230.45, 228.79
        - 179.23, 179.58
      * - 15
        - 199.21, 197.67
        - 225.45, 223.83
        - 175.34, 175.68

   The leg is drawn by ``layout/tx_leg.py`` in 52.79 x 69.13 um (3649 um2). Its five columns (base, 8,
   4, 2 and 1 units) are mirrored about a pad bus on Metal1 to Metal3, with the resistors next to the
   bus, then the output and gate-driver rows, then each slice's pre-driver. A ``signoff run
   signoff/leg.toml`` on commit e017cd7 found it DRC clean and matched by LVS (78 devices, 14 ports),
   with SIGNOFF PASS, and Magic extracts
   308.6 fF of wiring capacitance (188.5 fF on vss, 102.5 fF on vddq, 21.2 fF on the pad). The
   ``leg_trimmed`` row on the extracted leg gives 0.74, 0.43 and 1.30 % at typical, slow and fast (pull-up
   240.09, 241.02 and 242.65 Ohm, pull-down 238.23, 239.28 and 243.11 Ohm at codes 7, 12 and 2). The
   leg configuration's whole run takes about 1 CPU minute.

   .. image:: plots/tx_leg_layout.png

   The leg before this one had chains of 22 rppd pieces 0.5 um long, whose ends the kit's model keeps out
   of the sheet corner, so it spread only about 5 % and its codes nearest 240 Ohm in this bench were 5, 7
   and 10 at fast, typical and slow. The first-cut leg (0.14 V on each transistor at VDDQ/2) spread 13 % (pull-up) and 30 %
   (pull-down) over the pad's range at slow and put the middle levels 11 and 24 mV high there.

Pad (``benches/pad_esd.py``)
   200 fF at 0.84 V at typical (199.6 fF at 0.48 V, 202.3 fF at 1.2 V), 217.5 fF at slow and
   182.4 fF at fast.

Termination (``benches/rx_term.py``)
   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Code nearest 60 Ohm
        - 16
        - 26
        - 7
      * - Largest step (%)
        - 1.79
        - 1.79
        - 1.79
      * - Resistance at 0.48 V and 1.14 V at that code (Ohm)
        - 60.2, 59.9
        - 59.9, 59.5
        - 60.4, 60.2
      * - Capacitance added to the pad at 0.8 GHz (fF)
        - 90
        - 58
        - 120

Vref generator (``benches/vref_dac.py``)
   Each output has 16 taps of 0.008 VDDQ (9.6 mV at 1.2 V), over 0.796 to 0.916 (high), 0.640 to
   0.760 (middle) and 0.500 to 0.620 (low) of VDDQ as the ladder's netlist states them, monotonic at
   every corner. The ladder draws 233 uA at typical. Three slicers ripple each output by 1.14 mV at
   typical and 1.43 mV at fast. One code step settles to 1 mV in 125 ns at typical.

Slicer (``benches/slicer.py`` and ``benches/slicer_trim.py``)
   The slicer is a static complementary preamplifier, a StrongARM latch and a buffered output latch. The
   n-pair (8/0.5 um) and the p-pair (4/0.3 um) sit on static tails, so the clock switches no node that
   the pin or the Vref sees. Each n device has half of a tail copied from a resistor-fed bias, and a
   24 um NMOS bridge gated by the Vref joins their sources. Near the trip the bridge acts as a resistor
   and the pair as one. With the pin far above the Vref the bridge saturates, so the Vref device keeps
   its current and its source stays near its level. At the lowest Vref at slow and cold the n-pair's
   gate drive is 0.436 V. The p-pair is folded onto the same two 6 kOhm rppd loads through two diode
   mirrors and adds gain below about 0.7 V. Its tail is four units from the bleed bias, so the pin cannot
   raise its current, and four more units keep each diode on through a long symbol.

   The pin devices' gate-drain overlap carries a full-swing step into the loads against the new decision.
   MIM capacitors from each input to the other side's node (3.2 fF on the n-pair, 6.3 fF on the p-pair's
   diodes) carry the same charge there, so a step reaches the loads as common mode. The StrongARM samples
   the loads on the rising clock edge, and inverters keep its outputs free of the drivers that hold ``q``
   and ``qb`` through the reset half.

   The offset trim steers 32 equal current units between the two loads. Bit k of the code moves 2^k
   units through least-width NMOS cascodes on both sides, and one fixed unit centres the trip on code 16,
   so the trip (``inp`` minus ``inm`` where the decision turns) rises with the code in steps near 2.5 mV.
   PMOS bleeds of 16 units feed the loads with the units' current. The units take their gate 40 to 55 mV
   above the tail's, which holds the step within 2.23 to 3.37 mV from -40 to 105 C although the pair
   works near weak inversion.

   The loads and the capacitance on them set how long the slicer weighs the pin before a decision. The
   preamplifier runs at twice the current of the first split-tail cell on half its load resistance, so
   the gain and the trim step stay and that window halves. A slicer draws 134 uA at typical. On
   ``slicer_timing``'s full-swing ramps across the low Vref, a rising ramp is sampled 30.8 ps and a
   falling one 50.6 ps before the clock's crossing at typical (25.8 and 56.3 ps at slow), against 51.5
   and 212.7 ps on 12 kOhm loads (design notes, Slicer aperture wider than the eye). The bias has one operating point: in the decision bench a supply ramp from
   0 V to the corner's VDD settles every bias node within 0.001 mV of the DC solution at every corner
   below (``bias_settle_mv``). The latch's ``q`` and ``qb`` have two states, and the strobe preamble sets
   them.

   .. list-table::
      :header-rows: 1
      :widths: 20 12 68

      * - Port
        - Direction
        - Function
      * - ``inp``, ``inm``
        - in
        - Data pin and Vref
      * - ``clk``
        - in
        - Decides on the rising edge and resets while low
      * - ``ocode0`` to ``ocode4``
        - in
        - Offset trim code, ``ocode0`` the least significant bit
      * - ``q``, ``qb``
        - out
        - ``q`` is 1 when ``inp`` lies above ``inm`` plus the trip of the code, held through the reset half

   The decision bench (``slicer_decisions``) sends 12 bits of 5 mV about the trip to each of 15 slicers,
   at the thresholds 0.55, 0.60, 0.84, 1.08 and 1.15 V and the codes 0, 16 and 31, 180 decisions a
   corner. At codes 0 and 31 it first finds the code's own trip by bisection and probes about it, and
   at code 16 it probes about the Vref itself, so the slicer's own offset counts against it. Each pad
   has a twin without a slicer, and the pin's kickback is their largest difference. The trim bench
   (``slicer_trim``) steps one slicer at 0.84 V through all 32 codes and bisects every trip to within
   0.1 mV. Both benches are the slicer probes of ``make sweep``. The figures below are from ``signoff
   sim`` runs of these benches on the schematic, with ``signoff/dev/blocks.toml`` at the locked corners
   and ``signoff/dev/crossed.toml`` at the others, and every trim table is monotonic. These runs did not
   record their CPU time.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Wrong decisions of 180
        - Worst clock to q (ps)
        - Kickback on the pin, the Vref (mV)
        - Trip at code 0, 16, 31 (mV)
        - Smallest and largest step (mV)
        - n-pair gate drive at 0.57 V (V)
      * - typical
        - 0
        - 284.4
        - 1.31, 0.24
        - -40.05, 0.15, 41.96
        - 2.42, 3.00
        - 0.371
      * - slow
        - 0
        - 421.9
        - 0.93, 0.20
        - -42.88, 0.14, 44.56
        - 2.43, 3.19
        - 0.366
      * - fast
        - 0
        - 195.7
        - 1.63, 0.28
        - -38.17, 0.14, 40.10
        - 2.23, 3.00
        - 0.365
      * - sf
        - 0
        - 283.7
        - 1.27, 0.23
        - -40.24, 0.15, 42.34
        - 2.42, 3.00
        - 0.392
      * - fs
        - 0
        - 285.7
        - 1.33, 0.25
        - -39.87, 0.14, 41.40
        - 2.25, 3.00
        - 0.351
      * - slow and cold
        - 0
        - 462.4
        - 1.05, 0.21
        - -39.12, 0.15, 42.52
        - 2.23, 3.37
        - 0.436
      * - fast and hot, low supply
        - 0
        - 250.5
        - 1.56, 0.25
        - -40.61, 0.33, 41.03
        - 2.41, 2.82
        - 0.297
      * - slow devices, bcs passives
        - 0
        - 423.4
        - 0.85, 0.19
        - -43.62, 0.15, 44.96
        - 2.43, 3.20
        - 0.376
      * - fast devices, wcs passives
        - 0
        - 195.2
        - 1.75, 0.29
        - -37.61, 0.13, 39.72
        - 2.23, 3.00
        - 0.356

   Within about 1 mV of its trip the latch can stay near mid-rail for several hundred picoseconds at
   slow and cold, so the searches read a decision by the sign of ``q`` minus ``qb``. Every 5 mV decision
   settles within the clock to q above.

   Overdrive recovery (``benches/slicer_overdrive.py``, ``slicer_overdrive``)
      The bench holds each pad for 20 ns and then steps it in 40 ps to 35 mV or 15 mV past the Vref, at
      code 16, and bisects the lead, from the pad's crossing of its step's middle to the clock's crossing,
      that the slicer needs to read the new side. At the 0.57 V and 0.84 V Vrefs the pad starts at VDDQ
      (far) or 120 mV above (near); at the 1.08 V Vref it starts at 0.45 V or 120 mV below. The lag is
      the far lead less the near one, and the target is at most 0.2 UI (125 ps) at 35 mV. The table gives
      the leads and lag at 35 mV and, after the semicolon, the lag at 15 mV. A negative lag means that the
      far start needs less lead. The bench also prints each case's sampling instant, where the pad crosses
      the Vref, against the clock's crossing: at typical it lies 93 to 136 ps before the crossing at
      35 mV. These are ``signoff sim`` development runs on the schematic (``blocks.toml`` at the locked
      corners, ``crossed.toml`` at the others), not CI. The common-tail slicer that this cell replaces
      lagged 218 to 336 ps at the low Vref (design notes).

      .. list-table::
         :header-rows: 1

         * - Corner
           - 0.57 V Vref: far, near lead, lag (ps); lag at 15 mV
           - 0.84 V Vref: far, near lead, lag (ps); lag at 15 mV
           - 1.08 V Vref: far, near lead, lag (ps); lag at 15 mV
         * - typical
           - 146, 145, 0; -70
           - 161, 145, 16; -16
           - 130, 106, 24; 8
         * - slow
           - 158, 166, -8; -78
           - 190, 158, 31; 8
           - 136, 119, 16; -7
         * - fast
           - 135, 135, 0; -54
           - 135, 127, 8; -23
           - 120, 96, 24; 8
         * - sf
           - 140, 147, -8; -70
           - 155, 140, 16; -16
           - 124, 108, 16; 0
         * - fs
           - 152, 152, 0; -62
           - 160, 144, 16; -8
           - 129, 113, 16; 1
         * - slow and cold
           - 138, 131, 8; -47
           - 131, 131, 0; -24
           - 92, 91, 0; -23
         * - fast and hot, low supply
           - 165, 157, 8; -39
           - 188, 149, 39; 24
           - 158, 118, 40; 24
         * - slow devices, bcs passives
           - 135, 143, -8; -70
           - 158, 135, 23; 8
           - 128, 104, 24; 24
         * - fast devices, wcs passives
           - 158, 150, 8; -62
           - 158, 150, 8; -23
           - 127, 119, 8; -7

      Every lag at 35 mV is at most 40 ps (fast and hot with low supply, high Vref), and every far lead at
      most 190 ps. These runs did not record their CPU time. On 12 kOhm loads the far leads at 35 mV were
      146 to 346 ps and the lags at most 63 ps.

Driver output enable (``benches/oe_split.py``)
   ``oe_split`` is the data planes' splitter. It keeps ``clk_buf``'s front end (an inverter against an
   always-on pass gate, with a weak aligning pair) and drives ``pu`` and ``pd`` from NOR gates of the
   split node and ``oeb``, so ``oe`` low holds both low and every data leg off. The bench drives
   ``clk_buf`` and ``oe_split`` side by side from one 1.6 Gb/s pattern, each loaded with 20 fF of wire
   and the quad's four extracted legs, and takes the delays from their common driver input. It then
   toggles ``oe`` with the data held high and held low. The figures are from ``signoff sim`` runs of
   commit 4eaa7e5 on the schematic leaf with the extracted leg, each about 0.5 CPU minutes.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
        - slow and cold
      * - Largest delay difference to ``clk_buf`` (ps)
        - 2.14
        - 2.90
        - 1.59
        - 2.83
      * - ``pu`` to ``pd`` skew, ``oe_split`` and ``clk_buf`` (ps)
        - 5.2, 5.0
        - 7.6, 7.7
        - 4.6, 4.4
        - 8.3, 8.4
      * - Both legs' base gates on, ``oe_split`` and ``clk_buf`` (ps)
        - 25.0, 28.4
        - 35.2, 39.6
        - 14.9, 17.0
        - 37.4, 42.2
      * - Highest output with ``oe`` low (% of VDD)
        - 6.7
        - 6.9
        - 6.8
        - 7.3
      * - Largest glitch while ``oe`` toggles (% of VDD)
        - 5.8
        - 6.0
        - 5.7
        - 6.3
      * - ``oe`` to ``pu``, enable and disable (ps)
        - 190, 335
        - 271, 458
        - 138, 245
        - 267, 435

   Note that ``clk_buf``'s own outputs cross at 52 to 55 % of VDD, so a leg's pull-up and pull-down
   gates overlap briefly on every edge with either splitter. ``oe_split`` keeps that overlap within 1 ps
   of ``clk_buf``'s at every corner run.

Vref tie (``benches/vref_tie.py``)
   ``vref_tie`` is three transmission gates from the pin to ``vrefh``, ``vrefm`` and ``vrefl``, weighted
   to the PMOS because an NMOS with 0.5 V of gate drive hardly conducts at slow and cold (low gate 7 and
   0.8 um, middle 2.5 and 0.5 um, high 1.5 and 0.5 um). The bench measures the pin's capacitance at
   100 MHz with every select low, its leakage, each gate's on-resistance, and the settling of the idle
   receiver's pin (pad, termination off, wire, six slicers, the Vref ladder at code 8) from VDDQ to each
   Vref, to within 0.5 mV. The figures are from ``signoff sim`` runs of the schematic.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
        - slow and cold
      * - Pin capacitance, all selects low, worst (fF)
        - 8.50
        - 8.72
        - 8.40
        - 8.53
      * - Pin leakage, worst (nA)
        - 0.19
        - 0.76
        - 0.07
        - 0.00
      * - On-resistance h, m, l (kOhm)
        - 1.6, 1.6, 1.3
        - 2.3, 2.4, 2.2
        - 1.1, 1.1, 0.8
        - 2.1, 2.6, 4.8
      * - Settling of the receiver's pin to vrefh, vrefm, vrefl (ns)
        - 7.7, 9.0, 6.5
        - 10.8, 13.4, 10.2
        - 5.5, 6.7, 4.4
        - 9.6, 12.6, 14.4

   With the channel and the driver's pad and legs behind the pin (about 9 pF), tying ``vrefl`` from
   VDDQ pulls the tap by 165 to 203 mV, and the pin is still 3.1 to 6.1 mV off it 20 word clocks later.
   The search therefore waits 16 word clocks after each tie and ties the levels from high to low (see the
   design notes).

Strobe receiver (``benches/dqs_rx.py``)
   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Output with both pins at VDDQ (V)
        - 0.000
        - 0.000
        - 0.000
      * - Delay (ps)
        - 245
        - 325
        - 191
      * - Duty-cycle error (ps)
        - 5.1
        - 11.9
        - 4.4

Strobe delay line (``strobe_delay`` bench, steady state on a continuous 0.8 GHz strobe)
   The line is 17 cells of two RC stages each, with binary NMOS and PMOS gate loads. One code step is
   two load units. The fine cell and the last cell are ``dly_cell``, and the 16 coarse cells, which
   switch all 15 of their load units on one bit, are ``dly_coarse``, the same cell with its parallel
   loads and buffers merged. The bench builds the 128 delays from short chains and checks them against
   the whole line at codes 0, 63, 64, 85 and 127, within 1.0 ps.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Largest step (ps), row limit 20
        - 13.6
        - 15.7
        - 12.1
      * - Smallest step (ps)
        - 9.6
        - 11.0
        - 8.5
      * - Range (UI), row limit 0.6
        - 2.07
        - 2.38
        - 1.85
      * - Delay at code 0 (ps)
        - 2405
        - 3156
        - 1868
      * - Largest duty-cycle error at the output (ps)
        - 4.7
        - 5.3
        - 2.5

   The range at fast exceeds 1 UI plus the widest error-free window, so one complete window always lies
   inside it. The figures are from the CI run of commit 62e8f56 (``signoff run signoff/lane.toml``), on
   the schematic, all 128 codes at each corner. Before the coarse cells were merged (CI run of commit
   1533590) the line gave 13.7, 15.6 and 12.2 ps largest steps and the same ranges.

Channel (``channel/fit.py`` and ``tests/test_channel.py``)
   The channel is a controller package, 5 cm of 50 Ohm trace and a DRAM package, as an RLGC ladder of
   38 sections with skin branches in series and dielectric branches in shunt. It loses 4.00 dB at
   0.8 GHz between 50 Ohm ports (pads excluded), and 6.00 dB in its 6 dB version. The ladder's pulse in
   ngspice agrees with the inverse FFT of its S21 to 0.07 % in peak and 0.1 ps in delay.

   .. image:: plots/channel_loss.png

ZQ block
--------

The ZQ block (``cells/top/zq.sp``) holds two replica legs, the reference divider ``ref_div``, the
comparator input mux ``cmp_mux`` and the comparator ``zq_cmp``. Replica 1 pulls the ZQ pin up against
the external 240 Ohm to VSS, and replica 2 pulls ``ncal`` up at replica 1's code against its own
pull-down. While ``en`` and ``rep_pu`` are low, a NOR on VDDQ turns replica 1's pull-down on at code
15, so its pre-drivers leak less and the pin stays at VSS. The ZQ pin carries ``pad_esd``. At fast, hot
and low supply the block draws 2.174 uA from VDDQ with ``en``, ``rep_pu`` and ``rep_pd`` low (commit
5c89543, extracted leg), against the bench's own 1 uA, and at typical it draws 0.0188 uA
(commit 2123c4a, 0.0190 uA before the two changes). The figures in this section are from schematic development
runs of ``benches/zq.py`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - ``zq`` port
     - Function
   * - ``en``
     - Enables ``ref_div`` and ``zq_cmp`` (``zq_en``)
   * - ``rep_pu``
     - Pull-up input of both replica legs
   * - ``rep_pd``
     - Pull-down input of replica 2
   * - ``pcode0`` to ``pcode3``, ``ncode0`` to ``ncode3``
     - Replica codes (``rep_pcode``, ``rep_ncode``)
   * - ``node1``, ``node0``, ``target1``, ``target0``, ``swap``
     - Mux selects (``mux_node``, ``mux_target``, ``mux_swap``)
   * - ``clk``
     - Comparator clock (``cmp_clk``)
   * - ``zq``
     - ZQ pin
   * - ``pad``
     - DQ pad, sensed during level trim
   * - ``ncal``
     - Node between the replicas
   * - ``out``
     - Comparator decision (``cmp_out``)
   * - ``vdd``, ``vddq``, ``vss``
     - Supplies

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - ``cmp_mux`` port
     - Function
   * - ``node1``, ``node0``
     - Binary select of the sensed node: 0 ``zq``, 1 ``ncal``, 2 ``pad``, 3 none
   * - ``target1``, ``target0``
     - Binary select of the target: 0 ``t40``, 1 ``t50``, 2 ``t60``, 3 ``t80``
   * - ``swap``
     - 0 puts the node on ``inp`` and the target on ``inm``, 1 the reverse
   * - ``zq``, ``ncal``, ``pad``
     - Sensed nodes
   * - ``t80``, ``t60``, ``t50``, ``t40``
     - Taps of ``ref_div``
   * - ``inp``, ``inm``
     - Comparator inputs, loaded only by the comparator's gates and the switches
   * - ``vddq``, ``vss``
     - Supplies. The selects are decoded locally on VDDQ

Reference divider
   ``ref_div`` is a 20.9 kOhm string of equal 2 kOhm rppd units, with one short wide trim piece per
   segment and a power-down switch of two 160 um NMOS in series. Each tap sits above its level by half the mean code
   step of its own search, averaged over the three corners, so that every search ends on the nearest
   code.

   .. list-table::
      :header-rows: 1

      * - Tap
        - Level (VDDQ)
        - Shift (VDDQ)
        - Search, mean step at typical
      * - ``t40``
        - 0.4
        - +0.001726
        - termination code, 4.146 mV
      * - ``t50``
        - 0.5
        - +0.003251
        - ZQ pin p-code, 7.804 mV
      * - ``t60``
        - 0.6
        - +0.001075
        - pair p-code, 2.555 mV
      * - ``t80``
        - 0.8
        - +0.001028
        - quad p-code, 2.463 mV

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - ``t40`` (V, error against the shifted level)
        - 0.482082 (0.0022 %)
        - 0.458008 (0.0087 %)
        - 0.506199 (0.0047 %)
      * - ``t50`` (V)
        - 0.603911 (0.0016 %)
        - 0.573711
        - 0.634151 (0.0087 %)
      * - ``t60`` (V)
        - 0.721297 (0.0010 %)
        - 0.685254
        - 0.757369
      * - ``t80`` (V)
        - 0.961237 (0.0003 %)
        - 0.913178
        - 1.009312
      * - VDDQ current, enabled and disabled (uA)
        - 57.40, 0.0104
        - 49.14, 0.0314
        - 67.10, 0.0100

   Every tap is within 0.1 % of its shifted level at the three corners.
   The disabled currents in the table are those of an earlier cut of the block, before the stacked
   switch (see the ZQ block's power-down current above).

ZQ searches
   The searches run as transistor transients, with the codes stepped as the logic steps them. The
   p-code is the largest code that keeps the ZQ pin below ``t50``, and the n-code is the largest code
   that keeps ``ncal`` above ``t50``, plus one. The node's distance from VDDQ/2 at the kept code is given
   in parentheses. These runs used the first-cut leg. On the drawn leg the logic's ZQCL on the model
   found codes 7, 12 and 2 at typical, slow and fast in the CI run of commit 62e8f56 (see Calibration
   and training on the model), and the transistor searches at typical (``signoff sim
   signoff/dev/blocks.toml zq`` on commit dd52e75, extracted leg) kept p-code 7 and n-code 7, the same
   codes, with no probe error. They were not run again at slow and fast.

   .. list-table::
      :header-rows: 1

      * - Code
        - typical
        - slow
        - fast
      * - p-code
        - 7 (+0.20 mV)
        - 12 (-0.81 mV)
        - 3 (+3.43 mV)
      * - n-code
        - 6 (+3.77 mV)
        - 12 (+1.12 mV)
        - 3 (+3.73 mV)

Comparator
   ``zq_cmp`` has a complementary preamplifier (n and p input pairs with 40 uA tails, the n pair
   cascoded from VDD and the p pair folded through 4 x 4 um mirrors into 8 kOhm loads) ahead of a
   StrongARM latch. The latch outputs drive equal low-threshold inverters and a NOR set-reset latch,
   which holds the decision. The cascodes keep the latch's reset step on ``op`` and ``om`` away from the
   inputs. ``cmp_mux`` adds no capacitance to the inputs, and its select, swap and pad gates are sized
   for mid-rail at ss and -40 C, where both devices of a transmission gate are weak, so the inputs
   follow a 6 mV probe step within the ramps' 8 ns of settling and a target switch within a compare. The pad gate's off load on the DQ pad is
   about 12 fF.

   In the ZQ block bench one ``zq_cmp`` sits behind the real ``ref_div`` and ``cmp_mux`` and senses a pad
   ramp (120 Ohm, 200 fF) at each target in turn, with 10 settling decisions, 4 probes of +-10 mV, and a
   ramp from -16 to +16 mV in 1 mV steps, up and down, centred on the tap that the bench measured. The
   ramps decide every 20 ns. For the model's parameters the same deck runs bracketed ramps: 1 settling
   decision and the probes, one decision at -16 mV before which the tap is read as in the full ramps,
   then the same 1 mV steps up from -4 mV and down from 4 mV above the up ramp's flip (or from +16 mV),
   each ramp stopping two decisions past its last change. A ramp that changes within four decisions of
   its start begins again 4 mV further out. At typical, slow and slow and cold the offsets stay within
   0.004 mV of the previous bracketed ramps of commit e5bce01, which started at -16 mV, and the deck takes
   82 decisions instead of 168 (the deck alone on commit 33ffcfe, schematic). At fast the bracketed
   ramps stop on a timestep too small at the clock node, as those of commit e5bce01 did, and the full
   ramps stand in. The clock reaches the comparator through 50 Ohm, with Gear integration at steps of at
   most 0.1 ns. The bare comparator at 1.1 V takes each input through 2 kOhm with 1 pF.

   The block bench then probes each target at +-3 mV around the offset that its ramps measured in the
   same run, one decision per 80 ns (one compare of 8 word clocks at 100 MHz, the input changing 2 ns
   after the clock falls). Each target is visited twice, once from each side, with three decisions
   (+3, -3, +3 mV or the reverse), so each target has two probes right after a target switch and four
   right after an opposite decision. A wrong probe fails the bench.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Offset at ``t40``, ``t50``, ``t60``, ``t80`` (mV)
        - Wrong probes after a switch, after an opposite decision
        - Decision time (ns)
        - Power-down current on VDDQ (uA), bench exit code
      * - typical
        - -0.06, -0.09, -0.06, +0.49
        - 0, 0
        - 0.97
        - 0.019, 0
      * - slow
        - -0.08, -0.12, -0.09, +0.48
        - 0, 0
        - 1.34
        - 0.051, 0
      * - fast
        - -0.04, -0.06, -0.05, +0.49
        - 0, 0
        - 0.74
        - 0.023, 0
      * - sf
        - -0.06, -0.08, -0.06, +0.49
        - 0, 0
        - 0.90
        - 0.037, 0
      * - fs
        - +0.44, -0.09, -0.07, +0.49
        - 0, 0
        - 0.86
        - 0.018, 0
      * - slow and cold
        - -0.09, -0.50, -0.09, +0.49
        - 0, 0
        - 1.33
        - 0.001, 0
      * - fast, hot, low supply
        - -0.06, -0.07, -0.06, +0.48
        - 0, 0
        - 0.90
        - 2.174, 1
      * - ss, bcs passives
        - -0.05, -0.08, -0.05, +0.49
        - 0, 0
        - 1.47
        - 0.051, 0
      * - ff, wcs passives
        - -0.08, -0.10, -0.08, +0.49
        - 0, 0
        - 0.62
        - 0.023, 0

   The figures come from ``make sweep`` runs of the ``zq`` block bench on the circuits and benches of
   the CI run of commit 90aef4a (schematic with the extracted replica legs, no mismatch; the locked
   corners through ``signoff/dev/blocks.toml``, the others through ``signoff/dev/crossed.toml``, three
   runs at a time beside the release run). Each target has 2 probes after a switch and 4 after an
   opposite decision at every corner, and every probe decided right. The bench at fast, hot and low
   supply exits 1 on its power-down current alone, 2.174 uA against its own 1 uA check, which the
   pending list holds (``cross_zq_leakage``). The runs of commit e5bce01, before the stacked ``ref_div``
   switch and the parked replica pull-down, gave the same offsets and probes. The
   offset at ``t80`` carries about half a millivolt of numerical error (see the design notes). At the
   ramps' 20 ns a probe right after a switch of 0.1 to 0.4 VDDQ still decides wrongly, because the tap
   and the preamplifier need more than 8 ns to settle from it, so that probe is judged at the logic's
   compare period. By Pelgrom's rule, with A_VT of 3.9 mV um for NMOS and 2.2 mV um for PMOS from the
   kit's mismatch file and the input devices' areas, the offset is about 4.0 mV at three sigma at the
   top of the range and 3.6 mV at the bottom. This is arithmetic, not a simulation. Over mismatch
   samples, the calibration bench's own comparator runs found offsets of -6 to -13 mV in two samples at
   slow (development runs of the first cut), because they take in the whole path from the pad through
   ``cmp_mux``.

Crossed corners
   See the section Crossed corners below.

Real-number model
-----------------

The model (``model/``) is a SystemVerilog real-number model of the lane that ``plaq_ctrl`` is verified
against. It solves the pad's DC level by bisection over the legs' and termination's current tables,
including the channel's DC resistance, and uses the near-pad levels for RLM and the comparator and the
far-pad levels for the eye. The channel is a superposition of the normalised far-pad step response.
The DRAM side frames its decision words from the first decision after a strobe gap longer than 2 UI,
and returns each word with ``rx_valid`` for one clock at the first rising edge of ``clk`` after its
16th decision. The model reads its parameters from ``params.txt`` and fails on a missing, garbled,
unknown or repeated entry.

The ``calibration``, ``model`` and ``lane`` benches write ``params.txt`` from simulations of the blocks
at their own corner, so every corner has its own model. The step response and the strobe delays are
simulated at the codes that the model's calibration found, before training runs.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Group
     - Parameters
     - Made by, at the corner
   * - Legs
     - ``quad_pu_C``, ``quad_pd_C``, ``pair_pu_C``, ``pair_pd_C``
     - DC sweeps of the lane's six legs over the pad voltage grid, each leg on its own ammeter, with the
       base slice alone and with each trim slice added, on both sides. A code's current is the base
       state's plus each of its bits' slice current, because the slices are separate transistors, each
       with its own resistor, joined only at the pad (a unit test compares the sum with sweeps of whole
       codes in ngspice); the mean of the four quad legs and of the two pair legs
   * - Termination
     - ``term_C``
     - DC sweeps of the enabled ``rx_term``, its base slice alone and with each trim slice added, summed
       to every code as for the legs. The termination and the legs are listed in the order of the DC
       levels deck, so that a mismatch sample gives the model the same devices
   * - ZQ replicas
     - ``zq1_pu_C``, ``zq2_pu_C``, ``zq2_pd_C``
     - DC sweeps of the replica legs inside the ZQ block
   * - Taps
     - ``ref_t40`` to ``ref_t80``
     - Operating point of ``ref_div``
   * - Comparator offsets
     - ``zq_off_t40`` to ``zq_off_t80``
     - Ramps of one ``zq_cmp`` behind ``ref_div`` and ``cmp_mux`` at each target (see ZQ block)
   * - Vref taps
     - ``vref_h``, ``vref_m``, ``vref_l``
     - Operating points of ``vref_dac`` at all 16 codes
   * - Slicer offsets and decision delays
     - ``slicer_off_h``, ``slicer_off_m``, ``slicer_off_l``, ``slicer_delay_h_ps``, ``slicer_delay_ps``
       (middle), ``slicer_delay_l_ps``
     - Transients of the six slicers behind one clock buffer, bisecting the input level and the data
       edge's time at which each decision flips. Each of the model's slicers reads the channel at its
       own decision delay, the mean over rising and falling data
   * - Slicer first stages
     - ``slicer_tau_h_ps``, ``slicer_clamp_h_v``, ``slicer_read_h_ps``, and the same for ``m`` and ``l``
     - One transient deck of six slicers (``benches/slicer_lag.py``), each stepped to 35 mV past its
       level's Vref from far (VDDQ, or 0.45 V at the high Vref) and from 120 mV on the other side,
       bisected together on the lead for 7 rounds; the time constant and clamp are fitted to the two
       leads, and the read instant keeps the decision delay on the characterisation's ramps
   * - Step response
     - ``step_ps``, ``step``
     - Transient of the last serialiser stage of each plane through the legs, pad, 4 dB channel and far
       end, at the calibrated codes, for 12 UI after a fall from level 3 and after a rise 14 UI later.
       The rise is taken with the fall's continued shape removed, so it leaves a settled level 0, and
       the step is the mean of the two, continued to 48 UI by an exponential matched in value and slope
       to its last 2 UI
   * - Strobe delay
     - ``strobe_r_ps``, ``strobe_f_ps``
     - Transients of the whole strobe path, from the strobe transmitter through the channel, the
       strobe receiver, the delay line and the clock buffer to the slicer clocks, at delay codes 0, 63,
       64 and 127, interpolated linearly between them inside each half of the line. These are the
       delays of a settled toggle. After idle and the preamble the model moves each edge by the distance
       of the strobe differential's zero crossing from a settled toggle's, the differential being the
       step superposed on the strobe pins' pattern
   * - DC channel resistance
     - ``channel_ohm``
     - Operating point of the channel with 10 mA through it

The lane bench's beat timing fixes ``data_lat_ps`` (8750 ps) and ``strobe_lat_ps`` (2187.5 ps), and the
wake settle ``settle_ns`` is 20 ns. ``rext_ohm`` is 240 Ohm unless a logic bench case opens or shorts
the resistor.

Block characterisation
   The figures are from schematic development runs of the characterisation (``benches/characterise.py``)
   at each corner. The DC levels use the typical codes at every corner (p-codes 7, n-code 6, termination
   code 16), so they show the untrimmed spread, not the calibrated lane.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Figure
        - typical
        - slow
        - fast
      * - Leg pull-up, pull-down at VDDQ/2, code 0 (Ohm)
        - 292.5, 288.4
        - 331.0, 332.2
        - 259.9, 262.9
      * - Leg pull-up, pull-down at VDDQ/2, code 7 (Ohm)
        - 239.8, 236.4
        - 271.4, 272.4
        - 213.0, 215.5
      * - Leg pull-up, pull-down at VDDQ/2, code 15 (Ohm)
        - 199.0, 196.2
        - 225.2, 226.0
        - 176.8, 178.8
      * - Termination at VDDQ/2, codes 0, 16, 31 (Ohm)
        - 77.3, 60.1, 49.7
        - 87.6, 68.2, 56.4
        - 67.9, 52.8, 43.7
      * - Vref high range (V)
        - 0.9841 to 1.1281
        - 0.9342 to 1.0708
        - 1.0342 to 1.1856
      * - Vref middle range (V)
        - 0.7679 to 0.9120
        - 0.7292 to 0.8658
        - 0.8069 to 0.9584
      * - Vref low range (V)
        - 0.5518 to 0.6959
        - 0.5243 to 0.6609
        - 0.5797 to 0.7312
      * - Slicer offsets, high, middle, low, no mismatch (mV)
        - 1.05, 0.59, 0.00
        - 0.76, 0.18, 0.29
        - 1.46, 0.88, 0.12
      * - Effective sampling delay, ``clk`` slicers, rising data, high, middle, low (ps)
        - -1.3, 11.5, 57.3
        - 5.6, 29.2, 97.8
        - -3.5, 6.3, 34.5
      * - Effective sampling delay, ``clkb`` slicers, falling data, high, middle, low (ps)
        - -8.8, 8.7, 30.3
        - 2.5, 20.0, 41.2
        - -10.0, 4.7, 22.5
      * - Data launch, ck8 edge to the far pad's 50 % (ps)
        - 1053.4
        - 1303.3
        - 884.9
      * - Step 10 to 90 %, fall, rise (ps)
        - 1848, 1326
        - 1449, 1114
        - 2317, 1640
      * - Step at 12 UI, fall, rise
        - 0.959, 0.967
        - 0.963, 0.970
        - 0.955, 0.963
      * - Difference between rise and fall shapes
        - 0.060
        - 0.111
        - 0.067
      * - Odd launch minus even launch (ps)
        - -20.2
        - -23.7
        - -18.5
      * - Strobe delay, rise, fall, code 0 (ps)
        - 3947.8, 3936.8
        - 5143.4, 5120.8
        - 3131.6, 3128.6
      * - Strobe delay, rise, fall, code 64 (ps)
        - 4610.9, 4599.6
        - 5905.3, 5883.0
        - 3720.6, 3717.5
      * - Strobe delay, rise, fall, code 127 (ps)
        - 5263.1, 5252.2
        - 6654.3, 6633.5
        - 4300.3, 4297.7
      * - Strobe delay steps (ps)
        - 9.76 to 13.86
        - 11.21 to 15.82
        - 8.63 to 12.33
      * - Near-pad DC levels, 0 to 3 (mV)
        - 475.9, 725.0, 971.5, 1200.0
        - 453.2, 699.6, 939.5, 1140.0
        - 512.0, 768.7, 1020.4, 1260.0
      * - RLM at these levels
        - 0.893
        - 0.752
        - 0.922

   Even symbols (d0) leave on the rising ck8 edge and odd ones on the falling edge. The largest trim
   step in the DC levels run is 3.16 %, and the trim is monotonic. The strobe delays cover the whole
   strobe path (see the table above), so they are longer than the delay line's own figures under
   Blocks.

   .. list-table::
      :header-rows: 1

      * - CPU seconds
        - typical
        - slow
        - fast
      * - Leg I-V
        - 11.9
        - 13.5
        - 11.9
      * - Termination I-V
        - 2.2
        - 1.5
        - 2.1
      * - Vref levels
        - 4.4
        - 5.5
        - 5.0
      * - Slicer timing
        - 190
        - 161
        - 182
      * - Step response
        - 108
        - 113
        - 110
      * - Strobe delays, older composed form
        - 1308
        - no figure
        - 871
      * - DC levels
        - 24
        - 22
        - 19

Crossed corners
---------------

``make -j3 cross`` ran each block bench once at four corners that cross the locked ones (development
runs, schematic, outside CI): slow and cold (ss devices, 1.14 V, -40 C, wcs passives), fast and hot at
low supply (ff, 1.14 V, 105 C, bcs passives), and the passives against the devices (ss with bcs
passives at 1.14 V and 105 C, ff with wcs passives at 1.26 V and -40 C). The ``zq`` bench ran on commit
e5bce01 (the cascoded comparator behind the widened ``cmp_mux``, through ``make sweep``), the others on
commit 21af7c1 (the redesigned leg, with the Vref ladder's taps where they were before they moved),
except the slicer's row, which comes from ``signoff sim`` runs of the trimmed slicer's decision bench
(see Slicer under Blocks, with its trim figures). Every result is below, failures too. No row of the specification is judged at these corners; the
failures are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - slow, cold
     - fast, hot, low supply
     - ss, bcs passives
     - ff, wcs passives
   * - ``ser_plane``: bit errors in 96, ck8 to q (ps)
     - 0, 320
     - 0, 207
     - 0, 322
     - 0, 165
   * - ``tx_leg``: code nearest 240 Ohm, pull-up and pull-down
     - 11, 10
     - 4, 5
     - 5, 5
     - 10, 10
   * - ``pad_esd``: pad capacitance at 0.84 V (fF)
     - 212
     - 188
     - 188
     - 212
   * - ``rx_term``: code nearest 60 Ohm (of 0 to 31)
     - 23
     - 10
     - 13
     - 20
   * - ``vref_dac``: high ladder, code 0 to 15 (fraction of VDDQ)
     - 0.820 to 0.940
     - 0.820 to 0.940
     - 0.819 to 0.939
     - 0.821 to 0.941
   * - ``slicer_decisions`` on the trimmed slicer: wrong decisions in 180, worst clock to q (ps)
     - 0, 427.5
     - 0, 265.6
     - 0, 406.0
     - 0, 194.3
   * - ``dqs_rx``: delay, duty-cycle error (ps)
     - 373, 2.2
     - 299, 3.3
     - 395, 11.4
     - 254, 5.0
   * - ``strobe_delay``: range (UI), largest step (ps), monotonic
     - 2.23, 14.4, yes
     - 2.07, 14.2, yes
     - 2.25, 14.9, yes
     - 2.01, 13.2, yes
   * - ``zq``: p-code, n-code; comparator probes wrong; failures
     - 11, 11; 0 of 24; none
     - 4, 4; 0 of 24; the block draws 2.45 uA with its enable low (2.17 uA on commit 5c89543), against the bench's 1 uA
     - 5, 5; 0 of 24; none
     - 9, 9; 0 of 24; none

The first-cut slicer failed at slow and cold where its input common mode was low (0.50 V) or high
(1.08 and 1.15 V). The trimmed slicer in the table decides every probe there. The first-cut ZQ
comparator's +-10 mV probes decided wrongly 2 to 4 times at ``t40``, ``t50`` and ``t60`` at ss devices,
because its inputs settled through ``cmp_mux`` with 40 to 60 ns time constants there (see the design
notes). The comparator in the table decides all 24 of its +-3 mV probes at every corner (see Comparator
under ZQ block). The ZQ block's power-down current at fast, hot and low supply is not mended. With the
stacked ``ref_div`` switch and replica 1's pull-down parked it is 2.174 uA (``zq`` block bench on commit
5c89543, extracted leg), against the bench's 1 uA. The two replica legs draw about 1.9 uA of it through
their off output devices and pre-drivers, which no change outside ``tx_leg`` can turn further off (see
the design notes), and it stays in the pending list.

Skewed and crossed corners on the model, calibration and lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make -j3`` of the sweep's model, calibration and lane runs ran the ``model`` and ``calibration``
benches once at the two skewed corners (sf and fs devices at 1.2 V and 25 C with typical passives) and
at the four crossed corners above, and the ``lane`` bench once at slow and cold (ss devices, 1.14 V,
-40 C, wcs passives). These are development runs on commit e00a1e6, whose circuits and benches are
those of commit 41ba3df, outside CI, through ``signoff/dev/crossed.toml``, whose three benches are those
of the lane's configuration. They predate the cascoded ZQ comparator, the level trim's L0-relative
targets, the bench clock source with the resized ``clk_buf`` and the model's step and strobe changes, and
they have not been run again on the design of the CI run of commit 90aef4a, apart from the calibration
rows (see below) and the ZQ block bench (see Crossed corners). The slicer is the split-tail cell with 6 kOhm loads. Every bench simulated
the extracted leg with the rest of the lane on its schematic, and the model and the transistor lane
carried 127 PRBS-7 symbols. No row of the specification is judged at these corners. Every run exited
with code 0, and no bench reported a failure, a saturated offset or a raised flag. Each of the 374
ngspice operating points in these runs, the strobe path deck's included, converged at its first
dynamic gmin stepping, and none fell through to source stepping or the transient operating point.
Each run's whole log is kept in its own folder (``build/sweep/run.BENCH.CORNER``).

The lane ran at slow and cold alone because it is the slowest of these corners and the one where the
first-cut slicer missed decisions. In the table below the figures come from the model bench unless the
row names the calibration bench, with one column for each corner.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - sf
     - fs
     - slow, cold
     - fast, hot, low supply
     - ss, bcs passives
     - ff, wcs passives
   * - ``model``: codes from the logic, p, n, quad p, pair p, termination
     - 7, 7, 7, 7, 17
     - 7, 6, 6, 6, 17
     - 11, 10, 10, 10, 24
     - 4, 4, 3, 3, 11
     - 5, 5, 5, 5, 15
     - 10, 10, 10, 10, 22
   * - ``model``: codes from the logic, Vref h, m, l, delay, slip
     - 8, 8, 8, 44, 10
     - 8, 9, 8, 34, 10
     - 7, 9, 8, 63, 12
     - 8, 8, 8, 66, 10
     - 8, 8, 8, 23, 11
     - 8, 8, 8, 27, 9
   * - ``model``: timeout, range and training flags
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - ``model``: delay codes passing on the middle slicer (first sweep)
     - 25..54, 86..116
     - 18..46, 79..106
     - 0..18, 49..74, 107..127
     - 0..17, 49..78, 110..127
     - 10..34, 64..89, 122..127
     - 8..39, 71..102
   * - ``model``: delay codes passing on all three slicers (last sweep, burst from idle)
     - 35..54, 88..116
     - 24..45, 80..106
     - 0..18, 54..72, 106..127
     - 0..17, 56..77, 110..127
     - 14..33, 66..90, 120..127
     - 16..39, 73..101
   * - ``model``: Vref windows h, m, l (codes)
     - 4..12; 5..12; 7..9
     - 4..12; 5..13; 6..10
     - 4..11; 5..13; 6..10
     - 3..13; 5..12; 6..10
     - 4..13; 4..13; 6..10
     - 4..12; 5..12; 6..10
   * - ``model``: slicer decision delays from the characterisation, low, middle, high (ps)
     - -35.1, -52.6, -60.3
     - -46.5, -60.6, -66.4
     - -6.0, -28.0, -42.5
     - -65.1, -74.9, -74.8
     - -32.7, -48.3, -51.6
     - -51.4, -64.5, -72.3
   * - ``model``: worst miss of the slicer lag fit (ps)
     - 12.1
     - 7.2
     - 12.0
     - 7.0
     - 12.0
     - 11.7
   * - ``model``: symbol errors of the 127-symbol burst
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``model``: model's smallest eye (mV)
     - 88.7
     - 79.6
     - 78.8
     - 76.2
     - 77.6
     - 88.1
   * - ``model``: wake (word clocks)
     - 11
     - 11
     - 11
     - 11
     - 11
     - 11
   * - ``model``: CPU time (minutes), exit code
     - 9.2, 0
     - 9.6, 0
     - 9.5, 0
     - 9.0, 0
     - 9.1, 0
     - 9.6, 0
   * - ``calibration``: ZQ codes p, n after ZQCL, after ZQCS
     - 7, 7; 7, 7
     - 7, 6; 7, 6
     - 11, 10; 11, 10
     - 4, 4; 4, 4
     - 5, 5; 5, 5
     - 10, 10; 10, 10
   * - ``calibration``: ZQ comparator offsets at t40, t50, t60, t80 (mV)
     - -0.52, -0.55, -0.51, -0.39
     - -0.54, -0.57, -0.55, -0.43
     - -0.41, -3.83, -0.38, -0.38
     - -0.53, -0.57, -0.55, 0.09
     - -0.49, -0.48, -0.50, -0.40
     - -0.58, -0.61, -0.58, 0.08
   * - ``calibration``: ZQCL, ZQCS clocks; timeout, range flags
     - 77, 43; 0, 0
     - 77, 43; 0, 0
     - 77, 43; 0, 0
     - 77, 43; 0, 0
     - 77, 43; 0, 0
     - 77, 43; 0, 0
   * - ``calibration``: leg pull-up, pull-down at VDDQ/2 after ZQCS, six legs (Ohm)
     - 238.3, 238.9
     - 241.5, 244.2
     - 238.4, 241.7
     - 237.9, 241.1
     - 239.7, 237.8
     - 236.7, 237.1
   * - ``calibration``: termination code, quad and pair offsets (codes)
     - 17, 0, 0
     - 17, -1, 0
     - 24, -1, -1
     - 11, -1, 0
     - 15, 0, 0
     - 22, 0, 0
   * - ``calibration``: applied quad and pair p-codes, codes from the range end
     - 7 (7), 7 (7)
     - 6 (6), 7 (7)
     - 10 (10), 10 (10)
     - 3 (3), 4 (4)
     - 5 (5), 5 (5)
     - 10 (5), 10 (5)
   * - ``calibration``: pad levels with the trimmed codes (mV)
     - 480.9, 721.5, 961.4, 1200.0
     - 482.1, 723.1, 960.1, 1200.0
     - 457.2, 684.8, 912.7, 1140.0
     - 457.9, 687.1, 912.2, 1140.0
     - 456.3, 685.0, 913.5, 1140.0
     - 504.8, 756.9, 1008.8, 1260.0
   * - ``calibration``: RLM with the trimmed codes, with ZQ codes alone
     - 0.991, 0.991
     - 0.986, 0.984
     - 0.998, 0.979
     - 0.984, 0.982
     - 0.988, 0.988
     - 0.996, 0.996
   * - ``calibration``: model's levels against the transistor DC deck (largest difference, mV)
     - 0.001
     - 0.002
     - 0.001
     - 0.001
     - 0.002
     - 0.000
   * - ``calibration``: largest trim step (%), monotonic
     - 3.19, yes
     - 3.19, yes
     - 3.19, yes
     - 3.19, yes
     - 3.19, yes
     - 3.19, yes
   * - ``calibration``: CPU time (minutes), exit code
     - 1.7, 0
     - 1.6, 0
     - 1.9, 0
     - 1.9, 0
     - 1.9, 0
     - 1.8, 0

The calibration rows come from development ``signoff sim`` runs of the calibration bench on commit
0e1fae7 (``signoff/dev/crossed.toml``, extracted leg, nominal), whose level trim aims L1 and L2 from L0.
The model rows, and the model's quad and pair codes in its first row, are still those of the run on
commit 3c792eb, whose trim rounded the mean of each level's two searches. The ZQ codes follow the
leg's resistance from p-code 4 at fast, hot and low supply to 11 at slow and cold, and at the ZQ codes
every leg reads 236.7 to 244.2 Ohm at VDDQ/2. ZQCS kept the ZQCL codes at every corner. The trimmed
RLM is at or above the RLM with the ZQ codes alone at every corner. At slow and cold the level trim
takes one code off both groups, which lifts RLM from 0.979 to 0.998. At fs and at fast, hot and low
supply it takes one code off the quad and leaves the pair, whose target lies halfway between the ZQ
code and the one below, so RLM rises from 0.984 and 0.982 to 0.986 and 0.984. The first-cut trim took
the pair down as well there and reached 0.993 and 0.994, by the same rounding that lowered RLM at slow.
At slow and cold the first-cut comparator's offset read at t50 was -3.83 mV against -0.38 to
-0.41 mV at its other taps, because its inputs had not settled through ``cmp_mux`` (see the design
notes). With the cascoded comparator behind the widened mux (the calibration bench at slow and cold on
commit e5bce01) the offsets read -0.09, -0.50, -0.09 and +0.49 mV.

Training on the trimmed slicer ends with a sweep of the delay judged on all three slicers, on a burst
that starts from idle with a level 0, and keeps the centre of that window. That window lies inside the
first sweep's run at every corner but ss with bcs passives, where it reaches one code further, and is 5
to 10 codes narrower, 4 to 10 of them on the early side. At slow and cold and at fast, hot and low supply, where the passing run that starts at
code 0 is cut by the range end, training kept the centre of the next run.

The transistor lane at slow and cold is below, from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, cold
   * - Codes from the logic: p, n, quad p, pair p, termination
     - 11, 10, 10, 10, 24
   * - Codes from the logic: Vref h, m, l, delay, slip
     - 7, 9, 8, 63, 12
   * - Slicer trim codes from the logic: rh, rm, rl, fh, fm, fl
     - 15, 14, 14, 15, 14, 14
   * - Symbol errors at the trained alignment, of symbols compared, and the model's
     - 0 of 127, 0
   * - Free-search latency against the trained one (symbols), its errors
     - 0, 0
   * - Eye heights, low, middle, high (mV)
     - 82.9, 98.0, 101.7
   * - Eye widths, low, middle, high (UI)
     - 0.451, 0.570, 0.523
   * - Eye centres at the decision instants, low, middle, high (mV)
     - 638.3, 807.9, 981.6
   * - Slicer decision delays, low, middle, high (ps)
     - -6.0, -28.0, -42.5
   * - Shift of the decision instants that would centre the eyes (ps)
     - 40
   * - Energy per bit, all current from VDD and VDDQ (pJ)
     - 7.17
   * - Model's smallest eye (mV), and its error against the lane (%)
     - 78.8, 4.94
   * - Budget eye after 10 mV of assumed supply noise and the delay step (mV)
     - 67.0
   * - CPU time of the bench, of which characterisation and the model (minutes); exit code
     - 19.9, 9.6; 0

The lane carried the 127 symbols at slow and cold with no error, and its smallest eye of 82.9 mV is
larger than the 76.4 mV that the first-cut slicer's lane gave there on commit 3c792eb. The model's
smallest eye is 4.94 % below the lane's. The slicer's decision probes at this corner found no wrong
decision of 180 on this slicer (see Slicer under Blocks).

The sweep took 19.2 minutes on the wall on 8 cores, three runs at a time, beside one other job of at
most two cores. Each model bench took 9.0 to 9.6 CPU minutes and each calibration bench 1.5 to 1.7,
against 17.8 to 19.7 and 7.5 to 8.2 in the sweep of commit 3c792eb, which ran at a load average of up
to 18. The lane bench took 19.9 CPU minutes, of which 9.6 went to the characterisation and the model.

Planted faults
--------------

Four slips that a designer could make are planted by ``signoff run`` in a copy of the project, each
as a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug, and each must
turn a passing row into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Fault
     - Slip
     - Caught by
   * - ``logic_pull_down_result`` (logic)
     - The ZQ pull-down search keeps its result without the step of one code that its opposite sense needs
     - ``logic_bench``: 2 failures of the logic bench (CI run of commit ae30c9e)
   * - ``ref_div_short_unit`` (circuit, moves a row of the model)
     - One unit of the ZQ reference divider's bottom string drawn 3.5 um long in place of 7.5 um, so every
       tap sits low and ZQCL calibrates the legs weak
     - ``leg_pull_up``: 257.97 to 267.63 Ohm at the three corners (CI run of commit ae30c9e)
   * - ``dly_cell_bit3_on_bit2`` (circuit)
     - The delay cell's bit 3 loads on its middle node wired to bit 2's control pins, as a copy of bit 2's
       lines with only the sizes changed would leave them, so a fine code step can move the line by three
       unit steps and backwards
     - ``strobe_delay_step``: 31.95 to 39.91 ps over the three corners, 39.91 at slow (CI run of commit
       ae30c9e)
   * - ``leg_slice4_resistor_width`` (layout, ``signoff/leg.toml``)
     - Slice 4's resistor drawn at slice 2's width in the layout script
     - ``lvs:tx_leg``: LVS refuses slice 4's width (CI run of commit ae30c9e)

In ``signoff sim`` runs of the ``strobe_delay`` bench on a patched copy of commit 66b3470, the delay
fault took the largest step to 35.5, 39.9 and 32.0 ps at typical, slow and fast, against 13.6, 15.7 and
12.1 ps on the clean copy and a limit of 20 ps, with a backward step of 28.8 to 37.7 ps from fine code 3
to 4. The range stayed at 1.85 to 2.38 UI, because the total load is unchanged.

Bench CPU time
--------------

Each command bench runs once a corner. The leg rows' mismatch samples run the calibration bench eight
more times at typical, the slicer offset row runs its bench in ten mismatch samples at typical, and each
planted fault reruns its row's bench at every corner of the row. The figures below are the CPU time that
each bench printed in the clean-clone CI run of commit 90aef4a, with the other benches beside it, unless
the last column says otherwise.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time (minutes)
     - Run
   * - ``lane``
     - 20.5 (typical), 21.7 (slow), 22.6 (fast), of which 8.0, 8.1 and 8.4 for the characterisation and
       the model
     - CI run of commit 90aef4a
   * - ``lane_6db``
     - 20.6 (typical), 20.9 (slow), 22.1 (fast), of which 7.9, 7.5 and 8.2 for the characterisation and
       the model
     - CI run of commit 90aef4a
   * - ``model``
     - 8.0 (typical), 8.5 (slow), 9.4 (fast)
     - CI run of commit 90aef4a
   * - ``calibration``
     - 1.4 (typical), 1.4 (slow), 1.2 (fast), 1.2 to 1.5 a mismatch sample
     - CI run of commit 90aef4a
   * - ``strobe_delay``
     - 1.5 (typical), 1.4 (slow), 1.2 (fast)
     - CI run of commit 90aef4a
   * - ``slicer``
     - 1.4 to 2.0 a mismatch sample
     - CI run of commit 90aef4a
   * - ``flow``
     - 14.7 on eight threads
     - CI run of commit 90aef4a
   * - ``logic``
     - 0.55 with its Verilator build, against 5.5 in Icarus on commit e00a1e6
     - ``signoff sim`` development runs on commits 68d28fc and e00a1e6
   * - ``reset``
     - under 0.1
     - ``signoff sim``
   * - ``leg`` in ``signoff/leg.toml``, with DRC, LVS and extraction
     - about 1 for the whole configuration
     - development run on commit e017cd7
   * - ``ser_plane``, ``clk_buf``, ``oe_split``, ``tx_half`` and ``zq`` in ``signoff/dev/blocks.toml``
     - 5 to 7, 0.12, 0.5, 6.2 to 7.1 and 4.0 to 4.5 at any corner
     - ``signoff sim`` development runs on commits 1593baa, 4eaa7e5 and e5bce01, outside CI
   * - Other block benches in ``signoff/dev/blocks.toml``
     - vref_dac 4.1, slicer_decisions 2.5 to 3.0 and slicer_trim 3.5 to 4.6 at any corner and
       slicer_overdrive 18.5 to 23.9 a corner, all three on the 12 kOhm slicer (the runs on 6 kOhm loads did
       not record it), dqs_rx 0.8, tx_leg 0.7, rx_term 0.1, pad_esd under 0.1 (typical); the CPU time of
       ``vref_tie`` was not recorded
     - ``signoff sim``, outside CI, on an earlier machine
   * - ``make sweep``: ``model``, ``calibration`` a corner; ``lane`` at slow and cold
     - 9.0 to 9.6; 1.5 to 1.7; 19.9
     - development run on commit e00a1e6, outside CI, three runs at a time

The whole CI run of commit 90aef4a (``bash .ci/run`` on a clean clone, empty HOME, CI=true, on 8 cores)
exited 0 after 30.9 minutes on the wall and 216.8 CPU minutes of user time. The unit tests took 8.0
minutes beside signoff, the spec stage 27.6 minutes, the planted faults 2.5 and ``signoff/leg.toml``
under half a minute. The 60-minute wall target is met, and the 180 CPU-minute aim is missed (see
``lane_cpu`` in the pending list). The run before it, of commit 1593baa, whose only change in a bench is
the strobe path deck's shunt, took 26.1 and 181.2 minutes, with every bench's CPU time 8 to 10 % lower
and its typical 6 dB lane stopped before its transient (design notes, Strobe path operating point at
slow and cold), about 11 CPU minutes short. The same decks therefore cost 8 to 10 % more or less from
one run to the next on this machine, and the design's CI costs about 190 to 217 CPU minutes. The CI run
of commit 68d28fc took 31.1 and 207.4 minutes.

The CI run of commit 41ba3df took 53.0 minutes and 382.3 CPU minutes on the machine of an earlier
session, and the same decks run about twice as fast on this one: the typical lane bench of commit
e00a1e6, which still ran the model in Icarus, took 17.6 CPU minutes alone here, while the benches of
the CI run of commit 51fa1cd printed 36 to 42. Most of the fall between the two CI runs is therefore
the machine's. The model runs in Verilator since commit 7d4f1c6 (design notes, Model runs in
Verilator), which cuts the logic bench from 331 to 33 CPU seconds and each model sequence by about a
minute, an estimated 16 CPU minutes a CI run. CPU times of different sessions are compared only with
that caution.
