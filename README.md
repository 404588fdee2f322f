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

The lane now trains itself. At each corner the lane bench simulates the blocks on transistors, builds the real-number model from those figures, runs the real logic (reset, ZQCL, level trim, ZQCS and training) around the model in Icarus, and then carries 127 PRBS-7 PAM4 symbols (254 bits) through the transistor lane on the codes and gear beats that the logic sent. The decisions are compared with the symbols sent at the alignment that training found, and the latency that a free search would find is printed beside it. Each eye is read with one threshold over both strobe edges, at its own slicer's decision instant. Every transistor figure is from a schematic simulation in ngspice on the kit's models, with junction areas and estimated wire loads. Nothing is drawn or extracted yet, so no figure is from an extracted layout. A run of 127 symbols shows that the lane carries data and proves no error rate.

The figures below are from the CI run of commit e329075 (`bash .ci/run` on a clean clone with an empty HOME, `signoff run signoff/lane.toml` with the benches side by side on 8 cores, 48 minutes, SIGNOFF OPEN with only the pending rows open and both planted faults caught), each from the schematic or the model as the last column says, with 127 symbols where the lane carries data.

| Figure | typical | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Symbol errors at the trained alignment | 0 | 0 | 0 | 0 | schematic, 127 symbols |
| Free-search latency against the trained one (symbols) | 0 | 0 | 0 | | schematic, 127 symbols |
| Smallest eye height at the slicer inputs (mV) | 72.0 | 75.4 | 72.1 | at least 45 | schematic, 127 symbols |
| Smallest eye width at the slicer inputs (UI) | 0.487 | 0.471 | 0.514 | at least 0.25 | schematic, 127 symbols |
| Energy per bit (pJ) | 8.51 | 7.43 | 9.41 | at most 22, at typical | schematic, 127 symbols |
| Model's smallest eye (mV) | 70.2 | 71.2 | 70.5 | | model, 127 symbols |
| Model eye error (%) | 2.5 | 5.6 | 2.2 | at most 20 | model against schematic |
| Trained codes: delay, slip, Vref h, m, l | 22, 10, 7, 8, 8 | 45, 12, 7, 8, 7 | 29, 9, 7, 8, 8 | | model |
| Wake from idle (word clocks) | 11 | 11 | 11 | at most 16 | model |
| ZQ codes p, n | 8, 8 | 10, 10 | 5, 5 | | model on transistor I-V tables |
| Leg pull-up, pull-down at VDDQ/2 (Ohm) | 236.6, 234.8 | 241.4, 239.6 | 238.6, 239.0 | 223.2 to 256.8 | schematic at the logic's codes |
| Legs over 8 mismatch samples, pull-up and pull-down (Ohm) | 232.0 to 239.1, 235.8 to 242.9 | | | 223.2 to 256.8 | schematic at the logic's codes |
| Level trim offsets, quad and pair (codes) | 0, 0 | 0, 0 | 0, -1 | | model |
| RLM with the trimmed codes, with ZQ codes alone | 0.999, 0.999 | 0.993, 0.993 | 0.982, 0.995 | at least 0.95 | schematic DC at the logic's codes |

Three changes of this step made these figures. The leg's output transistors are three times wider, so the leg is linear over the pad's range and the level trim needs at most two codes at any corner and mismatch sample (design review finding 21); the first-cut leg needed -10 codes at slow, past its register. The model's step table is continued past 12 UI by its fitted tail, where it used to stop short by 4 % and add a false cursor, and each of its slicers reads the channel at its own decision instant, which brought the model's eye from 28 to 35 % below the lane's to within 6 %. The Vref ladder's taps are centred on the eyes that the slicers see, so no Vref window runs into a range end. The first-cut leg's lane (CI run of commit 1bcd8a2) had eyes of 78.6, 79.2 and 76.7 mV at 7.31, 6.39 and 8.34 pJ/bit. Two planted faults are caught in that run: a logic slip by the logic bench and a divider slip (one unit of the ZQ reference divider drawn short) by the pull-up leg row at all three corners.

The rows still open in `signoff/pending` are the slicer's mismatch bench, the logic's OpenROAD flow, and the parts that come with the leg's layout, the budget and the sweeps. The block benches at the crossed corners (`make cross`, datasheet section Crossed corners) found the slicer and the ZQ comparator failing at slow and cold, the comparator's probes also at ss with bcs passives, and the ZQ block's power-down leakage at fast and hot; these are listed there too.

![Eye at the slicer inputs, typical corner, first-cut lane](doc/plots/eye_typical.png)

The eye above is the first-cut lane's (CI run of commit 1533590, typical codes). The training trace on the model at the slow corner (`make trace`) and the slow lane's margin scan, the smallest eye height as every decision instant is shifted from the trained one, are below; both are `signoff sim` runs on commit 8e83d33, the design of the CI run.

![Training trace on the model, slow corner](doc/plots/training_slow.png)

![Margin scan, slow corner](doc/plots/margin_slow.png)

The datasheet (`doc/datasheet.rst`) gives the block figures, the logic's ports and registers and the model's parameters, the design review table (`doc/design_review.rst`) the review findings and what covers each, and the design notes (`doc/design_notes.rst`) each design failure met so far.

## Commands

On a fresh clone, either of these two commands sets everything up and runs:

| Command | What it does |
|---|---|
| `make lane` | Runs the lane bench at the typical corner through `signoff sim` (about 40 CPU minutes): the block characterisation, the logic on the model, then the transistor lane on the logic's codes, and prints the symbol errors, eyes, energy and model agreement with each row's verdict |
| `bash .ci/run` | Runs what CI runs. It installs make and Debian's python3-venv when they are missing, checks for ngspice, signoff and the kit, and calls `make test` |

Every target that runs Python first builds the virtual environment `build/venv` with the system's python3 and installs numpy, scipy, matplotlib, pytest and pillow into it. Debian's python3 refuses pip outside a virtual environment (PEP 668), so nothing is installed into the system. Every target that simulates goes through `signoff sim`, on `signoff/lane.toml` for the lane's benches and on `signoff/dev/blocks.toml` and `signoff/dev/crossed.toml` for the block benches at the locked and the crossed corners, so the models, corner and cells are the ones that signoff supplies. A bench started outside signoff stops with a message. CI runs only the configurations in `signoff/` itself, `signoff/lane.toml` and `signoff/leg.toml`, because no row judges the block benches.

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make unit` | Runs the unit tests |
| `make eye` | Runs the typical lane and draws `doc/plots/eye_typical.png` |
| `make strobe-delay` | Runs the strobe delay line over its 128 codes at one corner (`CORNER=slow`) |
| `make blocks` | Runs the block benches at one corner, one after another (`make tx_leg` runs one) |
| `make cross` | Runs the block benches at the crossed corners (slow and cold, fast and hot at low supply, passives against transistors) and collects every result in `build/cross/results.txt`; `make -j4 cross` runs benches side by side |
| `make trace` | Runs the model bench at the slow corner and draws the training trace, `doc/plots/training_slow.png` |
| `make margin` | Runs the lane bench at the slow corner and draws its margin scan, `doc/plots/margin_slow.png` |
| `make channel` | Fits the channel again, rewrites `channel/dq_4db.sp` and `channel/dq_6db.sp`, and draws the loss plot |
| `make venv` | Builds `build/venv` alone |
| `make layout` | Draws the unit leg, `build/gds/tx_leg.gds`, with klayout and the kit's PCells whenever `layout/tx_leg.py` has changed |
| `make layout-plot` | Draws the leg again and renders `doc/plots/tx_leg_layout.png` |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/lane.toml` runs the benches at the typical, slow and fast corners and holds each figure to the specification's locked limits in `signoff/lane.limits.toml`. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each unmet row and each part of the specification that is not built yet, with its reason.

`signoff run signoff/leg.toml` signs off the drawn unit leg on its own. It runs the kit's DRC deck on `build/gds/tx_leg.gds`, matches the layout to `cells/tx_leg.sp` by LVS, extracts its wiring capacitance, and runs `benches/leg.sp` on the extracted netlist at the three corners of `signoff/leg.limits.toml`. The deck holds the pad at VDDQ/2, steps each side through its 16 trim codes, and prints the larger of the two sides' deviations from 240 Ohm at their nearest codes as `trimmed_error_pct`. The planted layout fault narrows slice 4's resistors, and LVS must refuse it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf blocks, one hand-written SPICE subcircuit a file |
| `cells/top/` | Levels above the leaves (8:1 plane, delay line, transmitter half, receiver half, ZQ block) |
| `channel/` | The RLGC fit and the channel decks that it writes |
| `layout/` | The unit leg's layout script |
| `rtl/` | The logic, synthesisable SystemVerilog |
| `model/` | The real-number models, SystemVerilog |
| `benches/` | The command benches (`lane.py` dispatches every one), block benches, measurements, the ngspice and Icarus runners, and the SystemVerilog testbenches in `benches/tb/` |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design notes and plots |
| `signoff/` | The signoff configuration, its locked limits, the pending list, and in `signoff/dev/` the block benches' configurations |
