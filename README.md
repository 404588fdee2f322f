# plaq

plaq is one data bit of a GDDR-style PAM4 write path on IHP SG13G2, with the DRAM-side receiver that it is verified against. A 16-symbol word at 100 MHz is geared to 200 MHz and serialised to 1.6 GBd (3.2 Gb/s) in two bit planes. Six 240 Ohm pseudo-open-drain legs drive the pin, and a 60 Ohm termination to VDDQ sits at the far end. The receiver has three Vrefs, three StrongARM slicers on each edge of a forwarded strobe, and a strobe delay line. VDD and VDDQ are 1.2 V +-5 %, from -40 to 105 C.

```
 word (100 MHz) -> gear (200 MHz) -> MSB plane 8:1 -> split -> 4 x tx_leg --+
                                  -> LSB plane 8:1 -> split -> 2 x tx_leg --+-- pad -- 4 dB channel -- pad -+- rx_term (60 Ohm to VDDQ)
 ck2, ck4, ck8 (0.2, 0.4, 0.8 GHz)                                                                           +- 3 slicers on DQS rise
 ck8q (quadrature) -> strobe mux -> 2 x tx_leg per pin -- DQS, DQS# pads -- two channels -- dqs_rx -> dly_line -> clk_buf +- 3 slicers on DQS fall
                                                                                       vref_dac (vrefh, vrefm, vrefl) ---+
```

With k of the six legs pulling down against the termination, the pin sits at VDDQ(1 - 0.1k). The MSB plane drives four legs and the LSB plane two, so the Gray symbols 00, 01, 11, 10 give 0.48, 0.72, 0.96 and 1.20 V at 1.2 V. Idle is all legs up, so the pin rests at VDDQ and draws no current.

## Results

The lane trains itself, and its driver is drawn. At each corner the lane bench simulates the blocks on transistors, builds the real-number model from those figures, runs the real logic (reset, ZQCL, level trim, ZQCS and training) around the model in Verilator, and then carries 127 PRBS-7 PAM4 symbols (254 bits) through the transistor lane on the codes and gear beats that the logic sent. The decisions are compared with the symbols sent at the alignment that training found, and the latency that a free search would find is printed beside it. Each eye is read with one threshold over both strobe edges, at its own slicer's decision instant. The unit leg is drawn by `layout/tx_leg.py` and signed off on its own (DRC, LVS, extraction), and every lane, calibration and model deck simulates its extracted netlist for the six data legs, both strobe pins' legs and the ZQ replicas. Every other block is simulated on its schematic with junction areas and estimated wire loads, in ngspice on the kit's models. A run of 127 symbols shows that the lane carries data and proves no error rate.

The table below is from the CI run of commit 90aef4a (`bash .ci/run` on a clean clone with an empty HOME, with the benches side by side on 8 cores) unless its last column names another run. That column gives each figure's source: the model, the schematic, or the extracted leg with the rest of the lane on its schematic, with the symbol count where the lane carries data. The datasheet (`doc/datasheet.rst`) holds every figure in full.

| Figure | typical | slow | fast | Limit | Source, CI run of commit 90aef4a unless it says otherwise |
|---|---|---|---|---|---|
| Symbol errors at the trained alignment | 0 | 0 | 0 | 0 | extracted leg, 127 symbols |
| Free-search latency against the trained one (symbols) | 0 | 0 | 0 | | extracted leg, 127 symbols |
| Smallest eye height at the slicer inputs (mV) | 81.0 | 81.4 | 89.6 | at least 45 | extracted leg, 127 symbols |
| Smallest eye width at the slicer inputs (UI) | 0.492 | 0.483 | 0.493 | at least 0.25 | extracted leg, 127 symbols |
| Smallest eye of the rising and the falling strobe edge (mV) | 88.6, 106.9 | 89.3, 100.7 | 96.6, 117.9 | | extracted leg, 127 symbols |
| UI after ck8's rising and falling edge at the driver pad (ps) | 624.3, 625.9 | 624.1, 626.2 | 627.7, 622.4 | 625 +-10 | extracted leg, 127 symbols |
| Eye budget: smallest eye from the parts, and after 10 mV of assumed supply noise and the delay step (mV) | | 77.5, 66.3 | | at least 45 | model's parameters of the corner, 127 symbols |
| Energy per bit (pJ) | 8.19 | 7.31 | 8.87 | at most 22, at typical | extracted leg, 127 symbols |
| Energy in the terminations and legs, data and strobe pins (pJ/bit) | 7.02 | 6.33 | 7.43 | | extracted leg, 127 symbols |
| Model's smallest eye (mV) | 79.0 | 77.5 | 87.5 | | model, 127 symbols |
| Model eye error (%) | 2.52 | 4.71 | 2.30 | at most 20 | model against the extracted leg's lane |
| 6 dB lane: symbol errors, smallest eye (mV), width (UI) | 1, 28.0, 0.222 | 0, 33.1, 0.191 | 0, 37.9, 0.214 | stretch: at least 1 mV and 0.02 UI | extracted leg, 127 symbols through the 6 dB channel |
| 6 dB model eye error (%) | 5.82 | 14.05 | 1.48 | | model against the extracted leg's lane |
| Trained codes: delay, slip, Vref h, m, l | 34, 10, 7, 9, 8 | 57, 12, 7, 9, 7 | 43, 9, 8, 8, 7 | | model |
| Slicer trim codes from the logic: rh, rm, rl, fh, fm, fl | 15 for every slicer | 15 for every slicer | 15 for every slicer | | model, on the corner's trim tables |
| ZQ codes p, n | 7, 7 | 12, 12 | 2, 2 | | model on the extracted leg's I-V tables |
| Leg pull-up, pull-down at VDDQ/2 (Ohm) | 240.1, 238.2 | 241.0, 239.3 | 242.6, 243.1 | 223.2 to 256.8 | extracted leg at the logic's codes |
| Legs over 8 mismatch samples, pull-up and pull-down (Ohm) | 239.2 to 240.7, 238.2 to 244.9 | | | 223.2 to 256.8 | extracted leg at the logic's codes |
| Level trim offsets, quad and pair (codes) | 0, 0 | 0, 0 | 0, 0 | | model |
| RLM with the trimmed codes, with ZQ codes alone | 0.999, 0.999 | 0.994, 0.994 | 0.994, 0.994 | at least 0.95 | extracted leg at the logic's codes, DC |
| RLM over 8 mismatch samples, trimmed, with ZQ codes alone | 0.9802 to 0.9996, 0.9786 to 0.9996 | | | at least 0.95 | extracted leg at the logic's codes, DC |
| Wake from idle (word clocks) | 11 | 11 | 11 | at most 16 | model |
| Drawn leg: larger deviation from 240 Ohm at the nearest codes (%) | 0.74 | 0.42 | 1.30 | at most 7 | extracted leg alone (`signoff/leg.toml`) |
| Drawn leg: area (um2), wiring capacitance (fF) | 3649, 308.6 | | | | layout, Magic's extraction |
| Slicer offset over 10 mismatch samples at the logic's trim codes, worst of six slicers, three sigma (mV) | -5.15 to -3.14 | | | +-20 | schematic slicers, codes from the logic on the model |
| Slicer probes, 5 mV at 0.55 to 1.15 V at codes 0, 16 and 31: wrong decisions of 180, worst clock to q (ps) | 0, 284.4 | 0, 421.9 | 0, 195.7 | 0, under 500 | schematic, `signoff sim` development runs; 0 and 462.4 at slow and cold, 0 at every skewed and crossed corner (datasheet, Slicer) |
| ZQ comparator probes, +-3 mV around each offset after a target switch and after an opposite decision: wrong of 24 | 0 | 0 | 0 | 0 | schematic, `make sweep` development runs; 0 at the six skewed and crossed corners too (datasheet, Crossed corners) |
| Strobe delay line: largest step (ps), range (UI) | 13.6, 2.07 | 15.7, 2.38 | 12.1, 1.85 | at most 20, at least 0.6 | schematic |
| Routed logic: worst setup and hold slack at the slow and fast Liberty (ns) | | 1.363, 0.345 | 3.506, 0.111 | at least 0 | OpenROAD flow, 5 % derate, extracted parasitics |
| Routed logic: derate (%), detailed-route violations, cells | 5, 0, 5411 | | | at least 5, 0 | OpenROAD flow |

The clock buffer `clk_buf` has its split stage sized for equal rise and fall delays, so with the bench's 50 % clock source both UIs at the driver pad lie within 2.7 ps of 625 ps. The ZQ comparator has cascodes on its n pair, and `cmp_mux` has no input capacitors and wider switches, so its inputs settle within one compare and it decides +-3 mV around its own offset at all nine locked, skewed and crossed corners, where the first cut's +-10 mV probes failed at ss devices. The level trim aims L1 and L2 from the residual that L0's termination step leaves and keeps the ZQ code on a tie, and the slow corner's RLM is 0.994 where the first cut gave 0.986. The model takes its data step from a settled level 0 and moves the first strobe edges by the channel's tail of the preamble, which brings its 6 dB error from 30 to 33 % down to 1.5 to 14.1 %, and the eye budget moves the same edges. In the lane the slicer (split n-pair tails, 6 kOhm loads, 5-bit trim) reads every symbol at typical, slow and fast, and so does the model. Through the 6 dB channel the lane trains at every corner, and at typical the lane and the model each misread one symbol, with the training flag set because the model's low Vref sweep finds no error-free code.

The eye budget (`budget/budget.py`), which the lane bench prints beside its measured eye, adds the slow corner's eye from the PAM4 step, the level error after trim, the channel's pulse response over the symbols sent, an assumed 10 mV of supply noise and half a delay-line step, and gets 77.5 mV before the noise and the step against 81.4 mV measured. Most of the energy is the current that the pulled-down legs draw through the 60 Ohm terminations of the data and both strobe pins. The logic is routed by the kit's stock OpenROAD flow with no violation and positive slack at both Liberty corners with a 5 % derate (`flow/run.sh`; the flow's own `make lvs` is left out because it fails as installed).

The three planted faults of `signoff/lane.toml` are caught (logic slip, divider unit drawn short, delay cell's miswired loads), and the leg's narrowed slice by LVS in `signoff/leg.toml`. `bash .ci/run` on a clean clone of commit 90aef4a (empty HOME, CI=true, on 8 cores) exited 0 after 30.9 minutes on the wall clock and 216.8 CPU minutes of user time, and both `signoff/lane.toml` and `signoff/leg.toml` ended **SIGNOFF PASS**, with 27 of 27 rows met and 3 of 3 faults caught in the lane's configuration. The wall time meets its 60-minute target. The CPU time misses its 180-minute aim and the 207.4 minutes of the CI run of commit 68d28fc. The run before it, of commit 1593baa, took 26.1 and 181.2 minutes with every bench 8 to 10 % cheaper and its typical 6 dB lane stopped before its transient on an operating point that the strobe path deck's shunt now finds (datasheet, Bench CPU time; pending list, `lane_cpu`). The last clean-clone CI run, of commit cf1657e (the same design with the budget's worst-pattern line and documents), exited 0 after 26.6 minutes on the wall and 186.5 CPU minutes, with SIGNOFF PASS on both configurations (27 of 27 rows, 3 of 3 faults).

`signoff run signoff/lane.toml --release` ran once, in the working copy of commit 219c574, whose circuits, benches and logic are those of commit 90aef4a apart from the eye budget's worst-pattern line, which gates nothing. Its verdict is **SIGNOFF PASS** (lock 2 of 2 against `../shared/lock`, spec 27 of 27 rows, faults 3 of 3), after 34.1 minutes on the wall beside three `make sweep` runs, with the same lane figures as the CI run. The three rows of `signoff/pending` are the project's own and name no signoff check, so the verdict did not count them.

`make sweep` ran the ZQ block bench at the three locked and the six skewed and crossed corners on the circuits and benches of the CI run of commit 90aef4a (development runs, schematic with the extracted replica legs): every comparator probe at +-3 mV around its offset, after a target switch and after an opposite decision, decided right at all nine corners, and the bench exited 0 at eight of them and 1 at fast, hot and low supply on its power-down current alone. The slicer probes (`slicer_decisions`, `slicer_trim`, `slicer_overdrive`) ran at the same nine corners on the slicer of this design (datasheet, Slicer). The sweep's model and lane runs at the skewed and crossed corners and the lane at slow and cold (0 errors in 127 symbols, 82.9 mV) are development runs of commit e00a1e6, before this round's comparator, trim, clock and model changes, and have not been run again; the calibration bench ran again at those corners on the level trim of commit 0e1fae7 (datasheet, Crossed corners).

Items stay open in `signoff/pending`: the CI's CPU time against its aim (`lane_cpu`), the ZQ block's power-down current at fast, hot and low supply, 2.17 uA against its bench's 1 uA check, most of it in the replica legs' off pull-up slices (`cross_zq_leakage`), and the level trim in one mismatch sample, which follows a divider tap 1.85 mV off its ratio and lowers RLM from 0.999 to 0.980 (`level_trim_rlm`).

![Drawn unit leg](doc/plots/tx_leg_layout.png)

The drawn leg is above (`make layout-plot`). Below are the typical lane's eye at its decision instants, each strobe edge in its own colour with the three shared thresholds, the training trace on the model at the slow corner, and the slow lane's margin scan, the smallest eye height as every decision instant is shifted from the trained one. All three are drawn by `make replot` from the CI run of commit 90aef4a (extracted leg, 127 symbols where the lane carries data).

![Eye at the slicer inputs, typical corner](doc/plots/eye_typical.png)

![Training trace on the model, slow corner](doc/plots/training_slow.png)

![Margin scan, slow corner](doc/plots/margin_slow.png)

The datasheet (`doc/datasheet.rst`) gives the block figures, the leg's layout and its resistance at every code, the logic's ports and registers, its place and route and the model's parameters, the eye budget, the energy by block, the sweeps and the planted faults. The design review table (`doc/design_review.rst`) gives the review findings and what covers each, and the design notes (`doc/design_notes.rst`) each design failure met so far.

## Commands

On a fresh clone, either of these two commands sets everything up and runs:

| Command | What it does |
|---|---|
| `make lane` | Runs the lane bench at the typical corner through `signoff sim` (about 20 to 25 CPU minutes): draws and extracts the leg, then the block characterisation, the logic on the model, then the transistor lane on the logic's codes, and prints the symbol errors, eyes, energy and model agreement with each row's verdict |
| `bash .ci/run` | Runs what CI runs. It installs make and Debian's python3-venv when they are missing, checks for ngspice, signoff, klayout, Verilator and the kit, and calls `make test` |

Every target that runs Python first builds the virtual environment `build/venv` with the system's python3 and installs numpy, scipy, matplotlib, pytest and pillow into it. Debian's python3 refuses pip outside a virtual environment (PEP 668), so nothing is installed into the system. Every target that simulates goes through `signoff sim`, on `signoff/lane.toml` for the lane's benches and on `signoff/dev/blocks.toml` and `signoff/dev/crossed.toml` for the block benches at the locked and the crossed corners, so the models, corner and cells are the ones that signoff supplies. A bench started outside signoff stops with a message. CI runs only the configurations in `signoff/` itself, `signoff/lane.toml` and `signoff/leg.toml`, because no row judges the block benches.

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests beside `signoff run` on every configuration in `signoff/` |
| `make unit` | Runs the unit tests |
| `make eye` | Runs the typical lane and draws `doc/plots/eye_typical.png` |
| `make strobe-delay` | Runs the strobe delay line over its 128 codes at one corner (`CORNER=slow`) |
| `make blocks` | Runs the block benches at one corner, one after another (`make tx_leg` runs one) |
| `make flow` | Runs the `flow` bench through `signoff sim`: the logic through the stock OpenROAD flow on ihp-sg13g2 (`flow/run.sh`) on 8 threads, about 25 CPU minutes and 10 minutes on the wall on a busy machine, and prints its slack at the slow and fast Liberty corners, its derate and its route violations |
| `make sweep` | Runs the model and calibration benches at the skewed corners (sf, fs) and the four crossed corners, the slicer's decision, trim and overdrive probes and the ZQ block bench with its comparator probes at those six and the three locked corners, and the lane bench at slow and cold, each in its own run folder, and collects every result in `build/sweep/results.txt`; `make -j2 sweep` runs them side by side, and `make sweep-zq.slow_cold` runs one |
| `make cross` | Runs the block benches at the crossed corners (slow and cold, fast and hot at low supply, passives against transistors) and collects every result in `build/cross/results.txt`; `make -j4 cross` runs benches side by side |
| `make trace` | Runs the model bench at the slow corner and draws the training trace, `doc/plots/training_slow.png` |
| `make margin` | Runs the lane bench at the slow corner and draws its margin scan, `doc/plots/margin_slow.png` |
| `make replot` | Draws `doc/plots/eye_typical.png`, `doc/plots/margin_slow.png` and `doc/plots/training_slow.png` again from a finished `signoff run` without simulating (`SPEC=` the folder that holds each bench's corner folders, by default `build/signoff/lane/spec`; `RUN_NAME=` the run's name for the titles); `python -m benches.lane replot FOLDER --eye PNG --margin PNG --run NAME` draws one lane corner, and `python -m benches.plots trace FOLDER PNG --run NAME` one model corner |
| `make channel` | Fits the channel again, rewrites `channel/dq_4db.sp` and `channel/dq_6db.sp`, and draws the loss plot |
| `make venv` | Builds `build/venv` alone |
| `make layout` | Draws the unit leg, `build/gds/tx_leg.gds`, with klayout and the kit's PCells whenever `layout/tx_leg.py` has changed |
| `make layout-plot` | Draws the leg again and renders `doc/plots/tx_leg_layout.png` |
| `make extracted` | Extracts the drawn leg with `signoff extract` and merges its fingers into `build/extracted/tx_leg.merged.spice`, the netlist that the lane's benches simulate |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/lane.toml` runs the benches at the typical, slow and fast corners and holds each figure to the specification's locked limits in `signoff/lane.limits.toml`. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each unmet row and each part of the specification that is not built yet, with its reason. `signoff run signoff/lane.toml --release` applies the release bars as well, and fails on any open item of its own checks.

`signoff/lane.toml` gives the leg its layout and takes its extracted netlist from `build/extracted/tx_leg.merged.spice`: Magic's extraction with every finger of one device merged back into one transistor (`layout/merge_fingers.py`), so a lane simulates 68 transistors a leg instead of 442, with every extracted capacitor kept. A bench whose extracted leg is missing measures nothing, and its rows fail.

`signoff run signoff/leg.toml` signs off the drawn unit leg on its own. It runs the kit's DRC deck on `build/gds/tx_leg.gds`, matches the layout to `cells/tx_leg.sp` by LVS, extracts its wiring capacitance, and runs `benches/leg.sp` on the extracted netlist at the three corners of `signoff/leg.limits.toml`. The deck holds the pad at VDDQ/2, steps each side through its 16 trim codes, and prints the larger of the two sides' deviations from 240 Ohm at their nearest codes as `trimmed_error_pct`. The planted layout fault narrows slice 4's resistors, and LVS must refuse it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf blocks, one hand-written SPICE subcircuit a file |
| `cells/top/` | Levels above the leaves (8:1 plane, delay line, transmitter half, receiver half, ZQ block) |
| `channel/` | The RLGC fit and the channel decks that it writes |
| `layout/` | The unit leg's layout script and the finger merge of its extraction |
| `rtl/` | The logic, synthesisable SystemVerilog |
| `model/` | The real-number models, SystemVerilog |
| `benches/` | The command benches (`lane.py` dispatches every one), block benches, measurements, the ngspice, Verilator and Icarus runners, and the SystemVerilog testbenches in `benches/tb/` |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design notes and plots |
| `signoff/` | The signoff configuration, its locked limits, the pending list, and in `signoff/dev/` the block benches' configurations |
