Crossings
=========

The specification's corners move process, supply, temperature and the passives together. The crossings below move them apart, where a block is most likely to stop working: slow devices with fast passives is where the trim search picks its highest codes and every trim switch is on, and fast devices with slow passives is the opposite. They are defined in ``benches/crossings.toml`` and run outside CI with::

    make crossings

which runs the shortest bench of each block at every crossing into ``build/crossings/BENCH-CROSSING``, and then the tone bench at slow MOS with fast passives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - fast_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - slow_mos_fast_rc
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - fast_mos_slow_rc
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

Every figure comes from the schematic (``benches/crossings.toml`` lists no layout), from one ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` run each. The runs were made on two versions of the circuit, marked in the last column:

- A: commits b4a6322 and a8b33a6, with the DAC2 units before their split into halves and amp1 and integ1 with their estimated wire loads. The two commits differ only in the stability benches' operating point, and stab1 at slow_hot and fast_low ran with the former setting.
- C: commit df1b6cf, with the DAC2 units split into halves and amp1 and integ1 without wire loads.
- D: commit 0ecae03, version C with the comparators' latch nodes equalised while the clock is low.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - slow_hot
     - fast_low
     - fast_cold
     - slow_mos_fast_rc
     - fast_mos_slow_rc
     - Version
   * - Bias settling to 2%, ns (startup)
     - 60.8
     - 51.3
     - 28.3
     - 45.4
     - 45.3
     - A, last column C
   * - Ladder taps and VCM settling to 2%, ns (startup)
     - 92.5
     - 63.3
     - 62.4
     - 63.1
     - 91.9
     - A, last column C
   * - Trim code picked (trim)
     - 1
     - 6
     - 7
     - 6
     - 1
     - A, last column C
   * - Worst trim branch time constant, ps (trim_branch, 104 ps allowed)
     - 49.3
     - 37.1
     - 30.2
     - 34.7
     - 43.8
     - A, last column C
   * - amp1 phase margin, differential / common mode, deg (stab1)
     - 68.4 / 66.0
     - 62.3 / 61.4
     - 58.3 / 63.3
     - 62.0 / 60.0
     - 69.8 / 73.0
     - A, last column C
   * - amp1 loop UGF, MHz (stab1)
     - 800
     - 1078
     - 1430
     - 1179
     - 1130
     - A, last column C
   * - amp2 phase margin, differential / common mode, deg (stab2)
     - 80.2 / 61.7
     - 74.6 / 57.5
     - 69.0 / 60.6
     - 71.6 / 52.4
     - 76.8 / 70.0
     - C
   * - amp2 loop UGF, MHz (stab2)
     - 551
     - 735
     - 964
     - 738
     - 767
     - C
   * - Worst comparator threshold error, mV (flash)
     - 13.2
     - 3.9
     - 14.8
     - 26.1
     - 7.1
     - D, A, A, C, C
   * - Comparator decision time at 1 mV, ps (flash)
     - 517
     - 275
     - 177
     - 624
     - 175
     - D, A, A, C, C
   * - clk0 to clk90 skew, ps (ckgen)
     - 8.8
     - 5.2
     - 3.8
     - 7.9
     - 4.9
     - A, A, A, C, C
   * - DAC2 unit charge spread, % (dac_charge, 0.5% allowed)
     - 0.063
     - 0.015
     - 0.016
     - 0.048
     - 0.007
     - C
   * - clk90 to DAC1 zero crossing, ps (dac_charge)
     - 925
     - 652
     - 549
     - 849
     - 639
     - C
   * - DAC2 pulse start after clk90 / width, ps (dac_charge)
     - 736 / 1834
     - 504 / 1762
     - 379 / 1753
     - 718 / 1804
     - 423 / 1759
     - C

At slow MOS with fast passives the tone bench (version A, 256 samples after VALID, trim code 6) read 62.1 dB SNDR with no overload, VALID at 313.7 ns and 4.56 mW. The largest amplifier swings were 227 mV per side at x1 and 257 mV per side at x2, 7 mV above the 250 mV that the design allows x2. It ran at 4.6 s of CPU time per period.

Findings
--------

Every bench that runs the blocks together gave its figures at every crossing, apart from the two cases below, and three figures leave little margin.

- The stab2 bench found no operating point at slow_hot on version A, after 19 minutes. The stability benches now skip gmin stepping, and the same crossing then ran in 2 minutes (see the design failure note on the operating point of the two-integrator loop).
- The flash bench stopped at slow_hot on versions A and C, because no comparator fell back when the input stepped 6 mV down after a rising decision, so its delay fit found no falling decision. The comparators held their last decision there, because the latch nodes came back from reset about 2 mV apart (see the design failure note on comparator memory at slow and hot). On version D, with the latch nodes equalised while the clock is low, the same bench ran at slow_hot with no inconsistent decision, thresholds within 13.2 mV of ideal and decision times of 491 ps to 563 ps at 1 mV, against 287 ps at typ in the block characterisation run of the same version. The other crossings of the flash bench were not run again on version D.
- amp1's loop UGF falls to 800 MHz at slow_hot, under the 900 MHz budgeted in the design, while its phase margin stays at 68 degrees. The loop model takes the measured UGF.
- amp2's common-mode margin is 52.4 degrees at slow MOS with fast passives, 2.4 degrees above the 50 degrees that the corners must meet.
- The comparators' worst threshold error reaches 26 mV at slow MOS with fast passives, a quarter of a quantizer step. The outer thresholds are pulled inwards, so the loop model must use each corner's measured thresholds.
