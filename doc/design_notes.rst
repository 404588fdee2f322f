Design notes
============

Each note is a failure met while the first cut was built, with its cause and the fix. All runs are
schematic simulations in ngspice with the kit's models. The figures in a note come from development runs
of the block bench of that section (``benches/``, or ``benches/lane.py`` for the lane), at the typical
corner unless the note names another. They are not kept as CI results, and the lane figures that CI
reproduces are in the README and the datasheet.

Serialiser
----------

Pattern-dependent mux edges
   With a clocked-inverter output mux in ``ser_mux2``, the output edge moved by 11 ps with the data
   pattern, and falling edges were 22 ps slower than rising ones. The floating node of the clocked stack
   kept the previous data's charge. The select is now two pass gates and a two-inverter driver, which
   leaves about 1.5 ps of pattern shift.

Clock buffer skew
   The first ``clk_buf`` had 13.5 ps between the true output falling and the complement rising, because
   the pass-gate arm passed falling edges faster than the inverter arm pulled up. The split inverter and
   pass gate were resized and the cross-coupled pair strengthened, which held the skew to 2.2 ps at
   every corner. The buffer was resized again for its duty cycle (Even and odd UIs at the driver pad),
   and its skew behind ``ser_plane``'s load is now at most 2.5 ps at the locked corners and 4.0 ps at the
   crossed ones.

Divider lag too large
   With each divided clock 350 ps behind the faster one at the slow corner, the last stage missed setup
   and the word slipped by two UIs. The window is about 300 ps at slow, and the lane bench uses 100 ps.

Even and odd UIs at the driver pad
   In the CI run of commit 68d28fc the pad held every symbol launched on ck8's rising edge for 610.6,
   605.4 and 616.2 ps at typical, slow and fast, and every other symbol for the rest of the 1250 ps
   period. The fast lane's burst starts in an odd slot, which made its alternation look reversed when
   counted from the burst. The ``tx_half`` block bench (``benches/tx_half.py``, schematic with the
   extracted leg, on the circuits of commit 8a2247f) drives the transmitter half on the channel with the
   lane's clocks and data and times the UI after each ck8 edge at every stage:

   .. list-table::
      :header-rows: 1

      * - Stage (UI after ck8's rising edge, ps)
        - typical
        - slow
        - fast
      * - ck8 at the clock pin, kit ``sg13g2_buf_4`` from a 50 % pulse
        - 616.3
        - 611.6
        - 617.0
      * - ``clk_buf`` true output, high time
        - 613.7
        - 607.4
        - 615.7
      * - ``clk_buf`` complement output, low time
        - 606.3
        - 601.0
        - 612.4
      * - ``ser_mux2`` output
        - 610.8
        - 605.6
        - 614.7
      * - Driver pad
        - 609.6
        - 604.2
        - 613.7

   The kit buffer that stood for the clock source rose slower than it fell and took 8.0 to 13.4 ps off
   the high phase. ``clk_buf`` took a further 2 to 6 ps, mostly on its complement output, and
   ``oe_split``, the pre-drivers and the legs moved the UI by less than 1.5 ps. The bench clocks are now
   a 50 % pulse with 50 ps edges behind 100 Ohm, as a clock source that holds its duty cycle at its pin
   (commit 523440a). With that source the lane (development runs of commit 523440a, extracted leg, 127
   symbols) read 638.8, 642.1 and 635.2 ps after ck8's rising edge at typical, slow and fast, and 611.4,
   608.1 and 615.0 ps after its falling edge. The smallest eyes of the rising and the falling edge were
   90.0 and 104.9 mV at typical, 86.2 and 92.6 mV at slow, and 94.4 and 117.4 mV at fast. The typical run
   of ``tx_half`` on the same commit read 625.1 ps at the clock pin, 638.4 ps high on ``clk_buf``'s true
   output, 633.6 ps low on its complement, and 636.8 ps at the pad, so ``clk_buf`` set the error.

   The trip points of ``clk_buf`` were not the cause. Driven alone from the bench clock source and loaded
   as ck8 in ``ser_plane`` (the deck that became ``benches/clk_buf.py``, schematic), its true output's high
   time was 13.6, 13.3 and 13.1 ps longer than the input's for 30, 50 and 60 ps edges at typical, so its
   error hardly moves with the input edge time. The difference behind the kit buffer (-3 and -10 ps) is
   therefore put down to that buffer's unequal rising and falling edges. The cause was unequal rise and
   fall delays in both arms. The split inverter's 1.3 um PMOS against its 0.9 um NMOS raised ``inb``
   9.3 ps later than it dropped it (55.3 against 46.0 ps from the input's crossing at typical), and the
   true driver, pulling down from that slow edge, added 3.9 ps. On the complement arm the pass gate
   passed the falling edge 2.9 ps later than the rising one, and the driver's rise behind it added 6.2 ps.

   The first attempt (commit f625cbd) equalises each arm's rise and fall. The split PMOS is 1.9 um and
   the drivers' NMOS 2.4 um. The pass gate grows to 0.72 and 1.8 um and the aligning pair to 0.84 and
   0.56 um, which brings the complement arm back within 1 ps of the true arm (it had been 3 to 4 ps
   later with the new split inverter alone). ``oe_split`` takes the same split stage, with its NMOS
   0.1 um wider as before, and the same drivers. The ``tx_half`` runs of commit f625cbd (schematic with
   the extracted leg) read:

   .. list-table::
      :header-rows: 1

      * - Stage (UI after ck8's rising edge, ps)
        - typical
        - slow
        - fast
      * - ck8 at the clock pin, 50 % pulse behind 100 Ohm
        - 625.0
        - 625.1
        - 625.1
      * - ``clk_buf`` true output, high time
        - 624.7
        - 624.0
        - 622.6
      * - ``clk_buf`` complement output, low time
        - 622.9
        - 624.3
        - 622.6
      * - ``ser_mux2`` output
        - 624.1
        - 625.0
        - 623.5
      * - Quad's base gates
        - 624.1 to 624.2
        - 625.0 to 625.1
        - 623.7
      * - Driver pad
        - 623.3
        - 623.8
        - 623.0

   The lane runs of commit 7352818 (the same circuits, extracted leg, 127 symbols) read all 127 symbols
   at typical and slow, with the pad's UIs at 621.7 and 628.4 ps and at 622.0 and 628.2 ps, eyes of 82.8
   and 83.6 mV by 0.491 and 0.458 UI, and a model error of 2.6 and 4.6 %. The lane at fast stopped in
   its ZQ comparator characterisation, which does not contain ``clk_buf`` (see Lane at fast stopped in
   the ZQ characterisation). The attempt still failed, because the 2.4 um NMOS is too weak for the heavy
   load that ``oe_split``'s bench gives both splitters (20 fF and the quad's four extracted legs). There
   ``clk_buf``'s ``pu`` to ``pd`` skew rose from 6.9 to 10.9 ps at slow and from 9.4 to 11.8 ps at slow and
   cold, and ``oe_split`` missed its 10 ps skew and its 3 ps delay match to ``clk_buf`` at both corners.
   ``clk_buf`` drives the strobe legs' splitters in ``tx_half`` with that load.

   The second attempt (commit 4eaa7e5) keeps the drivers at 4.48 and 2.96 um and the aligning pair and
   pass PMOS as they were, and balances the split stage alone into them: the split PMOS is 1.7 um and the
   pass NMOS 0.72 um. ``oe_split`` follows with 1.7 um and 0.8 um. Behind ``ser_plane``'s load the
   outputs then keep the input's high time within 3.0 ps at the locked corners and 5.4 ps at the crossed
   ones (datasheet, Clock buffer), and ``oe_split`` meets every target again at slow (skew 7.6 ps, delay
   match 2.9 ps). Before the resizing its bench read a delay match of 1.65, 2.51, 1.25 and 2.42 ps and a
   ``pu`` to ``pd`` skew of 5.3, 6.9, 3.1 and 9.7 ps at typical, slow, fast and slow and cold, with both
   legs' base gates on together for 26.1, 36.7, 15.8 and 38.8 ps. The lane and ``tx_half`` figures of
   this attempt are in the datasheet (Duty cycle at the driver pad), and they meet the 10 ps target at
   every corner that ran.

   The buffer now keeps the duty cycle of an input whose rising and falling edges are equal. With
   unequal edges every buffer's delay follows its input's slope, and a deck built like the block bench
   (schematic, typical, commit 4eaa7e5) moved the true output's high time by -6.8 ps with 60 ps rising
   and 30 ps falling edges and by +7.9 ps the other way round, as much as the first cut moved around its
   own +13 ps. Behind the kit's ``sg13g2_buf_4``, which rises slower than it falls, the buffer takes
   8.9 and 10.2 ps off the high phase at typical and 12 to 13 ps at slow, where the first cut added 4.5
   and -1.2 ps. The ``ser_plane`` bench, which still drives its clocks through that kit buffer, therefore
   read a larger duty-cycle error of its last stage, 18.8, 27.7 and 14.5 ps at typical, slow and fast
   (development runs of commit 4eaa7e5), against 5.7, 9.4 and 5.2 ps with the first cut. The lane's clock
   source has equal edges, so the lane is not affected. The ``ser_plane`` bench now takes its clocks from
   the same source as the lane, and its last stage's duty-cycle error is 0.3, 0.6 and 0.6 ps (datasheet,
   Serialiser plane).

Driver
------

Trim range not covered
   With the leg transistors at about 0.2 V at VDDQ/2, the pull-down needed code 15 at the slow corner,
   because the NMOS gets about 1.6 times weaker from typical to slow. The transistors were widened to
   carry 0.14 V, which leaves two spare codes at each end.

Long resistors spread too much
   A 0.5 x 10 um rppd moves +11 % and -10 % from typical to the slow and fast corners, which would need
   4.6 % trim steps. The kit's model keeps the contact resistance out of the sheet corner, so each slice
   resistor is a chain of 0.5 um pieces, which moves only about 5 %. This relies on the model's
   uncornered contact resistance, which is a risk to check against silicon data.

Falling pad edge late
   With an inverter and NOR on the n-side pre-driver, the pull-down gate rose slowly through the NOR's
   series PMOS, and the pull-up gate stayed on 100 ps into the fall. The n-side is now inverter,
   inverter, NAND, inverter, with skewed sizes, and the rise and fall delays differ by 12 ps.

Middle levels high at the ZQ codes
   With 0.14 V on each transistor at VDDQ/2, the leg's resistance moved 30 % (pull-down) and 13 %
   (pull-up) over the pad's range at slow, so with the ZQ codes alone both middle levels sat high (11 and
   24 mV at slow, with an ideal 60 Ohm termination in the leg bench) and the level trim needed 5, 10 and
   3 codes towards code 0 at typical, slow and fast (design review finding 21). Its offsets ran into the
   four-bit register at slow and to code 0 at fast. The transistor's error term grows with the square of
   its share of the leg's voltage, so every output transistor was made three times wider (0.04 V at
   VDDQ/2), its gate drivers twice and their buffers 1.5 times, and each slice resistor got four more
   0.5 um pieces. The leg bench's ``pu_ohm_spread_pct`` and ``pd_ohm_spread_pct`` fell to 0.75 and 1.14
   at slow, the middle levels sit within 0.6 mV of their targets at every corner, and the ZQ codes
   moved to 5, 7 and 10 at fast, typical and slow, five codes from either end. Development runs of the
   leg bench (``make tx_leg``) at the three corners, schematic; a 1.5 times and a 2 times width, tried
   first, left 8.8 % and 3.2 % spread at slow and ZQ codes 4 and 6 at fast.

Trim range sized on the model's contact resistance
   The chains of 0.5 um pieces kept the leg's corner spread near 5 % only because the kit's model leaves
   the rppd end resistance out of the sheet corner, which silicon does not promise (design review
   finding 17), and they put 220 resistors in every leg. Each slice resistor is now one piece 16.5 um
   long, whose ends are 1.6 % of it, so the leg moves with the sheet (+11 % and -11 % at slow and fast)
   and the trim range was set for that. With the 32-unit base the ZQ codes land at 2, 7 and 12 at fast,
   typical and slow. Code 1 is still 4.0 % above 240 Ohm at fast and code 14 3.8 % below it at slow,
   after the 0.16 % that the ends would add if they moved with the sheet, and no step exceeds 3.2 %. A
   first try at 17 um put slow at code 13.3, with one code left above it. Development runs of the leg
   bench (``make tx_leg``) at the three corners, schematic.

Slow DC bench
   Thirty-two legs in one deck needed gmin stepping and took 5.5 minutes. The bench now steps the codes of
   one leg with ``alter`` in a control loop, about 3 s a corner.

Output enable slower than the splitter
   The first ``oe_split`` had a 1.5 times wider inner PMOS and a three times wider rail PMOS than
   ``clk_buf``'s drivers, behind ``clk_buf``'s front end. At typical it was 12 to 18 ps slower than
   ``clk_buf``, and its outputs stood above VDD/2 together for 10.7 ps, because the wider inner PMOS
   loaded the split nodes by a third. The inner PMOS went back to ``clk_buf``'s width, the rail PMOS to
   7.5 times, and the split and pass NMOS a tenth wider, which leaves 1.65 ps (``oe_split`` block bench,
   typical). Note that ``clk_buf`` does not keep its outputs apart either: they cross at 53 to 56 % of
   VDD, so both stand above VDD/2 for 3 to 9 ps on every edge. The bench holds ``oe_split``'s overlap to
   ``clk_buf``'s own within 1 ps.

Slow disable
   With a minimum ``oeb`` inverter, the disable took 740 ps at slow, because it turns about 80 fF of
   stack gates, and ``pd`` still stood at 10.7 % of VDD 1 ns after ``oe`` fell. The inverter was
   doubled, and the disable takes 458 ps at slow.

Leg layout and extraction
-------------------------

The notes below were met while ``layout/tx_leg.py`` was written and ``signoff run signoff/leg.toml`` was
brought to a pass (DRC, LVS and the ``leg_trimmed`` row on the extracted netlist).

Split nets from drivers drawn at the origin
   The driver rows were built at x = 0 and then moved, so the drain spines landed at the cell's own
   positions and LVS reported split nets. The geometry is now built at each column's own x.

Metal1 area and via rules
   Gate contact pads and the via pads on short strips broke the Metal1 minimum area (M1.d, 0.09 um2), via
   arrays larger than 3 x 3 broke the wider via spacing (V1.b1, V2.b1), and narrower pads on the gate
   links left 0.16 um notches (M1.b). Gate pads are 0.42 um wide, via pads 0.29 x 0.32 um, arrays are on
   a 0.48 um pitch, and links are as wide as their pads.

Deck vectors lost between operating points
   Each ``op`` in ngspice opens a new plot and hides the earlier vectors, so the first leg deck lost
   every code but the last. The deck now makes its vectors in the const plot before the first ``op`` and
   reads the supply as ``@vdd[dc]``.

Layout fault opened the slice instead of resizing it
   The first planted fault narrowed a resistor so far that no drain strip lay over its head, which opened
   the slice. The spines now fall back to the nearest strip, with a Metal2 bar along the resistor's head,
   so any width connects and the fault is a wrong size, as intended.

Layout fault missed without a rebuild
   signoff applies a fault's patch to a copy of the project, where the clean script's GDS already lay,
   so LVS passed and the fault was missed. The fault's ``build`` key now draws the layout again in the
   copy (``make -B layout``), and LVS refuses it.

Extracted leg six times the devices
   Magic writes every finger as its own device, so the extracted leg held 442 transistors against the
   schematic's 68. Every lane deck holds four legs (the quad, the pair and the two strobe pairs, with
   ``m``), which would have added about 1,500 transistors to a lane of about 2,100.
   ``layout/merge_fingers.py`` joins fingers that share model, gate, bulk, length, width and the
   drain-source pair in either order, adds their junction areas and perimeters, and keeps every
   capacitor, and the lane configuration simulates that netlist (``extracted`` in ``signoff/lane.toml``).
   signoff still draws, checks and extracts the leg from its GDS.

Resistor bodies extracted as floating nodes
   Magic extracts each rppd body as its own node, tied off through 1e15 Ohm, with about 28 fF on each
   base slice. That capacitance reaches neither the pad nor the slice nets, which is right, because the
   kit's rppd model already holds the body's capacitance to its third terminal.

Receiver
--------

Slicer kickback on the data pin
   With clocked tails, the slicer drew fresh channel charge from the pin at every clock edge and kicked
   the 60 Ohm, 200 fF pad by -14 mV, so 5 mV decisions near 0.84 V and above failed. Static long-channel
   tails hold the channel charge across the edge, and the kick fell to about -3.5 mV.

Slicer hysteresis
   The NAND latch loaded the StrongARM outputs unequally depending on its stored state, which acted as
   hysteresis and held the previous decision. Inverters now sit between the StrongARM and the latch.

Stalled first stage
   Cross-coupled hold pairs on the current-limited first stage parked both nodes near 0.4 V for more
   than 200 ps. They were removed.

Slow slicer regeneration
   The first-cut slicer decides every case from 0.50 to 1.15 V at every corner, but its clock-to-q is
   531 ps at typical and 775 ps at slow, more than half a strobe period. Its StrongARM second stage
   regenerates with its outputs near 0.6 V, where a 1 um NMOS carries only about 24 uA, so the time
   constant is about 32 ps. A second pass tried a complementary double-tail latch and a complementary
   StrongARM. Both were faster on a stiff input (about 210 ps at typical) but decided 5 mV wrongly on
   the real 200 fF pin, because their clocked tails kicked it by 9 to 23 mV, and delayed-clock dummies
   did not cancel the kick. The first cut stays. The lane reads the slicers 0.9 of a strobe period after
   each edge, before the next decision of the same slicers. A continuous-time complementary preamplifier
   with static tails ahead of a StrongARM at a fixed common mode is the next step, because the pin then
   never sees a switching device.

Slicer offset over mismatch
   The slicer offset bench (``benches/slicer_offset.py``, 10 fixed-seed mismatch samples at typical)
   found the slicer far outside its row: the worst of the three slicers in a sample reached -48.3 to
   +50.8 mV at three sigma, against +-20 mV. The 1.08 V slicer has 15.8 mV sigma, the 0.84 V one 7.6 mV
   and the 0.60 V one 5.7 mV. At high common mode the n-side pair decides alone, and the
   minimum-length devices behind it (thyristors and StrongARM stage) may add to its own mismatch, which
   is not yet separated. Without mismatch the offsets are under 1.3 mV at every corner.

   Three changes were tried in development runs of the offset bench (10 samples at typical, commit
   dd52e75 with the slicer changed). Thyristor and StrongARM input devices at 4 times their area brought
   the 1.08 V slicer's sigma to 6.6 mV and the row to -19.6 to +26.3 mV, and at 9 times to 5.5 mV and
   -19.1 to +24.2 mV, so those devices dominated at high common mode and the input pairs now set the
   rest. With the 9 times devices and input pairs twice as long the row was met at -15.2 to +19.5 mV,
   but the slicer decision bench then gave 32 wrong decisions in 60 at slow and 7 at fast, and 615 ps
   clock to q at typical against 531 ps, so none of the three was kept. The slicer needs a new input
   stage, a preamplifier or an offset trim, and the row stays in the pending list.

Offset bench too coarse or too slow
   With a 20 ps step cap at the default tolerance, one sample's 1.08 V trip point was 1.2 mV off a 5 ps
   run, and a 30 ps cap made decisions chatter over 1.5 mV. The bench runs at reltol 1e-4 with a 20 ps
   cap, which agrees with the 5 ps run within 0.01 mV. A single +-40 mV ramp at 0.5 mV steps took 65 to
   107 CPU seconds and still did not reach three sigma at 1.08 V, so the bench sweeps +-100 mV in 5 mV
   steps and then, in the same ngspice session (which keeps every device's mismatch), ramps +-10 mV up
   and down at 0.5 mV around each slicer's coarse trip, in about 57 CPU seconds a sample.

Offset bench stopped on a metastable decision
   At slow, one sample's decision on a 0.72 mV input left q and qb near mid-rail for a whole period, and
   the bench stopped. An undecided edge is now accepted only between the last decision on one side of
   the trip and the first on the other, and anywhere else it fails the run.

Trimmed slicer slow out of a long overdrive
   In a development run of the lane at fast (``signoff sim`` on commit 9616d3c's slicer, extracted leg)
   the lane misread burst symbol 0, the first level-0 symbol after idle, as level 1, although the eye at
   the characterised decision instants was 75.1 mV open (1 error in 127). Through idle the pin sits at
   VDDQ, about 550 mV above the low Vref, and symbol 0 rides the channel's slow tail, so it is the low
   eye's bounding symbol. The characterisation's 240 ps ramp does not hold the input far from the Vref
   for long, so the model's decision delay misses the lag below.

   The ``slicer_overdrive`` bench (``benches/slicer_overdrive.py``, a block bench outside CI) now
   measures it: by bisection to 8 ps, the lead before the clock's crossing that a step to 35 mV past the
   Vref needs, from VDDQ and from 120 mV above at the 0.57 V Vref, and from 0.45 V and from 120 mV
   below at the 1.08 V Vref. On the slicer of commit cd9712a (``signoff sim``, schematic, code 16) the
   lag of the far start over the near one is 257, 336 and 218 ps at the low Vref and 227, 297 and 156 ps
   at the high Vref (typical, slow, fast); the datasheet has every corner. The high Vref's lag was not
   known before; its cause is not isolated (the folded p-pair's diode mirrors turn off slowly is the
   likely one).

   At the low Vref the cause is isolated (development runs of a one-slicer probe, ``signoff sim`` at
   typical, waveforms read at 25 ps): through idle the n-pair's common source follows the pin to 0.73 V,
   against 0.21 V when the pin sits 35 mV below the Vref. When the pin falls, the pin's gate capacitance
   pulls it only to about 0.41 V, both n devices are then off, and the 20 uA tail slews the node's
   36 fF (about 17 fF of the pin device's gate and 19 fF of junctions, most of them the tail's drain)
   down at 0.55 V/ns, and then more slowly as the devices turn on again. The loads also recover more
   slowly than the 100 ps first estimated: one waveform at typical reads about 280 ps, mixed with the
   common source's recovery (15 kOhm and an estimated 20 fF, most of it the trim switches' drains). Five attempts are recorded, each on the probe at typical and slow,
   with the lead from VDDQ and from level 1 (grid of 50 ps; the current slicer needs 650 and 400 ps at
   typical, over 700 and 450 ps at slow):

   1. Loads halved to 7.5 kOhm and every trim switch at 0.15 um: 450 and under 200 ps at typical, 550
      and 250 ps at slow. Both leads shorten, the lag stays 250 to 300 ps.
   2. A 37 or 73 fF MIM from the pin to the common source, so that the pin's fall drags the node with
      it: the node reaches 0.20 V within 50 ps, but the extra capacitance slows its last 30 mV, and the
      lead from VDDQ improves only to 400 ps at typical (on the 7.5 kOhm loads). It would also push the
      node above its level on every rising step, by up to 0.27 V on the middle slicer, where only the
      tail can pull it back, so it was not pursued.
   3. The tail and its bias copy at 4.95/0.5 um, to cut the node's junctions: 400 ps at typical, 550 ps
      at slow, no change in the lag.
   4. A 5 kOhm path from the common source to a source follower of the Vref at the pair's density,
      drawing up to 20 uA more when the node is high: the extra current goes through the pin device in
      idle and saturates its load, and the lead from VDDQ grows beyond 700 ps on the 15 kOhm loads.
   5. Split tails joined by an NMOS bridge gated by the Vref (8 or 16 um), so that the Vref side's source
      stays at its level: it does, within 10 mV, but the bridge takes the Vref side's current until the
      pin side's source has slewed down, and the lead from VDDQ is 650 ps on 15 kOhm and 500 ps on
      7.5 kOhm at typical.

   Each of these moves charge on the pin side's common source with a current that the gate-drive limit
   at slow and cold fixes near 20 uA, or borrows current that then saturates a load. Neither the cell nor
   the model is changed, and the lane's two symbol rows stand in the pending list with these attempts.
   What is left is an input stage whose devices do not follow the pin (a level-shifted or folded input
   at a higher density), or the lag carried in the model, so that training centres the strobe on the
   eye as the slicer sees it.

Split-tail slicer, not landed
   A sixth design (commit 01055f3, kept on the branch ``split-tail-slicer``) split the n-pair's tail in
   two, joined the halves' sources with a 24 um NMOS bridge gated by the Vref, fed the p-pair from a
   four-unit tail off the bleed bias, kept four units in each of its diode mirrors, and used 12 kOhm
   loads, 0.15 um trim switches and 7.7 um trim units. In ``signoff sim`` development runs on its
   schematic the overdrive lag fell to 117 to 203 ps at the low Vref over nine corners, every 5 mV
   decision was right at every corner with clock to q of at most 478 ps, the trim steps were 2.05 to
   3.97 mV, and the lane read all 127 symbols at typical, slow and fast. Its lane deck's operating point
   is fragile: without help the typical lane failed every ngspice stepping, and with the gmin factor at 3
   the typical and fast lanes converged in the CI run of commit 01055f3 but the slow lane failed every
   stepping, so that CI run ended with five rows unmeasured at slow. The commit was reverted, and the
   common-tail cell stands. What is left is an operating point that converges on every lane deck (an
   initial condition for the slicers' internal nodes, or a second stepping when the first fails), then
   the whole CI run.

Split-tail slicer still late after a full swing
   The overdrive bench now steps the pad to 35 mV and to 15 mV past the low (0.57 V), middle (0.84 V) and
   high (1.08 V) Vrefs after 20 ns at VDDQ or at 0.45 V. On the split-tail cell of commit 01055f3 it read
   lags of 140.5, 101.6 and 125.2 ps at 35 mV at typical (``signoff sim``, schematic). A first-stage probe
   (one slicer a case with its clock held low, timing the zero crossing of ``xp`` minus ``xm`` after the
   step; within 6 ps of the bench's lags at typical) found three causes. The pin devices' gate-drain
   overlap carried the step into the loads against the new decision: a fall from VDDQ pulled ``xp`` down
   by 60 mV and the p-pair's diode node ``dpp`` by 130 mV, which turned off the mirror that pulls ``xm``.
   The pin side's source still sat at 0.74 V, against 0.31 V after a near symbol, so the bridge took three
   quarters of the Vref side's current for about 300 ps. And after a long symbol the loads sat 64 mV (low
   Vref) to 88 mV (high Vref) further off balance than after a near one, and they recover with a time
   constant of 250 to 300 ps. Capacitors from each input to the other side's node now cancel the overlap.

Clamps on the loads and on the pin side's source
   With behavioural elements in the probe (analysis only), a clamp of ``xp`` minus ``xm`` at 80 mV cut
   the probe's lags at typical from 146, 105 and 122 ps to 57, 30 and 74 ps. A clamp of the pin side's
   source at 80 mV above the Vref side's drew the extra current through the pin device and pulled the
   loads' common mode from 1.00 to 0.54 V, because the pin device follows its gate and its source can only
   be held by a current that a load then carries. No transistor clamp was built for the loads either. In
   weak inversion a clamp's current grows e-fold every 36 mV, so by that estimate one that passes 0.1 uA at
   balance, already a tenth of the loads' differential conductance, holds the far load only about 10 mV
   nearer, and one that holds it loads a 5 mV decision. The neutralising capacitors below act on the
   step's charge instead and carry nothing at balance.

Dummy devices as neutralising capacitors
   NMOS and PMOS dummies (gate on one input, both ends on the other side's node, half as wide as the
   device whose overlap they match) added their junctions to the loads, and the probe's zero crossings
   came 30 to 50 ps later than with MIM capacitors of the same value. The capacitors are MIMs.

Overlap-sized neutralisation late at the high Vref
   With 3.2 fF on the n side (the pin device's overlap) and the least MIM, 2.1 fF, on the p side, the
   lags at 35 mV were 23.5, 46.8 and 78.4 ps at typical and 8.0, 62.5 and 94.0 ps at slow (low, middle,
   high Vref), and at 15 mV -117.0, -0.1 and 94.1 ps and -156.0, 31.3 and 109.7 ps. At the high Vref the
   loads still sat 88 to 102 mV further off balance after 0.45 V than after 120 mV below: the bridge
   limits only a pin far above the Vref, and the n-pair's transfer saturates about 230 mV below it. In
   the probe at slow, n-side capacitors of 6.3 and 9 fF brought the high Vref's lag to 62 and 19 ps but
   lengthened every near lead by 24 to 52 ps, because their twins load both outputs. The p-side
   capacitors went to 6.3 fF instead. Their charge reaches the loads through the mirrors, so they add no
   capacitance to the loads, and a fall can do no more than turn both mirrors off, so most of their
   feedforward goes to rising steps (probe at slow: 45 ps at 4 fF, 4 ps at 6.3 fF, with shorter near
   leads). The cell as built is
   described in the datasheet.

First-cut slicer at the crossed corners
   In ``make cross`` on commit 21af7c1 the first-cut slicer made 17 wrong decisions in 60 at slow and
   cold (6 of 12 at 0.50 V, 5 at 1.08 V and 6 at 1.15 V, none at 0.60 and 0.84 V), and 20 of its 35
   output flips came later than a clock period. At fast and hot with a low supply, at ss with bcs
   passives and at ff with wcs passives it decided all 60, with clock to q of 477, 775 and 376 ps
   (design review finding 23). The trimmed slicer below replaced it.

Trimmed slicer
   The notes below, up to the strobe receiver, were met while the slicer was redesigned with its offset
   trim. Their figures come from development runs of private copies of the bench decks on the kit's
   models, at the corner named, not from the benches as they stand.

Common-mode firing in the first cut
   The first cut's thyristors fired on the common mode at a high input: at slow and cold with 1.15 V in,
   both n-side nodes fell together, both thyristors fired and the StrongARM behind them hung near 0.58 V
   for 300 ps, so decisions at 1.08 and 1.15 V were lost in a development run of a private copy of the
   decision deck. Its clock to q was 531 ps at typical in the decision bench. The thyristors and the
   precharged first stage were replaced by the static preamplifier, whose outputs stay near their
   common mode.

Integrating first stage collapsed at a high common mode
   A precharged first stage with static tails and a double-tail latch behind it decided correctly at low
   inputs, but at slow and cold with 1.08 V in it took 988 ps and missed 2 decisions. The gate-at-VDD tail
   carried 2.6 times more current at 1.15 V than at 0.57 V, so both nodes fell in about 100 ps with only
   20 mV between them, and the CMOS latch then stalled near mid-rail, where the sum of both thresholds
   is close to VDD at ss and cold. The 8 um pair's drains also swung the full supply and kicked the Vref
   by up to 5.8 mV. The tail became a copy of a fixed bias and the first stage a resistor-loaded
   preamplifier.

Slow output latch
   With the preamplifier in place the first cut's set-reset latch, with its stacked PMOS, took 200 ps
   after the StrongARM at slow and cold, and clock to q was 592 ps. The latch NMOS of the StrongARM went
   to 0.2 um, which lowers its threshold at ss and cold, and q and qb are driven by their own pull-up and
   pull-down from the buffered StrongARM outputs.

Hysteresis from the output drivers
   When a PMOS driver with its drain on q took its gate straight from the StrongARM, the StrongARM's load
   depended on the stored bit, and decisions near the trip alternated with about 0.5 mV of
   anti-hysteresis. Only inverters, whose outputs start each cycle from the same state, load the
   StrongARM now.

Code 16 offset from one-sided switches
   With PMOS switches on the xp side and NMOS cascodes on the xm side, the units' drains on the xp side
   hung on that load and code 16 tripped at +7.2 mV. Both sides now use NMOS cascodes, driven by the code
   bit and a local inverter.

Short step at the top bit
   The 16 units of the top bit shared one minimum switch, sat at a lower drain voltage and gave a step of
   2.8 mV from code 15 to 16 against 3.4 mV elsewhere. The switches are scaled with their units.

Unit current moved against the tail
   The unit fingers (0.3 um) and the tail fingers (2 um) differ in threshold by the narrow-width effect,
   which in weak inversion moved the unit current from 1.1 to 2.0 % of the tail over the corners. The
   bias and the tail are made of 0.3 um fingers too.

Steps too small at cold
   With a fixed ratio of unit to tail current, a DC estimate of the table put the steps at 2.7 to 3.4 mV
   at -40 C and 4.2 to 5.0 mV at 105 C, because the pair works near weak inversion. The boost resistor in
   the bias branch fixed it, as described under Offset trim.

Gate drive over the limit
   The first preamplifier's pair ran at 0.423 V of gate drive at 0.57 V at slow and cold. The pair was
   widened from 6.6 to 8 um at the same tail current, which gives 0.413 V.

Slow resolution of small inputs at ss
   Within about 1 mV of its trip the StrongARM can sit near 0.5 V for several hundred picoseconds at slow
   and cold, because its regeneration time constant there is about 70 ps. A search run read such a
   slicer with q and qb both mid-rail. The benches' searches take each decision by the sign of q - qb
   and report how many were still resolving. The 5 mV decisions of the decision bench all settle within
   the clock to q above.

Bench faults met
   One data buffer loaded by 30 pad resistors cut the pads' swing from 10 to 3 mV, so the decision bench
   gives every slicer its own driver. The pads sat about 0.06 mV off each bisection try, which stalled
   the brackets at 0.3 mV, so each try is now corrected by the previous round's error and the brackets
   reach 0.19 mV.

Offset bench too slow for the trim
   With the trim, the offset bench measures each of the lane's six slicers at three trim settings (codes
   0 and 31 for the trim table, then the searched code). At the ramp bench's cost of about 20 CPU
   seconds for one slicer's coarse and fine passes, that came to about 12 CPU minutes a sample. The bench
   now bisects each trip instead: twelve short transients, each started from the operating point with the
   clock low, hold the pin at a DC level and read the second decision, over +-100 mV around the code's
   nominal trip (0.05 mV resolution). On the first-cut slicer in one mismatch sample at typical the two
   methods agreed within 0.2 mV, and a sample of the trimmed slicer takes about 2.5 CPU minutes. The
   trim table and the searched code are measured in two ngspice sessions whose netlists differ only in
   source values, so the kit draws the same mismatch in both. The bench checks this by reading each
   slicer at its searched code against its table's prediction and stops when they differ by more than
   three steps.

Offset bench CPU time
   Each sample took 36 transients of about 1,200 Newton iterations, 290 of them for the operating
   point. Each trip is now bisected first over a window of the full search's 0.05 mV grid: +-25 mV
   around the nominal trip at code 0, +-25 mV around the code-0 trip moved by the nominal trim at code
   31, and +-6.25 mV around the table's prediction at the searched code. A trip inside such a window
   ends on the full search's final window, and one at a window's end is searched again over +-100 mV.
   Each deck's operating point is found once by gmin stepping and seeds every transient's, and each
   transient starts its clock 0.1 ns in and reads the decision 0.7 of a period after its edge, once the
   clock has fallen. A sample takes 28 transients, and started together on one machine the decks of
   mismatch sample 2 took 135 CPU seconds against 211. In three samples the searched codes and the
   printed offset were unchanged, and 52 of the 54 trips too, two moving by one final window.

Vref tie too weak at the low Vref
   The first ``vref_tie`` had 2 um NMOS and PMOS in every gate (7.4 fF on the pin). Its low gate
   measured 17.5 kOhm at slow and cold, and the idle pin took about 200 ns to come within 0.5 mV of the
   low Vref there (57 ns at typical). A 6 um NMOS with a 1 um PMOS was worse (31 kOhm), because the NMOS
   hardly conducts with 0.5 V of gate drive at ss and -40 C. The gates are now weighted to the PMOS (low
   7 and 0.8 um, middle 2.5 and 0.5 um, high 1.5 and 0.5 um), 8.4 to 8.7 fF on the pin, and the idle
   receiver's pin settles within 14.4 ns at every corner run (``vref_tie`` block bench at typical, slow,
   fast and slow and cold). When ``dqen`` turns the termination off, the pin first rises about 68 mV
   above VDDQ, coupled through the termination's switch gates.

Strobe receiver offset and duty cycle
   The first-cut strobe receiver's designed offset came out near 58 mV in a DC sweep. Against the
   channel-rounded strobe, whose differential crosses at about 1.3 mV/ps, it gave 85 ps of duty-cycle
   error. A resistor-loaded NMOS first stage with a 1.2 times wider inm device now sets 22 mV, and the
   duty-cycle error on the rounded strobe is 0.5 ps at typical and 3.6 ps at slow. With a mirror load
   the pair had gone into triode with both pins at VDDQ, so the output stuck high at idle. The resistor
   load leaves a 0.3 V drop and keeps the pair saturated.

Strobe receiver idle level
   At a common mode equal to VDDQ the amplifier tails sit near 0.54 V, the output device enters triode
   and the gain collapses, so idle read high or halfway. The output inverter threshold was moved to
   about 0.8 V and the inm devices were made 1.5 times wider.

Bistable idle level
   Strong cross-coupled restoring inverters in ``dqs_rx`` gave 0.565 V at fast and 1.2 V at typical at
   the DC operating point, with about 60 mV of hysteresis. The pair was weakened to 0.5/0.15 um.

Taps out of order
   The Vref taps were non-monotonic and the ladder drew 506 uA, because node names of the selection tree
   collided with the ladder's bottom nodes. The ladder and tree nodes were renamed apart.

Disturbance on wake
   With only a foot switch, the Vref ladder floated to VDDQ in power-down, and the outputs jumped 8 to
   15 mV when it woke after 200 ns. A head switch was added, each switch sized to act as half a unit, and
   the last tree level opens while ``en`` is low.

Slow code settling
   With 4 um gates, the selection tree's resistance set a 122 ns settle on the low output. The tree gates
   were widened to 6, 10 and 12 um for the high, middle and low outputs.

Too little Vref decoupling
   With 10.9 pF on each output, three slicers rippled it by 1.5 mV, which extrapolates to about 2 mV at
   6 fC of kickback. The decoupling was raised to about 15 pF, which brings the settle for one code step
   back to 125 ns at typical. The training sweep must wait that long on each Vref code.

Vref settling after a long power-down
   Leakage lets the held Vref outputs drift by 160 to 570 mV during a long power-down, so they take 186
   to 374 ns to settle at wake, far beyond the wake budget. The Vref ladder must therefore stay enabled in
   idle (0.28 mW). The sequencer is not built yet, and this rule stands in its pending row.

Termination pad capacitance
   The termination's off switches add 58 fF (slow) to 120 fF (fast) to the pad through their resistors,
   on top of the 200 fF pad. Smaller switches would cost about 1.3 % of resistance change over the swing.
   This is not fixed in the first cut.

ZQ block
--------

Comparator latch memory
   The first ``zq_cmp`` fed a NAND set-reset latch straight from its StrongARM outputs. The latch loaded
   the two sides according to its stored state, which showed as 5 to 17 mV of hysteresis at the input.
   Equal low-threshold inverters now sit between the StrongARM and a NOR latch, so both sides see the
   same load whatever decision is held.

Kickback offset
   The comparator's kickback settled differently on its two inputs, because the tap and the sensed node
   had unequal impedance, and this gave 1.3 mV of offset at 0.96 V and 6 mV at 1.1 V. ``cmp_mux`` then
   placed an equal 1 pF MIM capacitor on ``inp`` and on ``inm``, and the taps' own decoupling was
   removed. The capacitors were taken out again later (see Comparator inputs at ss and cold).

Preamplifier settling
   With 16 kOhm loads and 4 x 8 um mirrors, the preamplifier did not settle between decisions. It now
   runs 40 uA tails into 8 kOhm loads through 4 x 4 um mirrors.

Legs fighting in DC decks
   DC decks with the replica legs fighting at one node were too slow. Each side is now swept alone and
   the levels are solved in Python. The ``ncal`` search runs as a transient from a supply ramp, and the
   static code inputs are plain sources.

Clock driver at slow
   The kit buffer that drives the comparator clock stopped the run with a timestep too small at the slow
   corner. Gear integration fixed it. At ss with bcs passives the deck still stops 240 ns into the run,
   and the cause is not found.

Block offset deck too slow
   An offset deck of the whole block with its eight replica legs took over 44 CPU minutes. The model's
   offsets now come from one comparator behind ``ref_div`` and ``cmp_mux``, with the legs left out,
   which takes 1.9 CPU minutes at typical.

Probes after a target switch
   At typical on ``t50``, probes alternating between +10 and -10 mV after a target switch read 0 at
   +9.2 mV, although the slow ramp resolves 1 mV there. The cause was found later at ss and cold (see
   Comparator inputs at ss and cold): the inputs had not settled through ``cmp_mux`` since the switch.

Comparator deck stopped on its clock node
   In the CI run of commit dd52e75, the comparator deck of the third mismatch sample at typical stopped
   on a timestep too small at the clock node, 5.54 us into the run, and the calibration bench failed.
   The same deck stopped at the same instant every time it was run alone, and the same sample had run
   through on commit 3c7c787, whose ramps were faster. The clock net had no wire load. With a 5 fF wire
   estimate on it (20 fF was also tried) the deck runs through, and the other samples and corners were
   run again before the next CI run.

Lane at fast stopped in the ZQ characterisation
   On the merged tree of commit dd67785 with the cascoded comparator, the lane at fast stops before its
   transient. The comparator's bracketed ramps (``zq/bracket.sp``) stop on a timestep too small at the
   clock node 0.80 us into the run, and the full ramps that replace them (``zq/offset.sp``) stop the same
   way at 1.340 us. The lane runs of commits 7352818 and 4eaa7e5 stopped at the same instants with the
   same decks, which contain no ``clk_buf``, so the clock buffer's resizing is not the cause. With the
   shorter bracketed ramps of commit 33ffcfe the same corner's deck runs through in 74 decisions (lane
   and calibration benches at fast, development runs on commit 01c513f), with offsets of -0.05, -0.06,
   -0.55 and -0.01 mV at ``t40`` to ``t80``. The full ramps' deck still stops at fast, so a fast bench whose
   bracketed ramps failed would have no fallback. The cause of the stop is not found.

Comparator deck repeated by every bench
   Every lane, model and calibration bench and every mismatch sample runs the comparator's offset deck,
   which took 232 CPU seconds at typical beside other jobs, for 320 decisions that mostly sit far from
   the flips. The ramps now stop two decisions past their last change, because any later change would
   fail the toggle check in any case. The down ramp starts 12 mV above the up ramp's flip instead of at
   +16 mV, and a target takes 4 settling decisions after its switch instead of 10. Rules in the deck's
   control script choose each input from the decisions before it while the run pauses after each clock
   fall, and the bench replays the same rules on the wave. The deck then took 138 CPU seconds for 168
   decisions on the same machine, and the offsets at typical, slow and one mismatch sample stayed
   within 0.008 mV of the full ramps' (the tap's reference at ``t50``, slow), with the decision time
   within 0.006 ns. The full ramps run whenever the bracketed ramps fail.

Comparator threshold with a memory
   A first cut of the bracketed ramps bracketed each flip with a coarse ramp and then ran short 1 mV ramps
   across it. At ``t80`` its up ramp flipped one step later than the full ramp, which moved the offset
   from +0.09 to -0.41 mV at typical. Full ramps that started 6, 8, 10 and 16 mV below the flip showed
   that the decision at the flip depends on about the last nine decisions, and only starts of 10 mV or
   more matched. The up ramp therefore keeps the full ramp's start at -16 mV, and the down ramp descends
   at least 12 steps to its flip. Without the input capacitors the ramps start 4 mV from the flip
   (see Bracketed ramps longer than the comparator needs).

Comparator deck step size
   Steps of at most 0.5 ns would have halved the deck's CPU time again and left ``t40`` to ``t60``
   within 0.001 mV. At ``t80`` the flips moved instead, because its offset is not settled in the step.
   Steps of at most 0.05, 0.1, 0.2 and 0.5 ns gave -0.41, +0.09, -0.41 and -0.91 mV at typical, and the
   full ramps with 0.5 ns steps stopped on a timestep too small at the clock node. The deck keeps its
   0.1 ns steps, so the ``t80`` figures stay those of earlier runs, and they carry about half a
   millivolt of numerical error.

Comparator inputs at ss and cold
   At ss devices (slow and cold, and ss with bcs passives) the first cut's +-10 mV probes decided wrongly
   2 to 4 times at ``t40``, ``t50`` and ``t60``, while the ramps read offsets under 0.5 mV, and the
   calibration bench's ramps at slow and cold read -3.83 mV at ``t50``. A deck of the ramps' ``ref_div``,
   ``cmp_mux`` and ``zq_cmp`` that probes +-3 mV right after each target switch and each opposite decision
   (development run on commit 8a2247f, slow and cold) showed why. Near 0.57 V at ss and -40 C both
   devices of each transmission gate sit near threshold, and a 2/4 um gate measures 17 kOhm and the
   1/2 um pad gate 43 kOhm. With 1 pF on each input, ``inp`` and ``inm`` followed the pad and the tap with
   40 to 60 ns time constants. At the bench's 20 ns decisions a probe of -3 mV after a +3 mV one reached
   the comparator as +0.4 to +0.8 mV, and after the switch from ``t40`` to ``t50`` the input sat 8 to
   14 mV off for ten decisions. The latch added to it. When the latch resets, ``op`` and ``om`` jump
   about 0.55 V above their rest, and the n pair's overlap carries 13 to 20 mV of that to inputs without
   the capacitors, so removing the capacitors alone left ``t50`` wrong. The comparator's inputs now carry
   only its own gates (about 0.3 pF), the select, swap and pad gates are four times as wide (the pad
   gate's off load on the DQ pad rises from about 3 to 12 fF), and cascodes with their gates on VDD keep
   ``op`` and ``om`` off the n pair's drains. The same debug deck then decided every probe after an
   opposite decision at slow and cold, and every probe at the logic's 80 ns compare. At 20 ns the
   first decision after a switch of 0.1 to 0.4 VDDQ still fails at slow and cold and at typical, because
   the tap and the preamplifier need more than 8 ns to settle from it, so the block bench now probes at
   the logic's compare period. The first cut's datasheet figures were measured with the capacitors:
   at typical behind ``ref_div`` and ``cmp_mux`` offsets of +0.02, -0.54, +0.03 and +0.10 mV at ``t40``
   to ``t80`` and a decision time of 0.89 ns, and at slow and fast, bare, offsets within the 0.4 mV ramp
   step and decision times of 1.14 and 0.55 ns at 10 mV.

Bracketed ramps longer than the comparator needs
   On commit e5bce01 the bracketed ramps still took 168 decisions, 67 CPU seconds at typical, in every
   corner's characterisation, although the input capacitors that gave the threshold its memory were gone
   (see Comparator threshold with a memory). Ramps that start 4, 6, 8 and 16 mV below the flip now give
   the same offsets and hysteresis at slow and cold, within 1 uV. The deck therefore takes one settling
   decision after each target switch, and its ramps start 4 mV below the tap and 4 mV above the up ramp's
   flip. A ramp that changes within four decisions of its start begins again 4 mV further out.

   The first cut of the shorter deck moved the offsets at ``t40`` to ``t60`` by +0.10 mV at typical and
   the one at ``t50`` by +0.85 mV at slow and cold. The bench reads the tap as its reference just before
   the first up decision, and the tap follows the pad's step into that decision, by about 1 % at typical
   and by more at slow and cold. The full ramps step from the last probe at -10 mV down to -16 mV, while
   the first cut stepped up to -4 mV. Each target now takes one reference decision at -16 mV after the
   probes, as the full ramps do, and the up ramp starts after it.

   The table compares the deck of commit e5bce01 with the deck of commit 33ffcfe. Both were run alone
   on the schematic, in the ``zq`` block bench's corner setup, with the taps that the same setup
   measured. The full ramps of the ``zq`` block bench on commit 75a8f61 read -0.061, -0.085, -0.062 and
   +0.493 mV at typical, with 1, 1, 1 and 0 mV of hysteresis.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Decisions
        - CPU (s)
        - Offset at ``t40``, ``t50``, ``t60``, ``t80`` (mV)
        - Decision time (ns)
      * - typical, e5bce01
        - 168
        - 66.7
        - -0.061, -0.085, -0.062, +0.491
        - 0.854
      * - typical, 33ffcfe
        - 82
        - 34.8
        - -0.061, -0.085, -0.062, +0.487
        - 0.853
      * - slow, e5bce01
        - 168
        - 69.8
        - -0.082, -0.124, -0.085, +0.478
        - 1.341
      * - slow, 33ffcfe
        - 82
        - 36.8
        - -0.082, -0.124, -0.085, +0.474
        - 1.356
      * - slow and cold, e5bce01
        - 168
        - 68.0
        - -0.085, -0.501, -0.086, +0.487
        - 1.337
      * - slow and cold, 33ffcfe
        - 82
        - 33.0
        - -0.085, -0.501, -0.086, +0.483
        - 1.278

   The hysteresis is 1, 1, 1 and 0 mV in every row. In the calibration bench at typical on commit
   411f754 the nominal run and all eight mismatch samples took the bracketed ramps (78 to 93 decisions),
   and the deck reran alone in 33.0 CPU seconds against 66.5 for the previous one. Its sample 8, whose
   ramps began again further out, read +3.404, +3.773, +4.266 and +6.117 mV, against +3.404, +3.773,
   +4.266 and +6.121 mV and the same 0.899 ns decision time from the previous deck (151 decisions). The decision time is set by the ``t80`` up flip,
   which decides a few microvolts from its threshold, so it moves with the ramp's history while the flips
   stay put. At slow and cold, starts of 4, 6, 8 and 16 mV gave 1.28, 1.28, 1.29 and 1.36 ns. At fast both
   decks stop on a timestep too small at ``clk``, 0.19 ns after a clock rise (decision 35 of the old deck,
   decision 15 of the new one), so the full ramps stand in there. The cause is not found. With a 20 fF
   clock wire estimate instead of 5 fF the new deck runs through at fast in 36.6 CPU seconds, but ``t60``
   and ``t80`` then read +0.45 and -0.01 mV, one step from the full ramps' -0.05 and +0.49 mV with 5 fF,
   so the wire estimate was left as it is.

Power-down current at fast, hot and low supply
   At ff, 1.14 V and 105 C the first cut drew 2.45 uA from VDDQ with ``en``, ``rep_pu`` and ``rep_pd``
   low (``zq`` block bench on commit e5bce01, extracted leg, and 2.452 uA again on commit 75a8f61),
   against the bench's own 1 uA check. An ammeter in each supply branch of the block, in a copy of its
   top netlist on commit 8a2247f, split it as follows. Replica 1 draws 1.39 uA, of which 1.01 uA flows
   through its off pull-up slices (``tx_leg``, about 140 um of PMOS at a gate drive of 0 V) into the
   240 Ohm on the ZQ pin and the rest through its pre-drivers. Replica 2 draws 0.58 uA through its
   pre-drivers and its off pull-up and pull-down in series at ``ncal``, which floats at 1.12 V.
   ``ref_div`` draws 0.34 uA through its off 80 um power-down NMOS at the bottom of the ladder (``t80``
   sits at 1.139 V), ``cmp_mux`` 0.09 uA in its select logic, and the ESD on the ZQ pin 1 nA. On
   commit e5bce01 the wider ``cmp_mux`` gates add 0.05 uA, about 0.04 uA of it from the floating ladder
   through the off tap and ZQ-pin gates into the 240 Ohm.

   Three changes outside the leg were tried, each with the ``zq`` block bench at fast, hot and low
   supply on the extracted leg (``signoff sim signoff/dev/crossed.toml zq``). The kept changes left
   every other figure of that run as the first cut's: the tap errors (``t50`` moved from 0.0178 to
   0.0179 %), the comparator offsets, hysteresis and decision time, all 24 probes right, p-code and
   n-code 4 with the same pin and ``ncal`` levels, and the replica I-V tables. At typical on commit
   2123c4a the bench exits 0 with the taps at 0.0022, 0.0016, 0.0010 and 0.0003 %, offsets of -0.06,
   -0.09, -0.06 and +0.49 mV, no wrong probe, p-code and n-code 7, and 0.0188 uA with ``en`` low
   (0.0190 uA on commit 75a8f61).

   .. list-table::
      :header-rows: 1

      * - Change
        - Commit
        - Power-down current (uA)
        - Kept
      * - First cut
        - 75a8f61
        - 2.452
        - 
      * - ``ref_div`` switch as two 160/0.13 um NMOS in series, with the single switch's on-resistance
        - b982ec2
        - 2.276
        - yes
      * - Replica 1's pull-down parked on at code 15 by a NOR of ``en`` and ``rep_pu``
        - 5c89543
        - 2.174
        - yes
      * - ``ref_div`` pair at 320/0.26 um, the same on-resistance at twice the length
        - 4a293ef
        - 3.415
        - no

   The stacked switch saved 0.18 uA. With ``en`` low the middle node of the pair rises until the upper
   device's gate sits below its source. Parking replica 1's pull-down saved 0.10 uA, because its
   pre-drivers then leave their narrow devices off instead of the 24 um base-gate PMOS and the
   trim-gate PMOS. The pin stays at VSS, as it does through the 240 Ohm alone, and the NOR turns the
   pull-down off whenever ``en`` or ``rep_pu`` is high, so the searches and the I-V tables see the
   first cut's replica. The longer pair raised the current by 1.24 uA and moved the tap errors (``t40``
   from 0.0262 to 0.0124 %), so it was reverted (commit 2123c4a). Its on-resistance also fell, so the
   LV NMOS has a lower threshold at 0.26 um than at its minimum length, and it leaks more per
   micrometre there. The run was stopped after its taps.

   The rest, 2.17 uA, is out of reach outside the leg. Replica 1's off pull-up slices alone draw
   1.01 uA, above the check. Their gates sit on VDDQ and their bulk is VDDQ inside ``tx_leg``, so no
   drive from the block can turn them further off. The same holds for both replicas' pre-drivers, which
   run on the leg's own VDDQ port. By the leg's device widths, every input state that keeps the
   pull-ups off leaves the narrowest devices off already, except on replica 1's pull-down side, which
   is now parked. Holding ``ncal`` would not help. The pair at ``ncal`` already floats where its two
   currents are equal, and by the split above a hold at VSS
   would put the whole supply across the 140 um pull-up (about 1 uA, as in replica 1), a hold at VDDQ
   across the 61 um pull-down. A header that could cut the replicas would sit in series with the
   calibrated pull-up: at 2.4 mA it must stay under 1 Ohm to keep the leg within 0.4 %, which needs
   about 1.6 mm of PMOS, whose own leakage is larger. The item stays open (``cross_zq_leakage``). The same DC
   deck also reports 125 uA on VDD with ``en`` low, because its operating point leaves the comparator's
   NOR latch at its balanced point (``q`` and ``qb`` at 0.63 V); a latch that holds either state draws
   no such current.

Replica tables swept code by code
   The I-V deck swept both replicas at all 16 codes, 48 sweeps in 35 CPU seconds. The slices sit side
   by side between the supply and the pin, so a code's current is code 0's plus the increment of each of
   its bits at the same pin voltage. The deck now sweeps code 0 and the four one-bit codes and composes
   the other codes, 15 sweeps in 10 CPU seconds, and the composed tables agree with the swept ones to
   within 1.4e-8 of the current at typical, slow and one mismatch sample.

Strobe delay line
-----------------

Delay measured on the first pulse
   The first strobe delay bench measured the first pulse after idle. In the lane the strobe toggles
   continuously, and at slow and high codes the middle nodes did not settle within 625 ps, so the
   steady-state rising delay was about 200 ps shorter than the first pulse's, a 0.46 UI duty-cycle error
   at code 127. The bench now takes a later pulse of a continuous 0.8 GHz strobe, and the cell was
   redesigned so that each node adds at most about 50 ps at slow.

Delay bench CPU time
   The bench took its delays on the fourth pulse and ran every cell chain for seven cells' delay. At
   code 127 the whole line's delays on pulses 2 to 5 agree within 0.01 ps at typical and slow, while
   the first pulse is up to 5.6 ps slower, so every case now takes the second pulse. Each chain stops
   once its deepest timed node has switched, and each whole-line check code once its composed delay has
   passed. The delay tables at typical, slow and fast are unchanged to the 3 decimals of the bench's
   table file, and started together on one machine the typical decks took 139 CPU seconds against 296.
   A 10 ps step cap in place of 5 ps would save about 40 % more, but it moved the absolute delays by
   1.5 to 2.3 ps and the composition check with them, so the cap stays.

Loaded cells skewed
   With NMOS-only gate loads, each loaded cell skewed its edges by 15 to 30 ps, because the NMOS
   capacitor is on only above its threshold. Each load unit is now an NMOS and a PMOS gate capacitor,
   split between the cell's two nodes, so each edge crosses one loaded node rising and one falling.

Negative step at 63 to 64
   With a full coarse cell last in the line, the step from code 63 to 64 was -4 ps, because a loaded
   cell also slows the cell behind it and the last cell has none. The spare cell, which holds only
   partial loads, is now last.

Composition off the whole line
   The bench builds the 128 delays from short chains, because a whole-line run costs about 45 CPU
   seconds a code. The composition first missed the whole line by 2.7 ps at fast and 4.3 ps at slow,
   against its fixed 1.0 ps tolerance. The chain had 1 fF of wire on its final node and the line had
   none. The line now carries that wire estimate, and the tolerance was not changed.

Binary weights compressed
   In the first cut, bit 3 gave 8.6 ps a unit against 9.9 ps for bit 0, because the load bias
   inverters sagged as the middle node switched. The inverter that holds each bit's on level now
   grows with the bit.

Long insertion delay
   The line's delay at code 0 is 2.44 ns at typical, 3.21 ns at slow and 1.90 ns at fast, about 60 %
   of it in the unloaded cells and the rest in the off-state loads. It adds supply-noise jitter and
   spreads the strobe path over the corners by 1.3 ns, about 2 UI. A load with less off-state
   capacitance, or fewer nodes, is needed to cut it. This is not fixed in the first cut.

Channel
-------

Zero-weight skin branch
   The fit stopped on NaN residuals because a 20 GHz skin branch was fitted to zero, which made its
   R sL / (R + sL) a 0/0. Branches with zero weight are dropped, and the skin band reaches 10 GHz.

Low-frequency inductance
   With skin corners from 10 MHz, the board's low-frequency inductance reached eight times nominal and
   the line impedance 144 Ohm at 1 MHz. The skin corners now start at 30 MHz and the dielectric corners
   at 200 MHz.

Lane
----

First-cut lane and its fixed codes
   The table below is from the CI run of commit 1533590 (``signoff run signoff/lane.toml``), on the
   schematic, with 127 symbols at each corner, before the logic existed. It used codes fixed at the typical
   corner (the second table), and each strobe edge's slicers were given their own
   thresholds at the slicer clocks. Measured with one threshold over both edges, the slow corner's low
   eye of that run is 8.8 mV, not 17.4 mV (see Design review, Review of the landed lane).

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Symbol errors
        - 0
        - 1
        - 0
      * - Latency found (symbols from the first strobe edge)
        - 14
        - 12
        - 15
      * - Eye heights, low, middle, high (mV)
        - 99.6, 124.0, 113.4
        - 17.4, 25.1, 20.9
        - 77.8, 104.0, 99.8
      * - Eye widths, low, middle, high (UI)
        - 0.437, 0.592, 0.519
        - 0.475, 0.558, 0.512
        - 0.472, 0.617, 0.562
      * - Eye centres at the sampling instant (mV)
        - 664, 858, 1040
        - 661, 831, 976
        - 717, 907, 1086
      * - Energy per bit, all current from VDD and VDDQ (pJ)
        - 7.33
        - 5.77
        - 8.88

   The eyes are measured at the slicer inputs, at each symbol's own strobe edge at the slicer clocks, over
   all 127 symbols and both strobe edges. The height is the opening at the sampling instant, and the width
   is the open span around it at the eye's own midpoint. The slow corner misses the eye height and has one
   symbol error because the delay code is the typical corner's.

   The first-cut lane ran before the logic existed, so its bench fixed the codes below from block sweeps
   at the typical corner and used them at every corner. The lane bench now takes the codes that the
   logic finds on the model at each corner.

   .. list-table::
      :header-rows: 1

      * - Code
        - Value
        - Source
      * - Pull-up (pcode)
        - 7
        - ``benches/tx_leg.py`` at typical: 240 Ohm falls at code 6.97
      * - Pull-down (ncode)
        - 6
        - ``benches/tx_leg.py`` at typical: 240 Ohm falls at code 6.43
      * - Termination (tcode)
        - 16
        - ``benches/rx_term.py`` at typical: 60.02 Ohm
      * - Vref high, middle, low
        - 5, 9, 12
        - the ``vref_dac`` taps nearest the eye centres (1036, 856 and 666 mV) of a typical lane run
      * - Strobe delay
        - 34
        - the widest margin at these Vrefs in a typical lane run, a few codes before the eye closes, at
          about 10.25 ps a code

   No single delay code keeps a positive margin at the Vrefs at both typical and slow. A typical lane run
   keeps its margin up to code 40, and a slow one needs code 41 or more, because the strobe path (receiver,
   delay line and clock buffer) slows about one UI more than the data path from typical to slow.

   The lanes after it took their codes from the logic. On the schematic leg of the CI run of commit e329075 (chains of 22 rppd pieces, ZQ codes 8, 10 and 5)
   the lane's eyes were 72.0, 75.4 and 72.1 mV and its energy 8.51, 7.43 and 9.41 pJ/bit. The first-cut
   leg's lane (CI run of commit 1bcd8a2) took 7.31, 6.39 and 8.34 pJ/bit and had eyes of 78.6, 79.2 and
   76.7 mV, with the model's eye 28 to 35 % below it.

Lane run time
   The first transistor lane took 242 CPU seconds for 10 ns, so a whole run would have taken about
   45 minutes a corner. Device evaluation took most of it. The quad and the pair of legs are now single
   instances with ``m = 4`` and ``m = 2``, the step is capped at 20 ps instead of 4 ps, and the bench
   stops as soon as enough strobe edges are captured. KLU cut the matrix factoring from 50 s to 7 s but
   not the total, because device evaluation dominates.

Levels sent as Gray bits
   The first lane drove the serialiser planes with the Gray bits of each symbol, so idle (level 3, Gray
   10) pulled the pair down and the pin rested at 0.96 V. The planes carry the level in binary, with the
   quad on the MSB plane and the pair on the LSB plane, and Gray coding sits only between the PRBS bit
   pairs and the level. A unit test now checks the legs down and the pin level of every symbol.

Strobe later than the data
   The strobe started toggling one beat before the data reached the pin, but its path at the receiver
   (strobe receiver, 2.4 ns delay line, clock buffer) is 3 to 5 ns long, so the first slicer clock came
   three symbols after the first data symbol, and the latency search, which takes no negative lag, found
   nothing. The strobe now starts three beats early, and the bench stops once enough edges are read.

One delay code for every corner
   With the codes fixed at the typical corner, no single strobe delay code keeps a positive margin at the
   Vrefs at typical and slow together. Typical keeps a margin up to code 40 and slow needs code 41 or
   more, because the strobe path's delay line, receiver and clock buffer slow down about one UI more
   than the data path from typical to slow. Code 34 is used, which leaves about 42 mV at typical and
   11 mV at fast. Per-corner training in the logic is what removes this, and until then the slow corner's
   PRBS and eye rows stay in the pending list.

Operating point at slow under KLU
   With KLU, the first-cut lane's operating point failed at slow (timestep too small at an ESD diode),
   while the default sparse solver converged, so the lane ran without KLU. The lane of the drawn leg runs
   under KLU again (see Lane cost): its operating point and first 2 ns converged at slow and fast in
   development runs, and every CI corner runs it.

Lane cost
   The lane bench took 38 to 42 CPU minutes a corner in the CI run of commit e329075, against 12, and
   the 6 dB lane doubles the lanes that CI runs. Device evaluation takes about 80 % of a lane's
   transient, so the cuts remove devices or Newton iterations. Trial runs of the lane's first 30 ns at
   typical, and whole development runs of the lane bench at typical:

   * Each leg slice as one rppd piece instead of 22 (the leg's redesign): 294 s against 329 s in the
     30 ns trial, 11 % less.
   * The delay line's 16 coarse cells as ``dly_coarse``, which is ``dly_cell`` with its four load groups
     and buffers merged into one, since every coarse cell switches all four on one bit: 14 devices a cell
     against 38, 300 devices in the line against 646. The strobe delay bench at typical then took 2.4
     CPU minutes (development run on commit 786e4dc) against 6.3 in the CI run of commit e329075, with a
     largest step of 13.6 ps against 13.7 ps and the same range, 2.07 UI.
   * KLU with a relative tolerance of 2e-3: the transient fell from 18.2 to 12.4 CPU minutes, the
     smallest eye moved from 74.15 to 74.39 mV, the width from 0.503 to 0.501 UI, and the energy stayed
     at 8.35 pJ/bit (schematic leg, development runs on commits 786e4dc and 977f2c4).
   * The ZQ comparator's ramps deciding every 10 ns instead of 20 ns took its deck from 198 to 106 CPU
     seconds at typical, but was reverted (see the next note).
   * The extracted leg's fingers merged into the schematic's devices (see Leg layout and extraction),
     which avoids about 1,500 more transistors in each lane.

   In the CI run of commit 62e8f56 a lane bench took 22.4 to 25.3 CPU minutes, of which 11.3 to 11.4
   for the characterisation that builds the model and 11.0 to 14.0 for the transistor lane. The same
   lane decks took 8.2 to 10.7 CPU minutes in the CI run of commit 3c7c787, so a figure from a loaded
   machine carries about a third of spread. The lane bench stays above 12 CPU minutes (see the pending
   list).

Bench CPU time before the Verilator model
   The datasheet's CPU section before commit 68d28fc read as follows. Its figures come from an earlier
   session's machine, which ran the same decks about twice as slowly as the machine of the CI run of
   commit 68d28fc.

   Each command bench runs once a corner. The leg rows' mismatch samples run the calibration bench eight
   more times at typical, the slicer offset row runs its bench in ten mismatch samples at typical, and each
   planted fault reruns its row's bench at every corner of the row. The figures below are the CPU time that
   each bench printed in the CI run of commit 51fa1cd, on this machine with the other benches beside it,
   unless the last column says otherwise. The same deck's CPU time moves with the load beside it.

   .. list-table::
      :header-rows: 1

      * - Bench
        - CPU time (minutes)
        - Run
      * - ``lane``
        - 37.9 (typical), 36.1 (slow), 41.6 (fast)
        - CI run of commit 51fa1cd
      * - ``lane_6db``
        - 39.1 (typical), 36.1 (slow), 39.7 (fast)
        - CI run of commit 51fa1cd
      * - ``model``
        - 17.6 (typical), 17.0 (slow), 18.6 (fast)
        - CI run of commit 51fa1cd
      * - ``calibration``
        - 3.6 (typical), 3.8 (slow), 3.4 (fast), 3.2 to 4.5 a mismatch sample
        - CI run of commit 51fa1cd
      * - ``strobe_delay``
        - 2.2 to 2.4 a corner
        - CI run of commit 51fa1cd
      * - ``slicer``
        - 2.4 to 3.9 a mismatch sample
        - CI run of commit 51fa1cd
      * - ``flow``
        - 23.6 on eight threads (8.0 minutes on the wall, at the end of the run); 33.0 on two threads before
          the routing settings of commit 583eabd
        - CI runs of commits 51fa1cd and 8b6f61c
      * - ``logic``
        - 14.4 on two Icarus runs at once; CI runs four at once and took 8.4 minutes on the wall
        - development run of ``signoff sim`` on commit 1085c92; CI run of commit 51fa1cd
      * - ``reset``
        - under 0.1
        - ``signoff sim``
      * - ``leg`` in ``signoff/leg.toml``, with DRC, LVS and extraction
        - about 1 for the whole configuration
        - development run on commit e017cd7
      * - Block benches in ``signoff/dev/blocks.toml``
        - ser_plane 7.3, vref_dac 4.1, slicer_decisions 2.5 to 3.0 and slicer_trim 3.5 to 4.6 at any corner
          and slicer_overdrive 18.5 to 23.9 a corner, all three on the 12 kOhm slicer (the runs on 6 kOhm
          loads did not record it),
          dqs_rx 0.8, tx_leg 0.7, rx_term 0.1, pad_esd under 0.1 (typical); zq 6.4 at typical on commit
          18fe054 (4.6 of them for its comparator ramps); the CPU time of ``oe_split`` and ``vref_tie`` was
          not recorded
        - ``signoff sim``, outside CI
      * - ``make sweep``: ``model``, ``calibration`` a corner; ``lane`` at slow and cold
        - 9.0 to 9.6; 1.5 to 1.7; 19.9
        - development run on commit e00a1e6, outside CI, three runs at a time

   The whole CI run of commit 51fa1cd (``bash .ci/run`` on a clean clone, empty HOME, alone on 8 cores)
   took 62.1 minutes on the wall and 436.6 CPU minutes of user time, against 101 and 585 for commit
   cd9712a. Its spec stage took 54 minutes. The six lane benches started together and ended 37 to 42
   minutes in, the model bench at fast, queued behind the calibration's eleven runs, ran last from minute
   37 to 54, and the faults took 6.7 minutes after it. The 60-minute wall target and the 180 CPU-minute
   aim are missed (see the pending list). Each lane, 6 dB lane, model and calibration bench repeats the
   block characterisation of its corner.

   This round cut the repeated characterisation and two CI benches. The figures below are from ``signoff
   sim`` development runs on a machine shared with other runs, before and after each change, so each
   carries about 30 % of load noise. The lane bench itself grew by the slicer lag characterisation and
   the second delay sweep, and its transient deck now runs the sparse solver.

   .. list-table::
      :header-rows: 1

      * - Part
        - CPU time before, after
        - Run
      * - ``model`` bench at typical, of which the changed decks below
        - 26.3, 18.1 minutes
        - ``signoff sim`` on commits 89c6394 and f75508c
      * - Leg and termination I-V tables, summed from slice sweeps
        - 1.03, 0.12 minutes
        - ``signoff sim`` of ``model`` at slow, same commits
      * - Vref taps, swept without the slicer loads
        - 0.62, 0.02 minutes
        - same
      * - Slicer timing search, 10 runs instead of 12
        - 4.65, 2.99 minutes
        - same
      * - ZQ decks (comparator ramps stopped once decided, replica tables from slices)
        - 5.8, 3.3 minutes
        - ``signoff sim`` of ``calibration`` on commits 89c6394 and 066cc15
      * - ``strobe_delay`` bench at typical
        - 272, 162 seconds
        - ``signoff sim`` on commits 89c6394 and 9fd9b46
      * - ``slicer`` bench, a mismatch sample
        - 3.5, 2.4 minutes
        - ``signoff sim``, three samples, on commits 89c6394 and 969d115
      * - Slicer lag characterisation (new), in every lane and model bench
        - 1.4 to 1.5 minutes
        - ``signoff sim`` of ``lane`` on commit 6b9cee1
      * - ``logic`` bench, one core
        - 8.2, 10.3 minutes
        - ``signoff sim`` on commits 89c6394 and 8c9a0ee
      * - ``lane`` bench at slow, fast
        - 40.2, 44.8 minutes
        - ``signoff sim`` on commit 6b9cee1

   The strobe path deck (about 4 CPU minutes a bench) and the lane transient (16 to 19 CPU minutes under
   load, 90 % of it device evaluation) were left as they are: every change to the strobe deck moved its
   knots by about 1 ps and the model eye by about 0.3 mV, and no solver option that kept the lane's eye
   within 0.1 mV saved time (design notes). In the clean-clone CI run of commit 8b6f61c the spec stage
   took 76 minutes on the wall, its six lane benches 52 to 57 minutes each, and the flow, which signoff
   starts last, ran alone for the last 18.3 minutes. The flow now routes in fewer passes on eight threads
   (see Place and route), and ``make test`` runs the unit tests beside signoff instead of before it.

Budget blind to the preamble's tail
   Once the model moved the first strobe edges after the preamble (see Model eye at 6 dB), the eye
   budget, which gave every edge its settled strobe delay, read burst symbol 0 while the pin still fell.
   Its low eye from the parts lay under the model's own, 74.7 against 80.7 mV at typical and 10.3
   against 26.5 mV at typical on the 6 dB channel (development runs on commit 82cab2d). The budget now
   superposes the strobe pins' pattern as the model does and moves each edge by the same rule, and on
   those runs' parameters its eye from the parts is the model's, 80.7 and 26.5 mV.

CI CPU time against its aim
   CI's user time has stayed above its aim of 180 CPU minutes on 8 cores. These attempts cut it, each
   with the same figures measured:

   1. Each leg slice as one rppd piece, 11 % off a 30 ns lane trial.
   2. The delay line's coarse cells merged into ``dly_coarse``.
   3. KLU with a relative tolerance of 2e-3 on the lane deck, since replaced by the default solver, which
      finds the split-tail slicer's operating point.
   4. Leg, termination and replica I-V tables summed from slice sweeps, the Vref taps swept without
      slicer loads, and shorter slicer timing and data step decks (the model bench from 26.3 to 18.1
      CPU minutes at typical).
   5. The ZQ comparator's ramps stopped two decisions past their last change (its decks from 5.8 to 3.3
      CPU minutes).
   6. The flow on eight threads with Metal2 kept 70 % free in global routing.
   7. The unit tests beside signoff instead of before it.
   8. The model's channel without Icarus system calls in its loops, and the slicer decks beside the other
      characterisation decks.
   9. The model, logic and offset runs in Verilator instead of Icarus (the logic bench from 331 to 33
      CPU seconds), the short calibration and offset-search images built at -O0.
   10. The comparator's bracketed ramps from 4 mV before each flip once its inputs settle within a compare
       (its deck from 66.5 to 33.0 CPU seconds at typical, about 11 CPU minutes a CI run).

   The CI runs of commits 41ba3df and 68d28fc took 382.3 and 207.4 CPU minutes, most of that fall from a
   faster machine. A profile of the typical lane bench of commit 68d28fc, each characterisation deck
   rerun alone, gave 451 CPU seconds: strobe path 148, ZQ comparator 74, slicer timing 80, slicer lag 70,
   data step 46, slicer trim 20 and the rest 13. The strobe path deck ran in 56.6 CPU seconds under the
   default solver against 74 under KLU, but that solver fell through to source stepping at slow with bcs
   passives (see Strobe path operating point at slow and cold). What remains is this characterisation,
   repeated in each of the nine lane, 6 dB lane and model benches, and the six lane transients of 11 to
   13 CPU minutes each.

Comparator ramps too fast for the mux
   With the ZQ comparator deciding every 10 ns (5 ns high), the ZQ block bench at typical found all four
   +-10 mV probes wrong at t40, t50 and t60, while its ramps still found offsets within 1.2 mV. The
   input changes 2 ns after the clock falls and reaches the comparator through ``cmp_mux`` and its input
   capacitance, so it had only 3 ns to settle, and each decision followed the input of the one before.
   The logic waits 8 word clocks before each comparison, and the bench's 20 ns period (10 ns high, 8 ns
   of settling) is kept. A CI run (commit 3c7c787) had already used the 10 ns ramps, and its figures were
   replaced by those of the run after the revert.

Logic
-----

Vref training blind to its own slicer
   With every Vref sweep judging all three slicers, the low slicer, still at its starting code, misread
   the first level-0 symbol after a long run of idle level 3, the worst ISI case, and failed every code of
   the high and middle sweeps on the model. Each sweep now judges only the slicer that it moves, and a
   testbench case with that idle-to-level-0 pattern keeps it.

Symbol slip never matched
   The known word for the slip starts with level 0 after idle, so the same ISI made an exact match of the
   first decision word impossible. Each slip from 0 to 15 is now scored by the symbols that contradict it,
   and the best one is kept when it is the only best and has at most three wrong symbols.

Gear too slow for its clock
   A pre-layout timing run of the kit's slow library (ideal clocks, not the project's flow) put the
   slipped-word select about 4 ns over the 5 ns gear period. The slipped word is now registered on the
   word clock, so the gear clock sees only a 2:1 beat select. The routed logic now meets setup at the
   slow Liberty with 2.2 ns to spare (datasheet, Place and route).

Detailed routing dominates the flow's cost
   The flow bench took 32 to 34 CPU minutes in its first ``signoff sim`` runs, 24 of them in detailed
   routing, which starts from about 1,300 violations (mostly Metal2 spacing and shorts at the pins) and
   clears them in five passes. A trial at 30 % core utilisation and 0.5 placement density, run on a
   quieter machine, started from 1,284 violations and took 29 CPU minutes, so the floorplan is not the
   cause and the 40 % floorplan is kept. A trial with the platform's own tracks was stopped before
   detailed routing ended.

   Global routing kept 30 % of every layer free and put most of the vertical wiring on Metal2, which also
   holds every pin's via and its minimum-area stub. With 70 % of Metal2 kept free, the long vertical runs
   move to Metal4, and on the design of the CI run of commit 8b6f61c the first pass of the detailed
   router ends with 1,061 violations instead of 1,935 and takes half the CPU time. Detailed routing as a
   whole took 12.2 CPU minutes, against 23.7 on two threads in that CI run. Keeping 85 % of Metal2 free
   failed: the first pass fell to 949 violations, but three of them held out until a pass over stubborn
   tiles, and detailed routing took 13.5 CPU minutes. One free site on each side of every cell left the
   first pass at 1,024 violations, with nearly as many on Metal2 spacing as before (325 against 356), so
   most of them lie at pins within the cells. The padding is kept because the pin access of the global
   and of the detailed router, which solves each group of abutting cells together, fell from about 2.9 to
   0.6 CPU minutes each. These are development runs of ``signoff sim`` on four threads (datasheet, Place
   and route).

Offset search timing through the search engine
   With the slicer vote taken straight from the second counted decision word, the words ran through the
   popcount, the compare and the search engine in one word clock, and a pre-layout timing check (Yosys
   mapping to the slow Liberty, OpenSTA with ideal clocks, the project's constraints) gave 1.18 ns of
   setup slack against 1.77 ns before the change. The counts are registered before the engine takes them,
   which gave 1.91 ns and costs one clock a compare.

Trim decisions read before the trim settled
   The model returned a decision word one word clock after its last decision, so the first word back
   after a code change was decided before it and the second straddled it. With an instant trim in the
   model, the logic bench passed with one or two dropped words and could not show the rule. The model's
   slicer now keeps its old code for one word clock after a change, and a logic bench case opens its
   decision words 0.7 ns after the word clock. With two dropped words that case ends on code 7 instead of
   11, and with three, which the logic drops, it passes.

Offset search lands below the trip
   With the pin tied to the Vref, every decision at a code is the sign of that code's offset, so the
   search brackets the trip between two codes but cannot tell which is nearer. It keeps the lower code,
   whose offset lies between one step below zero and zero, a mean of about half a step (1.5 mV). A
   half-step trim input asserted only during the search would land it on the nearest code. It is not
   built, because the row's budget holds the half step.

Vref tap pulled by the tied pin
   The tie joins the Vref to the whole pin, and the channel, the driver's pad and its six legs (both
   sides off) stay behind the receiver's pad, about 9 pF in all. In the tie's block bench, tying the low
   Vref from VDDQ moved the tap by 165 to 203 mV, and the pin was still 7.1, 8.9, 4.9 and 8.9 mV off it
   10 word clocks later at typical, slow, fast and slow and cold (3.1 to 6.1 mV after 20). The ladder's
   output resistance and its 15 pF set that recovery, not the tie. The logic first waited 4 word clocks
   after each tie, which the model, whose tie is instant, could not show. The wait is now 16 word
   clocks, and the search ties the levels in the order high, middle, low, so each move after the first
   is about a quarter of VDDQ rather than the half measured above. The search then takes 147 word clocks
   (the plan's estimate was about 45). The settling in that order was not simulated with the transistor
   lane.

Model
-----

Simulator limits in the model
   Icarus returned 1 from ``$isunknown`` on a known concatenation (and ``$countones`` of one was wrong), hung on ``always_comb`` blocks that call
   functions over the large parameter tables, and crashed on string ``case`` statements. The model uses a
   reduction XOR against ``x``, ``always @*`` and ``if`` chains instead.

Model run time
   The whole sequence on the model took 256 CPU seconds at typical, most of it in Icarus itself: every
   ``size()``, ``$rtoi`` and ``$floor`` is a system function call and every function call starts a
   thread, and the channel called them for each of about 58 launches at every slicer decision. The
   channel now keeps its queues' lengths beside them, takes each launch's level once a beat, finds the
   symbol at a decision instant from the newest launch back, and writes the step lookups of its
   superposition out in place. The same run took 171 CPU seconds and printed the same lines, and so did
   the calibration, the 6 dB lane's and the slow model's runs of the CI run of commit 51fa1cd (replayed
   from their parameter files).

Enables glitching at wake
   ``drv_en`` and ``rx_en`` glitch for zero time at the wake states, and the model restarted its settle
   time on each glitch, which cost ten symbols of the first burst. The model reads both enables once a
   gear beat.

Model runs in Verilator
   The model benches run the model in Verilator 5.046, and the reset test stays in Icarus because it needs
   unknown values. Six differences had to go before the printouts matched. Verilator's ``$sscanf``
   returns -1 when a line holds fewer fields than the format, so the reader counts the fields itself. It
   runs a nonblocking write of a task in an initial block as a blocking one, so the harness leaves its
   edge-aligned requests to a clocked process. It dropped or misplaced the strobe's delayed nonblocking
   writes made in a loop, so each edge now waits in a slot process of its own. It runs a plain
   ``always @(x)`` once at time 0, so toggles are taken as edges and the trim-code watchers wait inside
   their processes. It evaluates an ``always @*`` on every pass of its scheduler, which made the DC solver
   cost 18 of 19 seconds of a run, so the solvers name their inputs. Its converge limit of 100 passes is
   too few for the first stages' probes at the corners, whose time constants reach 200 ps.

   With those changes the printouts of the whole sequence and of the calibration on the synthetic
   parameters and on the parameter files of the slow and cold, fast hot and low, sf and fs corners (and
   the calibration at fast and wcs and at slow and bcs), of the logic bench's 14 runs and of the offset
   search were the same line for line in both simulators, apart from each one's own finish line. The
   whole sequence at slow and cold took 84.7 CPU seconds in Icarus and 2.7 in Verilator, after a build of
   15.8. The logic bench took 331 CPU seconds in Icarus and 34 in Verilator with its build, both through
   ``signoff sim`` with no failures. A build is made once in each bench run. The calibration alone and the
   offset search run once and briefly, so they build at -O0 in about 9 CPU seconds, still more than their
   Icarus runs (about 7 and 4.5 seconds).

Model characterisation
----------------------

Strobe delay from single bits
   Adding each delay bit's own change to the whole strobe path at code 0 missed whole-path runs by 8 to
   9 ps, because the loaded cells interact. A composition from the line's cell states then came out 1.1 to
   1.6 % short of the whole path, because those chains are driven by a kit buffer and not by the strobe
   receiver, and at the slow corner it missed its 2 ps check by 1.46 ps. The model now takes the whole
   strobe path at codes 0, 63, 64 and 127 and interpolates between them inside each half of the line.
   Against the strobe delay bench's own 128-code table of the line at typical, the interpolation errs by
   at most 4.6 ps, which training cannot tell from a shift of the eye.

Singular DC decks
   Six legs on one pad took seconds an operating point and did not finish a sweep, because the off trim
   slices leave resistor chains whose only DC path is through off devices. A 1 TOhm shunt on every node
   (``rshunt``) leaks about a picoampere and brought the six-leg sweep from 57 s to 15 s.

Strobe mux at power-up
   The strobe muxes leave the operating point with their latches in either state, so the first strobe
   pulses of a characterisation run were garbage. The run now starts with the preamble, as the lane does.

Slicer decision instant
   The slicer decides later at the low Vref than at the high one: at typical its effective sampling
   delay is about -5 ps at the high Vref, 10 ps at the middle one and 44 ps at the low one, and at slow
   the low slicer takes up to 98 ps for rising data. Training sweeps the strobe delay on the middle
   slicer, each of the model's slicers reads the channel at its own instant, and the lane reads each eye
   at its own slicer's instant.

Lag fit's lead span at fast
   On the slicer with 6 kOhm loads the lane bench at fast stopped in ``slicer_lag``, whose bisection
   spanned leads of 100 to 1100 ps: the high Vref's near lead lay under 100 ps (development run on the
   branch of that change). The span is now 0 to 1000 ps, as in the overdrive bench, with the same seven
   rounds and bracket.

Lag fit free along a line
   The first stage's two 35 mV leads, from far and from near, left its time constant and clamp free
   along a line, because the clamp holds both starts alike. The fit took 457 ps with a 15 mV clamp for
   the middle level at typical, and on the 6 dB channel that stage closed the model's eye, so training
   found no delay run. The lag deck now also steps each slicer from 120 mV away to 15 mV past its Vref,
   and the fit takes the stage nearest all three leads among those that meet each 35 mV lead within
   three quarters of the 16 ps tolerance. A finer first grid and a Nelder-Mead polish find that narrow
   valley. On the leads of a ``signoff sim`` run of ``slicer_lag`` at typical, the fit gives 111 ps with
   a 109 mV clamp at the low level (misses +7.0, -11.9 and +2.9 ps) and 95 ps with 121 mV at the middle
   one, where the fit to the same 35 mV leads alone gave 489 ps with 15 mV and 457 ps with 15 mV.

Strobe path operating point at slow and cold
   In a development run of ``make sweep`` the lane at slow and cold stopped in its characterisation,
   because the strobe path deck fell through dynamic and true gmin stepping to source stepping. No node
   shunt mends it: 1 GOhm fails at sf, and 10 and 100 GOhm fail at typical. The deck holds latches with
   no DC state of their own. The strobe muxes' slave latches hold while ck8q is low, the rising-edge
   slicers' output keepers hold through the reset, and the falling-edge slicers' StrongARM stages
   regenerate on a static clock. Gmin and source stepping carry them to their metastable points, so
   both strobe pads come out at one level and the strobe receiver sits at balance in front of the
   delay line. At slow devices with bcs passives the deck needed 3,117 iterations and source stepping,
   and with the six slicers removed it needed 529 at the first dynamic gmin stepping. With the
   transmitter removed and both pads at VDDQ the typical deck fell through too, and it converged in
   446 iterations once one pad was pulled low.

   The deck builder now sets nodesets on these latches in the states that the preamble gives them
   (DQS low, DQS# high, every slicer output high on the DQ pin held at VDDQ) and solves under KLU.
   Either change alone is not enough: with nodesets under the default solver slow_bcs still fell
   through, and KLU without nodesets fell through at fast_wcs. Both together reached the operating
   point at the first dynamic gmin stepping at the nine locked and crossed corners, at delay codes 0
   and 63 and at three sets of leg and termination codes, in 500 to 4,100 iterations and 8 to 44 CPU
   seconds (op-only decks of ``strobe_deck``, one run each). The unseeded deck took 8 to 26 CPU
   seconds where it converged and 34 to 38 where it fell through.

   The knot delays of ``strobe_delays`` at slow were unchanged to 0.1 ps. At typical they moved by up
   to 0.9 ps and at fast by up to 1.5 ps (``strobe_f_ps`` at code 64), which is inside the 0.8 to 2.1 ps
   that consecutive clean pulses of one run differ by (``strobe_settle_ps``). The nodesets alone under
   the default solver moved the typical knots by up to 1.3 ps, so the shift comes from the changed
   starting state and time step history, not from the solver.

   In a development run on commit e00a1e6 the model bench at the two skewed and four crossed corners,
   the calibration bench at the same six and the lane bench at slow and cold all exited with code 0.
   Their 374 operating points, each strobe path deck's among them, converged at the first dynamic gmin
   stepping, and the lane at slow and cold read all 127 symbols (datasheet, Crossed corners).

   With the bench clock source and the resized ``clk_buf``, the clean-clone CI run of commit 1593baa
   stopped the 6 dB lane at typical in this deck: both strobe path decks fell through dynamic and true
   gmin stepping to source stepping, the singular matrix naming the strobe legs' slice nodes. Operating
   points alone of the deck at the nine locked, skewed and crossed corners, on both channels and at both
   code pairs (36 decks), then found the seeded KLU deck with its 1 TOhm shunt falling through in 3 of
   36, the same with the strobe pads seeded too in 1, the default solver with the seeds in 23, and the
   seeded KLU deck with a 1 GOhm shunt, as the lane deck has, in none. The deck now takes that shunt.
   The typical deck's strobe edges moved by at most 0.9 ps with it.

Model eye at 6 dB
   In the clean-clone CI run of commit 68d28fc the model read the 6 dB lane's smallest eye 19.2, 21.6
   and 21.8 mV at typical, slow and fast against the lane's 28.3, 30.9 and 32.6 mV (32.4, 30.0 and
   33.1 % low, extracted leg, 127 symbols), while at 4 dB it was within 2.6 to 5.7 %. The smallest eye
   is the low one at every corner, bounded by burst symbol 75 (a level 1) and burst symbol 0, the first
   level 0 after idle. The model and the lane measure an eye the same way, so the run's waveforms and
   parameter files were compared with a replay of the model's superposition in Python. The DC levels
   agree (the idle level 3 within 1 mV), and two errors of opposite sign set the difference.

   The data step deck launches its rise 14 UI after its fall, when the fall through the 6 dB channel
   still lacks about 7 % of its step, and the rise was normalised from the pad at its launch. The
   fall's tail goes on under the rise, so the rise, and the mean step that the model superposes, read
   about 1.7 % of the swing (12 mV) high near the decision instants. The rise is now taken with the
   fall's continued shape removed. The clean rise and fall then differ by at most 11 mV near the edge
   and under 4 mV at the decision instants, so one step still serves both. At the lane's own decision
   instants the model's pin missed the transistor pin by 6.3 to 6.9 mV rms at typical with the old step
   and by 2.2 to 2.8 mV rms with the clean one, and its eyes came to 27.9, 58.5 and 60.6 mV against the
   lane's 28.3, 54.4 and 61.0 mV.

   The strobe's first edges after the preamble do not come at the settled delays. The preamble holds
   DQS low for a word clock after idle, and the channel's slow tail (a time constant near 6.3 ns)
   carries it into the toggle. At the slicers of the typical 6 dB lane the first rising edge came 97 ps
   late and the first falling edge 40 ps early, and the shift decayed over about 20 edges (49 ps late
   at 4 dB). The model gave every edge its code's settled delay, so it read burst symbol 0 about 90 ps
   before the lane did, while the pin was still falling. The strobe delay bench cannot show the shift,
   because it starts from a settled preamble and keeps only each segment's last pulses. The model's
   strobe path now moves each edge by the distance of the strobe differential's zero crossing from a
   settled toggle's, the differential being the data step superposed on the strobe's own pattern (0 in
   idle, -1 in the preamble, +1 and -1 in the toggle). Superposed that way at typical 6 dB, the first
   rising edges move by 82, 42, 31 and 24 ps and the falling ones by -45, -32, -25 and -21 ps, against
   the lane's 97, 37, 26 and 20 ps and -40, -26, -19 and -17 ps. The rest of the first rising edge is
   the strobe receiver's own recovery from the preamble, which the model does not carry, and neither
   does it carry the receiver's 20 mV designed offset.

   Either change alone moves the model further from the lane. In the replay at typical 6 dB the clean
   step alone gives a low eye of 10.3 mV and the strobe shift alone 35.5 mV. Both together give a
   smallest eye of 26.5, 28.6 and 29.7 mV at 6 dB (6.4, 7.4 and 8.9 % under the lane) and 82.8, 77.7
   and 89.1 mV at 4 dB (2.9, 5.4 and 3.8 %), on that run's codes.

   Both changes are in commit 82cab2d. Its ``signoff sim`` development runs of ``lane_6db`` and ``lane``
   at the three corners (extracted leg, 127 symbols) give the figures below. Training moved some Vref and
   delay codes, so the lane's own eyes moved as well.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - 6 dB: model's smallest eye, the lane's (mV), error (%)
        - 26.5, 28.3, 6.61
        - 31.4, 33.6, 6.62
        - 39.9, 43.2, 7.60
      * - 6 dB: symbol errors of the lane and of the model
        - 1, 1
        - 0, 0
        - 0, 0
      * - 4 dB: model's smallest eye, the lane's (mV), error (%)
        - 80.7, 83.6, 3.49
        - 75.4, 80.3, 6.06
        - 85.0, 88.6, 4.16
      * - Same figures, clean-clone CI run of commit 68d28fc, 6 dB
        - 19.2, 28.3, 32.41
        - 21.6, 30.9, 29.97
        - 21.8, 32.6, 33.12
      * - Same figures, clean-clone CI run of commit 68d28fc, 4 dB
        - 83.1, 85.3, 2.55
        - 77.5, 82.1, 5.67
        - 89.5, 92.6, 3.29

   The model's whole sequence on the typical 6 dB parameter file took 3.6 to 3.9 CPU seconds against
   2.6 to 2.8 before the strobe change (three runs of each image). The same parameter file in the model
   before that change, with the clean step alone, reads a smallest eye of 10.3 mV, as the replay did.
   At 6 dB and typical the low Vref sweep still finds no error-free code, and both the lane and the
   model misread burst symbol 0. The budget script still gives every strobe edge its settled delay.

Trim check aborted the calibration
   The leg characterisation stopped when a code carried no more current than the code below it. A trim
   that is not monotonic is a result for ``trim_monotonic``, so the check now only reports such codes.

Trim slice width absorbed by calibration
   A pull-up trim slice 8 drawn at the width of slice 1 (about seven units of conductance lost above code
   7) still calibrated at typical: the pull-up search moved from code 7 to 14 and the leg read 238 Ohm,
   and only the trim monotonicity and largest step (14.7 %) showed it. Such a slip therefore cannot serve
   as the planted circuit fault on the leg rows.

Calibration and training on the model
--------------------------------------

Level trim out of room
   The first-cut legs need the quad's p-code well below the ZQ code, as design review finding 21
   predicted. In the calibration bench the quad offset is -5 codes at typical, runs into its four-bit
   register's end at -8 at slow, where about -10 was wanted and RLM is 0.930, and takes the quad to code
   0 at fast, where the ZQ p-code is 3. The bench fails a saturated offset, so its rows stay open at slow
   and fast until the leg redesign gives the trim room at both ends.

Level trim that lowered RLM
   In the clean-clone CI run of commit 68d28fc (calibration bench, extracted leg) the level trim lowered
   RLM at slow from 0.9936 with the ZQ codes alone to 0.9855, and in mismatch sample 7 at typical from
   0.9986 to 0.9777. RLM is read against the line through L0 and L3, so the ideal L1 and L2 move by two
   thirds and one third of L0's error, while the pair's and the quad's searches aimed at 0.6 and 0.8
   VDDQ. At slow the termination's two swapped searches ended on codes 28 and 27 and their mean was
   rounded towards the first, so L0 sat 2.27 mV above 0.4 VDDQ, where code 27 would have left it 0.99 mV
   below. The pair's search then put L1 on 683.9 mV, 1.65 mV under its ideal of 685.5 mV, where the ZQ
   code had left it 0.37 mV over. In sample 7 the divider's t60 tap sits 1.54 mV below 0.6 VDDQ instead
   of about 1.3 mV above it, and with the comparator's -3.4 mV offset the pair's swaps ended on codes 7
   and 5, so their mean took the pair one code under the ZQ code, whose L1 lay 0.2 mV from its ideal. In
   samples 1 and 3 both inner levels lie about one code above their ideals at the ZQ codes. The
   comparator's -4 to -7 mV offsets put each pair of swapped searches 3 to 7 codes apart with an odd
   sum, so the searches place the level only within one code, and the half was rounded back to the ZQ
   code (RLM 0.977 and 0.978 with and without the trim). The model's levels met the transistor DC deck
   within 0.002 mV in every case, so the model played no part. These figures come from rerunning the
   model on the saved parameters of development runs of the calibration bench, which reproduced the CI
   run's codes and levels.

   The logic now keeps the sum of each level's two swapped searches, in half codes, and moves the
   level's target by L0's residual where the termination's swaps add up to an odd number and the kept
   code leaves L0 about half a step to one side. A termination step moves L0 about 1.6 p-code steps, so
   half of it is worth two quarter codes at L1 and one at L2. The level takes the code nearest that
   target, and a tie keeps the ZQ code, because the searches cannot tell the two codes apart and the ZQ
   code's level follows the termination as every other leg does. With the termination's 1.4 % steps,
   L0's residual alone can still be worth half a pair code, so a one-code move remains a judgement and
   not a proof. On the same saved parameters the trim then kept the ZQ codes at slow and in sample 7 and
   gave the first cut's codes in the other samples at typical.

Level trim following a divider tap's mismatch
   In the clean-clone CI runs of commits 1593baa and 90aef4a (calibration bench, extracted leg) mismatch sample 8 at
   typical took the quad one code up, and RLM fell from 0.9991 with the ZQ codes alone to 0.9802. At the
   ZQ code its L2 (960.5 mV) already sat on the ideal set by L0 and L3 (960.47 mV). The sample's ``t80``
   tap read 963.08 mV against 961.23 mV for its nominal ratio and half-step shift, 1.85 mV (0.15 % of
   VDDQ) high, and the swapped searches cancel the comparator's offset but not a tap's error, so the
   target moved 1.85 mV up and code 8 (962.9 mV) lay nearer it than code 7. Over the eight samples of
   that run the taps spread by about +-2 mV (``t40`` 480.3 to 484.3 mV, ``t60`` 719.0 to 722.4 mV, ``t80``
   959.8 to 963.1 mV), as in the CI run of commit 68d28fc, so the ``ref_div`` ladder misses its 0.1 %
   tap error under mismatch and the trim cannot tell a tap's error from a level's. The samples' draws
   differ from the branch runs of the trim, because ``ref_div`` and the comparator gained devices in
   between. Larger ladder resistors or a dead band of more than half a code in the trim are the
   candidates, and neither is built yet (pending list, ``level_trim_rlm``).

Model levels under mismatch
   In four of eight mismatch samples at typical (CI run of commit 1bcd8a2), the model's four DC levels
   missed the transistor DC deck by 1.0 to 2.1 mV, over the 1 mV that the bench allows. The model took its
   leg tables from one leg instance, while each of the six lane legs in the DC deck carries its own
   mismatch; the linear leg brought the misses down to 0.5 to 1.6 mV, still over. The kit draws each
   device's deviation in netlist order, so a deck that lists the same instances in the same order holds
   the same devices in a sample. Every DC deck of the lane now lists the termination, the six legs, the
   pads and the channel in one order (or a leading part of it), the model takes the quad's and the pair's
   mean tables from those very legs, so four or two of them sum to the legs' current, and the
   termination's table from that termination. In a development run of the calibration bench at typical
   the model's levels then met the DC deck within 0.001 mV in seven of eight samples.

Model eye too pessimistic
   In development runs the model's smallest eye was 23 % (typical), 35 % (slow) and 28 % (fast) below the
   transistor lane's, against 20 %. The step table ended at 12 UI with 3.7 to 4.4 % of the step still to
   come, and the model takes a step as whole after its table: each launch then added a false cursor of
   that 4 % at 12 UI, up to 30 mV over a PRBS. The step is now continued by an exponential matched to
   its last 2 UI (a time constant near 5.9 ns) out to 48 UI, where under 0.1 % is left. The model's three
   slicers also shared the middle slicer's decision instant, while the low one decides 34 ps later at
   typical and 45 ps later at slow; each slicer now reads the channel at its own instant. On the typical
   lane run's own parameters (development run, schematic lane at delay code 23, 127 symbols) the model's
   smallest eye went from 59.7 mV to 72.7 mV against the lane's 76.4 mV.

Vref window at the end of its range
   In a development run of the model at typical, the high Vref passed from code 0 to code 10, so its
   window touched the range end and set the training flag, and its centre (code 5) is biased upwards by
   the cut. With the linear leg the eyes opened further and the low Vref's window reached code 15 as
   well, at typical and slow. The transistor lane's eyes (development runs, 127 symbols) centre on 0.56,
   0.71 and 0.86 VDDQ at all three corners, not on the DC midpoints 0.51, 0.70 and 0.90, because the
   channel's slow tail pulls every symbol towards the pattern's mean. The ladder's taps now span 0.500
   to 0.620, 0.640 to 0.760 and 0.796 to 0.916 VDDQ (0.46 to 0.58 and 0.82 to 0.94 for the low and high
   taps before), each centred on its eye.

ZQ comparator ramp under mismatch
   In one of eight mismatch samples at typical (CI run of commit 1bcd8a2) the comparator's offset ramp
   stopped with a timestep too small 2.1 us into the run, so the calibration bench gave no figures there.
   A kit buffer on the comparator clock failed the same way at ss with bcs passives, and at slow once the
   ramps were centred on the measured taps (development run of the lane bench), each time on the kit
   buffer's internal node. Trapezoidal integration had stopped there at slow before, which is why the
   deck uses Gear. The bench's clock now reaches the comparator from its source through 50 Ohm, and the
   same slow deck then ran to its end. In development runs of the calibration bench over mismatch
   samples at slow, two samples then stopped the same way at the comparator's clock node, where
   trapezoidal integration failed in one of them too; with Gear and steps of at most 0.1 ns both ran to
   their ends, and so did the eight samples at typical in the CI run of commit 6e629b3.

Comparator ramp off its tap
   With a divider whose unit was drawn short (the planted ``ref_div_short_unit`` case), the taps sat
   12 to 37 mV low at typical and each +-8 mV offset ramp, centred on the nominal ratio, never crossed
   the comparator's threshold, so the calibration bench stopped instead of reporting the weak legs. The
   ramps are now centred on the taps that the same bench measured, and the case runs through to a
   pull-up leg of 263 to 268 Ohm at the three corners, which the pull-up row catches.

Comparator offset past the ramp
   In one mismatch sample at typical the comparator's offset at t80 lay beyond 8 mV, and in two samples
   at slow it reached -11 and -13 mV, so the +-8 mV ramp never crossed the threshold there. The ramp
   now spans +-16 mV in the same 1 mV steps.

Repeated times in the comparator's wave
   In the CI run of commit 6e629b3 the planted divider fault was not caught: at slow and fast the
   calibration bench stopped because the comparator deck's wave file held repeated times. The ramps run
   with steps of at most 0.1 ns, ngspice then takes much shorter steps near the clock's corners, and
   wrdata's default eight digits printed neighbouring times alike. The deck now sets twelve digits, and
   the same fault run (development run of commit e329075) reads 262.9 to 267.6 Ohm pull-up legs at the
   three corners, which the pull-up row catches.

Half-written start-up file
   In a development run of the calibration bench over mismatch samples, three samples stopped because
   ngspice loaded none of the kit's compiled models. The leg's three I-V decks run side by side in one
   folder, and each run rewrote the start-up file there while another ngspice was reading it. The file
   is now replaced in one step and left alone when it is already whole.

Neutralised slicer at slow: a level 0 after a single level 3
   On the neutralised slicer the lane at slow (``signoff sim`` development run of commit 6b9cee1,
   extracted leg, 127 symbols) misread 2 symbols, 16 and 32, each a level 0 right after a single level 3
   (histories 0, 3, 0 and 2, 3, 0), both read as level 1 by the rising-edge slicers. Burst symbol 0,
   the first level 0 after idle, was read right, and the smallest eye at the decision instants was
   81.1 mV, against 67.1 mV on the common-tail slicer. The model, with the slicer's recovery fitted to
   the leads after a 20 ns hold, read no error. The misses follow a short full swing, which neither the
   overdrive bench (20 ns holds) nor the model's fit (holds from the operating point) exercises. The
   next step is an overdrive case after one UI at the far level, in the bench and in the lag fit, and a
   training word that holds that history.

Slicer aperture wider than the eye
   The lane benches of the clean-clone CI run of commit 8b6f61c (extracted leg, 127 symbols) misread
   8, 2 and 0 symbols at typical, slow and fast on the neutralised slicer. Every miss was a level 0
   read as level 1 by a rising-edge slicer, and every one was followed by a level 3. At typical the pin
   was still 67 to 101 mV below the low Vref at the decision instant, and the rising edge to level 3
   crossed that Vref about 40 ps later. At slow, symbols 16 and 32 are level 0 between two level 3s, and
   the fall into them crossed the Vref late as well. The same run's ``slicer_timing`` shows the cause.
   A rising ramp across the low Vref was sampled 51.5 ps before the clock's crossing at typical and a
   falling one 212.7 ps before (49.4 and 250.6 ps at slow). The preamplifier's 12 kOhm loads and the
   capacitance on ``xp`` and ``xm`` integrate the pin over a window comparable to the 0.435 UI eye, so
   a small level next to a full swing is weighed against the swing. The model's stage, fitted to the
   20 ns overdrive leads with a clamp of tens of millivolts, sampled both ramps within 8 ps of each
   other and read no error, so training on the model did not see the window either. The same window
   closed the model's eye at 6 dB, where training found no run and set its flag.

   The preamplifier now runs at twice the current on 6 kOhm loads. The bias resistor is halved, so every
   tail, trim unit and bleed doubles and the gain, trim step and load common mode stay where they were.
   At typical the rising and falling ramps are now sampled 30.8 and 50.6 ps before the crossing at the
   low Vref (25.8 and 56.3 ps at slow), and the overdrive bench's far lead at 35 mV fell from 289 to
   148 ps there (``signoff sim`` development runs of ``slicer_lag``, schematic). The lane read every
   symbol at typical and slow (development runs on the branch of this change, extracted leg). Each
   slicer draws 134 uA at typical instead of 79 uA.
