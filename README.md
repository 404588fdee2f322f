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

Every figure below is from a schematic simulation in ngspice on the kit's models, with junction areas and estimated wire loads. Nothing is drawn or extracted yet, so no figure is from an extracted layout. The lane carries 127 PRBS-7 PAM4 symbols (254 bits) from the serialiser inputs, through the pads and the 4 dB channel, to the six slicers. The gear and the rest of the logic are not built yet, so the bench writes the serialiser inputs as 200 MHz beats. The lane figures are from the CI run of commit 1533590 (`signoff run signoff/lane.toml` on a clean clone, the three corners in parallel), each with 127 symbols. That many symbols show that the lane carries data, and prove no error rate.

| Figure | typical | slow | fast | Limit | Status |
|---|---|---|---|---|---|
| Symbol errors | 0 | 1 | 0 | 0 | met at typical and fast, missed at slow |
| Symbols compared | 127 | 127 | 127 | at least 127 | met |
| Smallest eye height at the slicer inputs (mV) | 99.6 | 17.4 | 77.8 | at least 45 | met at typical and fast, missed at slow |
| Smallest eye width at the slicer inputs (UI) | 0.437 | 0.475 | 0.473 | at least 0.25 | met |
| Energy per bit (pJ) | 7.33 | 5.77 | 8.88 | at most 22, at typical | met |
| Strobe delay line, largest step (ps) | 13.7 | 15.6 | 12.2 | at most 20 | met |
| Strobe delay line, range (UI) | 2.07 | 2.38 | 1.85 | at least 0.6 | met |

The slow corner misses because its codes are the typical corner's. From typical to slow the strobe path slows about one UI more than the data path, so the typical delay code samples the slow eye off its centre. Per-corner training removes this, and until it exists the two rows stay in `signoff/pending`.

![Eye at the slicer inputs, typical corner](doc/plots/eye_typical.png)

The lane uses fixed codes because the calibration and training logic does not exist yet. They come from block sweeps and one lane run at the typical corner, and the same codes are used at every corner. The datasheet lists each code and where it came from. The next step replaces them with the codes that the logic finds on the model at each corner.

The datasheet (`doc/datasheet.rst`) gives the block figures, the design review table (`doc/design_review.rst`) the review findings and what covers each, and the design notes (`doc/design_notes.rst`) each design failure met so far.

## Commands

On a fresh clone, either of these two commands sets everything up and runs:

| Command | What it does |
|---|---|
| `make lane` | Runs the lane bench at the typical corner through `signoff sim` (about 45 CPU minutes): the block characterisation, the logic on the model, then the transistor lane on the logic's codes, and prints the symbol errors, eyes, energy and model agreement with each row's verdict |
| `bash .ci/run` | Runs what CI runs. It installs make and Debian's python3-venv when they are missing, checks for ngspice, signoff and the kit, and calls `make test` |

Every target that runs Python first builds the virtual environment `build/venv` with the system's python3 and installs numpy, scipy, matplotlib, pytest and pillow into it. Debian's python3 refuses pip outside a virtual environment (PEP 668), so nothing is installed into the system. Every target that simulates goes through `signoff sim`, on `signoff/lane.toml` for the lane's benches and on `signoff/dev/blocks.toml` and `signoff/dev/crossed.toml` for the block benches at the locked and the crossed corners, so the models, corner and cells are the ones that signoff supplies. A bench started outside signoff stops with a message. CI runs only `signoff/lane.toml`, because no row judges the block benches.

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

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/lane.toml` runs the benches at the typical, slow and fast corners and holds each figure to the specification's locked limits in `signoff/lane.limits.toml`. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each unmet row and each part of the specification that is not built yet, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf blocks, one hand-written SPICE subcircuit a file |
| `cells/top/` | Levels above the leaves (8:1 plane, delay line, transmitter half, receiver half, ZQ block) |
| `channel/` | The RLGC fit and the channel decks that it writes |
| `rtl/` | The logic, synthesisable SystemVerilog |
| `model/` | The real-number models, SystemVerilog |
| `benches/` | The command benches (`lane.py` dispatches every one), block benches, measurements, the ngspice and Icarus runners, and the SystemVerilog testbenches in `benches/tb/` |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design notes and plots |
| `signoff/` | The signoff configuration, its locked limits, the pending list, and in `signoff/dev/` the block benches' configurations |
