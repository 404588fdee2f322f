Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below was worked through as a concrete failing case, and the plan was changed before any
circuit was drawn. A second review of the plan added six cases, listed after the first ten. After the
first lane landed, a review of the changed plan found five more faults (11 to 15), and a review of the
landed lane itself found six (16 to 21). A review of the drawn leg, the logic and the model found
thirteen more (22 to 34), and a review of the trimmed slicer ten more (35 to 44). The last column names the test or run that covers each
finding, and says plainly when that test is not built or has not run yet. A bench named without a
result is built, and its figures come from its CI run, which the datasheet records.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Level trim searched every leg against a plain 60 Ohm termination, so each leg became four times the
       untrimmed termination (268 Ohm at slow, 214 Ohm at fast).
     - High
     - ``rx_term`` has its own five-bit slice trim, set by the first level-trim search. The n-codes keep their
       ZQ values and the p-codes move only as offsets.
     - ``calibration`` bench: leg rows after ZQCL and after ZQCS at every corner and over 8 mismatch
       samples, and ``rlm_trimmed`` at every corner. The ``rx_term`` code sweep (``benches/rx_term.py``)
       shows the trim range.
   * - 2
     - FET-only fingers behind one rppd stepped 4.7 to 5.9 % at the weak end, and the search error was a whole
       step.
     - High
     - Conductance-linear slices, each a transistor with its own rppd, and t50 half a mean step off VDDQ/2.
     - ``benches/tx_leg.py`` sweep of all 16 codes at typical (run, see the datasheet). ``calibration``
       leg rows at every corner and over 8 mismatch samples, with ``trim_monotonic`` and
       ``trim_step_max_pct``.
   * - 3
     - A shared series rppd calibrated the pull-down at 0.6 V and 4 mA, about 4 % low at VDDQ/2.
     - Medium
     - Every slice has its own rppd, joined at the pad.
     - ``benches/tx_leg.py`` pull-down sweep at VDDQ/2 at typical (run). ``calibration`` (``leg_pd_ohm``
       at every corner and over 8 mismatch samples).
   * - 4
     - Three-percent level-trim steps and a 1.01 V target at fast could not reach RLM 0.95.
     - High
     - L0 set by the termination's 1.4 % steps, targets half a step off, comparator range 0.4 to 1.1 V.
     - ``calibration`` (``rlm_trimmed``) at fast. The comparator runs of ``benches/zq.py`` at fast over
       0.4 to 0.8 VDDQ and at 1.1 V (development runs, see the datasheet).
   * - 5
     - A search that ended at a range end threw away a good code and kept the reset code.
     - High
     - One window compare at a range end decides between keeping the end code and retrying to the time-out.
     - ``logic`` cases ``weak_end`` (crossing past the weak end), ``open_ref`` and ``shorted_ref``.
   * - 6
     - ZQCL and ZQCS overran their clock counts with 16-clock settles and a bracket check.
     - Medium
     - 8-clock settles, the bracket taken from the search's own last compares, ZQCS one compare a code.
     - ``logic`` (``zqcl_clocks``, ``zqcs_clocks``).
   * - 7
     - Training at mid-code Vrefs met outer eyes pulled about 40 mV towards the middle.
     - High
     - Delay swept on the middle slicer alone, then each Vref centred at that delay, and the outer Vref
       ranges lean inwards.
     - ``benches/vref_dac.py`` shows the ranges (run). The ``model`` bench's training trace at every
       corner, and ``lane`` on the logic's codes at every corner.
   * - 8
     - The delay sweep could centre on a data transition, and the line's targets conflicted.
     - High
     - Training keeps the centre of the first complete run, and the line is seven-bit with at least
       1.45 UI at fast and steps under 16 ps at slow.
     - ``strobe_delay`` rows at every corner (run in CI). The ``logic`` case ``two_runs``, and ``lane`` on
       the logic's codes at every corner.
   * - 9
     - An idle strobe left the strobe receiver undefined at wake, so the first toggle could be lost.
     - Medium
     - One word clock of preamble, a designed 20 mV offset in ``dqs_rx``, and the slicer clock gated until
       the preamble has passed.
     - The transistor ``lane`` starts from idle and goes through the preamble (run in CI).
       ``benches/dqs_rx.py`` shows the idle output. ``model`` (``wake_clocks``) at every corner, and the
       ``logic`` cases ``wake_retained`` and ``wake_during_training``.
   * - 10
     - The eye budget used the typical step at the slow corner.
     - Low
     - Budget corrected to 228 mV at slow.
     - ``budget/budget.py``, which the ``lane`` bench prints beside its measured eye at every corner (run
       in CI; the slow corner's table is in the datasheet, Eye budget).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - With t50 offset by half a step, the pull-up search ends on the nearest code, but the pull-down search
       has the opposite sense and ends 0.5 to 1.5 steps off, so a part can land at +7.5 %.
     - High
     - The pull-down search ends on the first code that takes the node below t50 (its result plus one,
       saturating), so both searches land within half a step of VDDQ/2.
     - ``calibration`` leg rows after ZQCL and after ZQCS at every corner and over 8 mismatch samples. The
       ``logic`` bench, which is also run with the planted fault ``logic_pull_down_result`` (the pull-down
       search keeps its own result).
   * - 2
     - Delay training can lock one symbol late when code 0 already samples inside an eye, and a
       self-synchronising checker or an aligning bench hides the slip.
     - High
     - After the delay sweep the logic sends a known 32-symbol word, scores every slip from 0 to 15 by the
       symbols that contradict it, and keeps the best one as a symbol slip applied in ``gear``. The
       ``lane`` bench compares at the trained alignment only and prints the latency of a free search
       beside it.
     - The ``logic`` case ``window_before_zero`` (code 0 inside an eye), and ``lane`` on the logic's codes
       at every corner.
   * - 3
     - A 1.45 UI range does not always hold one complete error-free window, because windows repeat every
       UI and a complete one needs 1 UI plus its own width.
     - High
     - Fixed. In the CI run of commit 1533590 (schematic, all 128 codes), the line's steady-state range
       at the fast corner is 1.85 UI (2.07 UI at typical, 2.38 UI at slow), more than 1 UI plus the widest
       window that the lane measured (0.62 UI at fast), with the largest step 15.6 ps at slow.
     - ``strobe_delay`` rows at every corner (run in CI). The bench prints the range, which the datasheet
       records.
   * - 4
     - The lane rows can pass with schematic legs, although the specification asks for extracted legs.
     - High
     - Fixed. The leg is drawn (``layout/tx_leg.py``) and signed off on its own in ``signoff/leg.toml``
       (DRC, LVS and the ``leg_trimmed`` row on Magic's extraction). ``signoff/lane.toml`` gives the leg
       its layout and the extracted netlist with its fingers merged, so every lane, calibration and
       model deck builds all six legs, both strobe pins' legs and the ZQ replicas from it. A calibration bench
       run without the extracted netlist stops with every row unmeasured (development run).
     - Every bench of ``signoff/lane.toml`` at every corner (run in CI), and ``signoff/leg.toml``.
   * - 5
     - ZQCS always steps, so it moves a calibrated leg off its nearest code, and the code alternates.
     - Medium
     - ZQCS compares the current code and its bracketing neighbour and steps only when both lie on the
       same side of t50, and the legs are measured after ZQCS too.
     - The ``logic`` case ``zqcs_hold`` (nothing drifted), and the ``calibration`` leg rows after ZQCS at
       every corner and over 8 mismatch samples.
   * - 6
     - The comparator's offset is not common to the three level targets, because its complementary pairs
       take turns, so RLM can fall to 0.93.
     - High
     - ``cmp_mux`` swaps the comparator's inputs (``swap``), and level trim searches each level both ways
       and keeps the mean code. The model carries the comparator's offset at each target's own common
       mode, taken from the transistor comparator at the corner.
     - ``calibration`` (``rlm_trimmed`` at every corner). The ``rlm_trimmed`` row is
       judged at the three corners, so RLM over mismatch samples is not a row yet.

Review after the first lane
---------------------------

These five faults were found in the plan as it was changed after the first lane landed.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 11
     - The level trim ran on a leg model with one resistance per code. The real pull-down is weaker at high pad
       voltage (252 Ohm from 0.912 V, 237 Ohm from 0.456 V at slow), so the model put every level on target
       while the transistor levels gave RLM 0.89.
     - High
     - The leg model holds the current against pad voltage for every code and both sides, swept at the
       corner, and its four levels at the trimmed codes must match the transistor DC deck within 1 mV.
     - ``calibration`` (``rlm_trimmed`` at every corner). The bench fails when a model DC level differs
       from the transistor DC deck by more than 1 mV.
   * - 12
     - A 1.45 UI delay range at fast could miss a complete error-free run, because a window that opens just
       before code 0 leaves the next one closing past the line's end.
     - High
     - The range must exceed 1 UI plus the widest window plus two steps at fast. The CI run of commit
       1533590 measured 1.85 UI at fast against a widest lane window of 0.62 UI.
     - ``strobe_delay`` rows at every corner (run in CI). Note that the range row's limit is 0.6 UI, so
       the 1 UI plus window bound is read from the printed range. The ``logic`` case
       ``window_before_zero`` opens the window just before code 0.
   * - 13
     - Both level searches ended below their targets, so with the crossing at code n + 0.98 the kept mean
       was a whole step low and RLM fell to 0.949.
     - Medium
     - Every ``ref_div`` tap sits half a code step off its level in the sense of its own search, as t50
       does, so each search ends on the nearest code. The tap shifts are listed in the datasheet.
     - ``calibration`` (``rlm_trimmed`` at every corner), and the ``logic`` case ``just_below``.
   * - 14
     - With the reference resistor opened after ZQCL, ZQCS read above t50 on every compare and walked the
       codes away with no flag (7.2 % weak after two runs).
     - Medium
     - Before any step, ZQCS compares the pin against t60 or t40. Outside that window it sets the time-out
       flag and holds the codes.
     - The ``logic`` case ``open_after_zqcl``.
   * - 15
     - CI was allowed twice the specification's time aim, and 4.6 % trim steps with two mismatch terms
       left the pull-down at 6.6 % against 7 %.
     - Medium
     - The lane's target is 12 CPU minutes a corner, CI aims at 30 minutes on 8 cores, and the leg steps
       stay under 3.8 % (pull-down budget 5.9 %). A lane bench still costs about 45 to 60 CPU minutes a
       corner with its characterisation (finding 19).
     - The CPU minutes that each bench prints, and the ``tx_leg`` bench, whose largest step on either
       side was 3.16 % at typical through ``signoff sim``. ``calibration`` (``leg_pd_ohm`` at every
       corner and over 8 mismatch samples, ``trim_step_max_pct``).

Review of the landed lane
-------------------------

These six faults were found in the landed lane's netlists, waveforms and CI logs.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 16
     - The eye measurement gave each strobe edge's slicers their own thresholds, but both sets share one Vref
       per level. Recomputed from the slow CI waveform, the low eye is 8.8 mV, not the 17.4 mV reported.
     - High
     - Fixed in ``benches/measure.py``. Each eye is measured with one threshold over the samples of both
       edges, at decision instants given by the caller. The per-edge eyes are kept as detail only. The
       ``lane`` bench reads each pooled eye at its own slicer's decision instant. The first-cut lane
       figures in the datasheet come from the old measurement.
     - ``tests/test_measure.py`` (two edges offset by 40 mV, both orders, and a skewed edge) and ``lane``
       (``eye_height_mv``, ``eye_width_ui``) at every corner.
   * - 17
     - Each leg slice is a chain of 18 short rppd pieces, whose ends the kit model keeps out of the sheet
       corner, so the simulated leg spread is about half that of silicon and each leg holds about 180
       resistors.
     - High
     - Fixed. Each slice resistor is one piece 16.5 um long, whose ends are 1.6 % of it, so the leg
       spreads like the sheet, and the trim range was sized for it. The ZQ codes land at 2, 7 and 12 at
       fast, typical and slow, code 1 stays 4.0 % above 240 Ohm at fast and code 14 3.8 % below it at
       slow after the 0.16 % that the ends could add, and no step exceeds 3.2 %. Each leg holds 10
       resistors instead of 220.
     - The leg's block bench (``make tx_leg``, margins at codes 1 and 14 at every corner, on the extracted
       leg), ``leg_trimmed`` in ``signoff/leg.toml`` on the extracted leg, and the ``calibration`` rows
       at every corner (run in CI).
   * - 18
     - CI failed on a fresh machine whose python3 is Debian's, because pip stops with
       "externally-managed-environment" (PEP 668).
     - Medium
     - Fixed. ``make venv`` builds ``build/venv`` with the system's python3 and installs the packages
       there, and ``.ci/run`` installs python3-venv when the venv module is missing. Every make target
       and every bench command in ``signoff/lane.toml`` uses ``build/venv/bin/python``.
     - A fresh clone run with only ``/usr/bin`` on the path (Python 3.13), an empty HOME and no pip
       variables: ``make venv`` and the unit tests passed, and ``.ci/run`` up to its unit tests passed
       with HOME set to an empty string. ``.ci/run`` builds the virtual environment before its tests.
   * - 19
     - The lane costs 35 to 50 CPU minutes a corner, so six lane runs and the calibration's mismatch
       samples cannot meet CI's aim.
     - Medium
     - Bring the lane under 12 CPU minutes a corner without changing what it measures. Not done yet. A
       lane bench costs 38 to 42 CPU minutes a corner with its characterisation and the model (CI run of
       commit e329075), and the cut waits for the leg's layout.
     - The CPU minutes that each bench prints. Not met yet.
   * - 20
     - The slicer decides about 80 ps after its clock's crossing, so the eye at the crossing is not the eye
       that it sees. At slow with delay code 52, four level-0 symbols followed by a level 3 were read as
       level 1.
     - High
     - Measure each slicer's effective sampling delay at every corner by sweeping a data edge against the
       clock, carry it in the model so that training centres the decision instant, and measure the
       lane's eyes at that instant. The characterisation measures each slicer's effective sampling
       delay at every corner, training centres the middle slicer's instant, each of the model's slicers
       reads the channel at its own instant, and the lane reads each eye at its own slicer's instant.
     - The characterisation's slicer timing at every corner, and ``lane`` (``eye_height_mv``,
       ``model_eye_error_pct``) at every corner.
   * - 21
     - The first-cut legs put the middle levels high (RLM 0.893 at typical, 0.773 at slow), so the level
       trim needs about 5 codes of weaker quad at typical and 10 at slow, and at fast the ZQ code 3 leaves
       no spare code for mismatch.
     - Medium
     - Either make the legs linear enough that every offset stays within two codes, or let each level use
       the knob that has room at its corner and search the termination again afterwards. Fixed the first
       way: each output transistor is three times wider and drops about 0.04 V at VDDQ/2, so the leg's
       resistance moves under 1.2 % over the pad's range at slow (30 % in the first cut). In development
       runs of the calibration bench the offsets are 0, 0 and -1 codes at typical, slow and fast, the ZQ
       p-codes 8, 10 and 5, each at least 4 codes from its range end, and RLM after trim 0.999, 0.993 and
       0.982.
     - ``calibration`` (``rlm_trimmed`` at every corner), which prints each offset with its room to the
       range end and fails on a saturated offset, and the leg block bench's linearity figures
       (``pu_ohm_spread_pct``, ``pd_ohm_spread_pct``, the middle levels' errors). The leg's layout bench is
       not built yet.

Review of the drawn leg, the logic and the model
------------------------------------------------

These thirteen faults were found in the drawn leg, the logic, the model and the CI results that
followed them. Each row names the run that covers it, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The slicer missed its offset row by more than twice: the worst slicer reached -48.3 to +50.8 mV at
       three sigma over 10 mismatch samples, and three sizing attempts either still missed or broke the
       decisions at slow and fast.
     - High
     - A 5-bit offset trim in the slicer's first stage, searched by the logic before training. The
       slicer now has a static complementary preamplifier whose resistor loads take a binary, switched
       trim current.
     - The ``slicer`` bench (``slicer_offset`` row, 10 mismatch samples at typical) at the logic's trim
       codes found on the model, and ``logic`` bench cases with an offset past each end of the trim.
   * - 23
     - At slow and cold (ss, 1.14 V, -40 C) the slicer made 17 wrong decisions in 60 and 20 of 35 output
       flips came later than a clock period.
     - High
     - 5 mV decided from 0.55 to 1.15 V at every locked and crossed corner with clock to q under 500 ps,
       the regeneration sized for speed behind the static stage.
     - The slicer probes of ``make sweep`` (``slicer_decisions`` and ``slicer_trim`` at the three locked
       and the six skewed and crossed corners). The transistor lane at slow and cold has not run on the
       new slicer yet.
   * - 24
     - The ZQ comparator decided +-10 mV wrongly at ss devices while its ramps read offsets under 0.5 mV.
     - Medium
     - Find the cause and decide +-3 mV around the measured offset within one compare at every corner.
     - The ``zq`` block bench's probes in ``make sweep`` (+-3 mV around each target's own offset, right
       after a target switch and right after an opposite decision, one per 80 ns compare) at the three
       locked and the six skewed and crossed corners.
   * - 25
     - CI would not land on a 2-core machine: the clean-clone CI run took 265 CPU minutes.
     - Medium
     - The leg's I-V tables from its slices, settled timing decks cut short, under 180 CPU minutes in all.
     - Built, and the aim is not met. The CI run of commit 90aef4a took 216.8 CPU minutes on 8 cores, and
       the same design costs 190 to 217 as the machine runs (pending list, ``lane_cpu``). The CPU time of
       each bench is in the datasheet.
   * - 26
     - The data's even and odd UIs differ by 30 to 41 ps at the driver pad.
     - Medium
     - Find the stage that adds it and correct it in the IP.
     - Fixed. The bench's kit clock buffer took 8 to 13 ps off ck8's high phase, and ``clk_buf``'s
       unequal rise and fall delays added their own error. The bench clocks are 50 % sources behind
       100 Ohm, and ``clk_buf``'s split stage is sized for equal delays. ``lane`` prints ``ui_even_ps``,
       ``ui_odd_ps``, ``eye_rise_mv`` and ``eye_fall_mv`` at every corner (datasheet, Duty cycle at the
       driver pad), and the ``clk_buf`` and ``tx_half`` block benches time each stage.
   * - 27
     - The trained instant leaves 15 to 35 mV of eye unused.
     - Low
     - Explain it with the margin scan once finding 26 is mended, and centre on the height where the
       timing margin allows.
     - ``lane`` prints the margin scan and the span where the smallest eye stays above 45 mV. The height
       rises slowly on the early side and falls within about 40 ps on the late side, so the highest eye
       lies 20 to 30 ps before the late edge of that span. Training keeps the centre of the error-free
       delay window, because moving to the highest eye would give up most of the late timing margin for
       a few millivolts (datasheet, Margin scan).
   * - 28
     - The model misses the 6 dB lane's smallest eye by 39 to 46 %.
     - Medium
     - Compare the model's and the transistors' responses level by level at 6 dB and mend the model.
     - Fixed. ``lane_6db`` prints the model's error beside its stretch rows: 6.61, 6.62 and 7.60 % at
       typical, slow and fast in ``signoff sim`` development runs on commit 82cab2d, and 3.49, 6.06 and
       4.16 % at 4 dB (``model_agreement``). The model's rise left an unsettled level and its strobe
       edges ignored the preamble's tail (design notes, Model eye at 6 dB).
   * - 29
     - A 4-bit slicer trim covered only 1.5 sigma, so 13 % of high slicers would end on a range end.
     - High
     - 5 bits of about 3 mV (+-45 to 50 mV at every corner), an end code kept with a range flag, and the
       search's time counted from its real order.
     - ``slicer_trim`` at every corner (trip at codes 0 and 31, smallest and largest step), ``logic``
       bench cases past each end of the range, and the logic bench's ``slicer_search_clocks``.
   * - 30
     - Sizing alone could not meet offset and speed together.
     - High
     - The sizing route is dropped, the trim carries the offset, and the regeneration is sized for speed.
     - The ``slicer`` row at the logic's codes, and the clock to q of ``slicer_decisions`` at every corner.
   * - 31
     - Neither input pair conducts at the bottom of the slicer's range at slow and cold.
     - High
     - The range is the as-built Vref range with margin (0.55 to 1.15 V), and the pair that carries the low
       threshold runs at a density where its gate drive is at most 0.42 V.
     - ``slicer_decisions`` at 0.55 and 0.60 V at every locked and crossed corner.
   * - 32
     - A calibration switch in series with each slicer input would sit in the data path.
     - Medium
     - ``vref_tie`` joins the idle pin to one Vref at a time with the legs and the termination off, and
       nothing is added in series.
     - The ``vref_tie`` block bench (pin junction, leakage, settling at four corners), the lane deck with
       the tie open, and the ``logic`` bench's offset search with the tie.
   * - 33
     - The lane at slow and cold cannot prove the comparator fix or the slicer at the ends of its range.
     - Medium
     - Block-bench probes in ``make sweep``, with the lane at slow and cold beside them.
     - The slicer's and the comparator's probes are built and in ``make sweep``.
   * - 34
     - Level trim makes the RLM worse at slow (0.9855 against 0.994 with the ZQ codes alone).
     - Low
     - Target L1 and L2 from the measured L0 and L3, or use half-step offsets.
     - Built: the quad's and pair's targets move with L0's half-step residual, and a tie keeps the ZQ
       code (see the datasheet's Calibration and training on the model). ``calibration`` (``rlm_trimmed``,
       ``rlm_untrimmed``) at every corner and over 8 mismatch samples, and the ``logic`` case
       ``level_half_step``. In the CI run of commit 90aef4a the trim lowers RLM in one mismatch sample, from
       0.9991 to 0.9802, because that sample's ``t80`` tap sits 1.85 mV off its ratio (pending list,
       ``level_trim_rlm``).

Review of the trimmed slicer
----------------------------

These ten faults were found in the trimmed slicer, its reverted split-tail successor, a clean-clone CI run
and an ``rusage`` profile of the lane deck (35 to 39), and in the plan's changes that followed (40 to 44).

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The trimmed slicer misread the first level 0 after idle at every corner and, at slow, every other
       level 0 after a level 3 or level 3 after a level 0 (1, 10 and 1 of 127 symbols), because its
       n-pair's common source followed the pin up through idle and slewed back on a 20 uA tail.
     - High
     - Split n-pair tails joined by a Vref-gated bridge, a p-pair tail that the pin cannot raise, mirrors
       kept on, and neutralisation capacitors that carry the pin devices' overlap charge to the other
       load, so every first-stage node stays within a bounded excursion. That cell still misread 8, 2
       and 0 symbols, because its 12 kOhm loads weighed the pin over a window as wide as the eye. The
       preamplifier now runs at twice the current on 6 kOhm loads.
     - ``lane`` (``symbol_errors`` at every corner) and ``slicer_overdrive`` at nine corners.
   * - 36
     - The split-tail slicer's slow lane deck failed every operating point method under KLU.
     - High
     - The lane deck runs the default sparse solver with a 1 GOhm node shunt, chosen by measurement, and
       every deck fails when its operating point falls through to source stepping or the transient
       operating point.
     - CI at the three corners, and the unit tests of ``spice.run`` on logs that fell through.
   * - 37
     - CI landed within 7 minutes of its 120.
     - High
     - Leg, termination and replica I-V tables summed from their slices, shorter timing decks, the ZQ
       comparator's ramps stopped once they have decided, shorter slicer and strobe delay benches, a
       flow that routes in fewer passes on more threads, and the unit tests run beside signoff.
     - The CI run's wall and CPU time in the datasheet, and ``lane_cpu`` in the pending list.
   * - 38
     - The model read no error where the transistor lane misread 1 to 10 symbols.
     - Medium
     - The model's slicer carries the overdrive lag as a clamped first-order state of its first stage,
       fitted at the corner to the leads from far and near at the three Vrefs.
     - ``model_agreement``, and ``model_symbol_errors`` printed beside the lane's ``symbol_errors``.
   * - 39
     - The 6 dB lane misread 10 to 31 of 127 symbols.
     - Low
     - Covered by the fix of finding 35, with the preamplifier's narrower window. At typical the model's
       training still fails when the lag fit picks a long time constant (pending).
     - ``lane_6db`` prints its symbol errors.
   * - 40
     - The split-tail slicer's bridge held only the Vref side, so its lag of 117 to 203 ps missed 0.2 UI.
     - High
     - Neutralisation capacitors on both pairs bound the pin side and the stage's differential output.
     - ``slicer_overdrive`` at nine corners, at 35 and 15 mV past each Vref.
   * - 41
     - Training judged only the middle slicer, so the low slicer's first symbol after idle kept too little
       margin.
     - High
     - After the Vref sweeps, ``train`` sweeps the strobe delay again with all three slicers judged on a
       burst that starts from idle with a level 0 and holds every full-swing transition, and keeps the
       centre of that window.
     - The ``logic`` bench's ``low_slicer_lag`` case, and ``lane`` with burst symbol 0 a level 0.
   * - 42
     - A slew-and-clamp state of the common source alone would not reproduce the lag.
     - Medium
     - The model's state is fitted to the leads from far and near at all three Vrefs, and the bench fails
       when a fitted lead misses by more than one delay step.
     - The ``slicer_lag`` fit check in every lane and model bench, and ``model_agreement``.
   * - 43
     - The CPU aim was not reachable with the listed levers, and two of them would change what is measured.
     - Medium
     - Each calibration sample keeps its own clocked comparator offset and the lane keeps its preamble.
     - The CI run's wall and CPU time in the datasheet, and ``lane_cpu``.
   * - 44
     - "First method" and "one operating point" were stated too widely.
     - Low
     - A deck may converge at its first dynamic gmin stepping, and uniqueness is claimed for the bias nodes
       alone. The slicer bench ramps the supply from 0 V and compares every bias node with the operating
       point.
     - CI at three corners, ``spice.run``'s fallback check, and ``slicer_decisions`` (``bias_settle_mv``).
