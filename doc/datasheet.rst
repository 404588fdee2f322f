plaq datasheet
==============

plaq is one data bit of a PAM4 write path at 1.6 GBd (3.2 Gb/s) on IHP SG13G2, with the DRAM-side
receiver that it is verified against. This first cut has every block of the data path as transistors.
Every figure below is from a schematic simulation in ngspice with the kit's models, with junction
areas and estimated wire loads. Nothing is drawn or extracted yet, and the calibration logic and the
real-number model do not exist yet.

Lane
----

The lane carries 127 PRBS-7 PAM4 symbols (254 bits) from the serialiser inputs, through the pads and
the 4 dB channel, to the six slicers. It starts from idle with every leg up, sends one word clock of
strobe preamble, and then the data. In the lane deck the quad of legs is one ``tx_leg`` instance with
``m = 4``, the pair one with ``m = 2`` and each strobe pin's two legs one with ``m = 2``. Their legs share
inputs, codes and pad, so this is the same circuit in a schematic simulation. The figures are from the
CI run of commit 1533590
(``signoff run signoff/lane.toml``), on the schematic, with 127 symbols at each corner. A run this
short shows that the lane carries data and proves no error rate.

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
symbol error because the delay code is the typical corner's (see below).

.. image:: plots/eye_typical.png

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

Codes used by the lane
----------------------

The logic does not exist yet, so the lane bench fixes its codes from block sweeps at the typical
corner. The same codes are used at every corner. The next step replaces them with the codes that the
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
        - 9089
        - 9178
        - 9024
      * - Duty-cycle error of the last stage (ps)
        - 5.7
        - 9.4
        - 5.2
      * - ck8 to q (ps)
        - 230
        - 322
        - 165

Unit leg (``benches/tx_leg.py``)
   Each side has a base slice and four binary trim slices, and each slice is its own transistor with
   its own chain of rppd pieces.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Pull-up at code 0 and 15 (Ohm)
        - 292.5, 199.0
        - 331.0, 225.2
        - 259.9, 176.8
      * - Pull-down at code 0 and 15 (Ohm)
        - 288.4, 196.2
        - 332.2, 226.0
        - 262.9, 178.8
      * - Largest trim step (%)
        - 3.16
        - 3.16
        - 3.16
      * - Monotonic
        - yes
        - yes
        - yes
      * - Code nearest 240 Ohm, pull-up and pull-down
        - 7, 6
        - 12, 12
        - 3, 3
      * - Pad rise and fall, 20 to 80 % (ps)
        - 34, 36
        - 40, 44
        - 30, 29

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
   Each output has 16 taps of 0.008 VDDQ (9.6 mV at 1.2 V) over 0.82 to 0.94, 0.64 to 0.76 and 0.46
   to 0.58 of VDDQ, monotonic at every corner. The ladder draws 233 uA at typical. Three slicers ripple
   each output by 1.14 mV at typical and 1.43 mV at fast. One code step settles to 1 mV in 125 ns at
   typical.

Slicer (``benches/slicer.py``, 60 decisions a corner at 0.50 to 1.15 V with 5 mV of input)
   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Wrong decisions
        - 0
        - 0
        - 0
      * - Worst clock to q (ps)
        - 531
        - 775
        - 376
      * - Kickback on the Vref (mV)
        - 1.35
        - 1.30
        - 1.45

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
   two load units. The bench builds the 128 delays from short chains and checks them against the whole
   line at codes 0, 63, 64, 85 and 127, within 1.0 ps.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow
        - fast
      * - Largest step (ps), row limit 20
        - 13.7
        - 15.6
        - 12.2
      * - Smallest step (ps)
        - 9.6
        - 11.1
        - 8.5
      * - Range (UI), row limit 0.6
        - 2.07
        - 2.38
        - 1.85
      * - Delay at code 0 (ps)
        - 2443
        - 3208
        - 1898
      * - Largest duty-cycle error at the output (ps)
        - 4.8
        - 4.8
        - 2.7

   The range at fast exceeds 1 UI plus the widest error-free window, so one complete window always lies
   inside it. The figures are from the CI run of commit 1533590 (``signoff run signoff/lane.toml``), on
   the schematic, all 128 codes at each corner.

Channel (``channel/fit.py`` and ``tests/test_channel.py``)
   The channel is a controller package, 5 cm of 50 Ohm trace and a DRAM package, as an RLGC ladder of
   38 sections with skin branches in series and dielectric branches in shunt. It loses 4.00 dB at
   0.8 GHz between 50 Ohm ports (pads excluded), and 6.00 dB in its 6 dB version. The ladder's pulse in
   ngspice agrees with the inverse FFT of its S21 to 0.07 % in peak and 0.1 ps in delay.

   .. image:: plots/channel_loss.png
